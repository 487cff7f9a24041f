* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p
iref iref 0 20u
rrefsource iref 0 20meg

* STATIC CONTROLS
ven enable_drive 0 {vdd}
ren enable_drive en 1k
vnormal normal_drive 0 {vdd}
rnormal normal_drive sn 1k
vmarginblown blown_drive 0 0
rmarginblown blown_drive smb 1k
vmarginintact intact_drive 0 0
rmarginintact intact_drive smi 1k

* SELECTS
* Fuse 1 is selected for two 40 ns cycles, then s1 falls as s2 rises, as in a read.
vs1 s1_drive 0 pwl(0 0 1n 0 1.3n {vdd} 81n {vdd} 81.3n 0)
rs1 s1_drive s1 1k
vs2 s2_drive 0 pwl(0 0 81n 0 81.3n {vdd})
rs2 s2_drive s2 1k

* STROBE THROUGH A KIT BUFFER
* The first pulse reads fuse 1 and falls with the s2 edge, so q starts opposite to the expected bit.
* The control loop rewrites the second rising edge.
vstrobe strobe_source 0 pwl(0 0 41n 0 41.3n {vdd} 81n {vdd} 81.3n 0 121n 0 121.3n {vdd})
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f $ estimated wire load

* STEPPED FUSES
rfuse1 bl f1 4k
rfuse2 bl f2 1.5k

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

.ic v(q)=0 v(qb)={vdd}

.control
save v(q) v(supply)
* Vectors made before the first analysis live in the constant plot and outlive destroy.
let supply_level = 0
let half = 0
let case = 0
let step = 0
let low = 0
let high = 0
let delay = 0
let strobe_rise = 0
let strobe_top = 0
let stop = 0
let q_bit = 0
let first_bit = 0
let worst = 0
let failed = 0

op
let supply_level = v(supply)
let half = supply_level / 2
destroy all

* CASES
* mode 0 normal (t2k), 1 margin-blown (top), 2 margin-intact (t1k); fuse 1 reads opposite to fuse 2.
* The values are pattern A's, and each case is the largest step of its mode in the top bench's reads.
compose case_mode values 1 1 2 2 0 0
compose case_first values 4000 150 150 4000 4000 150
compose case_second values 1500 4000 700 150 700 1500
compose case_expect values 0 1 1 0 0 1
let settle = vector(6) * 0

* ONE SEARCH A CASE
* Step 0 strobes at the 60 ns end of the bracket; steps 1 to 7 bisect to 0.45 ns.
while case < 6
  alter vnormal dc = 0
  alter vmarginblown dc = 0
  alter vmarginintact dc = 0
  if case_mode[case] = 0
    alter vnormal dc = $&supply_level
  end
  if case_mode[case] = 1
    alter vmarginblown dc = $&supply_level
  end
  if case_mode[case] = 2
    alter vmarginintact dc = $&supply_level
  end
  let first_ohm = case_first[case]
  let second_ohm = case_second[case]
  alter rfuse1 = $&first_ohm
  alter rfuse2 = $&second_ohm

  let low = 2
  let high = 60
  let step = 0
  while step < 8
    let delay = 60
    if step > 0
      let delay = (low + high) / 2
    end
    let strobe_rise = (81 + delay) * 1e-9
    let strobe_top = strobe_rise + 0.3e-9
    let stop = strobe_rise + 8e-9
    alter @vstrobe[pwl] = [ 0 0 41n 0 41.3n $&supply_level 81n $&supply_level 81.3n 0 $&strobe_rise 0 $&strobe_top $&supply_level ]
    tran 0.2n $&stop
    * q just before the second select: the first fuse's bit, which must be the opposite one
    meas tran q_first find v(q) at=80.5n
    let first_bit = 0
    if q_first > half
      let first_bit = 1
    end
    let q_bit = 0
    if v(q)[length(v(q)) - 1] > half
      let q_bit = 1
    end
    destroy all
    if first_bit = case_expect[case]
      let step = 8
      let settle[case] = -1
    else
    if step = 0
      if q_bit = case_expect[case]
        let step = 1
      else
        let step = 8
        let settle[case] = -1
      end
    else
      if q_bit = case_expect[case]
        let high = delay
      else
        let low = delay
      end
      let step = step + 1
    end
    end
  end
  if settle[case] = 0
    let settle[case] = high
  end
  let case = case + 1
end

* FIGURES
let case = 0
while case < 6
  if settle[case] < 0
    let failed = 1
  end
  if settle[case] > worst
    let worst = settle[case]
  end
  let case = case + 1
end
let settle_blown_ns = settle[0]
let settle_blown_rise_ns = settle[1]
let settle_intact_ns = settle[2]
let settle_intact_fall_ns = settle[3]
let settle_normal_ns = settle[4]
let settle_normal_rise_ns = settle[5]
if failed = 1
  echo "recovery: a case reads its first fuse wrong, or its second wrong at 60 ns (-1 below): blown $&settle_blown_ns, blown rise $&settle_blown_rise_ns, intact $&settle_intact_ns, intact fall $&settle_intact_fall_ns, normal $&settle_normal_ns, normal rise $&settle_normal_rise_ns"
  echo "t_settle_ns = none: a case reads its first fuse wrong, or its second wrong with the strobe 60 ns after select"
  quit
end
echo "settle_mb_4k_1k5_ns = $&settle_blown_ns"
echo "settle_mb_150_4k_ns = $&settle_blown_rise_ns"
echo "settle_mi_150_700_ns = $&settle_intact_ns"
echo "settle_mi_4k_150_ns = $&settle_intact_fall_ns"
echo "settle_n_4k_700_ns = $&settle_normal_ns"
echo "settle_n_150_1k5_ns = $&settle_normal_rise_ns"
echo "t_settle_ns = $&worst"
.endc
