fusesense headroom: preamp pair saturation margin and gain at the three taps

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

* STROBE LOW, LATCH IN RESET
vstrobe strobe_source 0 0
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f $ estimated wire load

* READ PATH
xmirror vdd 0 iref en ifuse ilad pb pc pt fs_mirror
rsink ifuse 0 1k
xselect 0 0 0 0 0 0 0 0 s0 s1 s2 s3 s4 s5 s6 s7 bot en 0 fs_fusesel
xcore vdd 0 bl pt pc ilad t2k t1k bot sn smb smi strobe q qb fs_core

* BITLINE SOURCE
vbitline bitline_drive 0 0.2
rbitline bitline_drive bl 1k
cbl bl 0 60f $ estimated wire load

.control
* Vectors made before the first analysis stay in the constant plot through destroy.
let supply_level = 0
let mode = 0
let tap_level = 0
let start = 0
let stop = 0
let pair_margin = 0
let tail_margin = 0
let load_level = 0
let gain = 0

op
let supply_level = v(supply)
destroy all

* ONE OPERATING POINT AND ONE SWEEP A TAP
* mode 0 normal (t2k), 1 margin-blown (top), 2 margin-intact (t1k)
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
  op
  let tap_level = v(xcore.vref)
  destroy all

  * pair and tail with the bitline on the tap
  alter vbitline dc = $&tap_level
  op
  let pair_margin = (abs(@m.xcore.xpreamp.xinf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xpreamp.xinf.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  let tail_margin = (abs(@m.xcore.xpreamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xpreamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  let load_level = v(xcore.outr)
  destroy all

  * small-signal gain where the outputs cross
  let start = tap_level - 0.03
  let stop = tap_level + 0.03
  dc vbitline $&start $&stop 0.25m
  let difference = v(xcore.out) - v(xcore.outr)
  let slope = deriv(difference)
  let nearest = abs(difference) eq vecmin(abs(difference))
  let gain = mean(slope * nearest) / mean(nearest)
  destroy all

  if mode = 0
    echo "tap_t2k_v = $&tap_level"
    echo "load_vgs_t2k_v = $&load_level"
    echo "pair_margin_t2k_mv = $&pair_margin"
    echo "tail_margin_t2k_mv = $&tail_margin"
    echo "gain_t2k = $&gain"
  end
  if mode = 1
    echo "tap_top_v = $&tap_level"
    echo "load_vgs_top_v = $&load_level"
    echo "pair_margin_top_mv = $&pair_margin"
    echo "tail_margin_top_mv = $&tail_margin"
    echo "gain_top = $&gain"
  end
  if mode = 2
    echo "tap_t1k_v = $&tap_level"
    echo "load_vgs_t1k_v = $&load_level"
    echo "pair_margin_t1k_mv = $&pair_margin"
    echo "tail_margin_t1k_mv = $&tail_margin"
    echo "gain_t1k = $&gain"
  end
  let mode = mode + 1
end
.endc
.end
