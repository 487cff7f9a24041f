fs_fusesel select: select rising to the bitline settled within 0.1 %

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

* SWITCHES AND FUSES
* The six unselected fuses are intact, so that their drains load the bitline most closely.
xselect f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 dd en 0 fs_fusesel
rprevious bl f0 4k
rfuse bl f1 1k
rfuse2 bl f2 150
rfuse3 bl f3 150
rfuse4 bl f4 150
rfuse5 bl f5 150
rfuse6 bl f6 150
rfuse7 bl f7 150

* CHIP WIRING
.include integrator_wiring.inc

* BENCH
.include select_bench.inc
.end
