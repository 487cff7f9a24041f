.subckt fs_preamp vdd vss inf inr pb pc out outr
xtail cs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4
xinf outr inf cs vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29
xinr out inr cs vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29
.ends fs_preamp

.subckt fs_latch vdd vss clk inp inn q qb
xinp dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1
xnosize dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt nf=1
.ends fs_latch
