* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p

* BENCH CURRENTS
* Each beside about the output resistance of its cascoded mirror output (the ladder's as in core.sp,
* the fuse output's half of it for twice the units). The ladder current runs through the core's
* ladder into the dummy, as in the read path.
ifuse vdd bl 200u
rfusesource vdd bl 10meg
iladder vdd top 100u
rladdersource vdd top 20meg

* TAIL BIAS
* A copy of one fs_mirror unit, diode-connected at the reference's 20 uA, gives pb; the preamp's
* tail is two units on it, 40 uA.
ibias pb 0 20u
rbiassource pb 0 20meg
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ENABLE
ven enable_drive 0 {vdd}
ren enable_drive en 1k

* SELECTS
* s0 holds the previous fuse through the operating point and falls as s1 rises, as the sequencer
* hands one fuse to the next.
vprevious previous_drive 0 pwl(0 {vdd} 5n {vdd} 5.3n 0)
rs0 previous_drive s0 1k
vselect select_drive 0 pwl(0 0 5n 0 5.3n {vdd})
rs1 select_drive s1 1k

* NEXT STAGE
* The core's schematic on the normal tap, strobe low: the bitline drives the preamp's xinf, whose
* common source moves with it as in the read path, and the ladder returns through the dummy.
vnormal normal_drive 0 {vdd}
rnormal normal_drive sn 1k
rmarginblown smb 0 1k
rmarginintact smi 0 1k
rstrobe strobe 0 1k
* pc goes nowhere inside the core, so it is joined to pb, as in core.sp.
xcore vdd 0 bl pb pb top t2k t1k dd sn smb smi strobe q qb fs_core

* The including deck holds the switches and fuses: the previous fuse is rprevious on f0, the
* selected one rfuse on f1.

* Gear integration and a tight tolerance, because the band is 0.2 mV of a 0.2 V bitline.
.option method=gear reltol=1e-5

.control
save v(bl) v(s1) v(f1)
let supply_level = 0
let half = 0
let case = 0
let failed = 0
let settle = vector(2) * 0

* CASES
* After a 4 kohm fuse the bitline falls from about 0.8 V, after a 150 ohm fuse it rises from 0.03 V.
compose case_previous values 4000 150

while case < 2
  let previous_ohm = case_previous[case]
  alter rprevious = $&previous_ohm
  tran 10p 125n 0 10p
  let supply_level = v(s1)[length(v(s1)) - 1]
  let half = supply_level / 2
  meas tran select_time when v(s1)=$&half rise=1
  meas tran start_v find v(bl) at=4.9n
  let last = length(v(bl)) - 1
  let final_v = v(bl)[last]
  let fuse_current = (v(bl)[last] - v(f1)[last]) / @rfuse[resistance]
  let source_current = @ifuse[dc] + (supply_level - final_v) / @rfusesource[resistance]

  * SETTLING
  * The last sample outside 0.1 % of the final value marks the settling, so no measure can fail.
  * A case passes only when its step is the one set up, fuse current and source current agree at
  * the end (the bitline has stopped), and the last sample outside is after the select and over
  * 40 ns before the end, since the final value is otherwise in doubt. A failed analysis or
  * measure leaves it failed too.
  let error = abs(v(bl) / final_v - 1)
  let after = time gt 5e-9
  let outside = (error gt 0.001) * after
  let settle_end = vecmax(time * outside)
  let case_ns = (settle_end - select_time) * 1e9
  let settle[case] = case_ns
  let step_ratio = start_v / final_v - 1
  if case = 1
    let step_ratio = 1 - start_v / final_v
  end
  let imbalance = abs(fuse_current / source_current - 1)
  let end_time = time[last]
  let case_passed = 0
  if step_ratio > 0.5
    if imbalance < 1e-4
      if settle_end < end_time - 40e-9
        if case_ns > 0
          let case_passed = 1
        end
      end
    end
  end
  if case_passed = 0
    let failed = 1
  end
  let final_mv = final_v * 1e3
  let start_mv = start_v * 1e3
  echo "case $&previous_ohm ohm: bitline $&start_mv to $&final_mv mV, settled $&case_ns ns, current imbalance $&imbalance"
  destroy all
  let case = case + 1
end

* FIGURES
let fall_ns = settle[0]
let rise_ns = settle[1]
if failed = 1
  echo "t_select_ns = none: a case did not step as set up, or its bitline had not settled 40 ns before the end"
  quit
end
let worst = fall_ns
if rise_ns > worst
  let worst = rise_ns
end
echo "t_select_fall_ns = $&fall_ns"
echo "t_select_rise_ns = $&rise_ns"
echo "t_select_ns = $&worst"
.endc
