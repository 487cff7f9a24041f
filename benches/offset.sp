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
xmirror vdd 0 iref en ifuse ilad pb pc pt fs_mirror
rsink ifuse 0 1k
xselect 0 0 0 0 0 0 0 0 s0 s1 s2 s3 s4 s5 s6 s7 bot en 0 fs_fusesel
xcore vdd 0 bl pt pc ilad t2k t1k bot sn smb smi strobe q qb fs_core

* BITLINE SOURCE
* The bench source stands for the fuse, about 1 kohm.
vbitline bitline_drive 0 0.2
rbitline bitline_drive bl 1k
cbl bl 0 60f $ estimated wire load

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

.include offset_search.inc

.end
