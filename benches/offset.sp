fusesense offset: input-referred offset of preamp plus latch at the three taps

.include ../cells/fs_core.spice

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
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k

* STROBE THROUGH A KIT BUFFER
vstrobe strobe_source 0 pwl(0 0 2n 0 2.3n {vdd})
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f $ estimated wire load

* READ PATH
xmirror vdd 0 iref en ifuse ilad pb pc fs_mirror
rsink ifuse 0 1k
xselect 0 0 0 0 0 0 0 0 s0 s1 s2 s3 s4 s5 s6 s7 bot en 0 fs_fusesel
xcore vdd 0 bl pb pc ilad t2k t1k bot sn smb smi strobe q qb fs_core

* BITLINE SOURCE
* The bench source stands for the fuse, about 1 kohm.
vbitline bitline_drive 0 0.2
rbitline bitline_drive bl 1k
cbl bl 0 60f $ estimated wire load

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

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
  let low = balance - 3m
  let high = balance + 3m
  let step = 0
  while step < 8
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
  if low = balance - 3m
    echo "offset_mv = none: the latch trips more than 3 mV below the preamp balance"
    quit
  end
  if high = balance + 3m
    echo "offset_mv = none: the latch trips more than 3 mV above the preamp balance"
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
.endc
.end
