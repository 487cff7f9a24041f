# read_time_stretch: attempts

The read time is the time from select to a valid latched bit at the shortest clock period that
reads every bit right. The rows `read_time` (50 ns) and `read_time_stretch` (20 ns) hold it at the
slow corner, at -40 and 125 C. The sequencer moves the select and drops the strobe on one rising
edge and raises the strobe one cycle later, so the clock period is also the select-to-strobe time.

## The bench

`tread` (`benches/reads.py tread`) first finds each mode's static trip T at its corner, in the
same command run. The static deck shares the circuit and the static search of the seqtrip bench
(`benches/readpath_bench.inc`, `benches/static_trips.inc`): fuse 2 is selected in the operating
point, one strobe at 60 ns, q read at 105 ns, bisected to under 0.5 Ohm. Each mode then reads its
own pattern in its own power-up, through the sequencer in d_cosim:

| Fuse | f0 | f1 | f2 | f3 | f4 | f5 | f6 | f7 |
|---|---|---|---|---|---|---|---|---|
| Ohm | 1500 | 4000 | 0.97 T | 150 | 1.03 T | 4000 | 0.97 T | 150 |

Every near-trip fuse follows the largest opposite step of its mode, and the weak 1.5 kOhm fuse is
read first after the wake. The expected words follow from T (0x33 in normal and margin-intact
mode, 0x32 in margin-blown mode). A period passes when all three words are right. The search
checks 60 ns first and then bisects from a floor of 4 ns in seven steps (0.44 ns), and prints
`t_clk_min_ns = none` with the floor if no step fails. The mode that failed last is read first,
so a failing period costs one or two runs. t_read_ns is the largest select-to-q time of the bits
whose q moves, at the shortest passing period.

The previous `tread` judged each period on pattern C, whose fuses sit at least 25 % from every
trip, and bisected from 12 ns, which every step passed. Its 15.55 ns (slow, -40 C) was the floor
of that search and not the time to a valid bit.

## Present design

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

## Where this leaves the read time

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
