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

* SELECTS
* Sequence: fuse 1 is selected in the operating point, as the sequencer holds s0 through the wake,
* and s1 falls at 81 ns as s2 rises. The static searches rewrite both, so that fuse 2 is selected
* in the operating point.
vs1 s1_drive 0 pwl(0 {vdd} 81n {vdd} 81.3n 0)
rs1 s1_drive s1 1k
vs2 s2_drive 0 pwl(0 0 81n 0 81.3n {vdd})
rs2 s2_drive s2 1k

* STROBE THROUGH A KIT BUFFER
* Sequence: the first pulse reads fuse 1 and falls with the s2 edge; the second rises 40 ns after
* s2 and falls where the sequencer's shadow register takes q. The static searches strobe at 60 ns.
vstrobe strobe_source 0 pwl(0 0 41n 0 41.3n {vdd} 81n {vdd} 81.3n 0 121n 0 121.3n {vdd} 161n {vdd} 161.3n 0)
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f $ estimated wire load

* STEPPED FUSES
rfuse1 bl f1 4k
rfuse2 bl f2 1k

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2
