.ic v(q)=0 v(qb)={vdd}
.nodeset v(q)=0 v(qb)={vdd}

.control
save v(q) v(supply) v(xcore.vref) v(xcore.out) v(xcore.outr)
* Vectors made before the first analysis stay in the constant plot through destroy.
let supply_level = 0
let mode = 0
let tap_level = 0
let balance = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let trip = 0
let reference = 0
let offset_t2k = 0
let offset_top = 0
let offset_t1k = 0
let first_out = 0
let second_out = 0

op
let supply_level = v(supply)
let first_out = v(xcore.out)
destroy all

* ONE SEARCH A TAP
* The bitline moves only by alter on vbitline, so the mismatch draw of the run is never redrawn.
while mode < 3
  if mode = 0
    alter vnormal dc = $&supply_level
    alter vmarginblown dc = 0
    alter vmarginintact dc = 0
  end
  if mode = 1
    alter vnormal dc = 0
    alter vmarginblown dc = $&supply_level
  end
  if mode = 2
    alter vmarginblown dc = 0
    alter vmarginintact dc = $&supply_level
  end

  * coarse balance of the preamp outputs
  op
  let tap_level = v(xcore.vref)
  destroy all
  let low = tap_level - 0.05
  let high = tap_level + 0.05
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    alter vbitline dc = $&middle
    op
    if v(xcore.out) > v(xcore.outr)
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let balance = (low + high) / 2

  * latch decisions
  let low = balance - 10m
  let high = balance + 10m
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    alter vbitline dc = $&middle
    tran 20p 12n
    if v(q)[length(v(q)) - 1] > supply_level / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if low = balance - 10m
    echo "offset_mv = none: the latch trips more than 10 mV below the preamp balance"
    quit
  end
  if high = balance + 10m
    echo "offset_mv = none: the latch trips more than 10 mV above the preamp balance"
    quit
  end

  * offset at the trip
  let trip = (low + high) / 2
  alter vbitline dc = $&trip
  op
  let reference = v(xcore.vref)
  destroy all
  if mode = 0
    let offset_t2k = (trip - reference) * 1000
  end
  if mode = 1
    let offset_top = (trip - reference) * 1000
  end
  if mode = 2
    let offset_t1k = (trip - reference) * 1000
  end
  let mode = mode + 1
end

* SAME SAMPLE CHECK
* The first operating point again, after every alter of the run: any redraw would move out.
alter vmarginintact dc = 0
alter vnormal dc = $&supply_level
alter vbitline dc = 0.2
op
let second_out = v(xcore.out)
let repeat_uv = abs(second_out - first_out) * 1e6

echo "offset_mv = $&offset_t2k"
echo "offset_top_mv = $&offset_top"
echo "offset_t1k_mv = $&offset_t1k"
echo "repeat_uv = $&repeat_uv"

* MARGIN COMBINATIONS
* The margin trips move by these, not by one tap's offset alone.
let blown_combo = offset_top - 2 * offset_t2k
let intact_combo = 2 * offset_t1k - offset_t2k
echo "margin_blown_combo_mv = $&blown_combo"
echo "margin_intact_combo_mv = $&intact_combo"
.endc
