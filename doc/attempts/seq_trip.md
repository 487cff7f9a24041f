# seqtrip rows: attempts

The trip, margin and offset benches decide from a settled operating point. In a read the sequencer
strobes each fuse 40 ns after its select, while the read path still recovers from the fuse before.
The sequence trip bench (`benches/seqtrip.sp`) selects a first fuse in the operating point, moves
the select to a second fuse at 81 ns as the sequencer does at 25 MHz, strobes it at 121 ns and
reads q where the shadow register takes it. It bisects the second fuse to 0.08 % of the trip after
a 4 kOhm and after a 150 Ohm first fuse, in each mode, and prints the shift from the same mode's
static trip, which it bisects as the margin bench does. The rows `seqtrip_normal`,
`seqtrip_margin_blown` and `seqtrip_margin_intact` hold the larger shift of each mode within 1 % at
tt, slow and fast, each at -40 and 125 C. A shift of -0.04 or +0.04 % is the bench's resolution.

## Before any change

Run: `signoff sim signoff/fusesense.toml seqtrip --corner tt,slow,fast --at temp=-40,125 -j 3 --out build/seqtrip/before`
on the circuit of commit 7595102 (schematic). Shifts in %, after a 4 kOhm and after a 150 Ohm
first fuse:

| Point | normal | margin-blown | margin-intact |
|---|---|---|---|
| tt, -40 C | -0.59, +0.59 | -1.29, +0.43 | -0.04, +0.98 |
| tt, 125 C | -0.74, +1.45 | -2.30, +1.13 | +0.20, +1.76 |
| slow, -40 C | -0.82, +0.66 | -1.60, +0.59 | -0.35, +0.98 |
| slow, 125 C | -1.60, +1.52 | -3.01, +1.45 | -0.27, +2.15 |
| fast, -40 C | -0.66, +0.59 | -0.82, +0.35 | +0.12, -0.12 |
| fast, 125 C | -0.35, +1.13 | -1.60, +0.98 | +0.12, +0.90 |

Every row failed. After a blown fuse the trip fell, so a weak blown fuse read blown in
margin-blown mode, and after an intact fuse it rose.

## Cause

One sequence of each case at slow, 125 C was probed with the second fuse at the static trip, on a
copy of the bench that saves the node voltages (schematic, commit 7595102). The table gives each
node less its value in a static read of the same fuse, in mV.

| Case | out before the select | common source before the select | vref, largest swing | bl - vref at the strobe | out - outr at the strobe |
|---|---|---|---|---|---|
| normal, 4 kOhm first | +847 | +446 | -279 | +0.32 | +112 |
| normal, 150 Ohm first | -467 | -128 | +15 | -0.14 | -163 |
| margin-blown, 4 kOhm first | +831 | +247 | -147 | +3.61 | +366 |
| margin-blown, 150 Ohm first | -480 | -323 | +41 | -0.25 | -248 |
| margin-intact, 4 kOhm first | +841 | +546 | -249 | +0.02 | +12 |
| margin-intact, 150 Ohm first | -452 | -46 | +2.5 | -0.09 | -115 |

At the strobe pb, pco and the mirror units' drains were within 0.8 mV of their static values, and
the bitline within 1 mV. The node still moving was the preamp's out:

- A first fuse far from the trip drives out to a rail. After a 4 kOhm fuse the load mirror is off,
  out rises to the pair's common source and puts xinr in triode, so the common source follows the
  bitline up by 0.25 to 0.55 V.
- At the next select the common source falls back and the charge of xinr's gate pulls vref and its
  tap down by 150 to 280 mV. Through the 4 kOhm top tap vref recovers slowest: at the strobe
  bl - vref is still 3.6 mV high, 0.75 % of the margin-blown trip voltage.
- out then relaxes towards its balanced level with a time constant of 17.7 ns, and through the
  gate-drain capacitance of xinr it drags vref as it moves. At the strobe it is still up to 0.37 V
  away, up to 7 mV at the input through the preamp's gain of 50.8, against 2.4, 4.8 and 1.2 mV
  for 1 % of the normal, margin-blown and margin-intact trips.

The time constant and the gain are from a small-signal run of the same copy at slow, 125 C, normal
mode, with the fuse at its static trip (bl to out - outr).

## Trials at the worst point

Before the first attempt, single changes and their combinations were run once on copies of the
project at slow, 125 C with `signoff sim signoff/fusesense.toml seqtrip --corner slow --at temp=125`
(schematic). These copies still held the estimated wire loads that fs_core had until commit c27573a
(15 fF on out and outr, 20 fF on vref), and the trials marked "first bench" used the first version
of the bench, which selected fuse 1 at 1 ns from an unselected bitline. Worst shift of each mode:

| Change | Bench | normal | margin-blown | margin-intact |
|---|---|---|---|---|
| none | first | -1.91 | -3.48 | +2.54 |
| preamp tail twice as wide (xtail w = 64) | first | -1.45 | -3.40 | +0.59 |
| tail three times as wide | first | -1.29 | -3.32 | -0.20 |
| tail four times as wide | first | -1.29 | -3.40 | -0.04 |
| nfet_01v8_lvt diode from out to outr, w = 1, l = 0.5 | first | +1.84 | -2.70 | +2.77 |
| 25 kOhm res_high_po from out to outr (gain near 7) | first | +0.98 | +0.20 | +1.76 |
| pair at w = 80, l = 4 (same area) | first | -6.60 | -8.48 | +4.41 |
| tail x4, diode w = 10, tap switches w = 16 | first | -0.27 | -1.13 | +0.04 |
| tail x4, diode w = 10, tap switches w = 32 | first | -0.27 | -1.05 | +0.12 |
| tail x3, diode w = 10, tap switches w = 16 | present | -0.43 | -1.37 | +0.04 |
| as above, diode's body on outr (isolated well) | present | -0.51 | -1.05 | -0.12 |
| equalizer on out and outr, delay taken from clk, 7 devices | present | -0.12 | +0.51 | -0.12 |
| equalizer, delay taken from clkb, 5 devices, 140 um resistor | present | +0.27 | +0.43 | +0.04 |
| equalizer as attempt 1 (210 um resistor) | present | +0.12 | +0.35 | -0.04 |

More tail current shortens the relaxation of out but leaves the tap's kick after a blown fuse. A
diode clamp cannot keep xinr out of triode, since it conducts only 0.6 to 0.7 V above outr at this
corner, and a lower gain costs the latch's share of the offset. With tail, clamp and tap switches
together margin-blown still missed at tt and slow, 125 C, with five device changes. An equalizer
that holds out at outr until the bitline has stepped removes the rail, the triode and the drag
together, so it became the attempt.

## Attempt 1: equalizer on the preamp outputs

The latch shorts out and outr through xeq from shortly after each decision until shortly after the
next select. The delay comes from clkb through a res_high_po and a MOS capacitor and is squared up
by one inverter. The pfet capacitor is inverted only in the lower part of the swing, so the release
is slower than the engage. Devices added to `cells/fs_latch.spice` (no device of the core changes
size):

| Device | Kind | Size | Nodes (d g s b, or ends) |
|---|---|---|---|
| xeqdelay | sky130_fd_pr__res_high_po | w = 0.35, l = 210 | clkb, eqdelay, body vss |
| xeqcap | sky130_fd_pr__pfet_01v8, as capacitor | w = 4, l = 4, nf = 1 | vdd, eqdelay, vdd, vdd |
| xeqinvp | sky130_fd_pr__pfet_01v8 | w = 1, l = 0.15, nf = 1 | eq, eqdelay, vdd, vdd |
| xeqinvn | sky130_fd_pr__nfet_01v8 | w = 0.5, l = 0.15, nf = 1 | eq, eqdelay, vss, vss |
| xeq | sky130_fd_pr__nfet_01v8 | w = 1, l = 0.15, nf = 1 | inp, eq, inn, vss |

The equalizer engages 6.1 to 7.9 ns after the strobe rises and releases 10.8 to 14.6 ns after it
falls, at tt, slow and fast, -40 and 125 C (schematic, a copy of the bench that measures eq against
the strobe). The latch bench decides 1 mV within 0.73, 2.01 and 0.50 ns at tt, slow and fast, so
the decision is made before the equalizer engages.

Run: `signoff sim signoff/fusesense.toml seqtrip --corner tt,slow,fast --at temp=-40,125 -j 3 --out build/seqtrip/final_seqtrip`
on commit f474219 (schematic; the same command on commit 8d576d4 gave the same figures):

| Point | normal | margin-blown | margin-intact |
|---|---|---|---|
| tt, -40 C | -0.04, -0.04 | -0.04, +0.04 | -0.04, -0.04 |
| tt, 125 C | +0.12, -0.12 | -0.04, +0.20 | -0.20, -0.51 |
| slow, -40 C | -0.27, -0.04 | -0.04, +0.04 | +0.04, -0.04 |
| slow, 125 C | +0.04, -0.04 | -0.20, +0.35 | -0.04, -0.04 |
| fast, -40 C | +0.04, +0.04 | -0.04, +0.04 | +0.04, +0.12 |
| fast, 125 C | -0.04, -0.04 | -0.04, +0.04 | -0.04, +0.04 |

Every row is met on the schematic: normal -0.27 % (slow, -40 C), margin-blown +0.35 % (slow,
125 C), margin-intact -0.51 % (tt, 125 C).

Other rows, before (commit 7595102, run once on a copy) and after (commit 8d576d4), all from the
schematic. Each was run with `signoff sim signoff/fusesense.toml BENCH` on three cores or fewer,
with the options shown:

| Row | Run | Before | After |
|---|---|---|---|
| function_typ, function_corners | top | | 0 bits at every point |
| read_current | top | | 369.6 uA |
| recovery_settle | recovery `--corner tt,slow,fast --at temp=-40,125` | 11.52 to 21.94 ns (fast, -40 C) | 3.36 to 10.61 ns (tt, 125 C) |
| read_time, read_time_stretch | tread | 14.65 ns (-40 C), 18.23 ns (125 C) | 14.67 ns (-40 C), 14.50 ns (125 C) |
| margin_blown | margin | 0.21 to 0.34 % | 0.18 to 0.31 % |
| margin_intact | margin | -0.10 to -0.37 % | -0.14 to -0.32 % |
| trip_ohm | margin | 901.4, 997.9, 1102.5 Ohm | 901.8, 997.5, 1102.9 Ohm |
| offset_sigma, offset_sigma_stretch | offset `--samples 30` | 1.35 to 1.41 mV (fast) | 1.35 to 1.40 mV (fast) |
| offset_sigma_t1k | offset `--samples 30` | 1.34 to 1.51 mV (fast) | 1.34 to 1.50 mV (fast) |
| offset_sigma_top | offset `--samples 30` | 1.37 to 1.40 mV (fast) | 1.37 to 1.39 mV (fast) |
| offset_same_draw | offset `--samples 30` | at most 8.1e-6 uV | at most 8.2e-6 uV |
| trip_normal | trip `--samples 30` | -2.70 to 1.77 % (fast) | -2.70 to 1.85 % (fast) |
| trip_same_draw | trip `--samples 30` | 0 ppm | 0 ppm |

The top bench was not run on the copy before the change. The comparator bench of
`signoff/fs_core.toml`, run on the schematic with `signoff sim signoff/fs_core.toml core --schematic -j 3`,
gives a margin-blown combination of 0.06 to 0.18 mV before and after, and a margin-intact
combination of -0.06 to -0.25 mV before and -0.06 to -0.28 mV after.

Every figure above is from the schematic. The drawn core holds the five devices from commit
0daa415; its DRC, LVS and extracted benches were not run for this record.

### Attempt 1 on the extracted core

`.ci/run` on a clean clone of commit ec73e4c, where every bench that holds fs_core simulates its
Magic extraction, gave these worst shifts (`signoff run signoff/fusesense.toml`, seqtrip at tt,
slow and fast, -40 and 125 C):

| Point | normal | margin-blown | margin-intact |
|---|---|---|---|
| tt, -40 C | +0.04 | +0.12 | +0.04 |
| tt, 125 C | -0.04 | +0.27 | -0.20 |
| slow, -40 C | **-1.29** | -0.51 | +0.20 |
| slow, 125 C | +0.04 | +0.59 | -0.04 |
| fast, -40 C | +0.04 | +0.04 | -0.04 |
| fast, 125 C | +0.04 | -0.12 | -0.27 |

seqtrip_normal is missed at slow, -40 C, after a 4 kOhm fuse (-1.29 %; the shift after a 150 Ohm
fuse is +0.04 %). The other two rows are met on the extraction.

The drawn delay resistor of the equalizer is extracted as the kit's fixed-width
res_high_po_0p35, which simulates about 16 % above the generic res_high_po of the schematic
(237 against 205 kOhm at tt), so the equalizer releases later on the extraction. A copy with the
schematic and the drawing both on res_high_po_0p35 at l = 181 um, which restores the schematic's
205 kOhm, gave -1.60 % at the same point (`signoff sim signoff/fusesense.toml seqtrip --corner slow
--at temp=-40`, extracted core), so a later release is not the cause of the miss, and the resistor
was left as it is. Copies with l = 250 um and with a four times wider xeq could not be run: their
drawings no longer matched the netlist, and the drawing was not changed for them.

Node voltages of the failing sequence, saved on copies of the extracted and the schematic core,
showed out and outr still apart when the equalizer released at slow, -40 C. The extraction puts
56 and 72 fF of wiring on them, and xeq (w = 1 um) is weak there, because its source sits on outr,
about 0.6 V over vss, where the body effect raises its threshold at the slow corner and -40 C.
On the extraction at slow, -40 C, out - outr was still +765 mV just before the select, with the
equalizer fully on, and +120 mV at the strobe (schematic: +724 and +30 mV). The pair's common source
rose 267 mV, and its fall at the select kicked vref by -168 mV.

## Attempt 2: later release

The delay resistor at l = 280 um (eight drawn segments, about 316 kOhm as extracted), in the netlist
and the drawing, on a copy (`signoff sim signoff/fusesense.toml seqtrip --corner tt,slow,fast
--at temp=-40,125`, extracted core). `signoff run signoff/fs_core.toml` passed on the copy.

| Row | Worst shift | Where |
|---|---|---|
| seqtrip_normal | -0.98 % | slow, -40 C |
| seqtrip_margin_blown | -0.66 % | slow, -40 C |
| seqtrip_margin_intact | +0.12 % | tt, -40 C |

Every row is met, but normal mode keeps only 0.02 % of margin, so this was not kept.

## Attempt 3: a wider equalizer switch

xeq at w = 4 um, in the netlist and the drawing (the latch's nfet ring moves out to clear its
contacts, and the core grows to 8464.5 um2), on a copy, same runs as attempt 2:

| Row | Worst shift | Where |
|---|---|---|
| seqtrip_normal | -0.04 to +0.04 % | every point |
| seqtrip_margin_blown | +0.51 % | slow, 125 C |
| seqtrip_margin_intact | -0.20 % | tt, 125 C |

On the same copy `signoff run signoff/fs_core.toml` passed, recovery at slow was 2.9 to 3.4 ns,
read time 15.78 ns at slow, -40 C, and the margin rows gave 0.16 to 0.31 % (margin-blown) and
-0.07 to -0.17 % (margin-intact). This change is kept (commit
b00b131); the figures of the clean-clone CI run are in the README.
