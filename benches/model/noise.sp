fusesense model: preamp output noise of the core at the normal tap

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
rmarginblown smb 0 1k
rmarginintact smi 0 1k
rs0 s0 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k

* LATCH HELD IN RESET
vstrobe strobe_in 0 0
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f

* READ PATH
xmirror vdd 0 iref en ifuse ilad pb pc pt fs_mirror
rsink ifuse 0 1k
xselect 0 0 0 0 0 0 0 0 s0 s1 s2 s3 s4 s5 s6 s7 bot en 0 fs_fusesel
xcore vdd 0 bl pt pc ilad t2k t1k bot sn smb smi strobe q qb fs_core
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

* BITLINE SOURCE
* The bench resistor stands for a fuse at the trip and makes its own thermal noise.
vbitline bitline_drive 0 dc 0.2 ac 1
rbitline bitline_drive bl 1k
cbl bl 0 60f

.option sparse
.control
let low = 0
let high = 0
let middle = 0
let step = 0
let balance = 0

* PREAMP BALANCE
op
let low = v(xcore.vref) - 0.05
let high = v(xcore.vref) + 0.05
destroy all
while step < 16
  let middle = (low + high) / 2
  alter vbitline dc = $&middle
  op
  if v(xcore.out) > v(xcore.outr)
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let balance = (low + high) / 2
alter vbitline dc = $&balance
echo "v_balance = $&balance"

* SPECTRA TO THE STOP FREQUENCY AND TWICE IT
noise v(xcore.out, xcore.outr) vbitline dec 40 {f_low} {f_stop}
setplot noise1
wrdata noise_stop.txt onoise_spectrum inoise_spectrum
destroy all
noise v(xcore.out, xcore.outr) vbitline dec 40 {f_low} {f_double}
setplot noise1
wrdata noise_double.txt onoise_spectrum inoise_spectrum
.endc
.end
