* Wiring of the chip around the read path, sixteen-fuse build: the bitline's run past both halves of
* the fuse array and the sequencer's select and enable lines to the macro's pins. The macro's own
* wiring is in its extraction.

* BITLINE
* about 600 um of metal 2 past sixteen fuses, the pairs' two halves end to end
cbl bl 0 120f

* SELECT AND ENABLE LINES
cs0 s0 0 30f
cs1 s1 0 30f
cs2 s2 0 30f
cs3 s3 0 30f
cs4 s4 0 30f
cs5 s5 0 30f
cs6 s6 0 30f
cs7 s7 0 30f
cs8 s8 0 30f
cs9 s9 0 30f
cs10 s10 0 30f
cs11 s11 0 30f
cs12 s12 0 30f
cs13 s13 0 30f
cs14 s14 0 30f
cs15 s15 0 30f
cen en 0 30f
