fs_fusesel16 select: select rising to the bitline settled within 0.1 %, sixteen-fuse build

.include ../cells/fs_core.spice
.include ../cells/fs_preamp.spice
.include ../cells/fs_latch.spice
.include ../cells/fs_ladder.spice

* UNSELECTED
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k
rs8 s8 0 1k
rs9 s9 0 1k
rs10 s10 0 1k
rs11 s11 0 1k
rs12 s12 0 1k
rs13 s13 0 1k
rs14 s14 0 1k
rs15 s15 0 1k

* SWITCHES AND FUSES
* The fourteen unselected fuses are intact at 150 ohm, the lowest fuse value read, which ties each
* off switch's drain and its track most closely to the bitline.
xselect f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 dd en 0 fs_fusesel16
rprevious bl f0 4k
rfuse bl f1 1k
rfuse2 bl f2 150
rfuse3 bl f3 150
rfuse4 bl f4 150
rfuse5 bl f5 150
rfuse6 bl f6 150
rfuse7 bl f7 150
rfuse8 bl f8 150
rfuse9 bl f9 150
rfuse10 bl f10 150
rfuse11 bl f11 150
rfuse12 bl f12 150
rfuse13 bl f13 150
rfuse14 bl f14 150
rfuse15 bl f15 150

* CHIP WIRING
.include integrator_wiring16.inc

* BENCH
.include select_bench.inc
.end
