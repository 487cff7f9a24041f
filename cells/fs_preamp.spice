.subckt fs_preamp vdd vss inf inr pb pc out outr

* TAIL
* pc stays unconnected: a tail cascode would not fit in the 0.32 V left to the tail at the top tap at slow.
xtail cs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ two fs_mirror units (16/3) on pb, 40 uA

* INPUT PAIR
* The pair's n-well is tied to vdd, not to cs. The body effect lifts |V_T| most at the low taps, where
* the pair would otherwise leave saturation at fast and 125 C; at the top tap the source sits high and the tail keeps its headroom.
xinf outr inf cs vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=29 pd=164.6 ps=205.8 $ 640 um2: 10.89 / sqrt(640) = 0.43 mV a device, dVT1 0.61 mV; l=4 raises V_SG for headroom
xinr out inr cs vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=29 pd=164.6 ps=205.8 $ as xinf

* LOAD MIRROR
xdiode outr outr vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=6 ad=8.7 as=11.6 pd=63.48 ps=84.64 $ 240 um2: 5.456 / sqrt(240) = 0.35 mV a device, dVT3 0.50 mV; lvt holds V_GS to 0.46-0.58 V
xmirror out outr vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=6 ad=8.7 as=11.6 pd=63.48 ps=84.64 $ as xdiode

* OFFSET BUDGET
* Differential Amplifiers (lecture notes), section on input offset voltage:
* Vos^2 = dVT1^2 + (gm3/gm1)^2 dVT3^2 + (I_D/gm1)^2 (dB1^2 + dB3^2) + (Vos,latch / A)^2
* Kit A_VT (sw_mm_vth0): pfet_01v8_lvt 10.89, pfet_01v8 5.856, nfet_01v8 3.356, nfet_01v8_lvt 5.456 mV um.
* Operating point at tt, normal tap, 21 uA a side: gm3/gm1 = 1.22, I_D/gm1 = 0.080 V, A = 93.
* The kit draws no beta mismatch, so the beta term is zero in simulation; each 1 % of dB1 or dB3 would add 0.8 mV.
* Vos = sqrt(0.61^2 + (1.22 x 0.50)^2 + 0 + (12 mV / 93)^2) = 0.87 mV sigma; 30 Monte Carlo samples give 0.91 mV
.ends fs_preamp
