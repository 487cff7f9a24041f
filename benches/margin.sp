fusesense margin: the three trip resistances at nominal matching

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
vmarginblown blown_drive 0 0
rmarginblown blown_drive smb 1k
vmarginintact intact_drive 0 0
rmarginintact intact_drive smi 1k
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
* The core's own supply meter reads the preamp tail while the latch is in reset.
xmirror vdd 0 iref en bl ilad pb pc pt fs_mirror
vmeter ilad top 0
xselect f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 bot en 0 fs_fusesel
vcoremeter vdd vdd_core 0
xcore vdd_core 0 bl pt pc top t2k t1k bot sn smb smi strobe q qb fs_core
.include integrator_wiring.inc
rfuse bl f0 1k

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

.control
* Vectors made before the first analysis live in the constant plot and outlive destroy.
let supply_level = 0
let tail_ua = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let mode = 0

* TAIL CURRENT, LATCH IN RESET
tran 0.2n 58n
meas tran supply_meas find v(supply) at=55n
meas tran core_meas find i(vcoremeter) at=55n
let supply_level = supply_meas
let tail_ua = core_meas * 1e6
destroy all

* ONE BISECTION A MODE
* Brackets and step counts give a resolution under 0.5 ohm in each mode.
let trip = vector(3) * 0
let bracket_low = vector(3)
let bracket_high = vector(3)
let bracket_low[0] = 400
let bracket_high[0] = 2000
let bracket_low[1] = 1000
let bracket_high[1] = 4000
let bracket_low[2] = 150
let bracket_high[2] = 1500
let steps = vector(3)
let steps[0] = 12
let steps[1] = 13
let steps[2] = 12
let mode = 0
while mode < 3
  alter vnormal = 0
  alter vmarginblown = 0
  alter vmarginintact = 0
  if mode = 0
    alter vnormal = $&supply_level
  end
  if mode = 1
    alter vmarginblown = $&supply_level
  end
  if mode = 2
    alter vmarginintact = $&supply_level
  end
  let low = bracket_low[mode]
  let high = bracket_high[mode]
  let step = 0
  while step < steps[mode]
    let middle = (low + high) / 2
    alter rfuse = $&middle
    tran 0.2n 110n
    meas tran q_end find v(q) at=105n
    if q_end > supply_level / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if low = bracket_low[mode]
    let trip[mode] = -1
  end
  if high = bracket_high[mode]
    let trip[mode] = -1
  end
  if trip[mode] = 0
    let trip[mode] = (low + high) / 2
  end
  let mode = mode + 1
end

* FIGURES
if trip[0] < 0 | trip[1] < 0 | trip[2] < 0
  let missed_normal = trip[0]
  let missed_blown = trip[1]
  let missed_intact = trip[2]
  echo "margin bracket missed (-1): normal $&missed_normal, margin-blown $&missed_blown, margin-intact $&missed_intact"
  echo "trip_normal_ohm = none"
  echo "mb_err_pct = none"
  echo "mi_err_pct = none"
  quit
end
let trip_normal_ohm = trip[0]
let trip_margin_blown_ohm = trip[1]
let trip_margin_intact_ohm = trip[2]
let mb_err_pct = (trip[1] / (2 * trip[0]) - 1) * 100
let mi_err_pct = (trip[2] / (0.5 * trip[0]) - 1) * 100
print trip_normal_ohm trip_margin_blown_ohm trip_margin_intact_ohm mb_err_pct mi_err_pct tail_ua
.endc
.end
