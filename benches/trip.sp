fusesense trip: normal-mode trip resistance against the 1 kOhm tap's own resistance

.include ../cells/fs_core.spice

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p
iref iref 0 20u
rrefsource iref 0 20meg

* STATIC CONTROLS
ven enable_drive 0 {vdd}
ren enable_drive en 1k
vselect select_drive 0 {vdd}
rselect select_drive s0 1k
vnormal normal_drive 0 {vdd}
rnormal normal_drive sn 1k
rmarginblown smb 0 1k
rmarginintact smi 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k

* STROBE THROUGH A KIT BUFFER
vstrobe strobe_source 0 pulse(0 {vdd} 60n 0.3n 0.3n 40n 200n)
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f

* READ PATH
xmirror vdd 0 iref en bl ilad pb pc pt fs_mirror
vmeter ilad top 0
xselect f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 bot en 0 fs_fusesel
xcore vdd 0 bl pt pc top t2k t1k bot sn smb smi strobe q qb fs_core
.include integrator_wiring.inc
rfuse bl f0 1k

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

* BISECTION OF THE FUSE
* The fuse is changed with alter and never by reset, so every step keeps this run's mismatch draw.
.control
* Vectors made before the first analysis live in the constant plot and outlive destroy.
let low = 400
let high = 2000
let step = 0
let i_first = 0
let first_ohm = 0
let i_again = 0
let repeat_ppm = 0
while step < 12
  let middle = (low + high) / 2
  alter rfuse = $&middle
  tran 0.2n 110n
  meas tran q_end find v(q) at=105n
  meas tran vdd_end find v(vdd) at=105n
  if step = 0
    let first_ohm = middle
    let i_first = i(vmeter)[length(i(vmeter)) - 1]
  end
  if q_end > vdd_end / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  if step < 12
    destroy all
  end
end

* A search that never left one end of its bracket has no trip to report
if low = 400
  echo "trip_err_pct = none: the trip lies below 400 ohm"
  quit
end
if high = 2000
  echo "trip_err_pct = none: the trip lies above 2000 ohm"
  quit
end

* TAP RESISTANCE FROM THE METER
meas tran v_t1k find v(t1k) at=55n
meas tran v_bot find v(bot) at=55n
meas tran i_ladder find i(vmeter) at=55n
let trip_ohm = (low + high) / 2
let r_t1k_ohm = (v_t1k - v_bot) / i_ladder
let trip_err_pct = (trip_ohm / r_t1k_ohm - 1) * 100
let i_ladder_ua = i_ladder * 1e6
print trip_ohm r_t1k_ohm trip_err_pct i_ladder_ua

* SAME DRAW
* The first step's fuse again, after every alter of the search: any redraw of the mismatch would
* move the ladder current by about 0.5 %, 5000 ppm.
destroy all
alter rfuse = $&first_ohm
tran 0.2n 110n
let i_again = i(vmeter)[length(i(vmeter)) - 1]
let repeat_ppm = abs(i_again - i_first) / abs(i_first) * 1e6
echo "repeat_ppm = $&repeat_ppm"
.endc
.end
