fusesense mirror: wake of the drawn mirror alone, after power-up and after a read

.include ../cells/fs_ladder.spice

* SUPPLY AND REFERENCE
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 100p
isink iref 0 dc 20u pwl(0 0 0.2u 0 1.2u 20u)
rsource iref 0 100meg

* CONTROLS
* First wake at 3 us, a read of 2 us, then en low for 120 ns and the second wake at 5.12 us. Three
* cycles at 25 MHz are the shortest time the sequencer holds en low between two whole reads, and
* the shortest gap gives the slowest second wake, since pb is still recovering from en's fall.
ven enable_drive 0 dc 0 pwl(0 0 3u 0 3.0005u {vdd} 5u {vdd} 5.0005u 0 5.12u 0 5.1205u {vdd})
renable enable_drive en 1k
vnormal normal_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rnormal normal_drive sn 1k
rmarginblown smb 0 1k
rmarginintact smi 0 1k
rs0 s0 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k

* MIRROR
xmirror vdd 0 iref en ifuse ilad pb pc pt fs_mirror

* FUSE OUTPUT
vmeter_fuse ifuse bl 0
rfuse bl 0 1k
.include integrator_wiring.inc

* LADDER OUTPUT
* The ladder on its normal tap, and the dummy select switch of fs_fusesel, gated by en as in the read path.
vmeter_ladder ilad top 0
xladder top t2k t1k bot sn smb smi vref 0 fs_ladder
xdummy bot en 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cvref vref 0 20f

* PREAMP TAIL
* A copy of fs_preamp's xtail. Its drain load stands for the pair's common source, near 0.8 V at
* the tail's 40 uA as in the bias bench at tt.
xtail cs pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
rtail cs 0 20k
cpt pt 0 20f

* Gear integration, because trapezoidal ringing put 1 % of noise on the meter currents.
.option method=gear reltol=1e-4

.control
save i(vmeter_fuse) i(vmeter_ladder)
tran 0.5n 7.1u 0 2n

* SETTLED CURRENTS
* Each read's last value is its final one. The drift over the last 400 ns of each read shows it has settled.
meas tran i_first find i(vmeter_fuse) at=4.9u
meas tran i_first_before find i(vmeter_fuse) at=4.5u
meas tran i_again find i(vmeter_fuse) at=7.02u
meas tran i_again_before find i(vmeter_fuse) at=6.62u
meas tran i_ladder find i(vmeter_ladder) at=7.02u
let i_fuse_ua = i_again * 1e6
let i_lad_ua = i_ladder * 1e6
let ratio_err_pct = (i_again / i_ladder / 2 - 1) * 100
let drift_first_pct = (i_first / i_first_before - 1) * 100
let drift_again_pct = (i_again / i_again_before - 1) * 100

* WAKE
* The last sample with the fuse current outside 0.1 % of its final value marks each wake. A current
* that never leaves the band gives a negative wake, and one that never enters it the whole read,
* so neither can pass.
let fuse_current = i(vmeter_fuse)
let first_read = (time gt 3u) * (time lt 4.9u)
let second_read = (time gt 5.12u) * (time lt 7.02u)
let first_outside = (abs(fuse_current / i_first - 1) gt 0.001) * first_read
let second_outside = (abs(fuse_current / i_again - 1) gt 0.001) * second_read
let wake_first_ns = (vecmax(time * first_outside) - 3u) * 1e9
let wake_again_ns = (vecmax(time * second_outside) - 5.12u) * 1e9
let wake_ns = max(wake_first_ns, wake_again_ns)

print wake_ns wake_first_ns wake_again_ns i_fuse_ua i_lad_ua ratio_err_pct drift_first_pct drift_again_pct
.endc
.end
