* Wiring of the chip around the read path, eight-fuse build: the bitline's run past the fuses and the
* sequencer's select and enable lines to the macro's pins. The macro's own wiring is in its extraction.

* BITLINE
* about 300 um of metal 2 past eight fuses
cbl bl 0 60f

* SELECT AND ENABLE LINES
cs0 s0 0 30f
cs1 s1 0 30f
cs2 s2 0 30f
cs3 s3 0 30f
cs4 s4 0 30f
cs5 s5 0 30f
cs6 s6 0 30f
cs7 s7 0 30f
cen en 0 30f
