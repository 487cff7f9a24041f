Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
DR1 to DR10 are the first review's findings. R2-1 to R2-5 come from a second review of the plan,
made by reading it and the specification, with nothing simulated; each was then run or checked
against the design as built. R3-1 to R3-5 come from a review of the plan for the drawn core, the
model and the logic, which ran small experiments on the kit. R4 and R5 rows come from reviews of
the plans that go beyond the specification, the R5 rows from the read time over every history. F
rows are planted faults, and T rows are cases that a bench's own runs showed. "Not run yet" and
"not built yet" mean exactly that.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - A pattern with no fuse between the margin-intact and normal trips reads the same in both
       modes, so mode 10 decoded as normal, or a swapped pair of selects on like fuses, passes.
     - Function rows not proven
     - Pattern A (150, 4k, 1.5k, 700, 1.5k, 150, 700, 4k) in three modes and pattern B (4k, 150,
       1.5k, 4k, 700, 150, 700, 1.5k) in mode 11 after a new power-up. Every bit has its own
       history over the four reads (a test in ``tests/test_reads.py`` holds this).
     - ``top``. Run once on copies, outside CI, at tt (27, -40 and 125 C), with the first-cut
       comparator (640 um2 pair): mode 10 decoded to the normal tap gave bit_errors = 2
       (margin-intact read 0x96); s1 and s2 swapped at the read path gave bit_errors = 4 (0x84 and
       0x8B). Not rerun with the present 320 um2 pair. function_typ failed in both. In CI the
       planted ``tests/faults/mode10_normal_tap.patch`` is caught by ``logic_bench``, whose bench
       compares sn and smi with its reference model in every mode 10 read.
   * - DR2
     - A bench-driven strobe measured about 45 ns while the sequencer strobed 100 ns after select.
     - Read-time row measured a timing the IP never runs
     - Strobe one cycle after select, 25 MHz nominal clock. ``tread`` runs the sequencer in
       d_cosim and bisects the clock period.
     - ``tread`` at slow, -40 and 125 C, in CI. The project row ``select_to_strobe`` holds the
       ``cosim`` bench's select-to-strobe time through the sequencer's buffers at 30 to 45 ns (30 ns
       is the ``recovery_settle`` limit) at tt, slow and fast. Its first run, with ``signoff sim``
       on commit 5107411, gave 40.18 to 40.41 ns.
   * - DR3
     - R(t1k) computed with the nominal 100 uA drops ilad's error and adds the reference's.
     - Trip row figure wrong
     - The trip bench builds the path from fs_mirror, fs_fusesel and fs_core and reads I_L from a
       0 V meter between ilad and top.
     - ``trip`` reads ``i_ladder`` from its meter in the same run and sample.
       ``tests/test_trip_meter.py`` applies a 5 % wider ladder output to a copy and holds the move
       of ``trip_err_pct`` at 5 +- 0.5 % at tt, nominal matching (4.84 % when first run).
   * - DR4
     - A per-tap offset budget of 3 mV admits margin errors over 5 % at fast, 125 C.
     - Margin rows can fail inside the budget
     - Budget the combinations 2 Vos(t1k) - Vos(t2k) + I_L R_dmy - I_F R_sw and
       Vos(top) - 2 Vos(t2k), over 83 to 490 mV of tap voltage.
     - ``margin`` at tt, slow and fast in CI. The model prints its predicted margin errors at each
       corner's own tap voltages (``model_mb_err_pct``, ``model_mi_err_pct``).
   * - DR5
     - The ladder budget left out the res_high_po head term.
     - Costs margin
     - Units 5.73 um wide, each its own instance, with end dummies.
     - ``trip`` Monte Carlo (30 samples a corner) holds the ladder inside the trip. The ``ladder``
       bench's 30-sample Monte Carlo of R(t2k) / 2 R(t1k) on the drawn ladder is held at 0.2 %
       (``ladder_ratio_sigma``), and the model prints its own prediction of that sigma from the
       kit's body and head coefficients and the unit's simulated head and body resistances
       (``model_ladder_sigma_pct``). The two are compared in the datasheet.
   * - DR6
     - A pfet_01v8 latch pair integrates below threshold at the load's V_GS at ss, -40 C.
     - Read time and function at slow, -40 C
     - Latch input pair in pfet_01v8_lvt.
     - The project rows ``latch_decide`` (at most 5 ns), ``latch_sign_positive`` and
       ``latch_sign_negative`` hold the ``latch`` bench's decisions of +1 mV and -1 mV at tt, slow
       (ss, 1.62 V, -40 C) and fast, on the latch's schematic. Their first run, with ``signoff sim``
       on commit 5107411, gave 1.90 ns at slow and q right at every corner. ``tread`` at slow,
       -40 C.
   * - DR7
     - A pfet_01v8 preamp pair starves its tail at the margin-blown common mode at slow.
     - Margin-blown reads at slow
     - pfet_01v8_lvt pair, a single-device tail, fs at -40 C named as the worst crossing.
     - ``margin`` prints ``tail_ua`` at every corner. ``make crossings`` ran the comparator at fs
       and sf, -40 and 125 C, 1.62 V (``doc/crossings.md``). fs at 125 C, not -40 C, is the worst
       crossing: there the pair left saturation at the margin-intact tap (X-1). With the load at
       w = 192, l = 1 every crossing point meets its rows, and fs at 125 C is a corner of
       ``signoff/fs_core.toml``.
   * - DR8
     - re as a raw asynchronous clear: glitches cleared trims, and flops powered up with re high
       may never read.
     - Trim loss in the field
     - Reset only after re is low at two clock edges; the datasheet asks for re low until vdd,
       I_REF and the clock are good.
     - The whole-circuit benches release re after exactly four rising edges. ``seqreset`` counts
       unknown outputs from an all-x start with re low for exactly four edges, with 1 ns pulses
       between edges (row ``logic_reset``). ``seqbench`` takes re low mid-read at every cycle and
       then reads again, and sends short glitches in each state (row ``logic_bench``).
   * - DR9
     - en pulled pb to vdd, and waking took about 0.5 us.
     - First bit after wake at slow
     - en pulls only the output cascode gates and, since R4-5, the preamp's tail gate; pb stays
       biased; 16 wake cycles by default, and at least 600 ns of wake at any clock (R5-1).
     - The project row ``bias_wake`` holds the ``bias`` bench's wake (fuse current within 0.1 %
       and the preamp's tail within 1 % of settled) at 640 ns, the 16 wake cycles at 25 MHz, at tt,
       slow and fast. Its first run (``signoff sim signoff/fusesense.toml bias --corner
       tt,slow,fast`` on commit 3035e09, schematic) gave 258, 243 and 181 ns; over the crossings the
       slowest is fs_cold, 586 ns (``doc/crossings.md``). ``top`` reads bit 0 after the wake at
       every corner.
   * - DR10
     - The offset split assumed gm3/gm1 = 0.5, at the weak-inversion limit; the kit draws no beta
       mismatch.
     - Stretch offset row at risk
     - Beta terms kept in the arithmetic with a kit sigma of zero. gm3/gm1 came out at 1.17 at tt,
       not 0.65 (the lvt pair at 20 uA a side is not in weak inversion), so the split was rebudgeted
       from the operating point: pair 0.86, load 0.92, latch 0.29 mV, written beside the preamp's
       devices. With the load at w = 192, l = 1 (X-1) the model bench gives gm3/gm1 = 1.56 and pair
       0.86, load 0.87, latch 0.44 mV at tt.
     - ``offset`` Monte Carlo at tt, slow and fast in CI. The model prints the split at every
       corner (``model_offset_*_mv``); the datasheet sets it beside the Monte Carlo sigma.
   * - R2-1
     - Trip, offset and read-time rows are bound to extraction, but sit in the configuration of
       kind models, where they can pass on the schematic while routing adds delay or offset.
     - Binding rows never checked as required
     - Once fs_core is drawn, its ``layout`` key makes ``trip``, ``offset`` and ``tread`` load the
       extracted core at every corner with the other blocks as schematics, and each figure names
       its source.
     - Built: fs_core has its ``layout`` key, and every bench that holds it simulates the Magic
       extraction (R3-1 says how that was checked). The README labels each figure by source.
   * - R2-2
     - A trip search that changes the fuse by alterparam and reset would redraw the mismatch at
       every step.
     - Trip spread narrower than real
     - The trip and offset searches change only a bench element with ``alter`` and never reset.
     - Each search repeats its first point after its last step, in every sample of its rows, and
       the project rows ``trip_same_draw`` (I_L, at most 1 ppm) and ``offset_same_draw`` (preamp
       output, at most 1 uV) hold that at tt, slow and fast in CI. A redraw would move I_L by
       about 0.5 % (its sigma over samples at tt is 0.56 uA of 100 uA).
   * - R2-3
     - At slow, -40 C, margin-intact the pair may be left 0.04 V of V_DS, and no mismatch run
       looks at that tap.
     - Offset row can pass while a tester mode fails
     - A lower-V_GS load (nfet_01v8_lvt) and the offset search at all three taps.
     - ``offset`` prints ``offset_t1k_mv`` and ``offset_top_mv`` beside ``offset_mv`` in every
       sample.
   * - R2-4
     - A system that releases re as the clock starts may never see two low samples, so reset never
       runs and done stays high with random trims.
     - Trims wrong after power-up
     - The datasheet asks for re low for at least four rising clock edges after the clock runs
       and vdd is valid.
     - ``top`` and ``tread`` release re after exactly four rising edges. ``seqreset`` (row
       ``logic_reset``) holds the outputs known from the edge after the third.
   * - R2-5
     - With every select low during the wake, the bitline charges toward vdd before bit 0, and the
       read-time row left bit 0 out.
     - Slowest bit not measured
     - s0 rises with en and holds through the wake, so the bitline never floats up.
       ``tread`` checks bits 0 to 7.
     - ``top`` reads the weak 1.5 kOhm fuse in every mode at 25 MHz. ``tread`` puts a 4 kOhm and,
       in a second power-up, a 150 Ohm fuse at f0, so the first near-trip fuse follows the extreme
       that settled through the wake (R5 rows below). The project row ``select_wake`` holds s0 high from en rising to the first strobe, at least
       600 ns later, through the sequencer's buffers (``cosim`` bench, tt, slow and fast).
   * - R3-1
     - ``top`` and ``tread`` are command benches, whose netlist signoff builds from their ``cell``
       lists only, while ``reads.py`` inlines ``fs_readpath.spice`` with the schematic
       ``fs_core``. Once the core is drawn, the whole-circuit reads and the read time would stay on
       a schematic without its wire loads, and nothing would say so.
     - Binding rows judged on the wrong netlist
     - fs_core is a listed cell with its layout in ``signoff/fusesense.toml`` and stands in the
       ``cell`` list of ``top`` and ``tread``. The decks' own fs_core definitions are dropped by
       signoff, and ngspice keeps the first definition of a subcircuit, which is signoff's.
     - ``.ci/run`` on clean clones of commits abac1ed, 244fe96 and c6d20c7: every run folder of top, trip, margin, offset,
       tread, recovery and seqtrip (204 in all), in c6d20c7 also of ladder and model (306 in all), and in
       1bb85bf, 710424e and 7c609a7 also of idle (309 in all), has a
       ``cells.spice`` whose only fs_core is marked "extracted by Magic", and no deck in them defines a
       second one (in 7c609a7 none of 425 decks, searched recursively). ``tests/test_reads.py``
       holds the read script's leaving out of the schematic core.
   * - R3-2
     - The input-referred noise that ``.noise`` prints grows with the sweep's stop frequency,
       because above the preamp's pole gain and output noise fall together.
     - Model figure wrong
     - Integrate the output noise well past the pole and divide by the DC gain of the same run.
     - The model integrates the output noise from 1 kHz to 10 GHz and divides by the DC gain of
       the same run, and runs the sweep again to 20 GHz. The project row ``model_noise_band``
       holds the change at most 5 % at every corner, and ``tests/test_model.py`` holds it on a
       one-pole spectrum of known noise.
   * - R3-3
     - A pair finger on the wrong side of the centroid but wired right is caught by nothing,
       because LVS merges the fingers and the kit's mismatch has no gradient term.
     - Planted layout fault catches nothing
     - The planted layout fault is a wiring slip special to this core, checked by LVS.
     - ``tests/faults/pair_well_on_source.patch`` ties the pair's n-well to its common source in
       the drawing; it is a ``[[fault]]`` of ``signoff/fs_core.toml`` and LVS catches it in CI.
   * - R3-4
     - ``at`` sets only supply, temperature and parameters, and ``--corner`` takes only a
       configuration's own corners, so sf, fs and the passive crossings can't be reached through
       ``signoff/fusesense.toml``.
     - Crossings not run as asked
     - ``make crossings`` runs a configuration outside ``signoff/`` that includes
       ``signoff/fusesense.toml`` and adds the crossing corners.
     - ``make crossings`` and ``doc/crossings.md``, one line a point and bench with its command.
       The point that failed, fs at 125 C, is mended and kept as a corner of
       ``signoff/fs_core.toml``.
   * - R3-5
     - Each CI corner runs at one temperature, so the sign-off values never hold one corner at
       two temperatures and a datasheet curve of trip against temperature has no data.
     - Datasheet curve unsupported
     - A stretch project row on ``margin.trip_normal_ohm`` with ``at = {temp = [-40, 27, 125]}``.
     - The stretch row ``trip_ohm_temperature`` and ``doc/trip_temperature.png``, drawn by
       ``make plots`` from that row's values.
   * - F-1
     - The margin-intact tap switch copied from the normal one and left on t2k, in the netlist and
       the drawing alike, so LVS still matches.
     - Tester mode reads the wrong tap
     - None needed in the design: the margin bench sees mi_err_pct near +100 %.
     - ``tests/faults/intact_tap_on_t2k.patch``, a ``[[fault]]`` of ``signoff/fusesense.toml`` on
       margin_intact, in CI.
   * - F-2
     - The pair's n-well tied to its common source in the drawing while the netlist has it on vdd.
     - Headroom lost at the low taps at fast
     - None needed in the design: LVS finds the bodies on the wrong net.
     - ``tests/faults/pair_well_on_source.patch``, a ``[[fault]]`` of ``signoff/fs_core.toml`` on
       LVS, in CI.
   * - X-1
     - fs, 1.62 V, 125 C: the pair leaves saturation at the margin-intact tap and the preamp's gain
       there falls to 2.0, so the latch's offset reaches the input almost undivided.
     - Offset row at the margin-intact tap missed at a crossing
     - The load at w = 192, l = 1 (W/L 192) lowers its V_GS, so the pair keeps 36 mV of margin and
       a gain of 9.1 at t1k there.
     - ``make crossings`` on the extracted core (``doc/crossings.md``): nominal t1k offset
       -0.59 mV, 30-sample sigma 2.32 mV. In CI, ``signoff/fs_core.toml`` runs the core bench at
       fs, 1.62 V, 125 C: the two combination rows and ``core_offset_sigma_t1k`` (at most 3 mV).
   * - F-3
     - One of the five ladder-current units off the ladder output, so I_L is 80 uA. Since the
       mirror is drawn, the slip is in the placement map and the schematic alike (the unit drawn
       as a dummy), so LVS still matches.
     - Every trip 20 % low
     - None needed in the design: the model's block decks simulate the mirror's extraction, and
       its own trip error moves by about -20 %.
     - ``tests/faults/ladder_unit_open.patch``, a ``[[fault]]`` of ``signoff/fusesense.toml`` on
       the project row ``model_trip_error``, in CI.
   * - F-4
     - Mode 10 decoded to the normal tap in the sequencer.
     - Margin-intact reads at the normal trip
     - None needed in the design.
     - ``tests/faults/mode10_normal_tap.patch``, a ``[[fault]]`` of ``signoff/fusesense.toml`` on
       ``logic_bench``, in CI.
   * - R4-5
     - After done the read path drew the preamp's tail current besides I_REF, because pb stays
       biased while en is low (DR9) and the tail sat on pb. Gating pb itself would bring back
       DR9's slow wake.
     - Idle current for the life of the chip
     - The tail takes its gate from pt, which a transmission gate in the mirror passes from pb
       while en is high and a pull-up holds at vdd while en is low, beside pco's.
     - The project row ``idle_current`` (``idle`` bench, read path after a strobed read, supply
       less I_REF 1.5 us after en falls, at most 2 uA) at tt, slow and fast in CI; its first run
       (``signoff sim signoff/fusesense.toml idle --corner tt,slow,fast`` on commit 5eb0907,
       extracted core) gave 0.02, 0.02 and 0.97 uA. ``bias_wake`` (DR9), ``top`` and ``tread``
       show the wake at every corner.
   * - F-5
     - The core's tail-gate pin wired to the mirror's pb instead of pt. Both carry the same
       voltage while en is high, so every read, trip and offset row still passes.
     - Idle current back to the tail's 40 uA
     - None needed in the design.
     - ``tests/faults/tail_gate_left_out.patch``, a ``[[fault]]`` of ``signoff/fusesense.toml``
       on ``idle_current``, in CI (42.5 uA at tt when first run on a copy).
   * - R4-4
     - A sequencer-timed equalizer has no edge to release on: the select and the strobe's fall
       share one rising edge and the strobe rises one cycle later, so a whole-cycle release lands
       at the select or at the strobe, a third cycle per fuse doubles the read (DR2), and a
       falling-edge release depends on a duty cycle that nothing bounds.
     - Planned change breaks the read
     - The equalizer stays timed by its own RC from the strobe. Its delay resistor went from 210 to
       150 um, which releases it 9.7 to 13.9 ns after the strobe falls.
     - ``tread``, ``seqtrip``, ``recovery`` and ``offset`` rows in CI; the runs of each delay
       tried are in the read_time_stretch attempts record (``doc/attempts/read_time.md``).
   * - T-1
     - The read time was judged on pattern C, whose fuses sit at least 25 % from every trip, and
       its bisection stopped at its own 12.75 ns floor. At that clock fuses 5 and 12 % below the
       trip read blown right after a 4 kOhm fuse at slow, so 15.55 ns was not the time to a valid
       bit.
     - Signed-off figure that does not mean what it says
     - ``tread`` finds each mode's static trip T in the same run, then reads fuses at 0.97 T right
       after a 4 kOhm fuse and at 1.03 T right after a 150 Ohm fuse, with the weak 1.5 kOhm fuse at
       f0, and bisects the period from a 4 ns floor, printing when the floor is reached.
     - ``read_time`` and ``read_time_stretch`` at slow, -40 and 125 C, in CI. Every failing
       period of the first runs failed on a fuse at 0.97 T after a 4 kOhm fuse.
   * - R5-1
     - The sequencer strobes fuse 0 at edge 17 after en rises, and the slowest bias wake over the
       crossings is 586 ns (fs, 1.62 V, -40 C). With 16 wake cycles no clock above 29 MHz reads
       fuse 0 after the bias has settled everywhere, while ``tread`` reported its time at 57 MHz.
     - Read time reported at a clock the IP does not allow
     - ``fs_seq`` takes the wake as a parameter in cycles, 16 by default for 25 MHz. ``tread``
       compiles the sequencer with max(16, ceil(600 ns / period)) cycles for every period it tries.
       The datasheet gives the clock's range and the wake that each clock needs.
     - ``logic_bench`` and ``logic_reset`` run at 16 and at 151 cycles in CI; ``tread`` prints
       the wake of its shortest period (``wake_cycles``); datasheet, "Clock and wake".
   * - T-2
     - Fuse 0's select is high through the whole wake, so fuse 1 follows a bitline, a reference tap
       and a preamp settled for 640 ns at fuse 0's value. ``tread`` had the weak 1.5 kOhm fuse
       there, and on the extracted core of 1e66dcf a 0.97 T fuse after a wake-settled 4 kOhm fuse
       read blown at the 17.56 ns period where ``tread`` passed (slow, -40 and 125 C).
     - Signed-off figure that does not mean what it says
     - ``tread`` reads two power-ups a mode, [4k, 0.97 T, 150, 1.03 T] twice and [150, 1.03 T, 4k,
       0.97 T] twice, so both extremes settle through the wake at f0.
     - ``read_time`` and ``read_time_stretch`` in CI. On the circuit of 1e66dcf the new histories
       gave 18.00 and 19.31 ns periods (20.73 and 21.7 ns read time) at slow, -40 and 125 C, every
       failure on bit 1 after a wake-settled 4 kOhm fuse (``doc/attempts/read_time.md``).
   * - R5-2
     - The top tap's kick comes from the equalizer's engage: out, driven to the common source by a
       far fuse, is pulled towards outr, and xinr's gate charge pulls the 4 kOhm tap by up to
       0.29 V. A decoupling capacitor on the tap leaves the tap low at the first strobes after a
       wake or a mode change, or more error at a short period.
     - Read time limited by the tap's recovery
     - The swing is limited where it starts: an anti-parallel pair of nfet_01v8_lvt diodes (W/L 16)
       between out and outr holds their difference near 0.45 V, so the engage moves the tap by tens
       of mV. No capacitor is added to the tap.
     - The attempt record's table (``doc/attempts/read_time.md``, attempt 3): read time, first bits
       after a wake (``top`` at every corner), seqtrip at 25 MHz, recovery, offset at the CI
       corners and ``core_offset_sigma_t1k``, and the margin rows, all in CI.
   * - R5-3
     - A permanent linear clamp that halves the +68 mV wrong-way swing halves the preamp's gain,
       and at fs, 1.62 V, 125 C, tap t1k the latch term alone would then exceed 3 mV. A
       bitline-to-tap switch would hide a same-side history.
     - Offset row broken, or a history not read
     - The diode clamp is not linear: it holds out - outr near 0.45 V and leaves the swing near
       the trip alone. At fs, 1.62 V, 125 C, tap t1k the gain at balance is 9.24 with and without
       it (schematic DC sweep of bl, run once outside CI). No precharge is added, so no same-side
       history is new.
     - ``core_offset_sigma_t1k`` in ``signoff/fs_core.toml`` in CI; the offset bench at fast with
       the clamp appended after every other device (same draws) gave 1.124 mV against 1.126 mV
       without it (schematic, 30 samples, run once outside CI).
   * - R5-4
     - ``tread`` at slow, 125 C took 9.5 of the 17 minutes of the spec check. Two serial power-ups
       a mode would bring CI to about 40 minutes.
     - CI overruns
     - The six power-ups of a period run three at a time, each in its own folder with one ngspice
       thread, the one that failed last first, and no new one starts after a wrong read.
     - CI time in the README.
   * - R5-5
     - A 30-sample sigma is known only to about 13 %, and the 1.0 mV offset goal was set beside the
       sample sigma, not its bound.
     - Goal that fights the circuit
     - The datasheet prints each offset sigma beside its 95 % upper bound (chi-square, 29 degrees
       of freedom), computed by ``model/plot_datasheet.py`` (``make plots``).
     - ``tests/test_plot_datasheet.py`` (known answers at 2, 4 and 30 samples, a missing row and a
       garbled place); datasheet offset table.
   * - R4-1
     - The first rows planned for the drawn mirror, switches and macro (a ratio sigma, a drop at
       nominal matching, a static trip) are DC figures. The extraction is capacitance only and the
       kit's mismatch has no gradient, so no drawing can move them. The one layout effect on them,
       the rails' resistance, is not extracted: 1 mV between the fuse and ladder units' sources
       moves I_F / 2 I_L by 0.5 to 0.6 %.
     - Rows on drawn blocks that cannot fail
     - Each drawn block's own row is a figure that its extracted capacitance moves: the mirror's
       wake, the switches' select-to-bitline settling and the macro's recovery. The rails are drawn
       so that their drop cancels (group centroids on the array's centre along the supply strap,
       each switch finger a copy of the dummy), and their resistance is written from sheet
       resistance and squares.
     - ``mirror_wake`` in ``signoff/fs_mirror.toml``, ``select_settle`` in
       ``signoff/fs_fusesel.toml`` and ``macro_recovery_settle`` in ``signoff/fs_readpath.toml``,
       in CI; the rail estimates in ``doc/design_notes.md`` (mirror: +0.002 % of I_F / 2 I_L from
       the strap; switches: at most 16 uV of I_F R_sel - I_L R_dmy).
   * - R4-2
     - ``benches/recovery.sp`` and ``benches/seqtrip.sp`` include ``cells/fs_readpath.spice`` and
       relied on its wire loads (60 fF of bitline, 30 fF a select). Moving the loads out of the cell
       into the whole-circuit benches alone would have dropped them from the only rows on
       settling, which would then improve by deleting load.
     - Settling rows judged without their load
     - The chip's wiring to the read path (the bitline's run past the fuses, the select and enable
       lines) is one include of bench elements, ``benches/integrator_wiring.inc``, that every deck
       instantiating fs_readpath uses: ``reads.inc`` (``top``, ``tread``), ``recovery.sp``,
       ``readpath_bench.inc`` (``seqtrip`` and ``tread``'s static trips) and ``idle.sp``, and the
       leaf-level decks ``trip.sp``, ``margin.sp`` and ``bias.sp`` with it. The macro's own wires
       are in its extraction, which only ``signoff/fs_readpath.toml`` simulates.
     - ``recovery_settle`` and the three seqtrip rows in CI, with the moves against the run before
       the change in ``doc/design_notes.md``; ``macro_recovery_settle`` on the extracted macro.
   * - F-6
     - One fuse unit of the mirror's array drawn onto the ladder's drain node, a letter changed in
       the placement map, so the output ratio is 9:6.
     - Every trip 40 % off, with the schematic still right
     - None needed in the design.
     - ``tests/faults/mirror_fuse_unit_on_ladder.patch``, a ``[[fault]]`` of
       ``signoff/fs_mirror.toml`` on LVS, in CI.
   * - F-7
     - In the macro, the enable's join landed on s0's pad instead of the dummy's gate pad, so en is
       joined to s0 and the dummy's gate to nothing.
     - Ladder's bottom switch undriven, and s0 tied to the enable
     - None needed in the design.
     - ``tests/faults/macro_enable_on_s0.patch``, a ``[[fault]]`` of ``signoff/fs_readpath.toml``
       on LVS, in CI.
   * - T-3
     - The mirror's wake was judged with I_REF from a sink of 100 MOhm and no capacitance. A copy
       of the mirror bench with 1 pF on iref took the first wake at tt from 258 to 319 ns on the
       schematic, because the charge that the cascode gates dump into pc recovers through the
       reference branch. The slowest bias wake at the crossings is 592 ns against the 600 ns that
       every clock gives, so a reference source with that much capacitance would overrun the wake.
     - Wake margin that depends on the integrator
     - None in the design. The datasheet asks for no capacitance on iref and gives the 60 ns that
       1 pF adds at tt.
     - Not covered in CI: the 1 pF run was a copy of ``benches/mirror.sp`` outside CI
       (``doc/design_notes.md``, "Layout of the mirror").
   * - T-4
     - The select bench loaded the bitline with a copy of the preamp's xinf whose source and drain
       an ideal buffer held at the pair's common source at balance. In the read path the common
       source falls from 0.83 to 0.75 V (fast) over 10 to 15 ns once the bitline has fallen from a
       4 kOhm fuse, and xinf's gate drags the bitline 3.4 % under its final value. The held source
       gave 8.18 to 9.06 ns; the core as the load gives 11.82 to 16.99 ns.
     - Settling row judged on a load that hides the next stage's own settling
     - None in the design. ``benches/select.sp`` loads the bitline with the core's schematic,
       biased as in ``benches/core.sp``.
     - ``select_settle`` in ``signoff/fs_fusesel.toml``, in CI.
   * - R4-3
     - The planned pairs pattern P reads 0xC7, 0x01 and 0xF7 with split = 1 in all three modes, so
       ``split`` tied high passes, and 36 of the 112 exchanges of select lines between pairs change
       no word. A second pattern read once in 11 is not enough either: across P's three reads and
       one read in 11 a line can read only eight ways, so with P's pairs disagreeing at least 12
       exchanges stay unseen whatever the second pattern is (16 with the best one).
     - Vote rows not proven (DR1 again)
     - P holds the four ways a pair can disagree, each as the first and as the second fuse; Q, whose
       pairs agree, is read in 11, 01 and 10 after a new power-up, and Q2, whose pairs also agree,
       in 11 after another, so split must read 0 in four reads. ``benches/pairs_patterns.py``
       chooses P, Q and Q2 and prints, for every exchange, split tied high or low and every mode
       decoded as one that votes differently, which read changes.
     - ``tests/test_pairs_patterns.py`` fails if any of the 112 exchanges, 2 ties or 8 decodes
       changes no read, and keeps the four-read plan's 16 misses as a case; ``function_corners``
       and ``split_corners`` of ``signoff/fusesense_pairs.toml`` in CI.
   * - T-5
     - ``tread`` timed fuse 0, whose select is high through the wake, from the start of its slot's
       clock edge, and the other fuses from their select's crossing, 1.3 ns after their edge.
       Fuse 0's time was the largest, 21.29 ns at slow, 125 C in the CI run of f1c7c70, against
       20.33 ns for the slowest other fuse.
     - Read time overstated by the sequencer's clock-to-select delay
     - None in the design. Fuse 0 counts from its slot's edge plus the edge-to-select delay of fuse 1
       in the same read.
     - ``tests/test_reads.py`` (fuse 0 with a 1.3 ns select delay reads 18.7 ns where q comes 20 ns
       after the edge); ``read_time`` in both whole-circuit configurations, in CI.
   * - T-6
     - ``recovery`` and ``seqtrip`` connected only the two fuses that they step, so the bitline
       never carried the drains of the other select switches. With them at 150 Ohm the margin-blown
       case after 4 kOhm moved from 4.72 to 5.17 ns at tt, -40 C, and macro_recovery_settle from
       10.16 to 11.06 ns at tt, 125 C (eight-fuse build, CI runs of f1c7c70 and 8dc3472).
     - Settling rows judged on a lighter bitline than a read's
     - None in the design. Every other fuse is 150 Ohm on the bitline in ``benches/readpath8.inc``
       and ``benches/readpath16.inc``.
     - ``recovery_settle``, the seqtrip rows and ``macro_recovery_settle`` of both builds, in CI.
   * - T-7
     - With a 1 ns step ceiling on the whole-circuit reads, the margin-blown read at an 18.44 ns
       clock after the wake-settled 4 kOhm fuse (slow, 125 C) read right, one step of the period
       search below the shortest period; ngspice's own ceiling of 0.1 ns, and 0.2, 0.3 and 0.5 ns,
       read it wrong.
     - Read time judged on a coarse solver step
     - None in the design. ``tread`` runs with a 0.5 ns ceiling, which repeats the period search at
       that corner step for step and cuts a power-up's run time about three times; ``top``, whose
       fuses sit at least 10 % from every trip, runs with 1 ns.
     - ``tests/test_reads.py`` holds the ceiling; ``tread`` of both builds in CI.
   * - T-8
     - In the co-simulation a few whole-circuit decks left the sequencer off its schedule (no read,
       or a read one release late) every time they ran with ngspice's start-up file in the folder
       that signoff made, and read right with the same file in another folder. In the CI run of
       fc7ab8e one ``tread`` power-up and one ``top`` read failed that way.
     - Read rows fail, or a wrong word is blamed on the circuit
     - None in the design. ``benches/reads.py`` checks the sequencer's schedule in every log and runs
       a power-up that leaves it again with the start-up file moved, at most twice, keeping each
       such log; a third failure fails the bench.
     - ``tests/test_reads.py`` (a log off its schedule runs again with a moved start-up file, three
       fail, wrong bits on schedule are not run again); ``top`` and ``tread`` of both builds in CI.
   * - F-8
     - The margin-blown vote taken with OR, as in the other three modes, in the sixteen-fuse
       sequencer.
     - A weak blown fuse passes the margin-blown screen
     - None needed in the design.
     - ``tests/faults/margin_blown_or.patch``, a ``[[fault]]`` of ``signoff/fusesense_pairs.toml``
       on ``logic_bench``, in CI.
   * - F-9
     - f7's and f15's selects exchanged in the drawing of the sixteen-switch block. The script
       builds the row half by half, and switches 7 and 15 are the last of each half and trim bit 7's
       pair, so a pad named after the pair's other member is an easy slip.
     - Layout unlike the schematic, which no read shows, since the vote treats a pair's two fuses
       alike
     - None needed in the design.
     - ``tests/faults/fusesel16_selects_exchanged.patch``, a ``[[fault]]`` of
       ``signoff/fs_fusesel16.toml`` on LVS, in CI.
   * - T-9
     - With buf_1 driving the macro's inputs, a margin-blown 0.97 T fuse after 4 kOhm reads blown at
       the eight-fuse build's shortest periods.
     - Periods stated without their drive
     - None in the design; the documents name the drive.
     - Run outside CI only.
