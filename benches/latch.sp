fs_latch deciding 1 mV at the preamp output common mode

vsup supply 0 {vdd}
rsup supply vdd 0.5

* COMMON MODE
* A replica of the preamp's load diode (xdiode) at the 20 uA of one side of its 40 uA tail puts the
* inputs at the preamp's output level at every corner. It must follow the load's size.
ibias vdd cm 20u
xreplica cm cm 0 0 sky130_fd_pr__nfet_01v8_lvt w=192 l=1 nf=8 ad=27.84 as=34.8 pd=98.32 ps=122.9

* INPUT, +1 MV THEN -1 MV
vpos sp cm pwl(0 0.5m 150n 0.5m 151n -0.5m)
vneg sn cm pwl(0 -0.5m 150n -0.5m 151n 0.5m)
* Both inputs see the 350 kohm of the preamp's out node, so the kickback stays common mode and the run
* shows the latch's own resolution. The real outr is the diode's few kohm; that asymmetry is in the offset bench.
rout sp inp 350k
routr sn inn 350k
cinp inp 0 15f $ estimated wire load
cinn inn 0 15f $ estimated wire load

* STROBE FROM A LIBRARY CELL
vstrobe strobe_in 0 pwl(0 0 100n 0 100.3n {vdd} 130n {vdd} 130.3n 0 250n 0 250.3n {vdd} 280n {vdd} 280.3n 0)
rstrobe strobe_in strobe_drive 100
xdriver strobe_drive 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
cclk clk 0 10f $ estimated wire load

xdut vdd 0 clk inp inn q qb fs_latch

* RECEIVERS
xrecq q 0 0 vdd vdd qout sky130_fd_sc_hd__buf_1
xrecqb qb 0 0 vdd vdd qbout sky130_fd_sc_hd__buf_1

.ic v(q)=0 v(qb)={vdd}

.control
save v(vdd) v(clk) v(q) v(cm)
tran 20p 300n
meas tran input_cm_v find v(cm) at=90n
let supply = v(vdd)[0]
let half = supply/2
meas tran strobe1 when v(clk)=$&half rise=1
meas tran qrise when v(q)=$&half rise=1
meas tran strobe2 when v(clk)=$&half rise=2
meas tran qfall when v(q)=$&half fall=1
meas tran qhigh find v(q) at=125n
meas tran qlow find v(q) at=275n
let t_pos = (qrise - strobe1)*1e9
let t_neg = (qfall - strobe2)*1e9
let t_decide_ns = t_pos
if t_neg > t_pos
  let t_decide_ns = t_neg
end
let q_pos = 0
if qhigh > half
  let q_pos = 1
end
let q_neg = 0
if qlow > half
  let q_neg = 1
end
echo "t_decide_pos_ns = $&t_pos"
echo "t_decide_neg_ns = $&t_neg"
echo "t_decide_ns = $&t_decide_ns"
echo "q_pos = $&q_pos"
echo "q_neg = $&q_neg"
.endc
.end
