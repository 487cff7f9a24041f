* fs_readpath: mirror, select switches and core

.include fs_core.spice

.subckt fs_readpath vdd vss iref bl f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 en sn smb smi strobe q qb
xmirror vdd vss iref en bl top pb pc pt fs_mirror
xselect f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 bot en vss fs_fusesel
* The core's pb pin is the preamp's tail gate, so it takes pt, which en gates.
xcore vdd vss bl pt pc top t2k t1k bot sn smb smi strobe q qb fs_core

.ends fs_readpath
