fusesense model: ladder taps and switch drops at the read currents

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p

* READ CURRENTS
* Taken from the mirror deck, behind about the output resistance of the cascoded outputs.
ifuse vdd f0 {i_fuse}
rfusesource vdd f0 20meg
iladder vdd top dc {i_ladder} ac 1
rladdersource vdd top 20meg

* SWITCH CONTROLS
vselect select_drive 0 {vdd}
rselect select_drive s0 1k
ven enable_drive 0 {vdd}
ren enable_drive en 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k

* TAP CONTROLS
vnormal normal_drive 0 {vdd}
rnormal normal_drive sn 1k
rmarginblown smb 0 1k
rmarginintact smi 0 1k

* LATCH HELD IN RESET
vstrobe strobe_in 0 0
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f

* BLOCKS
xselect f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 bot en 0 fs_fusesel
xcore vdd 0 bl pb pb top t2k t1k bot sn smb smi strobe q qb fs_core
vbitline bitline_drive 0 {v_bitline}
rbitline bitline_drive bl 1k
cbl bl 0 60f
ibias pb 0 20u
rbiassource pb 0 20meg
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

.option sparse
.control
op
let r_switch = v(f0) / {i_fuse}
let r_dummy = v(bot) / {i_ladder}
let r_t1k = (v(t1k) - v(bot)) / {i_ladder}
let r_t2k = (v(t2k) - v(bot)) / {i_ladder}
let r_top = (v(top) - v(bot)) / {i_ladder}
let v_t1k = v(t1k)
let v_t2k = v(t2k)
let v_top = v(top)
print r_switch r_dummy r_t1k r_t2k r_top v_t1k v_t2k v_top

* POLY NOISE
* Thermal noise at the normal tap, well under the tap's pole and above the resistors' corner
noise v(t2k) iladder lin 3 0.5meg 1.5meg
setplot noise1
let tap_noise = onoise_spectrum[1]
print tap_noise
.endc
.end
