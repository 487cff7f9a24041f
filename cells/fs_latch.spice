.subckt fs_latch vdd vss clk inp inn q qb

* CLOCK
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ drives the tail, four resets and two dummies
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ half of xclkp for equal edges

* STRONGARM
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ decides 1 mV in about 2 ns at slow
xinp dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 1 um2: pair 15 mV sigma, 0.29 mV at the preamp input at tt (gain 52); small to limit kickback
xinn dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as xinp
xcrossp1 op on dp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ minimum length for regeneration speed
xcrossp2 on op dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as xcrossp1
xcrossn1 op on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum length, as xcrossp1
xcrossn2 on op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ as xcrossn1

* RESET
xresetp dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ clears a few fF within 1 ns
xresetn dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ as xresetp
xresetop op clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ as xresetp
xreseton on clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ as xresetp

* KICKBACK DUMMIES
* The tail step pushes charge into both inputs, but only inn sees a low impedance (the preamp diode),
* so the kick left on inp is an offset. Each dummy takes charge back on the falling clkb edge. The ratio 0.42
* was set with the first-cut preamp (gain 93); with the present one the mean input offset over 30 samples,
* which holds this residue, is -0.24 to -0.55 mV at tt, slow and fast (offset bench, schematic).
xdump clkb inp clkb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 0.42 of xinp, as above
xdumn clkb inn clkb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ as xdump

* SR LATCH
* on sets q and op clears it; both are low in reset, so q holds until the next rising clk.
xqp1 qs op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ stacked pull-up, four times the pull-down
xqp2 q qb qs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as xqp1
xqn1 q op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ minimum, loads op lightly
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ as xqn1
xqbp1 qbs on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as xqp1
xqbp2 qb q qbs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as xqp1
xqbn1 qb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ as xqn1
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ as xqn1

* OUTPUT EQUALIZER
* xeq shorts the preamp outputs from shortly after clk rises, once the latch has decided, until after
* clk falls and the next select. The next fuse's bitline step then starts from a balanced preamp and
* not from the rail where the last fuse left out, with the tail and the pair's common source at their
* own levels. The release sets the read time. An earlier one lets out drift the wrong way while a fuse
* read after a 4 kohm one still settles, and a later one leaves the preamp too little time to build up.
xeqdelay clkb eqdelay vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 145 kohm: with xeqcap, 6 to 9 ns to engage and 10 to 14 ns to release over corners
xeqcap vdd eqdelay vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 gate; inverted only below vdd - |V_T|, so the release is slower than the engage
xeqinvp eq eqdelay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small gate
xeqinvn eq eqdelay vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xeqinvp
xeq inp eq inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, because its source sits on outr, about 0.6 V over vss, where the body effect raises V_T
.ends fs_latch
