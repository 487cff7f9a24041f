* Eight-fuse build in the whole-circuit reads: fuses, read path, wiring and sequencer

.include ../cells/fs_readpath.spice
.include sequencer.inc

* FUSES
rfuse0 bl f0 {fuse0}
rfuse1 bl f1 {fuse1}
rfuse2 bl f2 {fuse2}
rfuse3 bl f3 {fuse3}
rfuse4 bl f4 {fuse4}
rfuse5 bl f5 {fuse5}
rfuse6 bl f6 {fuse6}
rfuse7 bl f7 {fuse7}

* READ PATH AND SEQUENCER
xread vdd 0 iref bl f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 en sn smb smi strobe q qb fs_readpath
.include integrator_wiring.inc
xcontrol vdd 0 clk re mode1 mode0 q s0 s1 s2 s3 s4 s5 s6 s7 strobe sn smb smi en
+ shadow0 shadow1 shadow2 shadow3 shadow4 shadow5 shadow6 shadow7 done fs_control
