fs_core: comparator offsets of the drawn core at its three taps

.include ../cells/fs_core.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p

* TAIL BIAS
* One fs_mirror unit as a diode at the reference current, so the tail's two units carry 40 uA.
ibias pb 0 20u
rbiassource pb 0 20meg
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* LADDER CURRENT
* 100 uA behind about the output resistance of the mirror's cascoded ladder output
iladder vdd top 100u
rladdersource vdd top 20meg

* LADDER DUMMY SWITCH
ven enable_drive 0 {vdd}
ren enable_drive en 1k
xdummy bot en 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAP CONTROLS
vnormal normal_drive 0 {vdd}
rnormal normal_drive sn 1k
vmarginblown blown_drive 0 0
rmarginblown blown_drive smb 1k
vmarginintact intact_drive 0 0
rmarginintact intact_drive smi 1k

* STROBE THROUGH A KIT BUFFER
vstrobe strobe_source 0 pwl(0 0 2n 0 2.3n {vdd})
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f $ estimated wire load

* CORE
* pc goes nowhere inside the core, so it is simply joined to pb.
xcore vdd 0 bl pb pb top t2k t1k bot sn smb smi strobe q qb fs_core

* BITLINE SOURCE
* The bench source stands for the fuse, about 1 kohm.
vbitline bitline_drive 0 0.2
rbitline bitline_drive bl 1k
cbl bl 0 60f $ estimated wire load

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

.include offset_search.inc

.end
