fusesense trip_repeat: one mismatch draw holds through the steps of the trip search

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
vselect select_drive 0 {vdd}
rselect select_drive s0 1k
vnormal normal_drive 0 {vdd}
rnormal normal_drive sn 1k
rmarginblown smb 0 1k
rmarginintact smi 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k

* STROBE THROUGH A KIT BUFFER
vstrobe strobe_source 0 pulse(0 {vdd} 60n 0.3n 0.3n 40n 200n)
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f

* READ PATH
xmirror vdd 0 iref en bl ilad pb pc fs_mirror
vmeter ilad top 0
xselect f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 bot en 0 fs_fusesel
xcore vdd 0 bl pb pc top t2k t1k bot sn smb smi strobe q qb fs_core
* bitline wire load, as in fs_readpath
cbl bl 0 60f
rfuse bl f0 1k

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

* SAME FUSE, BEFORE AND AFTER ANOTHER STEP
* The ladder current and the 1 kOhm tap must come out the same before and after a step to 1.5 kOhm,
* or the search would be comparing steps on different circuits. Vectors made before the first
* analysis live in the constant plot and outlive destroy.
.control
save i(vmeter) v(t1k) v(bot)
let i_first = 0
let v_first = 0
let i_second = 0
let v_second = 0
let i_step = 0
let repeat_ppm = 0
let step_ppm = 0
let i_first_ua = 0
let r_t1k = 0
alter rfuse = 1000
tran 0.2n 110n
let i_first = i(vmeter)[length(i(vmeter)) - 1]
let v_first = v(t1k)[length(v(t1k)) - 1] - v(bot)[length(v(bot)) - 1]
destroy all
alter rfuse = 1500
tran 0.2n 110n
let i_step = i(vmeter)[length(i(vmeter)) - 1]
destroy all
alter rfuse = 1000
tran 0.2n 110n
let i_second = i(vmeter)[length(i(vmeter)) - 1]
let v_second = v(t1k)[length(v(t1k)) - 1] - v(bot)[length(v(bot)) - 1]
* the larger of the two relative changes, in parts per million
let repeat_ppm = abs(i_second - i_first) / abs(i_first) * 1e6
if abs(v_second - v_first) / abs(v_first) * 1e6 > repeat_ppm
  let repeat_ppm = abs(v_second - v_first) / abs(v_first) * 1e6
end
* the step itself must move the ladder current a little, through the mirror's output resistance
let step_ppm = abs(i_step - i_first) / abs(i_first) * 1e6
let i_first_ua = i_first * 1e6
let r_t1k = v_first / abs(i_first)
echo "i_ladder_ua = $&i_first_ua"
echo "r_t1k_ohm = $&r_t1k"
echo "step_ppm = $&step_ppm"
echo "repeat_ppm = $&repeat_ppm"
.endc
.end
