# fusesense

fusesense is the one-time fuse read path of an automotive sensor-interface chip, on SKY130
(sky130A, 1.8 V devices). At power-up it reads eight trim fuses into an 8-bit shadow register and
raises done. A production tester reads the same fuses at two margin levels through the mode pins.
Each fuse is compared with a res_high_po reference ladder: a cascoded PMOS mirror sends 200 uA
through the selected fuse and its nfet_01v8 select switch, and 100 uA through the ladder and a
half-width dummy switch, so the trip is half the selected tap's resistance. A PMOS-pair preamp,
sized from a split offset budget and clamped at its outputs by a pair of diodes, drives a StrongARM
latch, and a SystemVerilog sequencer steps through the fuses. Once the read is done the preamp's
tail is switched off with the mirror's outputs, and the read path draws little more than I_REF.
Every analog block is drawn in Magic: the mirror, the select switches and the core (preamp, latch
and ladder) as three leaves, which the analog macro fs_readpath places and joins, with its LEF.
Every bench that holds a leaf simulates its extraction. A second build keeps two fuses for each
trim bit: the sequencer, built with PAIRS = 1, reads sixteen fuses through the macro fs_readpath16,
whose select block has sixteen switches, and votes each pair by the mode, so that normal reads
forgive one bad fuse of a pair and the margin reads show it to the tester.

```
           ┌─ fs_readpath, the analog macro, with its LEF ───────────────────────────┐
iref ─────►│ fs_mirror, drawn ─ ifuse ─► bl ─────────────────────────────────────────┼──► bl ──┐
           │                   ─ ilad ──► top                                        │          │
           │                   ─ pt (tail gate: pb while en high, vdd while low)     │          │ fuses
           │ ┌─ fs_core, drawn ─────────────────────────────────────┐                │          │ (the
           │ │ top ─► fs_ladder ─ bot ─► fs_fusesel's dummy (en)    │                │          │ chip's)
           │ │   └─ vref (tap mux: sn, smb, smi) ─► fs_preamp ◄─ bl │                │          │
           │ │      (diode clamp) └─ out, outr ─► fs_latch ─► q, qb │                │          │
           │ └──────────────────────────────────────────────────────┘                │          │
           │ fs_fusesel, drawn: 8 select switches (s0..s7) to vss ◄──────────────────┼─ f0..f7 ─┘
           └─────────────────────────────────────────────────────────────────────────┘
clk, re, mode[1:0] ─► fs_seq ─► s0..s7, strobe, sn, smb, smi, en    q ─► shadow[7:0], done

Build option PAIRS = 1, the vote over fuse pairs:
  fs_readpath16 (fs_fusesel16, drawn: 16 select switches s0..s15) ◄── f0..f15, pair i = (f[i], f[i+8])
  fs_seq #(.PAIRS(1)) ─► s0..s15 ...     q ─► shadow[i] = vote of pair i, done, split
```

## Results

Every figure below is from the `signoff run`s of `.ci/run` on a clean clone of commit 8dc3472 on
2026-12-26, with an empty HOME on 8 cores. The run of 1f28a49, whose only changes are tests and
documents, gave the same figures in every row of every configuration. In `signoff/fusesense.toml` the mirror, the select
switches and the core are simulated from their Magic extractions, while the kit's buffers of the
sequencer interface stay schematic. signoff labels a row "on the schematic" whenever any cell of
its bench is schematic, so its table says so for every transistor row; the Source column below says
which parts are extracted. The verdicts of that run are SIGNOFF PASS for every configuration:
`signoff/fusesense.toml`, `signoff/fs_core.toml`, `signoff/fs_mirror.toml`,
`signoff/fs_fusesel.toml`, `signoff/fs_readpath.toml` and, for the sixteen-fuse build,
`signoff/fusesense_pairs.toml`, `signoff/fs_fusesel16.toml` and `signoff/fs_readpath16.toml`.
`signoff/pending` holds two rows, the stretch rows read_time_stretch of both builds, which gate
nothing and are missed. Rows that moved against the CI run of f1c7c70 are listed, with their
causes, in `doc/design_notes.md` ("Rows that moved with the sixteen-fuse build").

| Row | Limit | Result (worst, and where) | Source | Status |
|---|---|---|---|---|
| function_typ | 0 bits | 0 bits at tt (words 0x96, 0x82, 0xDE, 0x8D) | extracted leaves | met |
| function_corners | 0 bits | 0 bits at tt, slow and fast, -40 and 125 C | extracted leaves | met |
| read_current | at most 750 uA | 367.8 uA at tt | extracted leaves | met |
| trip_normal | -12 to 12 %, 3 sigma | -2.29 (fast) to 2.09 %, 30 samples a corner | extracted leaves | met |
| margin_blown | -5 to 5 % | 0.19 to 0.36 % (fast) | extracted leaves | met |
| margin_intact | -5 to 5 % | -0.09 to -0.13 % (fast) | extracted leaves | met |
| trip_ohm | reported | 901.4 (fast), 997.5 (tt), 1102.9 (slow) Ohm | extracted leaves | reported |
| offset_sigma | at most 3 mV | 1.13 to 1.26 mV (fast), 30 samples a corner | extracted core | met |
| offset_sigma_stretch | at most 1.5 mV | 1.26 mV (fast) | extracted core | met |
| read_time | at most 50 ns | 18.78 ns (slow, -40 C), 20.29 ns (slow, 125 C); buf_2 selects, buf_4 strobe | extracted leaves | met |
| read_time_stretch | at most 20 ns | 20.29 ns (slow, 125 C) | extracted leaves | missed, in `signoff/pending` |
| model_trip | -3 to 3 % | 0.06 to 0.10 % (fast) | model against transistors with the extracted leaves | met |
| logic_bench | 0 failures | 0 of 55548 checks over 171 reads with a 16-cycle wake, 0 of 563001 over 441 reads with 151 cycles | RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 with a 16-cycle and with a 151-cycle wake | RTL in Icarus | met |
| flow_route | 0 violations | 0 | stock OpenROAD flow | met |
| flow_setup | slack at least 0 | 5.78 ns (ss and ff libraries, 5 % derate) | stock OpenROAD flow | met |
| flow_hold | slack at least 0 | 0.20 ns | stock OpenROAD flow | met |
| core_area | reported | 9659.7 um2 | layout | reported |

Rows of the project's own configurations, from the same run:

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| idle_current | at most 2 uA | 0.02 (tt), 0.01 (slow), 0.98 uA (fast) | extracted leaves | met |
| bias_wake | at most 640 ns | 212 to 272 ns (tt) | extracted mirror and switches, schematic preamp and ladder | met |
| offset_sigma_t1k | at most 3 mV | 1.12 to 1.28 mV (fast) | extracted core | met |
| offset_sigma_top | at most 3 mV | 1.14 to 1.26 mV (fast) | extracted core | met |
| recovery_settle | at most 30 ns | 2.91 to 10.61 ns (fast, 125 C) | extracted leaves | met |
| trip_same_draw | at most 1 ppm | 0 ppm in every sample, 30 a corner | extracted leaves | met |
| offset_same_draw | at most 1 uV | at most 6.0e-5 uV | extracted core | met |
| seqtrip_normal | -1 to 1 % | -0.20 to 0.27 % (fast, -40 C) | extracted leaves | met |
| seqtrip_margin_blown | -1 to 1 % | -0.43 to -0.12 % (slow, 125 C) | extracted leaves | met |
| seqtrip_margin_intact | -1 to 1 % | -0.51 to 0.51 % (fast, 125 and -40 C) | extracted leaves | met |
| ladder_ratio_sigma | at most 0.2 % | 0.160 to 0.163 % (slow), 30 samples a corner | extracted core | met |
| latch_decide | at most 5 ns | 0.49 to 1.89 ns (slow) | latch schematic | met |
| latch_sign_positive, latch_sign_negative | q = 1, q = 0 | 1, 0 at tt, slow and fast | latch schematic | met |
| select_to_strobe | 30 to 45 ns | 40.18 to 40.41 ns | kit buffers, schematic | met |
| select_wake | 1 | 1 at tt, slow and fast | kit buffers, schematic | met |
| model_trip_error | -12 to 12 % | -0.17 to -0.34 % (fast) | model | met |
| model_noise_band | at most 5 % | 0.008 to 0.011 % | model | met |
| model_poly_noise | 0.8 to 1.25 | 0.989 to 0.990 | model's ladder deck | met |
| trip_ohm_temperature | reported | 829.5 (fast, -40 C) to 1197.5 Ohm (slow, 125 C) | extracted leaves | reported |
| core_margin_blown_offset | -7 to 7 mV | -0.02 to 0.25 mV (fs, 1.62 V, 125 C) | extracted core alone | met |
| core_margin_intact_offset | -3.6 to 3.6 mV | -0.78 to 0.02 mV (fs, 1.62 V, 125 C) | extracted core alone | met |
| core_offset_sigma_t1k | at most 3 mV | 1.65 mV at fs, 1.62 V, 125 C, 30 samples | extracted core alone | met |
| mirror_wake | at most 320 ns | 258 to 295 ns (fast, a wake after a read) | extracted mirror alone | met |
| mirror_area | reported | 4658.0 um2 | layout | reported |
| select_settle | at most 20 ns | 11.82 to 16.99 ns (fast) | extracted switches, the core's schematic as their load | met |
| fusesel_area | reported | 671.6 um2 | layout | reported |
| macro_recovery_settle | at most 30 ns | 3.81 to 11.06 ns (tt, 125 C) | extracted macro | met |
| macro_area | reported | 16192 um2 (101.1 by 160.3 um) | layout | reported |

Rows of the sixteen-fuse build, from the same run:

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| function_corners | 0 bits | 0 bits at tt, slow and fast, -40 and 125 C (P 0xE7, 0x00, 0xFF; Q 0xD8, 0x50, 0xFA; Q2 0xE4) | extracted leaves | met |
| split_corners | 0 reads | 0 at every corner (split 1 in P's three reads, 0 in Q's and Q2's four) | extracted leaves | met |
| read_current | at most 750 uA | 366.9 (tt, -40 C) to 374.0 uA (tt, 125 C) | extracted leaves | met |
| read_time | at most 50 ns | 21.03 ns (slow, -40 C), 23.06 ns (slow, 125 C); buf_2 selects, buf_4 strobe | extracted leaves | met |
| read_time_stretch | at most 20 ns | 23.06 ns (slow, 125 C) | extracted leaves | missed, in `signoff/pending` |
| clock_period | at most 40 ns | 18.44 ns (slow, -40 C), 21.5 ns (slow, 125 C); buf_2 selects, buf_4 strobe | extracted leaves | met |
| recovery_settle | at most 30 ns | 3.81 to 10.61 ns (fast, 125 C) | extracted leaves | met |
| seqtrip_normal | -1 to 1 % | -0.27 to 0.27 % (fast) | extracted leaves | met |
| seqtrip_margin_blown | -1 to 1 % | -0.59 to -0.20 % (slow, 125 C) | extracted leaves | met |
| seqtrip_margin_intact | -1 to 1 % | -0.43 to 0.51 % (fast, -40 C) | extracted leaves | met |
| logic_bench | 0 failures | 0 of 207856 checks over 395 reads with a 16-cycle wake, 0 of 1096345 over 665 reads with 151 cycles | RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 with a 16-cycle and with a 151-cycle wake | RTL in Icarus | met |
| flow_route, flow_setup, flow_hold | 0, at least 0, at least 0 | 0 violations, 4.91 ns, 0.20 ns | stock OpenROAD flow | met |
| select_settle (fs_fusesel16) | at most 20 ns | 13.06 to 18.05 ns (fast) | extracted switches, the core's schematic as their load | met |
| fusesel16_area | reported | 2120.3 um2 | layout | reported |
| macro_recovery_settle (fs_readpath16) | at most 30 ns | 4.27 to 10.61 ns (fast, 125 C) | extracted macro | met |
| macro16_area | reported | 16260 um2 (101.5 by 160.3 um) | layout | reported |

The read time is the time from a select to a valid latched bit at the shortest clock period that
reads near-trip fuses right over every history. `tread` first finds each mode's static trip T at its
corner, then reads two power-ups in each mode, with a 4 kOhm and a 150 Ohm fuse at f0 that settle
through the wake, and fuses at 0.97 T right after 4 kOhm and at 1.03 T right after 150 Ohm. Fuse 0,
whose select is high through the wake, is timed from where its select would rise. Every period it
tries runs a sequencer built with at least 600 ns of wake, and drives each select, en, sn, smb and
smi through a sky130_fd_sc_hd__buf_2 and strobe through a sky130_fd_sc_hd__buf_4
(`benches/sequencer.inc`, `benches/sequencer_pairs.inc`); its periods and read times hold for that
drive. It bisects the clock period from 32 ns down towards a 4 ns floor and says so when the floor
is reached. In this run the shortest good periods are 15.38 ns (40 wake cycles) and 18.88 ns (32
cycles) at slow, -40 and 125 C, and the failing period next to the latter, 18.44 ns, read a fuse at
0.97 T blown right after the wake-settled 4 kOhm fuse, in margin-blown mode. With the mirror and the
switches as schematics the same bench gave 19.97 ns, met by 0.03 ns, when fuse 0 was still timed
from its clock edge (`doc/attempts/read_time.md`, with the three attempts). In the sixteen-fuse
build, whose bitline carries sixteen switch drains, the shortest good periods are 18.44 and 21.5 ns
and the read time is 21.03 and 23.06 ns; there a single fuse read wrong shows as split, since both
fuses of each pair are alike.

The idle current is the read path's supply current less I_REF, 1.5 us after en falls at the end of
a read, with every select low (`idle` bench). The preamp's tail is off then, because its gate pt is
held at vdd while en is low, and what is left at fast is leakage at 125 C.

The offset sigma is 1.13 to 1.26 mV here, against 1.49 to 1.60 mV in the CI run of 7c609a7, with
the same core. The kit draws each sample's mismatch from a fixed seed, and the draws that a sample
gives the core follow the other subcircuits in the bench's netlist, which now holds the mirror's and
the switches' extractions (`doc/design_notes.md`, "Rows that moved with the drawn read path"). A
30-sample sigma is known only to about 13 %; the datasheet prints each sigma beside its 95 % upper
bound.

The planted faults were all caught in that run: a margin-intact tap switch left on t2k fails
margin_intact (+100 %), a ladder-current unit drawn as a dummy moves the model's own trip error to
-19.7 to -20.2 % and fails model_trip_error, mode 10 decoded to the normal tap gives 2666 and 34160
failed checks in logic_bench (16 and 151 wake cycles), the preamp's tail gate left on pb gives an
idle current of 30.4 to 42.6 uA over tt, slow and fast, the pair's n-well on its common source fails
LVS of the core, a fuse unit of the mirror drawn onto the ladder's node (9:6) fails LVS of the
mirror (W = 144 against 160 um), and the macro's enable joined to s0's pad fails LVS of both macros
(s0 and en shorted). In the sixteen-fuse build the margin-blown vote taken with OR gives 583 and 956
failed checks in logic_bench, and f7's and f15's selects exchanged in the drawing of fs_fusesel16
fail its LVS (xselect7 and xselect15 wired differently).

The extraction was checked in the run folders of that run by `make extracted`
(`benches/extracted.py`), which `.ci/run` calls after the sign-off, and which passed. It takes each bench's run at tt
(or its first run, for `tread`, which runs only at slow), reads the `cells.spice` that signoff
wrote, and fails unless every drawn leaf that it defines is labelled "extracted by Magic" and
defined once, and unless no other deck under that run folder defines a leaf again. Every bench that
holds the read path (top, trip, margin, tread, recovery, seqtrip, idle and model) has all three
leaves extracted, offset and ladder have the core, bias has the mirror and the switches beside the
schematic preamp and ladder, and none of the 61 decks under those runs defines a leaf again (the count varies from run to run
with the power-ups that `tread` starts before a wrong read). The same listing of
`signoff/fusesense_pairs.toml`, with fs_fusesel16 in place of fs_fusesel, found top, tread,
recovery and seqtrip holding all three leaves extracted, and none of their 51 decks (50 in the run
of 1f28a49) defining a leaf again.

The model's parameters come from block decks that its bench runs at each corner, and every model
figure is labelled as the model's; its noise figure is an estimate from `.noise`. The datasheet
(`doc/datasheet.md`) holds the model's figures beside the transistors', the curve of trip against
temperature, the offset histogram at the worst corner, the model's curves of misread against fuse
resistance (the share of dies, and the probability at each read on a die 3 sigma out), and the
sequencer's results.

The crossings of process, supply, temperature and passives (`make crossings`, outside CI) are in
`doc/crossings.md`. They were run again on the tree of f5c39fd, with every leaf drawn, and every
point met its rows (slowest recovery 11.97 ns at ff, 1.98 V, 125 C with high resistors). fs at
1.62 V and 125 C, where the preamp pair has the least headroom, is kept as a corner of
`signoff/fs_core.toml`. The slowest bias wake is 592 ns at fs, 1.62 V, -40 C, under the 600 ns of
wake that the datasheet asks of every clock. `tread` was not run at the crossings, and the
crossings were not run again after the recovery and sequence-trip benches took every other fuse on
the bitline and the solver became KLU, nor for the sixteen-fuse build.

## The macro

![fs_readpath layout](doc/fs_readpath_layout.png)

`layout/fs_readpath.tcl` places the three drawn leaves and joins them with metal3 tracks and metal4
wires (`make layout`). The analog pins (bl, iref, f0 to f7) are on the east edge, the sequencer's
(s0 to s7, en, sn, smb, smi, strobe, q, qb) on the south edge, and vdd and vss are metal4 straps
on the west edge. `signoff run signoff/fs_readpath.toml` finds no DRC error, matches LVS over the
whole hierarchy, passes the LEF check and reports 16192 um2 (101.1 by 160.3 um). Magic writes
`build/layout/fs_readpath.lef` (6965 bytes, every layer outside the pins as one obstruction); the
datasheet lists its pins. The macro's recovery, on its extraction with the chip's wiring, is
11.06 ns at worst (tt, 125 C). The picture is generated from the GDS by `make layout-png`.
`layout/draw.tcl` holds the few drawing helpers that the scripts source.

![fs_readpath16 layout](doc/fs_readpath16_layout.png)

The same script places fs_readpath16, the macro of the sixteen-fuse build, from fs_core, fs_mirror
and fs_fusesel16 (`layout/fs_readpath16.tcl` sets the fuse count and sources it). Its pins are
those of fs_readpath with f0 to f15 and s0 to s15, and its LEF is 10795 bytes. `signoff run
signoff/fs_readpath16.toml` finds no DRC error, matches LVS, passes the LEF check and reports
16260 um2 (101.5 by 160.3 um); its recovery is 10.61 ns at worst (fast, 125 C). The sixteen-switch block is 39.78 um wide, wider
than the room between the core's equalizer resistor and its east edge, so it stands 0.48 um past
the core's east edge (`doc/design_notes.md`, "The vote over fuse pairs").

## The drawn leaves

![fs_core layout](doc/fs_core_layout.png)

`layout/fs_core.tcl` draws fs_core with Magic's sky130 device generators (`make layout`). The input
pair is common-centroid in two rows with end dummies, the load mirror is interdigitated, the output
clamp's two diodes share one row east of the load, the ladder's four units and two end dummies sit
in one row beside their tap switches, and out and outr run to the latch as mirror images. Each port
that the macro joins has a metal3 pad. `signoff run signoff/fs_core.toml` finds no DRC error (the
kit's KLayout deck and Magic's full rules), matches LVS over the whole hierarchy, and reports
9659.7 um2. The picture is generated from the GDS by `make layout-png`.

`layout/fs_mirror.tcl` draws the mirror's sixteen units as one common-centroid array of three rows
of seven, the reference at the centre and the fuse and ladder groups' centroids on it, with five
dummy units, the cascodes in a row of their own, and the bias resistors and en gating beside them
(84.4 by 55.2 um). `layout/fs_fusesel.tcl` draws the eight select switches and the dummy in one
row, the dummy in the middle, each switch as two one-finger devices that copy the dummy (22.2 by
30.3 um). The same script draws fs_fusesel16 for the sixteen-fuse build, s0 to s7 west of the dummy
and s8 to s15 east of it, so the two switches of a pair sit in opposite halves (39.78 by 53.3 um). Both configurations pass DRC and LVS, and their rows are a figure that the extracted
capacitance moves (review case R4-1): the mirror's wake and the switches' select-to-bitline
settling. The supply strap and source return are drawn so that their drops cancel, and
`doc/design_notes.md` gives their resistance from sheet resistance and squares.

## Set-up

The project needs the `signoff` command of this machine, with ngspice, Icarus Verilog, Yosys,
OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, Magic, netgen and KLayout, and the
sky130A kit under `$PDK_ROOT`. signoff is the project's sign-off: its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, `signoff/pending`. The model and the plots use numpy, scipy and matplotlib, and the
tests pytest, installed from PyPI into `build/venv` by `make venv` at the versions that the Makefile
names; no other package stood in for them.

```
make read     # whole-circuit read at typical: prints the four words read and the bit errors
make check    # the project's tests (pytest)
```

`make layout` draws the leaves and both macros, with their LEFs, into `build/layout`,
`make sim BENCH=trip CORNER=slow` runs one bench at one corner, `make flow` takes the sequencer through the stock OpenROAD flow (`PAIRS=1 make flow` the sixteen-fuse one), `python3 benches/pairs_patterns.py` prints the sixteen-fuse patterns and the select faults that their reads catch, `make crossings`
runs the preamp, latch and sequencer path at the crossing points, `make plots` draws the
datasheet's curves from the last whole sign-off run, and `make signoff` runs the whole sign-off as
CI does. `.ci/run` installs what it needs, builds the RTL, the layout and the Python environment,
runs `signoff run` on every configuration in `signoff/`, lists the leaves that each bench simulated
(`make extracted`), prints `signoff/pending` and runs `make check`. The configurations run in three
lanes side by side that share the cores 3:2:1: `signoff/fusesense.toml`, `signoff/fusesense_pairs.toml`,
and the blocks' and macros' configurations in turn. On 8 cores, with an empty HOME on a clean clone
of commit 8dc3472, it took 26 min 1 s on 2026-12-26, and every configuration ended in SIGNOFF PASS.
The lane of `signoff/fusesense.toml` set that time (spec check 1355 s, faults 134 s), and that of
`signoff/fusesense_pairs.toml` ended about 8 min earlier (spec check 1020 s). The run before it, of
fc7ab8e, took 33 min 11 s, with every lane taking all 8 cores, the reads' `top` at a 0.5 ns step
ceiling and `tread`'s search from 60 ns, and it failed on two reads whose co-simulated sequencer
left its schedule (`doc/design_notes.md`, "The vote over fuse pairs"). No copy of the locked
limits stood beside the clone, so signoff's lock check was not applicable there;
`signoff/*.limits.toml` are the locked files unchanged. The run of 1f28a49, after a commit that
changed only tests and documents, took 26 min 48 s and passed with the same figures (its fusesense
lane: spec check 1399 s, faults 133 s). The commits after 1f28a49 change only documents.

## Modes

| mode[1:0] | Mode | Tap | Trip | 150 / 700 / 1.5k / 4k Ohm read |
|---|---|---|---|---|
| 00 | normal | t2k | 1 kOhm | 0 / 0 / 1 / 1 |
| 01 | margin-blown | top | 2 kOhm | 0 / 0 / 0 / 1 |
| 10 | margin-intact | t1k | 0.5 kOhm | 0 / 1 / 1 / 1 |
| 11 | reserved, read as normal | t2k | 1 kOhm | 0 / 0 / 1 / 1 |

A bit of 1 means blown. In the sixteen-fuse build a trim bit reads blown when either fuse of its
pair does, except in margin-blown mode, where both must, and split rises with done when the two
fuses of a pair read differently. The datasheet is `doc/datasheet.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | SPICE, one block a file; `fs_core`, `fs_readpath` and `fs_readpath16` are the wrappers |
| `rtl/` | the sequencer, `fs_seq.sv`, with its eight-fuse and sixteen-fuse builds |
| `benches/` | ngspice decks, the sequencer interfaces of both builds, the whole-circuit read script, the script that chooses the sixteen-fuse patterns, the model's bench and block decks, and the sequencer's Icarus benches (`benches/seq/`) |
| `model/` | the error and noise model, `fs_model.py`, and the script that draws the datasheet's curves |
| `flow/` | the script, settings and constraints that take the sequencer through the stock OpenROAD flow |
| `layout/` | the Magic scripts that draw fs_core, fs_mirror, fs_fusesel and fs_fusesel16 and the macros fs_readpath and fs_readpath16, their shared drawing helpers, and the script that plots a layout |
| `signoff/` | configurations, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossing points, run by `make crossings` and never in CI |
| `tests/` | the project's own tests and their cases |
| `doc/` | datasheet, design notes, design review and attempt records |
