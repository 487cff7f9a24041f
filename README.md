# fusesense

fusesense is the one-time fuse read path of an automotive sensor-interface chip, on SKY130
(sky130A, 1.8 V devices). At power-up it reads eight trim fuses into an 8-bit shadow register and
raises done. A production tester reads the same fuses at two margin levels through the mode pins.
Each fuse is compared with a res_high_po reference ladder: a cascoded PMOS mirror sends 200 uA
through the selected fuse and its nfet_01v8 select switch, and 100 uA through the ladder and a
half-width dummy switch, so the trip is half the selected tap's resistance. A PMOS-pair preamp,
sized from a split offset budget and clamped at its outputs by a pair of diodes, drives a StrongARM
latch, and a SystemVerilog sequencer steps through the fuses. Once the read is done the preamp's tail is switched off with the mirror's
outputs, and the read path draws little more than I_REF. The preamp, the latch and the ladder are drawn in Magic as one core, fs_core,
and every bench that holds the core simulates its extraction.

```
 iref ─► fs_mirror ─ ifuse ─► bl ─── fuses f0..f7 ─► fs_fusesel (s0..s7) ─► vss
                   ─ ilad ──► top
                   ─ pt (tail gate: pb while en is high, vdd while en is low)
 ┌─ fs_core, drawn ───────────────────────────────────────────────────────┐
 │ top ─► fs_ladder ─ bot ─► dummy switch in fs_fusesel (gate en)         │
 │          └─ vref (tap mux: sn, smb, smi) ─► fs_preamp ◄─ bl, pt        │
 │               (diode clamp) └─ out, outr ─► fs_latch (strobe) ─► q, qb │
 └────────────────────────────────────────────────────────────────────────┘
 clk, re, mode[1:0] ─► fs_seq ─► s0..s7, strobe, sn, smb, smi, en    q ─► shadow[7:0], done
```

## Results

Every figure below is from the `signoff run` of `.ci/run` on a clean clone of commit 7c609a7 on
2026-12-26, with an empty HOME on 8 cores. In `signoff/fusesense.toml` fs_core is simulated from its
Magic extraction, while the mirror, the select switches and the kit's buffers stay schematic
because they are not drawn. signoff labels a row "on the schematic" whenever any cell of its bench
is schematic, so its table says so for every transistor row; the Source column below says which
part is extracted. The verdicts of that run are SIGNOFF PASS for `signoff/fs_core.toml` and
SIGNOFF PASS for `signoff/fusesense.toml`. `signoff/pending` holds one row, the stretch row
offset_sigma_stretch, which gates nothing and is missed.

| Row | Limit | Result (worst, and where) | Source | Status |
|---|---|---|---|---|
| function_typ | 0 bits | 0 bits at tt (words 0x96, 0x82, 0xDE, 0x8D) | extracted core | met |
| function_corners | 0 bits | 0 bits at tt, slow and fast, -40 and 125 C | extracted core | met |
| read_current | at most 750 uA | 367.8 uA at tt | extracted core | met |
| trip_normal | -12 to 12 %, 3 sigma | -2.89 to 2.60 % (fast), 30 samples a corner | extracted core | met |
| margin_blown | -5 to 5 % | 0.19 to 0.29 % (fast) | extracted core | met |
| margin_intact | -5 to 5 % | -0.03 to -0.32 % (fast) | extracted core | met |
| trip_ohm | reported | 901.8 (fast), 997.5 (tt), 1102.9 (slow) Ohm | extracted core | reported |
| offset_sigma | at most 3 mV | 1.49 to 1.60 mV (fast), 30 samples a corner | extracted core | met |
| offset_sigma_stretch | at most 1.5 mV | 1.60 mV (fast), 1.54 mV (tt) | extracted core | missed, in `signoff/pending` |
| read_time | at most 50 ns | 17.30 ns (slow, -40 C), 19.97 ns (slow, 125 C) | extracted core | met |
| read_time_stretch | at most 20 ns | 19.97 ns (slow, 125 C) | extracted core | met |
| model_trip | -3 to 3 % | 0.02 to 0.07 % (slow) | model against transistors with the extracted core | met |
| logic_bench | 0 failures | 0 of 55548 checks over 171 reads with a 16-cycle wake, 0 of 563001 over 441 reads with 151 cycles | RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 with a 16-cycle and with a 151-cycle wake | RTL in Icarus | met |
| flow_route | 0 violations | 0 | stock OpenROAD flow | met |
| flow_setup | slack at least 0 | 5.75 ns (ss and ff libraries, 5 % derate) | stock OpenROAD flow | met |
| flow_hold | slack at least 0 | 0.20 ns | stock OpenROAD flow | met |
| core_area | reported | 9659.7 um2 | layout | reported |

Rows of the project's own configurations, from the same run:

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| idle_current | at most 2 uA | 0.02 (tt), 0.01 (slow), 0.97 uA (fast) | extracted core | met |
| bias_wake | at most 640 ns | 183 to 259 ns (tt) | schematic blocks | met |
| offset_sigma_t1k | at most 3 mV | 1.48 to 1.64 mV (fast) | extracted core | met |
| offset_sigma_top | at most 3 mV | 1.50 to 1.60 mV (fast) | extracted core | met |
| recovery_settle | at most 30 ns | 3.36 to 11.52 ns (tt, 125 C) | extracted core | met |
| trip_same_draw | at most 1 ppm | 0 ppm in every sample, 30 a corner | extracted core | met |
| offset_same_draw | at most 1 uV | at most 3.0e-5 uV | extracted core | met |
| seqtrip_normal | -1 to 1 % | -0.27 to 0.20 % (fast, 125 C) | extracted core | met |
| seqtrip_margin_blown | -1 to 1 % | -0.35 to -0.12 % (slow, 125 C) | extracted core | met |
| seqtrip_margin_intact | -1 to 1 % | -0.90 to -0.04 % (fast, -40 C) | extracted core | met |
| ladder_ratio_sigma | at most 0.2 % | 0.160 to 0.163 % (slow), 30 samples a corner | extracted core | met |
| latch_decide | at most 5 ns | 0.49 to 1.89 ns (slow) | latch schematic | met |
| latch_sign_positive, latch_sign_negative | q = 1, q = 0 | 1, 0 at tt, slow and fast | latch schematic | met |
| select_to_strobe | 30 to 45 ns | 40.18 to 40.41 ns | kit buffers, schematic | met |
| select_wake | 1 | 1 at tt, slow and fast | kit buffers, schematic | met |
| model_trip_error | -12 to 12 % | -0.18 to -0.38 % (fast) | model | met |
| model_noise_band | at most 5 % | 0.008 to 0.010 % | model | met |
| model_poly_noise | 0.8 to 1.25 | 0.989 to 0.990 | model's ladder deck | met |
| trip_ohm_temperature | reported | 829.5 (fast, -40 C) to 1197.1 Ohm (slow, 125 C) | extracted core | reported |
| core_margin_blown_offset | -7 to 7 mV | 0.00 to 0.33 mV (fs, 1.62 V, 125 C) | extracted core alone | met |
| core_margin_intact_offset | -3.6 to 3.6 mV | -1.00 to 0.00 mV (fs, 1.62 V, 125 C) | extracted core alone | met |
| core_offset_sigma_t1k | at most 3 mV | 1.63 mV at fs, 1.62 V, 125 C, 30 samples | extracted core alone | met |

The read time is the time from a select to a valid latched bit at the shortest clock period that
reads near-trip fuses right over every history. `tread` first finds each mode's static trip T at
its corner, then reads two power-ups in each mode, with a 4 kOhm and a 150 Ohm fuse at f0 that
settle through the wake, and fuses at 0.97 T right after 4 kOhm and at 1.03 T right after 150 Ohm.
Every period it tries runs a sequencer built with at least 600 ns of wake. It bisects the clock
period from 60 ns down towards a 4 ns floor and says so when the floor is reached. In this run the
shortest good periods are 14.50 ns (42 wake cycles) and 17.56 ns (35 cycles) at slow, -40 and
125 C, and the failing period next to the latter, 17.12 ns, read a fuse at 0.97 T blown right after
the wake-settled 4 kOhm fuse, in margin-blown mode. The stretch row is met by 0.03 ns, less than one
0.44 ns step of the search. Before the output clamp the same bench gave 21.70 ns at slow, 125 C;
the three attempts are in `doc/attempts/read_time.md`.

The idle current is the read path's supply current less I_REF, 1.5 us after en falls at the end of
a read, with every select low (`idle` bench). The preamp's tail is off then, because its gate pt is
held at vdd while en is low, and what is left at fast is leakage at 125 C.

The offset sigma is 1.49 to 1.60 mV here, against 1.23 to 1.31 mV in the CI run of commit 1bb85bf,
and the core's t1k sigma at fs, 1.62 V, 125 C 1.63 mV against 2.16 mV. The kit draws each device's
mismatch in turn from a fixed seed, and the clamp's two devices renumber the extraction, so every
later device gets other draws. With the clamp appended after every other device, so that the other
draws stay, the offset bench at fast gives 1.124 mV against 1.126 mV without it (schematic, run
once outside CI). A 30-sample sigma is known only to about 13 %; the datasheet prints each sigma
beside its 95 % upper bound.

The planted faults were all caught in that run: a margin-intact tap switch left on t2k fails
margin_intact (+100 %), a ladder-current unit left unconnected moves the model's own trip error to
-20.8 to -21.4 % and fails model_trip_error, mode 10 decoded to the normal tap gives 2666 and 34160
failed checks in logic_bench (16 and 151 wake cycles), the preamp's tail gate left on pb gives an
idle current of 30.4 to 42.6 uA over tt, slow and fast, and the pair's n-well on its common source
fails LVS.

The extraction was checked in the run folders of that run: every folder of top, trip, margin,
offset, tread, recovery, seqtrip, ladder, model and idle (309 in all) has a `cells.spice` that
holds "fs_core, extracted by Magic" as its only fs_core, and none of the 425 decks under them
defines a second one. The whole-circuit read script leaves out the schematic core's file when
signoff's netlist already gives fs_core.

The model's parameters come from block decks that its bench runs at each corner, and every model
figure is labelled as the model's; its noise figure is an estimate from `.noise`. The datasheet
(`doc/datasheet.md`) holds the model's figures beside the transistors', the curve of trip against
temperature, the offset histogram at the worst corner, the model's curves of misread against fuse
resistance (the share of dies, and the probability at each read on a die 3 sigma out), and the
sequencer's results.

The crossings of process, supply, temperature and passives (`make crossings`, outside CI) are in
`doc/crossings.md`. With the output clamp every bench of `make crossings` was run again at all nine
points on the tree of 710424e, and every point meets its rows (slowest recovery 12.42 ns at ff, 1.98 V,
125 C with high resistors). fs at 1.62 V and 125 C, where the preamp pair has the least headroom, is
kept as a corner of `signoff/fs_core.toml`. The slowest bias wake is 586 ns at fs, 1.62 V, -40 C,
which sets the 600 ns of wake that the datasheet asks of every clock. `tread` was not run at the
crossings.

## The drawn core

![fs_core layout](doc/fs_core_layout.png)

`layout/fs_core.tcl` draws fs_core with Magic's sky130 device generators (`make layout`). The input
pair is common-centroid in two rows with end dummies, the load mirror is interdigitated, the output
clamp's two diodes share one row east of the load, the ladder's four units and two end dummies sit
in one row beside their tap switches, and out and outr run to the latch as mirror images. `signoff run signoff/fs_core.toml` finds no DRC error (the kit's KLayout
deck and Magic's full rules), matches LVS over the whole hierarchy, and reports 9659.7 um2. The
picture is generated from the GDS by `make layout-png` (here from the GDS of that CI run).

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

`make layout` draws the core and the mirror into `build/layout`, `make sim BENCH=trip CORNER=slow` runs one bench
at one corner, `make flow` takes the sequencer through the stock OpenROAD flow, `make crossings`
runs the preamp, latch and sequencer path at the crossing points, `make plots` draws the
datasheet's curves from the last whole sign-off run, and `make signoff` runs the whole sign-off as
CI does. `.ci/run` installs what it needs, builds the RTL, the layout and the Python environment,
runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs
`make check`. On 8 cores, with an empty HOME on a clean clone of commit 7c609a7, it took
14 min 35 s on 2026-12-26 (the spec check of `signoff/fusesense.toml` 751 s of it, most of that the
two `tread` searches at slow, each reading three power-ups at a time). The run before it, of
710424e, took 17 min 26 s and gave the same figures except bias_wake, which moved by up to 1.8 ns
when xclampdown's junction areas were set to match its drawing (the bias bench holds the schematic
preamp). No copy of the locked limits
stood beside that clone, so signoff's lock check was not applicable there; `signoff/*.limits.toml`
are the locked files unchanged. The commits after 7c609a7 change only documents, the plots that
`make plots` drew from that run and the wording of the row in `signoff/pending`.

## Modes

| mode[1:0] | Mode | Tap | Trip | 150 / 700 / 1.5k / 4k Ohm read |
|---|---|---|---|---|
| 00 | normal | t2k | 1 kOhm | 0 / 0 / 1 / 1 |
| 01 | margin-blown | top | 2 kOhm | 0 / 0 / 0 / 1 |
| 10 | margin-intact | t1k | 0.5 kOhm | 0 / 1 / 1 / 1 |
| 11 | reserved, read as normal | t2k | 1 kOhm | 0 / 0 / 1 / 1 |

A bit of 1 means blown. The datasheet is `doc/datasheet.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE, one block a file; `fs_core` and `fs_readpath` are the wrappers |
| `rtl/` | the sequencer, `fs_seq.sv` |
| `benches/` | ngspice decks, the shared sequencer interface, the whole-circuit read script, the model's bench and block decks, and the sequencer's Icarus benches (`benches/seq/`) |
| `model/` | the error and noise model, `fs_model.py`, and the script that draws the datasheet's curves |
| `flow/` | the script, settings and constraints that take the sequencer through the stock OpenROAD flow |
| `layout/` | the Magic scripts that draw fs_core and fs_mirror, their shared drawing helpers, and the script that plots a layout |
| `signoff/` | configurations, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossing points, run by `make crossings` and never in CI |
| `tests/` | the project's own tests and their cases |
| `doc/` | datasheet, design notes, design review and attempt records |
