fusesense model: mirror output currents at the read voltages

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p
iref iref 0 20u
rrefsource iref 0 20meg

* ENABLE
ven enable_drive 0 {vdd}
ren enable_drive en 1k

* OUTPUTS HELD AT THEIR READ VOLTAGES
* ifuse at each mode's bitline trip level and ilad at the ladder top, from the ladder and offset decks.
vbitline ifuse 0 {v_bitline_t2k}
vtop ilad 0 {v_top}

* MIRROR AND ITS TAIL LOAD
xmirror vdd 0 iref en ifuse ilad pb pc pt fs_mirror
xtail tail pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
rtail tail 0 20k

.control
* Vectors made before the first analysis stay in the constant plot through destroy.
let i_ladder = 0
let i_fuse_t1k = 0
let i_fuse_t2k = 0
let i_fuse_top = 0
op
let i_ladder = i(vtop)
let i_fuse_t2k = i(vbitline)
destroy all
alter vbitline dc = {v_bitline_t1k}
op
let i_fuse_t1k = i(vbitline)
destroy all
alter vbitline dc = {v_bitline_top}
op
let i_fuse_top = i(vbitline)
print i_ladder i_fuse_t1k i_fuse_t2k i_fuse_top
.endc
.end
