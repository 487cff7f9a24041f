* Sixteen-fuse build in the whole-circuit reads: fuses, read path, wiring and sequencer

.include ../cells/fs_readpath16.spice
.include sequencer_pairs.inc

* FUSES
rfuse0 bl f0 {fuse0}
rfuse1 bl f1 {fuse1}
rfuse2 bl f2 {fuse2}
rfuse3 bl f3 {fuse3}
rfuse4 bl f4 {fuse4}
rfuse5 bl f5 {fuse5}
rfuse6 bl f6 {fuse6}
rfuse7 bl f7 {fuse7}
rfuse8 bl f8 {fuse8}
rfuse9 bl f9 {fuse9}
rfuse10 bl f10 {fuse10}
rfuse11 bl f11 {fuse11}
rfuse12 bl f12 {fuse12}
rfuse13 bl f13 {fuse13}
rfuse14 bl f14 {fuse14}
rfuse15 bl f15 {fuse15}

* READ PATH AND SEQUENCER
xread vdd 0 iref bl f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 en sn smb smi strobe q qb fs_readpath16
.include integrator_wiring16.inc
xcontrol vdd 0 clk re mode1 mode0 q s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ strobe sn smb smi en shadow0 shadow1 shadow2 shadow3 shadow4 shadow5 shadow6 shadow7 done split fs_control16
