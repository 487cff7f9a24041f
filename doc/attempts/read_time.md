# read_time_stretch: attempts

The read time is the time from select to a valid latched bit at the shortest clock period that
reads every bit right. The rows `read_time` (50 ns) and `read_time_stretch` (20 ns) hold it at the
slow corner, at -40 and 125 C. The sequencer moves the select and drops the strobe on one rising
edge and raises the strobe one cycle later, so the clock period is also the select-to-strobe time.

## The bench

`tread` (`benches/reads.py tread`) first finds each mode's static trip T at its corner, in the
same command run. The static deck shares the circuit and the static search of the seqtrip bench
(`benches/readpath_bench.inc`, `benches/static_trips.inc`): fuse 2 is selected in the operating
point, one strobe at 60 ns, q read at 105 ns, bisected to under 0.5 Ohm. Each mode then reads two
power-ups of its own, through the sequencer in d_cosim:

| Power-up | f0 | f1 | f2 | f3 | f4 | f5 | f6 | f7 | Word |
|---|---|---|---|---|---|---|---|---|---|
| f0_4k | 4000 | 0.97 T | 150 | 1.03 T | 4000 | 0.97 T | 150 | 1.03 T | 0x99 |
| f0_150 | 150 | 1.03 T | 4000 | 0.97 T | 150 | 1.03 T | 4000 | 0.97 T | 0x66 |

Fuse 0's select is high through the whole wake, so fuse 1 follows a bitline, a reference tap and a
preamp that settled at fuse 0's value. With both extremes at f0, every near-trip fuse follows the
largest opposite step of its mode, once after a wake-settled fuse and three times after a fuse
selected for one period. A period passes when all six words are right. Every period tried runs a
sequencer compiled with max(16, ceil(600 ns / period)) wake cycles, so the bias has settled at every
crossing before fuse 0 is strobed, and the bench prints the wake of its shortest period
(`wake_cycles`). The search checks 60 ns first and then bisects from a floor of 4 ns in seven steps
(0.44 ns). A period's six power-ups run three at a time, each in its own folder with one ngspice
thread, the one that failed last first, and no new one starts after a wrong read. t_read_ns is the
largest select-to-q time of the bits whose q moves, at the shortest passing period.

Attempts 1 and 2 were judged with the earlier bench, which read one power-up a mode with the weak
1.5 kOhm fuse at f0 ([1500, 4000, 0.97 T, 150, 1.03 T, 4000, 0.97 T, 150]) and a 16-cycle wake at
every period. Its tables below are kept as they were run.

## Before attempt 1 (earlier bench)

Runs: `signoff sim signoff/fusesense.toml tread --corner slow --at temp=-40,125 -j 2` and
`signoff sim signoff/fusesense.toml tread --corner tt,fast -j 2` on the tree of commit 7c83f30
(circuit of c6d20c7, extracted core):

| Point | T normal, margin-blown, margin-intact (Ohm) | t_clk_min_ns | t_read_ns |
|---|---|---|---|
| slow, -40 C | 1103.3, 2210.1, 551.13 | 15.81 | 18.61 |
| slow, 125 C | 1197.1, 2402.0, 597.62 | 17.56 | 19.97 |
| tt, -40 C | 971.29, 1946.5, 485.14 | 13.62 | 15.58 |
| tt, 125 C | 1054.9, 2115.3, 526.65 | 16.69 | 18.62 |
| fast, -40 C | 829.49, 1663.4, 416.25 | 12.75 | 14.38 |
| fast, 125 C | 901.76, 1808.8, 449.45 | 16.25 | 17.93 |

Both rows are met, the stretch row by 0.03 ns at slow, 125 C, which is well inside the search's
0.44 ns step. Every failing period failed the same way: a fuse at 0.97 T right after a 4 kOhm
fuse read blown (normal 0x77 or 0x37, margin-blown 0x76 or 0x36). At slow, 125 C the last failing
period was 17.13 ns, in margin-blown mode. The 1.03 T fuses after 150 Ohm never failed first.

The seqtrip, recovery and offset rows of this circuit are those of the clean-clone CI run of
c6d20c7 in the README: seqtrip -0.27 to 0.27 % (normal), -0.20 to 0.35 % (margin-blown), -0.82 to
0.04 % (margin-intact), recovery 3.36 to 13.33 ns, offset sigma 1.44 to 1.49 mV (1.49 at fast).

## Cause

A copy of the seqtrip circuit with the sequencer's timing (the previous strobe high for one
period, then the select, then the strobe one period later) was probed at slow, -40 C, normal mode,
4 kOhm then 0.97 T, with the extracted core of c6d20c7. These copies were not committed.

- bl - vref falls from +0.89 V at the select with a time constant near 2 ns and is still
  +2.9 mV (the wrong sign) 9 ns after it. It settles at -6.3 mV about 12 ns after the select.
- The equalizer released about 8 ns after the select. From there out - outr drifted the wrong way,
  to +86 mV 13 ns after the select, and came back only with the preamp's slow output pole. It was
  still +60 mV at the strobe of an 18 ns period, which read the fuse blown.
- With a longer delay resistor (270 um, release 2.6 ns later) the drift stayed under +5 mV, but
  out - outr then grew only about 6.5 mV/ns and the shortest period grew by 2.4 ns.
- With xeq's gate held low, five of the six cases (each mode after 4 kOhm and after 150 Ohm)
  failed at every period tried up to 39.9 ns.

The read time is set by how soon after the select the equalizer lets go, and the preamp then needs
several ns to build the output that the latch needs in the right direction (about 45 mV at the
shortest passing period with the 270 um resistor). The same copy gave these shortest periods (ns)
for the worst case of each temperature, all after a 4 kOhm fuse:

| Delay resistor | slow, -40 C | slow, 125 C |
|---|---|---|
| 270 um | 21.86 | 22.42 |
| 210 um (present) | 19.47 | 20.31 |
| 150 um | 17.50 | 18.77 |
| 108 um | 16.23 | 18.06 |
| 72 um | 15.67 | 18.20 |

The copy needs periods 2.7 to 3.7 ns longer than `tread` on the same circuit, so only its trend
is used. At 125 C the margin-blown case stops improving below about 108 um, where the top tap's own
settling through the 4 kOhm ladder takes over.

## Attempt 1: delay resistor at 150 um

xeqdelay at l = 150 um (about 145 kOhm on the schematic), drawn as six 25 um segments in place of
six 35 um ones. No other device changes, and the core's area stays 9659.7 um2. The equalizer
engages 6.0 to 8.6 ns after the strobe rises and releases 9.7 to 13.9 ns after it falls, against
8.3 to 11.7 and 11.8 to 16.4 ns before (extracted core, tt, slow and fast at -40 and 125 C, a copy
of the seqtrip circuit that measures eq against the strobe). The latch bench decides 1 mV within
2.01 ns at slow (seqtrip rows: attempts, attempt 1), so the latch has decided before the equalizer
engages.

Commit 5ca64d3, extracted core. Commands, each with its own `--out` folder under `build/signoff`:

- `signoff run signoff/fs_core.toml -j 1`
- `signoff sim signoff/fusesense.toml tread --corner slow --at temp=-40,125 -j 2`
- `signoff sim signoff/fusesense.toml seqtrip --corner tt,slow,fast --at temp=-40,125 -j 1`
- `signoff sim signoff/fusesense.toml recovery --corner tt,slow,fast --at temp=-40,125 -j 1`
- `signoff sim signoff/fusesense.toml offset --corner fast --samples 30 -j 3`
- `signoff sim signoff/fusesense.toml top --corner tt,slow,fast --at temp=-40,125 -j 3`

| Row | Present (c6d20c7, CI) | Attempt 1 | Where (attempt 1) |
|---|---|---|---|
| read_time, read_time_stretch | 18.61, 19.97 ns (7c83f30) | 17.75, 19.97 ns | slow, -40 and 125 C |
| t_clk_min_ns | 15.81, 17.56 ns (7c83f30) | 14.94, 17.56 ns | slow, -40 and 125 C |
| seqtrip_normal | -0.27 to 0.27 % | -0.27 to 0.20 % | fast, 125 C |
| seqtrip_margin_blown | -0.20 to 0.35 % | -0.35 to 0.12 % | slow, 125 C |
| seqtrip_margin_intact | -0.82 to 0.04 % | -0.82 to 0.04 % | fast, -40 C |
| recovery_settle | 3.36 to 13.33 ns | 2.91 to 11.52 ns | tt, 125 C |
| offset_sigma (fast) | 1.49 mV | 1.487 mV | fast, 30 samples |
| offset_sigma_t1k (fast) | 1.53 mV | 1.531 mV | fast, 30 samples |
| offset_sigma_top (fast) | 1.47 mV | 1.475 mV | fast, 30 samples |
| offset_same_draw (fast) | at most 3.1e-5 uV | at most 3.6e-5 uV | fast, 30 samples |
| core_margin_blown_offset | 0.31 mV | 0.31 mV | fs, 1.62 V, 125 C |
| core_margin_intact_offset | -0.94 mV | -0.98 mV | fs, 1.62 V, 125 C |
| core_offset_sigma_t1k | 2.16 mV | 2.16 mV | fs, 1.62 V, 125 C |
| function_corners | 0 bits | 0 bits | tt, slow and fast, -40 and 125 C |

DRC and LVS pass. Every row is met, and the read time at slow, -40 C falls by 0.86 ns, but at
slow, 125 C margin-blown still fails at 17.13 ns and passes at 17.56 ns, so the stretch row's
figure does not move within the search's step. The change is kept.

The same bench at tt and fast (`signoff sim signoff/fusesense.toml tread --corner tt,fast -j 3`,
commit 63e22fe, which holds attempt 1's circuit) gives a shorter read time at every point:

| Point | t_clk_min_ns, present | t_read_ns, present | t_clk_min_ns, attempt 1 | t_read_ns, attempt 1 |
|---|---|---|---|---|
| tt, -40 C | 13.62 | 15.58 | 12.75 | 14.71 |
| tt, 125 C | 16.69 | 18.62 | 16.25 | 18.19 |
| fast, -40 C | 12.75 | 14.38 | 11.87 | 13.50 |
| fast, 125 C | 16.25 | 17.93 | 15.81 | 17.49 |

## Attempt 2: delay resistor at 108 um

xeqdelay at l = 108 um (about 105 kOhm on the schematic), six 18 um segments. The equalizer
engages 4.4 to 6.6 ns after the strobe rises and releases 7.7 to 11.3 ns after it falls (same
measurement as attempt 1). Commit 5fba811, extracted core, the same commands as attempt 1 with
`signoff run signoff/fs_core.toml -j 3`:

| Row | Attempt 1 | Attempt 2 | Where (attempt 2) |
|---|---|---|---|
| read_time, read_time_stretch | 17.75, 19.97 ns | 17.75, **20.42** ns | slow, -40 and 125 C |
| t_clk_min_ns | 14.94, 17.56 ns | 14.94, 18.00 ns | slow, -40 and 125 C |
| seqtrip_normal | -0.27 to 0.20 % | -0.35 to 0.20 % | fast, 125 C |
| seqtrip_margin_blown | -0.35 to 0.12 % | -0.43 to -0.12 % | slow, 125 C |
| seqtrip_margin_intact | -0.82 to 0.04 % | -0.82 to 0.04 % | fast, -40 C |
| recovery_settle | 2.91 to 11.52 ns | 3.36 to 8.80 ns | tt and fast, 125 C |
| offset_sigma (fast) | 1.487 mV | 1.488 mV | fast, 30 samples |
| offset_sigma_t1k (fast) | 1.531 mV | 1.534 mV | fast, 30 samples |
| offset_sigma_top (fast) | 1.475 mV | 1.473 mV | fast, 30 samples |
| offset_same_draw (fast) | at most 3.6e-5 uV | at most 3.8e-5 uV | fast, 30 samples |
| core_margin_blown_offset | 0.31 mV | 0.33 mV | fs, 1.62 V, 125 C |
| core_margin_intact_offset | -0.98 mV | -1.00 mV | fs, 1.62 V, 125 C |
| core_offset_sigma_t1k | 2.16 mV | 2.15 mV | fs, 1.62 V, 125 C |
| function_corners | 0 bits | 0 bits | tt, slow and fast, -40 and 125 C |

DRC and LVS pass. At slow, -40 C the shortest period is the same as with attempt 1, now limited by
margin-blown mode, and at slow, 125 C margin-blown reads fail at 17.56 ns, where attempt 1 passed.
A fuse at 0.97 T after 4 kOhm read blown (0x76). The earlier release leaves out free while the top
tap still settles through the ladder's 4 kOhm, which is the drift described under Cause. The
stretch row is missed, so the circuit went back to attempt 1 (commit 63e22fe) and only this record
is kept. `signoff run signoff/fs_core.toml -j 3` on commit 1432107, with attempt 1's drawing, passes
again with the core rows of attempt 1.

## After attempt 2

With the delay resistor at 150 um the stretch row is met at 19.97 ns (slow, 125 C), by less than
one step of the search, and the binding row by 30 ns. Margin-blown mode after a 4 kOhm fuse at
slow, 125 C sets the figure for every resistor from 150 to 210 um and gets worse at 108 um, so a
fixed RC release has no length left that moves it. A third attempt was not made. A release that
follows the top tap's settling, rather than a fixed delay, would need a signal inside fs_core that
marks it; the sequencer has none to offer, because the select and the strobe's fall share one
clock edge.

## In CI with the gated preamp tail

`.ci/run` on a clean clone of commit 1bb85bf, which holds attempt 1 and the preamp tail gated by en,
gave the same read times: 17.75 and 19.97 ns at slow, -40 and 125 C, at periods of 14.94 and
17.56 ns. Beside them the seqtrip rows gave -0.27 to 0.20 % (normal), -0.35 to 0.12 %
(margin-blown) and -0.82 to 0.04 % (margin-intact), recovery_settle 3.36 to 11.52 ns, and
offset_sigma 1.23 to 1.31 mV. The offset figure differs from attempt 1's 1.49 mV at fast only by
the mismatch draws, as the README's Results explain.

## Every history

The earlier bench never read a near-trip fuse right after a wake-settled extreme. On the extracted
core of 1e66dcf, a power-up of [4k, 0.97 T, 150, 1.03 T, 4k, 0.97 T, 150, 1.03 T] in each mode
read 3 of 48 bits wrong at slow, -40 and 125 C at the 17.56 ns period where the earlier bench
passed (fuse 1 read blown in margin-blown mode at -40 C, in normal and margin-blown mode at 125 C),
1 at 18.5 ns and none at 19.5 ns, where select to q was 21.9 ns. A probe of the 17.56 ns read at
slow, 125 C, margin-blown (a copy of the seqtrip circuit, not committed), showed the cause:

- bl falls from 0.81 V with a time constant of 2 to 3 ns.
- The wake-settled 4 kOhm fuse leaves out at about 1.31 V, next to the pair's common source
  (1.32 V). When the equalizer engages at fuse 0's strobe it pulls out down through xinr, the
  common source drops to 0.93 V, and xinr's gate charge kicks the top tap from 0.49 to about
  0.20 V. The tap recovers through the ladder's 4 kOhm with a time constant of 5 to 6 ns and is
  still at 0.385 V at the select.
- The equalizer lets go 9 to 11 ns after the select while bl - vref is still +4 to +16 mV, the
  wrong sign, and out - outr runs to +68 mV the wrong way.

The present bench (above) on the same circuit, commit 001fa0e,
`signoff sim signoff/fusesense.toml tread --corner slow --at temp=-40,125 -j 1`:

| Point | t_clk_min_ns | t_read_ns | wake_cycles |
|---|---|---|---|
| slow, -40 C | 18.00 | 20.73 | 34 |
| slow, 125 C | 19.31 | 21.70 | 32 |

Every failing period failed on bit 1 of power-up f0_4k (0.97 T after the wake-settled 4 kOhm
fuse), in margin-blown or normal mode. The stretch row is missed by 1.7 ns.

## Attempt 3: output clamp

A delay resistor can't move the figure, so this attempt limits the kick where it starts: an
anti-parallel pair of nfet_01v8_lvt diodes between out and outr (xclampup, xclampdown in
`cells/fs_preamp.spice`, each W = 8 um, L = 0.5 um, two fingers). Each conducts only when its side
of the preamp output is more than a threshold above the other, so out - outr is held near 0.45 V
when a far fuse saturates the preamp, and the engage then moves the common source and the top tap
by tens of mV in place of 0.29 V. Near the trip the diodes are off. A decoupling capacitor on the
tap was not tried, because it leaves the tap low at the first strobes after a wake or a mode
change, and no precharge was added, so no same-side history is new.

The trend runs used a copy of the seqtrip circuit on the extracted core with the clamp inserted in
the netlist (not committed): fuse 1 settled in the operating point, its strobe, then the select of
fuse 2 at 0.97 T (after 4 kOhm) or 1.03 T (after 150 Ohm) and its strobe one period later, the
period bisected in nine steps. Shortest select-to-strobe period (ns) of the worst case, margin-blown
after 4 kOhm, at slow, 125 C:

| Clamp | mb after 4k | n after 4k | mi after 4k |
|---|---|---|---|
| none | 18.75 | 17.69 | 17.36 |
| nfet_01v8, W/L 8 / 0.5 | 17.22 | 16.23 | 16.29 |
| nfet_01v8_lvt, W/L 2 / 0.5 | 17.42 | | |
| nfet_01v8_lvt, W/L 4 / 0.25 | 16.69 | 15.70 | 15.89 |
| nfet_01v8_lvt, W/L 8 / 0.5 (kept) | 16.23 | 15.10 | 15.30 |
| nfet_01v8_lvt, W/L 16 / 0.5 | 16.09 | 14.63 | 14.83 |
| kept clamp, delay resistor 108 um | 16.16 | 14.30 | 14.50 |
| kept clamp, delay resistor 192 um | 16.89 | 16.16 | 16.36 |

The W/L 2 / 0.5 clamp was run in margin-blown mode alone, in an earlier run of the same copy. The same copy with the kept clamp gave 12.71 ns (none: 17.49) at slow, -40 C, and shortened the worst
case at tt and fast, -40 and 125 C by 1.0 to 3.0 ns. The larger clamp gains 0.14 ns and the delay
resistor no more, so the resistor stays at 150 um. The copy's periods run up to 1.3 ns short of
`tread`'s, so only its trend is used.

The gain is not lowered: at fs, 1.62 V, 125 C, tap t1k, a DC sweep of bl on the schematic core
gives 9.24 at balance with and without the clamp, and 23.6 against 23.3 at its largest. The offset
bench at fast with the clamp appended after every other device, so that the kit's mismatch draws of
the other devices stay, gave 1.124 mV against 1.126 mV without it (schematic, 30 samples).

The clamp is drawn east of the load, where out comes down on metal3, as one four-finger row in its
own guard ring whose outr bus continues the load's. The core's area stays 9659.7 um2.

Commit f0224aa (the clamp, drawn) and the merge 82326d7 (with the present `tread`), extracted core.
Commands, each with its own `--out` folder:

- `signoff run signoff/fs_core.toml -j 2` (f0224aa)
- `signoff sim signoff/fusesense.toml top seqtrip recovery margin offset -j 5` (f0224aa)
- `signoff sim signoff/fusesense.toml tread --corner slow --at temp=-40,125 -j 2` (82326d7)

| Row | Present (CI of 1bb85bf; tread of 001fa0e) | Attempt 3 | Where (attempt 3) |
|---|---|---|---|
| read_time, read_time_stretch | 20.73, 21.70 ns | 17.30, **19.97** ns | slow, -40 and 125 C |
| t_clk_min_ns | 18.00, 19.31 ns | 14.50, 17.56 ns | slow, -40 and 125 C |
| wake_cycles | 34, 32 | 42, 35 | slow, -40 and 125 C |
| function_typ, function_corners (first bits after a wake) | 0 bits | 0 bits | tt, slow and fast, -40 and 125 C |
| seqtrip_normal | -0.27 to 0.20 % | -0.27 to 0.20 % | fast, 125 C |
| seqtrip_margin_blown | -0.35 to 0.12 % | -0.35 to -0.12 % | slow, 125 C |
| seqtrip_margin_intact | -0.82 to 0.04 % | -0.90 to -0.04 % | fast, -40 C |
| recovery_settle | 3.36 to 11.52 ns | 3.36 to 11.52 ns | tt, 125 C |
| offset_sigma | 1.23 to 1.31 mV | 1.49 to 1.60 mV | fast, 30 samples |
| offset_sigma_t1k | 1.22 to 1.36 mV | 1.48 to 1.64 mV | fast, 30 samples |
| offset_sigma_top | 1.24 to 1.28 mV | 1.50 to 1.60 mV | fast, 30 samples |
| offset_same_draw | at most 3.6e-5 uV | at most 3.0e-5 uV | fast, 30 samples |
| core_margin_blown_offset | 0.31 mV | 0.33 mV | fs, 1.62 V, 125 C |
| core_margin_intact_offset | -0.98 mV | -1.00 mV | fs, 1.62 V, 125 C |
| core_offset_sigma_t1k | 2.16 mV | 1.63 mV | fs, 1.62 V, 125 C |
| margin_blown | 0.16 to 0.31 % | 0.19 to 0.29 % | fast |
| margin_intact | -0.07 to -0.32 % | -0.03 to -0.32 % | fast |

DRC and LVS pass, and every row is met. The read time over every history falls by 3.4 ns at -40 C
and by 1.7 ns at 125 C, where it meets the stretch row at 19.97 ns, 0.03 ns inside it and so less
than one 0.44 ns step of the search. The failing period next to it, 17.12 ns, failed on bit 1 of
margin-blown f0_4k, and 16.25 ns also on bits 3 and 7 of f0_150, so the wake-settled and the
one-period histories now limit the clock about equally.

The seqtrip margin-intact figure at fast, -40 C moved by one step of its search (0.08 %). The
offset sigmas moved by the mismatch draws, not by the clamp: the clamp's two devices give every
later device of the extraction other draws, and the same-draw comparison above shows no change.
With these draws offset_sigma_stretch (1.5 mV, a stretch row that gates nothing) is missed at tt
(1.54 mV) and fast (1.60 mV), and stands in `signoff/pending`.

The change is kept.

## Where the read time stands

The read time from a select to a valid latched bit, over every history that `tread` reads and with
a wake that the clock allows, is 17.30 ns at slow, -40 C and 19.97 ns at slow, 125 C. What limits
it now is the top tap's own settling through the ladder's 4 kOhm after the select and the
bitline's 2 to 3 ns time constant: with the clamp, the tap still dips by about 8 mV at the select,
when the pair's current moves from one side to the other through xinr's gate, and the equalizer
releases while bl - vref is about +3 mV. The 15 ns goal would need a lower-impedance top tap or a
smaller pair, which the ladder's current and the offset budget hold where they are; neither was
tried.

## In CI with the output clamp

`.ci/run` on a clean clone of commit 710424e, which holds attempt 3 and the present `tread`, gave
the same read times as the runs above: 17.30 and 19.97 ns at slow, -40 and 125 C, at periods of
14.50 and 17.56 ns with 42 and 35 wake cycles, and every other row of the attempt's table with the
same figures. Both configurations ended in SIGNOFF PASS, and again on commit 7c609a7, where
xclampdown's schematic junction areas follow its drawing.


## In CI with the drawn read path

Once the mirror and the select switches were drawn, every bench simulates their extractions
beside the core's, and `.ci/run` on a clean clone of commit cae4651 gave 18.63 and 21.29 ns at
slow, -40 and 125 C (periods of 15.81 and 18.88 ns). The stretch row is missed again, so it stands
in `signoff/pending` with its best figure, 19.97 ns, from the run before the two blocks were drawn.
At 125 C the search passed 18.88 ns and failed 18.44 ns on margin-blown, a fuse at 0.97 T right
after the wake-settled 4 kOhm fuse, as in attempt 3.

We ran that read alone at fixed clocks, on copies of the run's netlist with one block at a time
put back as it was before the drawing (outside CI, slow, 125 C):

| Netlist | 17.56 ns | 18.44 ns |
|---|---|---|
| as in CI (mirror, switches and core drawn) | 2 bits wrong | 1 bit wrong |
| previous core extraction | 2 bits wrong | 1 bit wrong |
| previous mirror schematic | 1 bit wrong | right |
| previous switch schematic | 1 bit wrong | right |
| all three as before | 1 bit wrong | right |

The drawn mirror and switches together move the boundary past 18.44 ns. The table also shows how
thin the earlier margin was: the run of 7c609a7 passed this read at a period of 17.5625 ns with a
0.97 T fuse of 2330 Ohm, and the same netlist fails it at 17.56 ns with 2330.3 Ohm. The 19.97 ns of
attempt 3 was a boundary that a few fF or a tenth of an ohm can move by a search step, and no
fourth attempt was made.

## With fuse 0 timed from where its select would rise

`tread` used to time fuse 0, whose select is high through the wake, from the start of its slot's
clock edge, 1.3 ns before any select crosses, and that fuse gave the 21.29 ns of the CI run of
f1c7c70. It now counts from its slot's edge plus fuse 1's edge-to-select delay in the same read. In
the CI run of 8dc3472 the search at slow, 125 C passed 18.88 ns and failed 18.44 ns as before, and
the read time is 20.29 ns, set by fuse 1, still 0.29 ns over the stretch. The 19.97 ns of attempt 3
was timed the earlier way and was not recomputed. No attempt was made on the sixteen-fuse build,
which shares the core and the equalizer: its read time is 23.06 ns at slow, 125 C (shortest
period 21.5 ns) in the same run, with sixteen switch drains and twice the wire on the bitline.
