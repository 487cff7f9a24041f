fusesense ladder: tap ratios of the drawn ladder

.include ../cells/fs_core.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p

* LADDER CURRENT
* 100 uA behind about the output resistance of the mirror's cascoded ladder output
iladder vdd top 100u
rladdersource vdd top 20meg

* LADDER DUMMY SWITCH
ven enable_drive 0 {vdd}
ren enable_drive en 1k
xdummy bot en 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAP CONTROLS AND LATCH HELD IN RESET
vnormal normal_drive 0 {vdd}
rnormal normal_drive sn 1k
rmarginblown smb 0 1k
rmarginintact smi 0 1k
vstrobe strobe_in 0 0
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f $ estimated wire load

* CORE
ibias pb 0 20u
rbiassource pb 0 20meg
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcore vdd 0 bl pb pb top t2k t1k bot sn smb smi strobe q qb fs_core
vbitline bitline_drive 0 0.2
rbitline bitline_drive bl 1k
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

* RATIOS
* The normal trip is half of R(t2k) against R(t1k), so the first ratio is the ladder's share of
* the trip error; the second is the margin-blown tap's.
.control
op
let r_t1k = v(t1k) - v(bot)
let ratio_pct = ((v(t2k) - v(bot)) / (2 * r_t1k) - 1) * 100
let top_ratio_pct = ((v(top) - v(bot)) / (4 * r_t1k) - 1) * 100
echo "ladder_ratio_pct = $&ratio_pct"
echo "ladder_top_ratio_pct = $&top_ratio_pct"
.endc
.end
