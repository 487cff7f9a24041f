fusesense bias: mirror, select switches and reference ladder

.param force_ohm=1e12

* SUPPLY AND REFERENCE
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 100p
vmeter_mirror vdd vdd_mirror 0
isink iref_bench 0 dc 20u pwl(0 0 0.2u 0 1.2u 20u)
rsource iref_bench 0 100meg
vmeter_ref iref iref_bench 0

* CONTROLS
ven enable_drive 0 dc {vdd} pwl(0 0 3u 0 3.0005u {vdd})
renable enable_drive en 1k
vselect select_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rselect select_drive s0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k
vnormal normal_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rnormal normal_drive sn 1k
rmarginblown smb 0 1k
rmarginintact smi 0 1k
* One strobe after the wake gives the latch a defined state.
vstrobe strobe_drive 0 pwl(0 0 4u 0 4.0005u {vdd} 4.04u {vdd} 4.0405u 0)
rstrobe strobe_drive strobe 1k

* BIAS AND REFERENCE SIDE
xmirror vdd_mirror 0 iref en ifuse ilad pb pc pt fs_mirror
vmeter_fuse ifuse bl 0
vmeter_ladder ilad top 0
xselect f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 bot en 0 fs_fusesel
xladder top t2k t1k bot sn smb smi vref 0 fs_ladder

* BENCH FUSES
rfuse0 bl fuse0 1k
vmeter_f0 fuse0 f0 0
rfuse1 bl f1 150
rfuse2 bl f2 150
rfuse3 bl f3 150
rfuse4 bl f4 150
rfuse5 bl f5 150
rfuse6 bl f6 150
rfuse7 bl f7 150

* NEXT STAGE
vmeter_preamp vdd vdd_preamp 0
xpreamp vdd_preamp 0 bl vref pt pc out outr fs_preamp
xlatch vdd 0 strobe out outr q qb fs_latch

* WIRE LOADS
* The chip's wiring to the read path, and estimates for the wires that the core's and the macro's
* extractions hold, since this bench holds the schematic preamp and no macro.
.include integrator_wiring.inc
cpt pt 0 20f
cvref vref 0 20f
cout out 0 15f
coutr outr 0 15f

* COMPLIANCE SOURCES
* Left at 1 Tohm in the transient, then dropped to 1 mohm to hold both outputs at vforce.
vforce force 0 dc 0.2
rforce_fuse bl force {force_ohm}
rforce_ladder top force {force_ohm}

* Gear integration, because trapezoidal ringing put 1 % of noise on the meter currents.
.option method=gear reltol=1e-4

.control
save v(top) v(t2k) v(t1k) v(bot) v(f0) v(iref)
+ i(vmeter_fuse) i(vmeter_ladder) i(vmeter_f0) i(vmeter_mirror) i(vmeter_ref) i(vmeter_preamp)
tran 0.5n 4.3u 0 2n

* IDLE WITH EN LOW
meas tran i_mirror_idle avg i(vmeter_mirror) from=2.5u to=2.9u
meas tran i_ref_idle avg i(vmeter_ref) from=2.5u to=2.9u
let idle_ua = (i_mirror_idle - i_ref_idle) * 1e6

* SETTLED READ
meas tran i_fuse find i(vmeter_fuse) at=3.95u
meas tran i_ladder find i(vmeter_ladder) at=3.95u
meas tran i_tail find i(vmeter_preamp) at=3.95u
meas tran i_f0 find i(vmeter_f0) at=3.95u
meas tran v_t1k find v(t1k) at=3.95u
meas tran v_t2k find v(t2k) at=3.95u
meas tran v_top find v(top) at=3.95u
meas tran v_bot find v(bot) at=3.95u
meas tran v_f0 find v(f0) at=3.95u
meas tran v_iref find v(iref) at=3.95u
let i_fuse_ua = i_fuse * 1e6
let i_lad_ua = i_ladder * 1e6
let v_t1k_mv = v_t1k * 1e3
let v_t2k_mv = v_t2k * 1e3
let v_top_mv = v_top * 1e3
let v_bot_mv = v_bot * 1e3
let v_iref_mv = v_iref * 1e3
let r_sw_ohm = v_f0 / i_f0
let r_dmy_ohm = v_bot / i_ladder
let r_t1k_ohm = (v_t1k - v_bot) / i_ladder
let r_t2k_ohm = (v_t2k - v_bot) / i_ladder
let r_top_ohm = (v_top - v_bot) / i_ladder
let drop_match_mv = (i_f0 * r_sw_ohm - i_ladder * r_dmy_ohm) * 1e3
let ratio_err_pct = (i_fuse / i_ladder / 2 - 1) * 100

* WAKE
* The last sample with the fuse current outside 0.1 % or the preamp's tail outside 1 % of its
* settled value marks the wake, so no measure can fail. The window closes before the strobe, whose
* kickback on bl is not part of the wake.
let fuse_error = abs(i(vmeter_fuse) / i_fuse - 1)
let tail_error = abs(i(vmeter_preamp) / i_tail - 1)
let late = (time gt 3u) * (time lt 3.95u)
let fuse_outside = (fuse_error gt 0.001) * late
let tail_outside = (tail_error gt 0.01) * late
let fuse_wake_ns = (vecmax(time * fuse_outside) - 3u) * 1e9
let tail_wake_ns = (vecmax(time * tail_outside) - 3u) * 1e9
let wake_ns = max(fuse_wake_ns, tail_wake_ns)
let i_tail_ua = i_tail * 1e6

print i_fuse_ua i_lad_ua ratio_err_pct v_t1k_mv v_t2k_mv v_top_mv v_bot_mv r_sw_ohm r_dmy_ohm drop_match_mv
print r_t1k_ohm r_t2k_ohm r_top_ohm fuse_wake_ns tail_wake_ns wake_ns i_tail_ua idle_ua v_iref_mv

* COMPLIANCE
alterparam force_ohm=1m
reset
dc vforce 0.2 0.5 0.3
let i_fuse_05_ua = i(vmeter_fuse)[1] * 1e6
let i_lad_05_ua = i(vmeter_ladder)[1] * 1e6
let fuse_comp_pct = (i(vmeter_fuse)[1] / i(vmeter_fuse)[0] - 1) * 100
let lad_comp_pct = (i(vmeter_ladder)[1] / i(vmeter_ladder)[0] - 1) * 100
print i_fuse_05_ua i_lad_05_ua fuse_comp_pct lad_comp_pct
.endc
.end
