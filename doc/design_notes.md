# Design notes

Each entry is a failure met while building the read path, with its cause and the fix. Figures are
from the schematic unless an entry says otherwise.

## Mirror

- **Meter currents looked noisy.** The 0 V meters of the bias bench showed 1 to 2 % ripple while
  the node voltages were flat. Cause: trapezoidal integration ringing on the meters' branch
  currents. Fix: the bias bench runs with `method=gear`.
- **Idle current of 19.8 uA at fast.** The first output cascodes (pfet_01v8_lvt, l = 0.35 um)
  leaked 1.3 to 2 uA each with their gates at vdd, because drain-induced barrier lowering took
  their threshold down to about 9 mV at 125 C. Fix: l = 0.7 um, w = 8 um, which leaves 1.9 uA at
  fast and 3.95 uA at fs, 125 C, 1.62 V.
- **Unit headroom against iref pin room.** The resistor between pb and pc sets both the units'
  V_SD margin and the voltage left at the iref pin. 10.6 kOhm keeps the output current within
  0.5 % from 0.2 to 0.5 V and leaves 349 mV at the pin at sf, -40 C, 1.62 V.
- **Wake is set by pb, not by the cascode gates.** When en rises the unit drains fall by about
  0.4 V and couple into pb, which dips about 40 mV and recovers through the reference diode. The
  wake still ends within 200 ns at every corner run, against 640 ns of bias settling.
- **Preamp tail on after the read.** pb stays biased while en is low, so that a wake recharges
  only the cascode gates, and the preamp's tail sat on pb. The read path then drew the tail's
  40 uA besides I_REF for as long as the chip runs. Fix: the tail has its own gate node, pt, which
  a transmission gate in the mirror passes from pb while en is high and a pull-up holds at vdd while
  en is low, as pco is held. The idle bench (`signoff sim signoff/fusesense.toml idle --corner
  tt,slow,fast`, extracted core, mirror and switches on the schematic) gives 0.02, 0.02 and
  0.97 uA besides I_REF at tt, slow and fast, 1.5 us after en falls. The rest at fast is leakage at
  125 C, and it still creeps: a copy of the fast run taken to 10 us gave 1.01 uA. The same bench
  with the core's tail pin back on pb (the planted fault) gives 42.5 uA at tt.
- **Wake with the tail gated.** When en rises, pt falls from vdd to pb and the tail's 96 um2 gate
  pushes its charge into pb, which recovers through the reference branch alone. The bias bench now
  ends the wake when the fuse current is within 0.1 % and the tail current within 1 % of their
  settled values: 258, 243 and 181 ns at tt, slow and fast (`signoff sim signoff/fusesense.toml
  bias --corner tt,slow,fast`, schematic), against the 640 ns of the 16 wake cycles at 25 MHz
  (row `bias_wake`). The tail alone settles within 150 ns. At the crossings the slowest is fs,
  1.62 V, -40 C: 586 ns, against 228 ns there with the tail on pb (`doc/crossings.md`), so that
  point keeps only 54 ns of the wake cycles.

## Comparator

- **Pair out of saturation at fast with its well on its common source.** With the n-well of the
  pfet_01v8_lvt pair on its source node, every pair and load size tried left saturation at the
  low taps at fast, 125 C (gain 1 to 3 at 83 to 120 mV of common mode), because the lvt threshold
  falls to about 0.2 to 0.3 V when hot. Fix: the pair's n-well goes to vdd. The body effect is
  largest at low common mode, where it is needed, and at the top tap the tail still keeps 0.34 V
  at slow. This departs from the plan's well connection and follows the second review's case on
  margin-intact headroom. The drawn pair must tie its well to vdd.
- **The plan's gm/I and gm3/gm1 were out of reach.** The lvt pair at 20 uA a side reaches gm/I of
  13 to 17 /V, not 24, and a load that keeps headroom gives gm3/gm1 of 0.93 or more, not 0.65.
  The first fix was larger areas (pair 640 um2 a device, load 240 um2 of nfet_01v8_lvt), 0.91 mV
  from 30 Monte Carlo samples at tt; the next entry shows why it could not stay.
- **Misreads after a large bitline step at fast and at slow, 125 C.** With the 640 um2 pair and the
  240 um2 load, the whole-circuit reads missed one bit at fast (-40 and 125 C) and at slow, 125 C,
  although every static trip was right. Cause, from the recovery bench and the node voltages of
  one step at fast: when the bitline steps from 0.9 V to 0.3 V the pair's common source follows it
  by 0.46 V, and the reference-side device's gate charge pulls the top tap from 0.37 V to 0.10 V;
  the tap then climbs back through the ladder's 4 kOhm for over 40 ns. At slow, 125 C the load's
  240 um2 gates on outr recharge from 20 uA after one side has turned off. Both took
  longer than the 40 ns from select to strobe. Fix: pair 320 um2 a device (w = 160, l = 2) and load
  96 um2 (w = 48, l = 2), chosen from twelve sizings run through the recovery bench at fast and slow,
  -40 and 125 C, seven of them through the offset bench too: the worst settling went from 50 ns to 22 ns. The
  offset rose from 0.91 mV to 1.36 mV at tt (1.35 to 1.41 mV over the three corners), inside the
  1.5 mV stretch limit; the split is now pair 0.86 mV, load 0.92 mV (gm3/gm1 = 1.17), latch 0.29 mV.
  The recovery row of the project's configuration (30 ns) now holds this.
- **Kickback offset.** The StrongARM's tail step lands on out, a node of about 350 kOhm, while
  outr sits on the diode. With a 6/0.5 input pair this gave -1.0 mV at tt and -5.5 mV at fast on
  t1k. Fix: a 2/0.5 input pair and lvt dummies on clkb at 0.42 of the input width.
- **Latch too slow with longer cross-coupled devices.** l = 0.3 um made the decision 5.9 ns at
  slow, over the 5 ns target. Fix: minimum length.
- **Latch state undefined in the operating point.** The offset bench's supply moved by picovolts
  between runs. Fix: `.nodeset` on q and qb.
- **Bitline capacitance.** The 640 um2 pair put about 1.4 pF on bl at tt and slow (0.8 pF at fast),
  twice the plan's 0.7 pF. The 320 um2 pair halves its gate area; the read-time figures include it.
- **Trip moved by up to 3 % right after a far fuse.** The sequence trip bench, which strobes a
  fuse 40 ns after its select right after a 4 kOhm or a 150 Ohm fuse, found the margin-blown trip
  3.0 % below the static one after a 4 kOhm fuse at slow, 125 C, and every mode over 1 % there.
  Cause: at the strobe the preamp's out was still up to 0.37 V from its balanced level. A fuse far
  from the trip drives out to a rail, and after a 4 kOhm fuse out reaches the common source, puts
  xinr in triode and lets the common source follow the bitline up. At the next select the common
  source falls back and xinr's gate charge pulls the top tap, which recovers through 4 kOhm, while
  out relaxes with a time constant of 17.7 ns. More tail current, a diode clamp from out to outr
  and wider tap switches together still left margin-blown 1.05 to 1.37 % low. Fix: an equalizer in
  the latch (xeq, driven from clkb through a resistor, a MOS capacitor and an inverter) shorts out
  and outr from 6 to 8 ns after each strobe rises until 11 to 15 ns after it falls. The worst shift
  is now 0.51 % over tt, slow and fast at -40 and 125 C, and the recovery bench's worst settling fell
  from 21.9 ns to 10.6 ns. The runs are in `doc/attempts/seq_trip.md`. The delay resistor is now
  150 um (see "Read time judged on far fuses" under Benches).
- **Pair in triode at the margin-intact tap at fs, 1.62 V, 125 C.** At this crossing the offset
  bench printed no figure: at t1k the latch trips more than 3 mV below the preamp's balance. Cause:
  the pair's V_SD is V(t1k) + V_SG(pair) - V_GS(load), and with a fast PMOS, a slow NMOS, 125 C and
  the pair's well at only 1.62 V the pair gets 0.11 V against a V_DSAT of 0.16 V. The preamp's gain
  at t1k falls from 20 at fast to 2, so the latch's offset and kickback reach the input almost
  whole: -3.50 mV at nominal matching, a sigma of 5.19 mV over 30 samples (offset_sigma_t1k allows
  3 mV) and -6.22 mV for the core's margin-intact combination (3.6 mV allowed). fs at -40 C, which
  the plan named as the worst crossing, keeps a gain of 32. The tail keeps only 77 mV at the top
  tap at slow, so the pair's source can't be lifted, and the room has to come from the load's V_GS.
  Fix: the load at w = 192, l = 1 (W/L 192, eight fingers of 24 um in the drawing). On the extracted
  core at fs_hot the nominal t1k offset is now -0.59 mV, the 30-sample sigma there 2.32 mV and the
  core's margin-intact combination -0.94 mV, and every crossing point meets its rows. The load in
  weak inversion raises gm3/gm1 from 1.17 to 1.56 and lowers the preamp's gain at tt from 52 to 35,
  so the split is now pair 0.86, load 0.87 and latch 0.44 mV (model bench at tt). fs_hot is kept as
  a corner of `signoff/fs_core.toml`. The runs are in `doc/crossings.md`.

- **Offset sigma on the extraction.** The extracted core gives an offset sigma of 1.27 to 1.38 mV
  at the normal tap over tt, slow and fast (`.ci/run` on commit abac1ed), against 1.35 to 1.41 mV
  on the schematic before the core was drawn. The extraction holds the pair as eight fingers of
  w = 20, l = 2 a device. The kit scales each device's threshold sigma by 1/sqrt(w l mult), so the
  mean of eight fingers has the sigma of the schematic's one w = 160, nf = 8 device, and the
  distribution is the same. The draws themselves differ, because every finger draws its own. The
  sigma of 30 samples has a standard error of about 13 %, which covers the difference. The
  extraction moves the mean offset instead: out carries 56 fF of wiring and outr 72 fF, because
  outr also holds the diode's gate strap, and the latch's kickback then lands unequally.
  With the equalizer switch at w = 4 um (next entry) the sigma rose to 1.51 to 1.59 mV
  (`.ci/run` on commit 244fe96), over the 1.5 mV stretch limit. We have not found which part of
  the switch's charge or mismatch reaches the input. The model's split, which leaves out every
  latch device but the input pair, gives 1.27 to 1.32 mV for that circuit, and the difference is
  within two standard errors of a 30-sample sigma, so part of it may be the draw. With the present
  load the sigma was 1.44 to 1.49 mV (CI run of c6d20c7), and the stretch row was met by a
  small margin at fast. The runs are in `doc/attempts/offset_stretch.md`.

- **Offset sigma moved by the mismatch draws.** With the preamp's tail gated (three more devices in
  the mirror) the 30-sample offset sigma at fast fell from 1.487 to 1.309 mV, and over the corners
  to 1.23 to 1.31 mV (`.ci/run` on commit 1bb85bf), with no device of the comparator changed. Cause:
  the kit draws each device's mismatch in turn from a fixed seed, so the new devices give every
  later device other draws. The offset bench at fast with the core's tail back on pb and the three
  devices kept (`signoff sim signoff/fusesense.toml offset --corner fast --samples 30` on a copy of
  1bb85bf) gave 1.309 mV again, so the gate itself moves nothing. The 13 % difference is one
  standard error of a 30-sample sigma, so neither figure is the better estimate. No fix is needed.

- **Sequence trip missed on the extraction.** With the core extracted, the normal trip read 40 ns
  after a 4 kOhm fuse sat 1.29 % below the static one at slow, -40 C (schematic -0.27 %). Cause:
  the equalizer switch xeq (w = 1 um) did not clamp. Its source sits on outr, about 0.6 V over vss,
  where the body effect raises its threshold, so out stayed 0.77 V above outr with the switch on,
  and the 56 fF of extracted wiring on out slowed its relaxation after release. Fix: xeq at
  w = 4 um. out - outr before the select fell from +765 to +16 mV and the shift to 0.04 %.

- **Top tap kicked by the equalizer after a far fuse.** A fuse read right after a wake-settled
  4 kOhm fuse read blown at slow up to an 18.9 ns period. Cause: the far fuse drives out up to the
  pair's common source (1.31 V against 1.32 V), and when the equalizer engages at the strobe it
  pulls out down through xinr, whose gate charge kicks the 4 kOhm top tap from 0.49 to about 0.20 V.
  The tap was still low at the next select, and the preamp then swung the wrong way. Fix: an
  anti-parallel pair of nfet_01v8_lvt diodes (W/L 8/0.5) across out and outr, which holds the
  swing near 0.45 V and is off near the trip. The read time over every history fell from 21.70 to
  19.97 ns at slow, 125 C (read_time_stretch attempts, attempt 3).
- **Offset sigma moved by the draws once more.** With the clamp the extracted core gives 1.49 to
  1.60 mV (offset_sigma, 30 samples a corner), against 1.23 to 1.31 mV before, and 1.63 mV in
  place of 2.16 mV at fs, 1.62 V, 125 C, tap t1k. The clamp's two devices renumber the extraction,
  and the kit draws each device's mismatch in turn. With the clamp appended after every other
  device, so that the other draws stay, the schematic gives 1.124 mV at fast against 1.126 mV
  without it. offset_sigma_stretch (1.5 mV) is missed with these draws and stands in
  `signoff/pending`.

## Sequencer and its interface

- **Clock counted twice.** With adc_bridge thresholds at 0.3 and 0.7 of vdd, every clock edge
  passed through the unknown state, and Icarus took 0 to x and x to 1 as two rising edges, so the
  read ran at twice the clock rate. Fix: one threshold at vdd/2 (in_low = in_high).
- **A second power-up can't run in one ngspice session.** After `alter` and a second `tran`, the
  co-simulation reports "This VVP simulation has already run and can not be reused" and its outputs
  stay at 0; `reset` hangs. Fix: the whole-circuit benches start one ngspice run for each power-up
  (`benches/reads.py`), so pattern B gets a real supply ramp and a fresh sequencer.

## Benches

- **Margin trips of 1 and 2 Ohm.** `vector(3)` in ngspice holds 0, 1, 2, not zeros, so the
  "not yet found" test on the trip vector failed for two modes. Fix: `vector(3) * 0`.
- **Supply current not read.** ngspice prints an averaging measure with its window after the
  value (`idd_read = -3.68e-04 from= ... to= ...`), which the read script's first pattern refused.
  Fix: the pattern allows text after the number; a test holds that line.
- **Select-to-strobe read as 0 ns.** The first strobe search in the co-simulation bench caught the
  falling tail of the previous strobe, which falls on the edge where the next select rises. Fix:
  look for strobe low after the select, then its next rise.
- **Recovery bench blind to a wrong first read.** The recovery search assumed that the first fuse
  had left q at the opposite bit; had it read wrong, q would already hold the expected bit and
  every delay would pass, down to the 2 ns end of the bracket. Fix: the bench reads q just before
  the second select and fails the case when the first fuse's bit is not the opposite one. Run
  once on a copy with the first fuse of the margin-blown case set equal to the second: the bench
  printed no figure, as it must.
- **Same-draw check in a separate deck.** The check that one mismatch draw holds through the trip
  search was first a deck of its own, a copy of the trip bench's circuit, which would not notice
  a change to the trip bench itself. Fix: the trip bench repeats its first fuse value after its
  search and prints repeat_ppm in every sample of its own rows, as the offset bench prints
  repeat_uv; the copy is gone.
- **Offset same-draw row refused as mis-scaled.** The first CI run with `offset_same_draw` failed:
  signoff took repeat_uv (up to 8e-6 uV, picovolts of solver noise) for a figure printed in volts.
  The figure is in uV, so the offset bench names it in `as_printed`; the limit stays at 1 uV.
- **Per-case figures of the sequence trip bench not printed.** An echo of `$&name[index]` fails in
  ngspice with "no such variable". Fix: each element is copied to a scalar before it is echoed.
- **Sequence trip bench started from a floating bitline.** The first version selected fuse 1 at
  1 ns, as the recovery bench does, from an operating point with no fuse selected. A read never
  floats the bitline, since the sequencer holds s0 through the wake, and this start left pb about
  10 mV low at the strobe. Fix: fuse 1 is selected in the operating point. The shifts at slow,
  125 C moved by up to 0.3 % between the two starts.
- **Latch bench common mode from the first-cut load.** The latch bench set its inputs with a
  replica of the first-cut load diode (w = 60, l = 4) after the load became w = 48, l = 2. Fix: the
  replica copies xdiode (device, w, l, nf and junction areas) at the 20 uA of one side. The common
  mode moved by 8 to 12 mV and the decision time by under 1 % at tt, slow and fast.
- **Offset search window of 3 mV.** The offset search looks for the latch's trip within 3 mV of the
  preamp's balance and prints no figure beyond it, so a sample whose trip lies further out gives no
  figure, and a crossing with a large systematic offset gives none at all (fs, 1.62 V, 125 C). A copy
  with 30 mV in 12 steps measured fs_hot for `doc/crossings.md`. The window is now 10 mV (next
  entry), well past the 3 mV that a row can meet.

- **Offset search window too narrow on the extraction.** The first CI run on the extracted core
  lost a figure at fast, sample 10: the latch tripped more than 3 mV from the preamp's balance, so
  the search printed no offset and four offset rows failed on a missing value. Fix: the latch
  window is 10 mV each side of the balance, in 10 steps (20 uV). That sample then reads 3.44 mV,
  and the sigma of the 30 samples is 1.38 mV.
- **Read time judged on far fuses.** `tread` read pattern C, whose fuses sit at least 25 % from
  every trip, and bisected the clock from 12 ns. Every step passed, so its 15.55 ns was the floor of
  the search. At that clock fuses 5 % below the trip read blown right after a 4 kOhm fuse. Fix:
  `tread` finds each mode's static trip first, in the same run, and reads fuses at 0.97 and 1.03 of
  it, each right after the largest opposite step, from a 4 ns floor. Every failing period then
  failed on a fuse at 0.97 T after a 4 kOhm fuse. Cause, from probed copies of the seqtrip circuit
  at slow, -40 C (not committed): bl - vref keeps the wrong sign for about 9 ns after the select,
  and the equalizer released about then, so out drifted the wrong way (to +86 mV) and the preamp's
  slow output pole took until about 25 ns after the select to bring it back. A later release leaves
  too little time before the strobe.
- **Equalizer release too early at 125 C.** The delay resistor at 150 um (from 210 um) shortened
  the read at slow, -40 C from 18.61 to 17.75 ns and left 19.97 ns at slow, 125 C. At 108 um
  margin-blown reads after a 4 kOhm fuse failed at slow, 125 C at a 17.56 ns period, so the shortest
  period rose to 18.00 ns and the read time to 20.42 ns, over the 20 ns stretch, because the top tap still settles through the ladder's 4 kOhm when the
  equalizer lets go. Fix: 150 um is kept. The runs are in the read_time_stretch attempts record.

- **Read time judged without the wake-settled fuse.** `tread` put the weak 1.5 kOhm fuse at f0,
  so no near-trip fuse followed an extreme that had settled through the 640 ns wake, and it ran
  every period with 16 wake cycles, too short for the bias above 29 MHz. Fix: two power-ups a mode,
  with 4 kOhm and 150 Ohm at f0, and a sequencer compiled for each period with at least 600 ns of
  wake. On the circuit before the clamp the read time went from 19.97 to 21.70 ns at slow, 125 C.
- **A wake that Icarus ignored.** iverilog exits 0 when `-P` names no parameter or gives a bad
  value, so `tread` could have run every period with the default wake. Fix: the bench reads WAKE
  back from the compiled file and fails when it differs.

## Layout

The core is drawn by `layout/fs_core.tcl` (`make layout`) with the kit's Magic device generators and
is checked by `signoff run signoff/fs_core.toml`. The entries below come from its DRC and LVS, and
from `signoff extract signoff/fs_core.toml fs_core` on scratch cells where an entry says so.

- **Dummy finger kept by LVS.** On a scratch cell with one pfet and two separate dummies, the dummy
  with gate, source and drain on vdd was dropped, but the one with source and drain on a signal net
  and its gate on vdd stayed in the extracted netlist as an extra device. signoff's LVS drops a
  dummy only when its gate, source and drain share one net. Fix: the pair's end dummies share the
  outer common-source columns and have all three terminals on cs, and the load's end dummies are
  wholly on vss.
- **Gate contacts off by 0.18 um.** With the top gate contacts left out (`topc 0`), the MOS
  generator centres the cell's bounding box rather than the fingers, so routing drawn for a centred
  device missed the remaining contact and a scratch dummy's gate floated. Fix: every device keeps
  its contacts at both ends, and the routing uses the one it needs.
- **Common source in three pieces.** The first LVS run of the core found the two pair rows' common
  sources and the drains of the two tail halves on separate nets. The metal3 lines that join them
  took their length from the tail's bus offset, which had been read into the same variable as the
  pair's, and stopped short of the row buses. Fix: the tail has variables of its own.
- **Substrate ring over the end dummy (poly.9, li.3, licon.4_a).** The first DRC run found the
  ladder's ring 0.86 um too far in on its east side, over the bottom-end dummy's contact head. The
  ring's extent was computed from the unit width after the tap switch's width had been read into
  the same variable. Fix: the switch sizes have names of their own.
- **Metal1 minimum area (met1.6) in the latch.** The unused gate contact of each 0.15 um device is
  0.29 by 0.23 um of metal1, 0.067 um2 against a minimum of 0.083 um2. Fix: each unused contact is
  extended by 0.3 um away from its device.
- **Metal1 width (met1.1) at the east end dummies.** The two rectangles that tie an east dummy's
  gate contact to its column met along an edge only 0.115 um long. Fix: the tie is drawn as one L
  that covers the whole column width.
- **No binding row for the spec check.** `signoff run signoff/fs_core.toml` ends in SIGNOFF FAIL
  with "no binding row is measured by a bench", although DRC, LVS, extraction and the planted fault
  pass. The core's locked limits hold only the stretch area row, and every bench that holds fs_core
  also holds fs_mirror and fs_fusesel, which are not drawn, so a project row on such a bench fails
  as met on the schematic only (tried once with the margin rows). Fix: a bench on the core alone,
  `benches/core.sp`, biases fs_core with a kit pfet diode and bench currents and runs the offset
  bench's own search (`benches/offset_search.inc`) at the three taps. Its two rows hold the
  margin combinations of the tap offsets, Vos(top) - 2 Vos(t2k) within 7 mV and
  2 Vos(t1k) - Vos(t2k) within 3.6 mV, the comparator's shares of the margin budgets.
- **Output equalizer missing from the layout.** Once the latch had its output equalizer, LVS of the
  core found two nfet_01v8, two pfet_01v8 and one res_high_po more in the schematic than in the
  layout, and 29 nets against 27. Cause: the equalizer's five devices were not drawn. Fix: xeq sits
  in the nfet row on the latch's centre line, under the gap between the tail halves, with inn and
  inp on mirrored lines. Its inverter is a new slot at the east end of the latch, and eq takes the
  lowest channel track, which both equalizer lines cross. The MOS capacitor sits east of the latch
  under the supply trunks, its two columns strapped to its well ring. The 210 um resistor is six
  straight 35 um segments of the kit's res_high_po_0p35 generator, joined head to head under the
  ladder, which LVS merges into one (now six 25 um segments, 150 um). The new track adds 0.6 um of
  height, so the core grew from 8105.9 to 8165.7 um2 (`signoff run signoff/fs_core.toml`, layout). out and outr each gained
  2.0 fF of wiring capacitance, to 56.1 and 72.0 fF (`signoff extract signoff/fs_core.toml fs_core`,
  extraction).

## Model

- **Preamp gain read twice too high.** The model's preamp deck first printed a gain of 104 at tt,
  against 52.5 from the noise run of the extracted core. Cause: the gain was taken from two
  operating points with the input difference reversed, a 2 mV swing, and divided by 1 mV. Fix:
  divided by the 2 mV swing. Both runs now agree within 0.1 % at every corner.
- **Nominal offsets of a few picovolts.** At nominal matching the offset bench printed -9e-9 mV at
  tt. Cause: the preamp's balance search (0.1 V in 10 steps) and the latch's search (20 mV in 10
  steps) land on the same grid, so a systematic offset under the latch's 0.02 mV step comes out as
  a rounding residue. The figure is right to that step, which the model uses as it is.
- **Noise figure that depends on the band.** The input-referred total that `.noise` prints grows
  with the sweep's stop frequency, because above the preamp's pole the gain and the output noise
  fall together. The model integrates the output noise from 1 kHz to 10 GHz and divides by the DC
  gain of the same run. The figure moves by 0.01 % when the stop frequency doubles (row
  `model_noise_band`), and by about 1 % at tt when the lower end moves from 1 kHz to 100 kHz.
- **A singular operating point in a block deck.** The model's ladder deck first left fs_core's pc
  open, and ngspice fell back to a transient operating point with a warning only. Fix: pc joined to
  pb, as in the core bench. Such a warning does not stop a run, so the logs of every block deck
  were searched for it once (none in the CI run).

## Layout of the larger load

- **Load row over the pair.** The first drawing of the w = 192 load, sixteen fingers of 12 um,
  made a row 51 um wide that ran into the supply trunks, and eight fingers of 24 um, placed about
  their old centre, ran into the tail bias line. Fix: eight fingers of 24 um, hung from the old top
  of the load's guard ring, so the row grows downwards and the latch moves down with it.
- **Vias without room after the move.** Hanging the row from 1.52 um under the bias line moved
  everything below by 6.005 um, off the 0.01 um grid, and Magic reported two VIA1 areas of the
  equalizer's delay resistor with no room for a cut, so LVS failed. Fix: 1.515 um, the old top,
  which keeps the coordinates on the grid. The core then passed DRC and LVS (9659.7 um2).

## Layout of the output clamp

- **Gate contact via too close to a column.** The first drawing took xclampdown's gate strap to
  the outr bus through a via over the middle out column, and the via's metal1 came within 0.14 um
  of that column (met1.2 in Magic and KLayout). Fix: the strap runs in metal1 to the row's east
  column, which is outr, as the load's diode drains reach their gates. DRC and LVS then passed.


## Layout of the select switches

`layout/fs_fusesel.tcl` draws the eight select switches and the ladder dummy in one row, s0 to s3
west of the dummy and s4 to s7 east of it, inside a p-tap guard ring on vss. It is checked by
`signoff run signoff/fs_fusesel.toml`, which passed DRC, LVS and its select row (671.6 um2). Every
source column is stacked up to one metal3 strap over the lower half of the row, and the strap runs
west to the vss pad, where the chip's vss joins. Each switch's drains rise on metal3 to a track of
their own that runs to the east edge, and the dummy's drain leaves on a metal2 strap under the
tracks to the north edge. The gates leave south on metal1 across the ring. The block has no metal4 or metal5, and
every port has a labelled metal3 pad at the outline for the macro's via3.

The outline runs from (-11.09, -8.085) to (11.09, 22.195) um in the cell's own coordinates.

| Port | Edge | Pad centre (um) | Pad size (um) |
|---|---|---|---|
| f0 | east | (10.49, 19.650) | 1.2 x 1.69 |
| f1 | east | (10.49, 17.655) | 1.2 x 1.5 |
| f2 | east | (10.49, 15.845) | 1.2 x 1.32 |
| f3 | east | (10.49, 14.185) | 1.2 x 1.2 |
| f4 | east | (10.49, 12.585) | 1.2 x 1.2 |
| f5 | east | (10.49, 10.985) | 1.2 x 1.2 |
| f6 | east | (10.49, 9.385) | 1.2 x 1.2 |
| f7 | east | (10.49, 7.785) | 1.2 x 1.2 |
| s0, s1, s2, s3 | south | (-8.25, -7.485), (-6.05, -7.485), (-3.85, -7.485), (-1.65, -7.485) | 1.2 x 1.2 |
| dg | south | (0, -7.485) | 1.2 x 1.2 |
| s4, s5, s6, s7 | south | (1.65, -7.485), (3.85, -7.485), (6.05, -7.485), (8.25, -7.485) | 1.2 x 1.2 |
| dd | north | (0, 21.595) | 3.0 x 1.2 |
| vss | west | (-10.59, -2.575) | 1.0 x 4.65, the labelled west end of the strap |

- **A shared drain column would break the dummy's match.** Drawn as the generator's two-finger
  device, a switch carries its 200 uA through one drain column of 29 contacts where the dummy
  carries 100 uA, about 0.75 mV more on the bitline than on the ladder's bottom (putting the
  sources in the middle moves the same error into the return). Fix: each switch is two one-finger
  devices on diffusions of their own, so every switch finger is the dummy's copy and carries what
  the dummy carries. LVS merges the two fingers, and the schematic's junction areas are now two
  of the dummy's (ad = as = 5.8 um2).
- **Source return.** The figure is I_F R_sel - I_L R_dmy, where R_sel and R_dmy are each
  device's own part of the return up to the point where its current joins the other's. Values
  are the kit's typical ones from the extraction section of Magic's technology file under
  `$PDK_ROOT`. They are 12.8 Ohm/sq for li, 0.125 for metal1 and metal2 and 0.047 for metal3, and
  per cut 185 Ohm for licon on n-diffusion, 9.3 for mcon, 4.5 for via1 and 3.41 for via2. The
  kit's own documentation is not installed here.
  Cut counts are read from the GDS. Each source column is the same stack, and a switch finger and
  the dummy each carry 100 uA through it, so the stack cancels:

  | Part of one finger's source | Resistance |
  |---|---|
  | 29 licon | 6.38 Ohm |
  | 27 mcon | 0.34 Ohm |
  | metal1 column, from the contacts of the upper half down to the vias | 0.41 Ohm |
  | 14 via1 | 0.32 Ohm |
  | 11 via2 | 0.31 Ohm |
  | stack | 7.76 Ohm, 0.78 mV at 100 uA |

  What is left is the strap between the dummy's source and a switch's sources, 0.0101 Ohm per um
  of metal3 4.65 um wide (the metal2 under it is left out, which overstates the figure). East of
  the dummy that stretch is the switch's own part and raises the bitline, west of it the dummy's
  own part raises the ladder's bottom:

  | Switch | s0 | s1 | s2 | s3 | s4 | s5 | s6 | s7 |
  |---|---|---|---|---|---|---|---|---|
  | I_F R_sel - I_L R_dmy (uV) | -8.9 | -6.7 | -4.4 | -2.2 | +3.0 | +7.4 | +11.9 | +16.3 |

  The worst switch, s7, gives +16.3 uV (R_sel = 0.082 Ohm), against the 0.3 mV allowed.
- **Drain side.** The same comparison on the drains gives -0.05 mV (f7) to +0.10 mV (f0). An f
  path, metal3 riser and track, is 0.22 to 0.97 Ohm, with about 12 squares of track for the long
  ones, and each switch finger adds a via2 stack of 0.31 Ohm. The dd strap with its pad vias is
  1.24 Ohm at 100 uA.
- **Select row.** `benches/select.sp` steps the bitline from a 4 kOhm and from a 150 Ohm fuse to
  a 1 kOhm one and takes the last sample outside 0.1 % of the final value. The next stage is the
  core's schematic on the normal tap with its strobe low, its tail biased from a copy of one mirror
  unit at 20 uA and the ladder's bench current returning through the dummy. The bench prints no
  figure when a case does not step as set up or when its bitline is still moving 40 ns before the
  end, and `tests/test_select_bench.py` runs its search on ideal switches. From
  `signoff sim signoff/fs_fusesel.toml select --corner tt,slow,fast`, and the same with the layout
  left out of a copy of the configuration for the schematic column:

  | Corner | After 4 kOhm (bl falls) | After 150 Ohm (bl rises) | Schematic, worse order |
  |---|---|---|---|
  | tt | 11.82 ns | 7.47 ns | 11.57 ns |
  | slow | 13.29 ns | 6.20 ns | 13.11 ns |
  | fast | 16.99 ns | 8.65 ns | 16.78 ns |

  The extraction adds 0.2 to 0.3 ns. It puts 8 to 14 fF of wiring on each f node, and every
  fuse joins its f node to the bitline, so the bitline carries about 60 fF more.
- **Select row judged on a held common source.** The first cut of the bench loaded the bitline
  with a copy of the preamp's xinf whose source and drain an ideal buffer held at the pair's
  common source at balance, and gave 8.18 to 9.06 ns. In the read path the common source moves:
  after a 4 kOhm fuse xinf is off and the source sits near 0.83 V (fast); once the bitline has
  fallen it settles to 0.75 V over 10 to 15 ns, and xinf's gate capacitance drags the bitline with
  it, 3.4 % under its final value 7 ns after the select (probe of the fast run). Fix: the bench
  loads the bitline with the core itself, and the fall is now the slower order, 16.99 ns at fast
  against the 20 ns of the row (CI run of f1c7c70). signoff's run of `signoff/fs_fusesel.toml`
  notes the load's 45 kit devices as in no layout: they are the core's schematic, on purpose.
- **Recovery with the drawn switches.** On a copy of `signoff/fusesense.toml` with fs_fusesel's
  layout, the recovery bench at tt gave 9.25 ns at -40 C and 11.97 ns at 125 C, against 9.25 and
  11.52 ns with the schematic. The difference is one 0.45 ns step of its search, in the
  margin-intact case after a 4 kOhm fuse. The new junction areas alone did not move the schematic
  figures.

## Layout of the mirror

`layout/fs_mirror.tcl` draws the mirror (`make layout`), and `signoff run signoff/fs_mirror.toml`
checks it. The sixteen units are one common-centroid array of three rows of seven two-finger
units, each row one generator device with an end dummy finger at each end. A unit's two fingers
share its drain column, and neighbours share their source columns.

| Row | Units, west to east |
|---|---|
| north | F D L F D L F |
| middle | F L F R F D F |
| south | F D L F D L F |

R is the reference, F a fuse unit, L a ladder unit and D a dummy unit with its gate, source and
drain on vdd, which LVS drops. The reference is at the centre, and the fuse and ladder centroids
fall on it in both directions. A centre position needs an odd number of rows and of positions, so
the 16 units cannot fill the array, and three rows of seven leave five dummy units. The ten fuse
units share one drain node, sfuse, and the five ladder units share sladder, in the schematic as in
the drawing. The cascodes stay ten and five separate instances, in parallel either way.

The cascodes stand in a row of their own south of the array, fuse group, ladder group and then the
reference, each with its drain on its two outer columns. xbias and xpin stand east of the array.
Each is a single straight generator segment, because the kit's model adds a head resistance to
every segment, and by its formula five 9 um segments would make xbias about 11 % higher than one of
45 um. The en
gating is a row of pfets over a row of nfets east of the resistors, in the core latch's manner.
Each group has its own guard ring: n-taps on vdd round the array, the cascodes and the gating
pfets, and p-taps on vss round the resistors and the gating nfets.

The block is 84.4 by 55.2 um, from (-31.0, -27.9) to (53.4, 27.345) um, and uses no metal4 or
metal5. vdd and vss are 2 um metal3 straps from the west edge to the east edge, at y = 17.5 and
20.5 um. Every other port but pb has a 1.2 um metal3 pad on the south edge, where the core sits.

| Port | Pad centre (um) | Layer |
|---|---|---|
| ifuse | (-5.6, -27.3) | metal3 |
| ilad | (12.6, -27.3) | metal3 |
| pc | (26.0, -27.3) | metal3 |
| iref | (34.69, -27.3) | metal3 |
| en | (40.3, -27.3) | metal3 |
| pt | (49.8, -27.3) | metal3 |
| pb | label on the pb line at (27.4, -20.2), no pad | metal2 |

### Supply strap

Each row's source columns reach a metal2 vdd bus 2.5 um wide over the fingers. Metal3 spines
1.6 um wide at x = -29.9 and 29.9 um feed every bus from both ends and join the vdd strap. The
sheet resistances are the kit's, from the typical corner of Magic's `sky130A.tech` under
`$PDK_ROOT` (metal1 and metal2 0.125 Ohm/sq, metal3 0.047 Ohm/sq).

| Piece | Size (um) | Squares | Resistance (Ohm) |
|---|---|---|---|
| row bus, spine to spine | 59.8 by 2.5 | 23.9 | 2.99 |
| spine, row to row | 10.0 by 1.6 | 6.25 | 0.29 |
| spine, strap to the north row | 5.05 by 1.6 | 3.16 | 0.15 |
| vdd strap, edge to edge | 84.4 by 2.0 | 42.2 | 1.98 |

A resistor network of these pieces was solved with every working unit drawing 20 uA through its
two source columns (a scratch script, not committed), with the strap fed at both ends, at its west
end only and at its east end only. The groups' mean sources sit 115 to 324 uV under the feed, and
the fuse units' mean drop is 3.3 to 3.9 uV smaller than the ladder units'. At 0.5 to 0.6 % a mV this
moves I_F / 2 I_L by about +0.002 %. The reference sits 22 to 26 uV under the groups, which moves
both output currents alike.

The source columns themselves matter more. A column's 23 contacts to the p+ diffusion make about
25 Ohm (585 Ohm a contact in the same file), and a column between two working units carries 20 uA
while one beside a dummy carries 10 uA. The fuse units' columns carry 14 uA on average and the
ladder units' 16 uA, so the ladder sources sit about 50 uV lower, which moves I_F / 2 I_L by about
+0.03 %. That is small beside the 0.32 % sigma of I_F / I_L at slow, and no rail of the drawing is
extracted, so no simulation shows either figure.

### Wake

The mirror's own row is its wake into a 1 kOhm load (`benches/mirror.sp`, 320 ns at most). The
first wake follows power-up, and the second follows a 2 us read and 120 ns of en low, the shortest
time the sequencer holds en low between two whole reads at 25 MHz (three cycles, checked on the RTL
with a scratch Icarus bench).

| Corner | Extracted, first wake | Extracted, after a read | Schematic, first wake | Schematic, after a read |
|---|---|---|---|---|
| tt | 272.2 ns | 282.0 ns | 258.0 ns | 269.0 ns |
| slow | 255.4 ns | 258.2 ns | 244.9 ns | 246.8 ns |
| fast | 211.1 ns | 295.2 ns | 182.6 ns | 276.3 ns |

With the drawn mirror given to a scratch copy of `signoff/fusesense.toml`, the bias bench at tt
gives wake_ns 271.34, i_fuse_ua 201.99 and ratio_err_pct 0.225, against 259.40, 201.99 and 0.225
with the schematic committed before the drawing (258.57 with the joined drains). As R4-1 expects,
the DC figures do not move.

- **Second wake slower after a short en-low time.** When en falls, pt rises from pb to vdd and
  kicks pb, and a wake that starts before pb has recovered takes longer. Copies of the bench on the
  extraction at tt gave 312 ns after 30 ns of en low, 286 ns after 100 ns, and the first wake's
  272 ns from 300 ns on. Fix: the bench judges the second wake after the sequencer's shortest
  en-low time at 25 MHz, 120 ns. A faster clock shortens that gap, but it also runs more wake
  cycles, at least 600 ns.
- **Wake sensitive to capacitance on iref.** A copy of the bench with 1 pF from the sink to ground
  took the first wake at tt from 258 to 319 ns (schematic), because the cascode gates' charge
  dumped into pc recovers through the reference branch. The bench keeps the bias bench's 100 MOhm
  sink without capacitance, so a pin capacitance near 1 pF on iref would use the row's margin.
- **N-well notch between the array and the cascode row (nwell.2a, hvi.5).** The first DRC run
  found 0.54 um of n-well spacing between the two rings' wells, and then a notch where the patch
  that joined them stopped at the cascode ring's contact line. Fix: the patch spans the cascode
  ring's whole well.
- **Middle row too far from the n-taps (LU.3, Magic only).** The middle row's centre line was
  15.03 um from both top and bottom taps of the array's ring. Fix: the ring is 0.13 um tighter in y
  than the core's rings.
- **iref open in LVS.** xpin's south head has its centre off Magic's 5 nm grid, and a via placed
  there was written 0.255 um tall, too small for a cut. Fix: the via's position is rounded to
  10 nm, and `via1`, `via2` and `via3` in `layout/draw.tcl` now round every centre to the 5 nm
  grid (no via of the three leaves moved).

## The macro

`layout/fs_readpath.tcl` places the three drawn leaves as subcells, read from their own build
folders, and joins them. The core sits at the origin, the mirror north of it across an 8 um
channel with the two west edges in line, and the select switches in the core's south-east corner
under the ladder, their east and south edges on the core's. The macro is 101.1 by 160.3 um
(16192 um2), of which the mirror takes 84.4 by 55.2 um. `signoff run signoff/fs_readpath.toml`
checks DRC, LVS of the whole hierarchy, the LEF and the macro's recovery.

The leaves use metal1 to metal3 only, and each port that the macro joins has a metal3 pad. The
joins run on metal4 over the blocks and on metal3 tracks in the channel, 1 um apart, and land on
the pads with a via3:

| Net | From | To |
|---|---|---|
| bl | mirror's ifuse | core's bl pad, and the east edge |
| pt | mirror's pt | core's pb pad (the preamp's tail gate) |
| pc | mirror's pc | core's pc pad |
| top | mirror's ilad | core's top pad, on the ladder's top-end dummy |
| bot | switches' dd | core's bot pad, on the bottom-end dummy |
| en | the dummy's gate pad, the en pin | mirror's en |
| iref | mirror's iref | the east edge |
| vss of the switches | their vss strap | core's east vss trunk, 2 um of metal3 |

The supplies are 1 um metal4 straps over the core's west trunks, with a via3 every 4 um, from the
south edge up to the mirror's metal3 straps. The analog pins (bl, iref, f0 to f7) are on the east
edge on metal3, and the sequencer's (s0 to s7 and en on metal3, strobe, q, qb, sn, smb and smi on
metal4) on the south edge. Magic writes `build/layout/fs_readpath.lef` with `lef write -hide`, so
every layer outside the pins is one obstruction.

- **Core pads.** The core's ports were labelled where they were drawn, on metal1 or metal2, some
  under metal3 of other nets (top and bot under the t2k line). Fix: `layout/fs_core.tcl` gives
  bl, pb, pc, top, bot, sn, smb, smi, strobe, q and qb a metal3 pad, top and bot on the metal1 plates
  of the ladder's end dummies, and sn, smb and smi one column each so that their three wires run
  side by side. The core's area is unchanged (9659.7 um2).
- **Tap-select vias too near the switches (m1.2).** The first pads put a via1 on each tap switch's
  gate contact, and its metal1 came within 0.14 um of the switch's own source and drain strips (12
  errors in Magic and KLayout). Fix: a short metal1 stub lifts each via 0.55 um above the contact.
- **Supply pins cut at the first via.** The first LEF gave vdd and vss a pin of 0.84 um at the
  south edge, because Magic's LEF takes a pin's metal only up to its first via. Fix: each strap's
  label covers the whole strap, and the LEF pin is the strap.

### Rows that moved with the drawn read path

The run of cae4651 in `.ci/run` is the first with the mirror and the switches simulated from their
drawings and with the core's pads. Against the run of 7c609a7 these rows moved by more than a step
of their searches. Each cause was found by running the run's own decks again with one block's
previous netlist put back (outside CI).

- **bias_wake**, 183 to 259 ns before, 212 to 272 ns now. The mirror's extraction adds its wiring
  and drawn junctions to pco, pb and the outputs. The mirror's own row shows the same step
  (schematic against extraction in the table above). At the crossings the slowest wake, at fs,
  1.62 V, -40 C, went from 586 to 592 ns, 8 ns under the 600 ns of wake that every clock gets
  (`doc/crossings.md`).
- **read_time**, 17.30 and 19.97 ns before, 18.63 and 21.29 ns now at slow, -40 and 125 C. The
  drawn mirror and switches together move the failing margin-blown read past an 18.44 ns clock,
  and read_time_stretch is missed (`doc/attempts/read_time.md`, "In CI with the drawn read path").
- **recovery_settle**, 3.36 to 11.52 ns before, 2.45 to 10.61 ns now. The cause is the core's
  new metal3 pads. With the previous core extraction in this run's deck at tt, 125 C the figure
  is 11.52 ns again, while the previous mirror or switches leave it at 9.70 ns.
- **seqtrip_margin_intact**, -0.90 to -0.04 % before, -0.43 to 0.51 % now, with the largest move
  at fast, -40 C (-0.90 to +0.51 %). The core's pads again: with the previous core extraction
  that case gives -0.82 %, and with the previous mirror and switches +0.51 %.
- **offset_sigma** (and its t1k, top and stretch rows), 1.49 to 1.60 mV before, 1.13 to 1.26 mV
  now, and the normal trip's 3 sigma, -2.89 to 2.60 % before, -2.29 to 2.10 % now. These are other
  mismatch draws and not a change of the circuit. The offset bench instantiates neither the
  mirror nor the switches, yet with their previous schematics put back into this run's netlists,
  samples 1 to 3 at tt come back to within 0.04 mV of the earlier run. The previous core
  extraction alone leaves the sigma at 1.18 mV, and moving the core's definition ahead of the
  others changes nothing. The draws that a sample gives the core thus follow what else the
  netlist defines. offset_sigma_stretch is met in these draws, so it left `signoff/pending`.
  A 30-sample sigma is known to about 13 %, and the model gives 1.28 to 1.30 mV.

The margin rows moved by one or two steps of the trip search (margin_blown 0.19 to 0.34 % now,
margin_intact -0.09 to -0.20 %), and the DC figures of the bias bench did not move.

## The vote over fuse pairs

The sixteen-fuse build reads f0 to f15 in order and votes each trim bit from the pair (f[i],
f[i+8]) in the sequencer (`rtl/fs_seq.sv`, PAIRS = 1). The analog cells are those of the
eight-fuse build except the select block, fs_fusesel16, drawn by the same script with the dummy in
the middle, s0 to s7 west of it and s8 to s15 east, so the two fuses of a pair sit in opposite
halves of the row as they do in the fuse array. The macro fs_readpath16 is placed by the same
script as fs_readpath. Its configuration is `signoff/fusesense_pairs.toml`, and the blocks'
are `signoff/fs_fusesel16.toml` and `signoff/fs_readpath16.toml`.

- **Four reads can't show every exchanged select.** The first plan read P in normal, margin-blown
  and margin-intact and Q, whose pairs agree, once in 11. Across P's three reads a fuse reads one
  of four ways (150 or 300, 700, 1500, 4000 Ohm), and one read in 11 adds one bit, so the sixteen
  lines share at most eight signatures, and two lines of different pairs with one signature can be
  exchanged unseen. With P's eight disagreeing pairs, of which six hold a 4 kOhm fuse, the best Q
  left 16 of the 112 exchanges between pairs unseen (`benches/pairs_patterns.py`, kept as a test).
  Fix: Q is read in 11, 01 and 10 after its own power-up, and a third pattern Q2, whose pairs also
  agree, in 11 after another. Each pair then has a signature of its own over Q's and Q2's reads,
  so any exchange between pairs splits a read that must not split. Every exchange, split tied high
  or low and every mode decoded as a mode that votes differently change a word or split.
- **Fuse 0 timed from its clock edge.** `tread` timed fuses 1 to 7 from their select's crossing
  and fuse 0, whose select is high through the wake, from the start of its slot's clock edge. The
  select crosses 1.3 ns after that edge (the clock's half edge, the sequencer's clock-to-output and
  the select buffer), so fuse 0's time held 1.3 ns that no other fuse's did, and it was the
  largest: 21.29 ns at slow, 125 C in the CI run of f1c7c70, against 20.33 ns for the slowest other
  fuse. Fix: fuse 0 counts from its slot's edge plus the edge-to-select delay of fuse 1 in the same
  read, which gives 19.98 ns for that read. The period search and its decisions are unchanged.
- **Reads spent their time on the supply ramp.** ngspice takes the 0.1 ns print step of the reads'
  transient as its step ceiling, so a power-up took 27000 points, most of them on the 1.5 us ramp
  and the wake. A 1 ns ceiling cut a run from 46 to 9 s, but the margin-blown read after the
  wake-settled 4 kOhm fuse at an 18.44 ns clock, one step from the shortest period at slow, 125 C,
  then read right, where the 0.1 ns ceiling reads it wrong. Fix: `tread` runs with a 0.5 ns
  ceiling, which reads it wrong as 0.2 and 0.3 ns do, and repeats the period search of that corner
  step for step. The clock edges that the sequencer sees come 0.2 ns later with it, and the times
  between two analog crossings move by under 0.05 ns. `top`, whose fuses sit at least 10 % from
  every trip at 25 MHz, runs with 1 ns and read the same words and supply current (367.8 uA at tt)
  as with 0.1 ns.
- **Both builds too slow for CI together.** With the sixteen-fuse configuration beside the
  eight-fuse one, `.ci/run` took 33 min 11 s on 8 cores (CI run of fc7ab8e), and a full pass would
  have been longer, since one `tread` stopped early there. Fix: the configurations run in three
  lanes that share the cores, `top` runs with the 1 ns ceiling, the sixteen-fuse `top` runs at -40
  and 125 C only (the read current among them), `tread` starts its search at 32 ns in 6 steps
  in place of 60 ns in 7, which tries the same periods less the first, read right by every run,
  and the whole-circuit and macro configurations run ngspice with KLU in place of its default
  sparse solver. Run on decks of that CI run (a `tread` power-up, the sequence trip and recovery
  at slow, 125 C, a trip and an offset sample), KLU gave the same figures, but for one offset
  that moved by 1 nV, in 8 to 22 % less time; in CI it moved the margin trips at fast (below).
  The model's noise and ladder decks keep the sparse solver, since KLU breaks .noise. The CI run
  of 8dc3472 then took 26 min 1 s.
- **Sequencer off its schedule in the co-simulation.** In the first CI run with both builds (of
  fc7ab8e), one `tread` power-up (normal mode, 150 Ohm at f0, slow, -40 C, 60 ns clock) never
  raised en or done, and the first read of pattern A in `top` at tt started one release late, so
  read_time had no figure and function_typ counted 9 wrong bits. Run again by hand, each deck read
  right. Each failed every time with ngspice's start-up file in the folder that signoff made for it,
  and read right with the same file copied into another folder; a deck at a shorter supply ramp
  behaved the same way. The cause, in ngspice 45's d_cosim or its Icarus shim, was not found; the
  sequencer's own bench and reset test pass. Fix: `benches/reads.py` checks the sequencer's
  schedule in every log (done high at the end of each read, and every select within half a cycle
  after its clock edge, which the circuit can't move), and runs a power-up that leaves it again
  with the start-up file copied into a folder of the run's own, at most twice, keeping each such
  log. A power-up that leaves its schedule three times fails the bench. The `cosim` bench, a deck
  that signoff runs itself, has no such repeat.
- **Other fuses left off the bitline.** The recovery and sequence-trip benches connected only the
  two fuses that they step, so the bitline never carried the drains of the other switches as it
  does in a read. Fix: every other fuse is 150 Ohm on the bitline (`benches/readpath8.inc`,
  `benches/readpath16.inc`), the value that joins each off switch's drain to it most closely. In
  the eight-fuse build the margin-blown case after 4 kOhm went from 4.72 to 5.17 ns at tt, -40 C,
  where recovery_settle is still 8.80 ns (CI runs of f1c7c70 and 8dc3472); the rows that moved
  are listed below.
- **A port list that can't follow the build.** A SystemVerilog port can't depend on a parameter,
  so the eight-fuse sequencer carries `split` as well, tied to 0. Its flow places one more tie cell
  and buffer, and the setup slack moved from 5.753 to 5.778 ns and the hold slack from 0.200 to
  0.202 ns.
- **d_cosim takes a wrong port count.** With the eight-fuse include against the new port list,
  ngspice printed "mismatched XSPICE/co-simulator output counts: 22/23" and ran on. Fix: a test
  compares each include's vectors with the RTL's ports bit by bit.
- **A build option that Icarus dropped.** iverilog exits 0 when `-P` names another module or gives
  a bad value, keeping the default. Fix: `make rtl` reads PAIRS back from `fs_seq_pairs.vvp`, and
  `benches/reads.py` reads back PAIRS and WAKE from each sequencer that it compiles.
- **Sixteen switches wider than their room.** The sixteen-switch block (39.78 um) does not fit
  between the core's equalizer delay resistor (to x = 33.625 um) and the core's east edge
  (72.6 um). It is placed from x = 33.3 um, 0.48 um past the core's east edge; the 0.3 um that it
  shares with the resistor's implant is the block's empty margin, which holds only its vss pad on
  metal3. Further east, en's metal4 riser from the dummy's gate pad would reach pt's drop from the
  mirror; it clears it by 0.46 um as drawn.
- **Hand-over across the halves not judged.** The sixteen-switch bench judges s0 to s1, as the
  eight-switch one does, while f7 to f8 crosses from one half of the row to the other. A copy of the
  bench with that hand-over gave 18.03 ns at fast and 13.04 ns at tt, under the 18.05 and 13.06 ns of
  s0 to s1 (outside CI), so the row's case stays the slower one.

### Rails of the sixteen-switch row

Sheet resistances from the typical style of the kit's Magic technology file: metal2 0.125 and
metal3 0.047 Ohm a square. The source plate is metal3, 4.65 um wide (0.0101 Ohm/um), and
I_F R_sel - I_L R_dmy runs from -17.8 uV (s0) to +34.1 uV (s15), R_sel of s15 being 0.17 Ohm
(about 3.6 squares). The f paths are 0.22 to 1.57 Ohm, the longest f0's (11.5 squares of a
3.15 um track and 21.9 squares of a 1.8 um riser), and the dd strap about 2.20 Ohm (7.7 squares of
3 um metal2 more than the eight-switch row's 1.24 Ohm). With both sides a switch stands -0.11 mV
(f15) to +0.11 mV (f0) from the dummy, inside the 0.3 mV that the offset budget allows the
switches. Rails are not extracted, so no simulation shows these figures.

### Rows that moved with the sixteen-fuse build

Against the CI run of f1c7c70 these rows of the eight-fuse configurations moved in the CI run of
8dc3472. The CI run of fc7ab8e, which had every change but KLU, the 1 ns ceiling of `top` and the
search from 32 ns, tells the causes apart.

- **read_time**, 18.63 and 21.29 ns before, 18.78 and 20.29 ns now at slow, -40 and 125 C. At
  125 C the period search is unchanged (18.88 ns) and the figure is fuse 0's new origin: the
  slowest fuse is now fuse 1, 20.29 ns. At -40 C the search ends one step lower, at 15.38 ns
  against 15.81 ns, with the 0.5 ns ceiling and KLU; the run of fc7ab8e has no figure there.
- **recovery_settle**, 2.45 to 10.61 ns before, 2.91 to 10.61 ns now, and
  **macro_recovery_settle**, 3.36 to 10.61 ns before, 3.81 to 11.06 ns now (tt, 125 C, the
  margin-intact case after 4 kOhm, three steps of the search). Both are the other fuses on the
  bitline; the run of fc7ab8e gave the same figures without KLU.
- **seqtrip_margin_blown**, -0.35 to 0.04 % before, -0.43 to -0.12 % now, and
  **seqtrip_margin_intact**, -0.43 to 0.51 % before, -0.51 to 0.51 % now: the other fuses on the
  bitline, as the run of fc7ab8e shows.
- **margin_blown** at fast, 0.34 % before, 0.36 % now, and **margin_intact** at fast, -0.20 %
  before, -0.13 % now: KLU. The run of fc7ab8e gave the earlier figures, and the margin bench did
  not change otherwise.
- **flow_setup**, 5.75 ns before, 5.78 ns now: the split port's tie cell and buffer.
- **offset_same_draw**, at most 3.1e-5 uV before, 6.0e-5 uV now: KLU, at the level of the
  solver's noise.

`signoff/fs_core.toml` and `signoff/fs_mirror.toml` gave every figure of the run of f1c7c70 to
the last digit, and the other rows moved only in their last digits: bias_wake at tt 272.1 to
271.7 ns and trip_normal's 3 sigma by at most 0.012 % (2.10 to 2.09 % at its upper end) with KLU,
trip_ohm_temperature by
one step of its search (at most 0.8 Ohm), flow_hold 0.200 to 0.202 ns (the split port), the offset
sigmas in the eighth digit, and select_settle at fast 16.9865 to 16.9868 ns (its deck moved into an
include shared with the sixteen-switch bench).

