fusesense seqtrip: trip of a fuse read right after a large bitline step, against the static trip

.include ../cells/fs_readpath.spice

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p
iref iref 0 20u
rrefsource iref 0 20meg

* STATIC CONTROLS
ven enable_drive 0 {vdd}
ren enable_drive en 1k
vnormal normal_drive 0 {vdd}
rnormal normal_drive sn 1k
vmarginblown blown_drive 0 0
rmarginblown blown_drive smb 1k
vmarginintact intact_drive 0 0
rmarginintact intact_drive smi 1k
rs0 s0 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k

* SELECTS
* Sequence: fuse 1 is selected in the operating point, as the sequencer holds s0 through the wake,
* and s1 falls at 81 ns as s2 rises. The static searches rewrite both, so that fuse 2 is selected
* in the operating point.
vs1 s1_drive 0 pwl(0 {vdd} 81n {vdd} 81.3n 0)
rs1 s1_drive s1 1k
vs2 s2_drive 0 pwl(0 0 81n 0 81.3n {vdd})
rs2 s2_drive s2 1k

* STROBE THROUGH A KIT BUFFER
* Sequence: the first pulse reads fuse 1 and falls with the s2 edge; the second rises 40 ns after
* s2 and falls where the sequencer's shadow register takes q. The static searches strobe at 60 ns.
vstrobe strobe_source 0 pwl(0 0 41n 0 41.3n {vdd} 81n {vdd} 81.3n 0 121n 0 121.3n {vdd} 161n {vdd} 161.3n 0)
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f $ estimated wire load

* READ PATH, WITH ITS OWN WIRE LOADS
xread vdd 0 iref bl f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 en sn smb smi strobe q qb fs_readpath
rfuse1 bl f1 4k
rfuse2 bl f2 1k

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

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

* STATIC TRIPS
* As the margin bench: fuse 2 selected in the operating point, one strobe at 60 ns, q read at 105 ns.
* mode 0 normal (t2k), 1 margin-blown (top), 2 margin-intact (t1k); the static strobe keeps the
* sequence's point count, with its trailing points after the run.
compose static_low values 400 1000 150
compose static_high values 2000 4000 1000
compose static_steps values 12 13 11
let static_trip = vector(3) * 0
alter @vs1[pwl] = [ 0 0 81n 0 81.3n 0 ]
alter @vs2[pwl] = [ 0 $&supply_level 81n $&supply_level 81.3n $&supply_level ]
alter @vstrobe[pwl] = [ 0 0 60n 0 60.3n $&supply_level 100n $&supply_level 100.3n 0 200n 0 200.3n 0 201n 0 201.3n 0 ]
let mode = 0
while mode < 3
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
  let low = static_low[mode]
  let high = static_high[mode]
  let step = 0
  while step < static_steps[mode]
    let middle = (low + high) / 2
    alter rfuse2 = $&middle
    tran 0.2n 110n
    meas tran q_static find v(q) at=105n
    if q_static > half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if low > static_low[mode] & high < static_high[mode]
    let static_trip[mode] = (low + high) / 2
  end
  let mode = mode + 1
end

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
.end
