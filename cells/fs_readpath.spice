* fs_readpath: mirror, select switches and core

.include fs_core.spice

.subckt fs_readpath vdd vss iref bl f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 en sn smb smi strobe q qb
xmirror vdd vss iref en bl top pb pc pt fs_mirror
xselect f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 bot en vss fs_fusesel
* The core's pb pin is the preamp's tail gate, so it takes pt, which en gates.
xcore vdd vss bl pt pc top t2k t1k bot sn smb smi strobe q qb fs_core

* ESTIMATED WIRE LOADS
* bitline runs past eight fuses, about 300 um of metal 2
cbl bl vss 60f
cs0 s0 vss 30f
cs1 s1 vss 30f
cs2 s2 vss 30f
cs3 s3 vss 30f
cs4 s4 vss 30f
cs5 s5 vss 30f
cs6 s6 vss 30f
cs7 s7 vss 30f
cen en vss 30f
cpt pt vss 20f
.ends fs_readpath
