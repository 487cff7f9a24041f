* Eight-fuse read path with the chip's wiring to it, its idle selects and the fuses that a bench
* does not step

* READ PATH AND THE CHIP'S WIRING TO IT
xread vdd 0 iref bl f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 en sn smb smi strobe q qb fs_readpath
.include integrator_wiring.inc

* IDLE SELECTS
rs0 s0 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k

* OTHER FUSES
* Intact, so that each off switch's drain loads the bitline through the least resistance
rfuse0 bl f0 150
rfuse3 bl f3 150
rfuse4 bl f4 150
rfuse5 bl f5 150
rfuse6 bl f6 150
rfuse7 bl f7 150
