.subckt fs_mirror vdd vss iref en ifuse ilad pb pc pt

* REFERENCE BRANCH
* The 20 uA returns through xbias, so pc sits 0.21 V under pb and every bias comes from iref.
* Junction areas follow layout/fs_mirror.tcl, where a unit shares its source columns with its
* neighbours in the array, and a cascode has its drain on its two outer columns.
xref xref pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 48 um2 a unit: I_F/I_L sigma 0.32 % at slow
xrefc pb pc xref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ l=0.7 keeps off leakage near 0.13 uA at ff, 125 C
xbias pb pc vss sky130_fd_pr__res_high_po w=1.41 l=45 $ 10.6 kohm: the units' V_SD clears V_DSAT
xpin pc iref vss sky130_fd_pr__res_high_po w=1.41 l=1 $ 0.5 kohm joins the pin to pc, 10 mV

* FUSE OUTPUT, TEN UNITS
* The units share one drain node, sfuse, as drawn. Their cascodes are in parallel either way.
xfuse0 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec0 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xfuse1 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec1 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xfuse2 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec2 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xfuse3 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec3 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xfuse4 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec4 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xfuse5 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec5 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xfuse6 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec6 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xfuse7 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec7 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xfuse8 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec8 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xfuse9 sfuse pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xfusec9 ifuse pco sfuse vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc

* LADDER OUTPUT, FIVE UNITS
* The units share sladder, as the fuse units share sfuse.
xladder0 sladder pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xladderc0 ilad pco sladder vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xladder1 sladder pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xladderc1 ilad pco sladder vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xladder2 sladder pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xladderc2 ilad pco sladder vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xladder3 sladder pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xladderc3 ilad pco sladder vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc
xladder4 sladder pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as xref
xladderc4 ilad pco sladder vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cascode as xrefc

* OUTPUT CASCODE GATES
* en low lifts pco to vdd and leaves pb biased, so a wake recharges one small node.
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the two pmos pass gates
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the two pmos pass gates
xpassn pco en pc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes pc at slow, 0.38 V
xpassp pco enb pc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes pc at fast, 1.1 V
xoff pco en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts 0.7 pF of cascode gates in a few ns

* PREAMP TAIL GATE
* pt follows pb while en is high and sits at vdd while it is low, so the preamp's tail is off after
* the read while pb and the mirror units stay biased for the next wake.
xtailpassn pt en pb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes pb at slow, 0.6 V
xtailpassp pt enb pb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes pb at fast, 1.3 V
xtailoff pt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail's 96 um2 gate at vdd
.ends fs_mirror
