fusesense model: preamp small-signal parameters at the three tap voltages

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p

* TAIL BIAS
* One fs_mirror unit as a diode at the reference current, so the tail carries 40 uA.
ibias pb 0 20u
rbiassource pb 0 20meg
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* INPUTS
vforward forward_drive 0 {v_t2k}
rforward forward_drive inf 1k
vreverse reverse_drive 0 {v_t2k}
rreverse reverse_drive inr 1k

* PREAMP AND ITS LATCH LOAD
vstrobe strobe_in 0 0
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
xpreamp vdd 0 inf inr pb pb out outr fs_preamp
xlatch vdd 0 strobe out outr q qb fs_latch
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

.control
let taps = vector(3)
let taps[0] = {v_t1k}
let taps[1] = {v_t2k}
let taps[2] = {v_top}
let tap = 0
let level = 0
let upper = 0
let lower = 0
let gain = 0
let gm1 = 0
let gm3 = 0
let id1 = 0
while tap < 3
  let level = taps[tap]

  * gain from two 1 mV differential inputs of opposite sign
  let upper = level + 0.5m
  let lower = level - 0.5m
  alter vforward dc = $&upper
  alter vreverse dc = $&lower
  op
  let gain = v(out) - v(outr)
  destroy all
  alter vforward dc = $&lower
  alter vreverse dc = $&upper
  op
  let gain = (gain - v(out) + v(outr)) / 2m
  destroy all

  * devices at balance
  alter vforward dc = $&level
  alter vreverse dc = $&level
  op
  let gm1 = @m.xpreamp.xinf.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gm3 = @m.xpreamp.xdiode.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id1 = abs(@m.xpreamp.xinf.msky130_fd_pr__pfet_01v8_lvt[id])
  echo "gain_tap$&tap = $&gain"
  echo "gm1_tap$&tap = $&gm1"
  echo "gm3_tap$&tap = $&gm3"
  echo "id1_tap$&tap = $&id1"
  destroy all
  let tap = tap + 1
end
.endc
.end
