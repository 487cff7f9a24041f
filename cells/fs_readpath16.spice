* fs_readpath16: mirror, sixteen select switches and core, for the vote over fuse pairs

.include fs_core.spice

.subckt fs_readpath16 vdd vss iref bl f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 en sn smb smi strobe q qb
xmirror vdd vss iref en bl top pb pc pt fs_mirror
xselect f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 bot en vss fs_fusesel16
* The core's pb pin is the preamp's tail gate, so it takes pt, which en gates.
xcore vdd vss bl pt pc top t2k t1k bot sn smb smi strobe q qb fs_core

.ends fs_readpath16
