.subckt fs_preamp vdd vss inf inr pb pc out outr

* TAIL
* pc stays unconnected: a tail cascode would not fit in the 0.34 V left to the tail at the top tap at slow.
xtail cs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ two fs_mirror units (16/3) on pb, 40 uA

* INPUT PAIR
* The pair's n-well is tied to vdd, not to cs. The body effect lifts |V_T| most at the low taps, where
* the pair would otherwise leave saturation at fast and 125 C; at the top tap the source sits high and the tail keeps its headroom.
xinf outr inf cs vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8 $ 320 um2: 10.89 / sqrt(320) = 0.61 mV a device, dVT1 0.86 mV; no larger, its gate charge kicks the 4 kohm top tap
xinr out inr cs vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8 $ as xinf

* LOAD MIRROR
xdiode outr outr vss vss sky130_fd_pr__nfet_01v8_lvt w=192 l=1 nf=8 ad=27.84 as=34.8 pd=98.32 ps=122.9 $ 192 um2: 5.456 / sqrt(192) = 0.39 mV a device, dVT3 0.56 mV; W/L 192 keeps V_GS low enough for the pair to stay saturated at t1k at fs, 1.62 V, 125 C
xmirror out outr vss vss sky130_fd_pr__nfet_01v8_lvt w=192 l=1 nf=8 ad=27.84 as=34.8 pd=98.32 ps=122.9 $ as xdiode

* OUTPUT CLAMP
* A far fuse drives out up to the common source, and the equalizer's engage then pulls it down
* through xinr, whose gate charge kicks the reference tap by up to 0.29 V. The anti-parallel diodes
* hold out - outr near 0.45 V instead. Near the trip they are off: at fs, 1.62 V, 125 C, tap t1k the
* gain at balance is 9.24 with and without them (schematic, DC sweep of bl).
xclampup out out outr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ W/L 16: at slow, 125 C W/L 4 needs a 1.2 ns longer period and W/L 32 gains 0.14 ns
xclampdown outr outr out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=1.16 pd=18.32 ps=9.16 $ as xclampup; drawn with its drain, outr, on the row's outer columns

* OFFSET BUDGET
* Differential Amplifiers (lecture notes), section on input offset voltage:
* Vos^2 = dVT1^2 + (gm3/gm1)^2 dVT3^2 + (I_D/gm1)^2 (dB1^2 + dB3^2) + (Vos,latch / A)^2
* Kit A_VT (sw_mm_vth0): pfet_01v8_lvt 10.89, pfet_01v8 5.856, nfet_01v8 3.356, nfet_01v8_lvt 5.456 mV um.
* Operating point at tt, normal tap (model bench, schematic preamp): gm1 0.307 mS, gm3 0.477 mS, so
* gm3/gm1 = 1.56 with the load deep in weak inversion, I_D/gm1 = 0.065 V, A = 35.
* The kit draws no beta mismatch, so the beta term is zero in simulation; each 1 % of dB1 or dB3 would add 0.65 mV.
* Vos = sqrt(0.86^2 + (1.56 x 0.56)^2 + 0 + (15.4 mV / 35)^2) = 1.30 mV sigma; 30 Monte Carlo samples of the
* extracted core give 1.46 mV at tt
* SPEED AGAINST OFFSET
* The pair's gate area is capped by recovery, not offset: when the bitline steps by 0.6 V the common source
* follows, and the gate charge of the pair pulls the reference tap, which settles through up to 4 kohm.
* At 640 um2 a device this took 50 ns at fast; at 320 um2 it takes 22 ns (recovery bench, fast -40 C).
.ends fs_preamp
