.control
save v(q) v(supply)
* Vectors made before the first analysis live in the constant plot and outlive destroy.
let supply_level = 0
let half = 0
let mode = 0
let case = 0
let step = 0
let low = 0
let high = 0
let middle = 0
let first_ohm = 0
let first_bit = 0
let q_bit = 0
let lost = 0
let worst = 0
let case_shift = 0

op
let supply_level = v(supply)
let half = supply_level / 2
destroy all

.include static_trips.inc

* TRIPS IN A SEQUENCE
* Each case is a mode and the first fuse of the largest step in one direction (4 kohm reads 1 and
* 150 ohm reads 0 in every mode). Fuse 2 is bisected over 0.8 to 1.2 times the static trip, 9 steps
* to 0.08 %. A case whose first fuse reads wrong has no figure.
compose case_mode values 0 0 1 1 2 2
compose case_first values 4000 150 4000 150 4000 150
compose case_first_bit values 1 0 1 0 1 0
let trip_shift = vector(6) * 0
let found = vector(6) * 0
alter @vs1[pwl] = [ 0 $&supply_level 81n $&supply_level 81.3n 0 ]
alter @vs2[pwl] = [ 0 0 81n 0 81.3n $&supply_level ]
alter @vstrobe[pwl] = [ 0 0 41n 0 41.3n $&supply_level 81n $&supply_level 81.3n 0 121n 0 121.3n $&supply_level 161n $&supply_level 161.3n 0 ]
let case = 0
while case < 6
  let mode = case_mode[case]
  alter vnormal dc = 0
  alter vmarginblown dc = 0
  alter vmarginintact dc = 0
  if mode = 0
    alter vnormal dc = $&supply_level
  end
  if mode = 1
    alter vmarginblown dc = $&supply_level
  end
  if mode = 2
    alter vmarginintact dc = $&supply_level
  end
  let first_ohm = case_first[case]
  alter rfuse1 = $&first_ohm
  let low = 0.8 * static_trip[mode]
  let high = 1.2 * static_trip[mode]
  let lost = 0
  let step = 0
  if static_trip[mode] = 0
    let step = 9
    let lost = 1
  end
  while step < 9
    let middle = (low + high) / 2
    alter rfuse2 = $&middle
    tran 0.2n 160.5n
    * q just before the second select holds the first fuse's bit
    meas tran q_first find v(q) at=80.5n
    let first_bit = 0
    if q_first > half
      let first_bit = 1
    end
    * q where the shadow register takes it
    let q_bit = 0
    if v(q)[length(v(q)) - 1] > half
      let q_bit = 1
    end
    destroy all
    if first_bit = case_first_bit[case]
      if q_bit = 1
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    else
      let step = 9
      let lost = 1
    end
  end
  if lost = 0 & low > 0.8 * static_trip[mode] & high < 1.2 * static_trip[mode]
    let trip_shift[case] = ((low + high) / 2 / static_trip[mode] - 1) * 100
    let found[case] = 1
  end
  let case = case + 1
end

* FIGURES
let static_normal_ohm = static_trip[0]
let static_mb_ohm = static_trip[1]
let static_mi_ohm = static_trip[2]
if static_trip[0] > 0
  echo "static_normal_ohm = $&static_normal_ohm"
end
if static_trip[1] > 0
  echo "static_mb_ohm = $&static_mb_ohm"
end
if static_trip[2] > 0
  echo "static_mi_ohm = $&static_mi_ohm"
end
echo "seqtrip cases found (n 4k, n 150, mb 4k, mb 150, mi 4k, mi 150): $&found"
if found[0] = 1
  let case_shift = trip_shift[0]
  echo "shift_n_4k_pct = $&case_shift"
end
if found[1] = 1
  let case_shift = trip_shift[1]
  echo "shift_n_150_pct = $&case_shift"
end
if found[2] = 1
  let case_shift = trip_shift[2]
  echo "shift_mb_4k_pct = $&case_shift"
end
if found[3] = 1
  let case_shift = trip_shift[3]
  echo "shift_mb_150_pct = $&case_shift"
end
if found[4] = 1
  let case_shift = trip_shift[4]
  echo "shift_mi_4k_pct = $&case_shift"
end
if found[5] = 1
  let case_shift = trip_shift[5]
  echo "shift_mi_150_pct = $&case_shift"
end

* One figure a mode: the larger shift of its two cases, with its sign.
let mode = 0
while mode < 3
  let case = 2 * mode
  if found[case] = 1 & found[case + 1] = 1
    let worst = trip_shift[case]
    if abs(trip_shift[case + 1]) > abs(worst)
      let worst = trip_shift[case + 1]
    end
    if mode = 0
      echo "shift_n_pct = $&worst"
    end
    if mode = 1
      echo "shift_mb_pct = $&worst"
    end
    if mode = 2
      echo "shift_mi_pct = $&worst"
    end
  else
    if mode = 0
      echo "shift_n_pct = none: a static search or a sequence case stayed at an end of its bracket, or a first fuse read wrong"
    end
    if mode = 1
      echo "shift_mb_pct = none: a static search or a sequence case stayed at an end of its bracket, or a first fuse read wrong"
    end
    if mode = 2
      echo "shift_mi_pct = none: a static search or a sequence case stayed at an end of its bracket, or a first fuse read wrong"
    end
  end
  let mode = mode + 1
end
.endc
