# fusesense

fusesense is the one-time fuse read path of an automotive sensor-interface chip, on SKY130
(sky130A, 1.8 V devices). At power-up it reads eight trim fuses into an 8-bit shadow register and
raises done. A production tester reads the same fuses at two margin levels through the mode pins.
Each fuse is compared with a res_high_po reference ladder: a cascoded PMOS mirror sends 200 uA
through the selected fuse and its nfet_01v8 select switch, and 100 uA through the ladder and a
half-width dummy switch, so the trip is half the selected tap's resistance. A PMOS-pair preamp,
sized from a split offset budget, drives a StrongARM latch, and a SystemVerilog sequencer steps
through the fuses. The preamp, the latch and the ladder are drawn in Magic as one core, fs_core,
and every bench that holds the core simulates its extraction.

```
 iref ─► fs_mirror ─ ifuse ─► bl ─── fuses f0..f7 ─► fs_fusesel (s0..s7) ─► vss
                   ─ ilad ──► top
                   ─ pb, pc
 ┌─ fs_core, drawn ───────────────────────────────────────────────────────┐
 │ top ─► fs_ladder ─ bot ─► dummy switch in fs_fusesel (gate en)         │
 │          └─ vref (tap mux: sn, smb, smi) ─► fs_preamp ◄─ bl, pb        │
 │                             └─ out, outr ─► fs_latch (strobe) ─► q, qb │
 └────────────────────────────────────────────────────────────────────────┘
 clk, re, mode[1:0] ─► fs_seq ─► s0..s7, strobe, sn, smb, smi, en    q ─► shadow[7:0], done
```

## Results

Every figure below is from the `signoff run` of `.ci/run` on a clean clone of commit 244fe96 on
2026-12-25, with an empty HOME on 8 cores. In `signoff/fusesense.toml` fs_core is simulated from its
Magic extraction, while the mirror, the select switches and the kit's buffers stay schematic
because they are not drawn. signoff labels a row "on the schematic" whenever any cell of its bench
is schematic, so its table says so for every row; the Source column below says which part is
extracted. The verdicts of that run are SIGNOFF PASS for `signoff/fs_core.toml` and SIGNOFF OPEN
for `signoff/fusesense.toml`: every row that fails is in `signoff/pending`.

| Row | Limit | Result (worst, and where) | Source | Status |
|---|---|---|---|---|
| function_typ | 0 bits | 0 bits at tt (words 0x96, 0x82, 0xDE, 0x8D) | extracted core | met |
| function_corners | 0 bits | 0 bits at tt, slow and fast, -40 and 125 C | extracted core | met |
| read_current | at most 750 uA | 370.3 uA at tt | extracted core | met |
| trip_normal | -12 to 12 %, 3 sigma | -2.94 to 2.94 % (fast), 30 samples a corner | extracted core | met |
| margin_blown | -5 to 5 % | 0.16 to 0.31 % (fast) | extracted core | met |
| margin_intact | -5 to 5 % | -0.07 to -0.18 % (fast) | extracted core | met |
| trip_ohm | reported | 901.8 (fast), 997.9 (tt), 1103.3 (slow) Ohm | extracted core | reported |
| offset_sigma | at most 3 mV | 1.51 to 1.59 mV (fast), 30 samples a corner | extracted core | met |
| offset_sigma_stretch | at most 1.5 mV | 1.59 mV (fast) | extracted core | missed, listed |
| read_time | at most 50 ns | 15.78 ns (slow, -40 C), 15.26 ns (slow, 125 C) | extracted core | met |
| read_time_stretch | at most 20 ns | 15.78 ns (slow, -40 C) | extracted core | met |
| core_area | reported | 8464.5 um2 | layout | reported |
| model_trip | -3 to 3 % | model not built yet | | pending |
| logic_bench, logic_reset | 0 | benches not built yet | | pending |
| flow_route, flow_setup, flow_hold | 0, slack at least 0 | flow not built yet | | pending |

Rows of the project's own configurations, from the same run:

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| offset_sigma_t1k | at most 3 mV | 1.50 to 1.78 mV (fast) | extracted core | met |
| offset_sigma_top | at most 3 mV | 1.54 to 1.56 mV (fast) | extracted core | met |
| recovery_settle | at most 30 ns | 2.91 to 13.33 ns (tt, 125 C) | extracted core | met |
| trip_same_draw | at most 1 ppm | 0 ppm in every sample, 30 a corner | extracted core | met |
| offset_same_draw | at most 1 uV | at most 1.6e-5 uV | extracted core | met |
| seqtrip_normal | -1 to 1 % | -0.04 to 0.04 % at every point | extracted core | met |
| seqtrip_margin_blown | -1 to 1 % | -0.12 to 0.51 % (slow, 125 C) | extracted core | met |
| seqtrip_margin_intact | -1 to 1 % | -0.20 to 0.04 % (tt, 125 C) | extracted core | met |
| core_margin_blown_offset | -7 to 7 mV | -0.06 to 0.02 mV | extracted core alone | met |
| core_margin_intact_offset | -3.6 to 3.6 mV | -0.10 to 0.06 mV | extracted core alone | met |

The seqtrip rows hold the trip of a fuse strobed 40 ns after a 4 kOhm or a 150 Ohm fuse against the
static trip. The latch's output equalizer met them on the schematic, and on the extraction once its
switch was made four times wider (`doc/attempts/seq_trip.md`). That switch raised the offset sigma
from 1.27 to 1.38 mV to 1.51 to 1.59 mV, so the 1.5 mV stretch row is now missed; it gates nothing
and is listed in `signoff/pending`. The planted faults of both configurations were caught: a
margin-intact tap switch left on t2k fails margin_intact, and the pair's n-well on its common
source fails LVS.

The extraction was checked in the run folders of that run: every folder of top, trip, margin,
offset, tread, recovery and seqtrip (204 in all) has a `cells.spice` that holds
"fs_core, extracted by Magic" as its only fs_core, and no deck or generated read deck in them
defines a second one. The whole-circuit read script leaves out the schematic core's file when
signoff's netlist already gives fs_core.

The crossings of process, supply, temperature and passives (`make crossings`, outside CI) are in
`doc/crossings.md`. fs at 1.62 V and 125 C misses the offset rows at the margin-intact tap and is
listed in `signoff/pending`.

## The drawn core

![fs_core layout](doc/fs_core_layout.png)

`layout/fs_core.tcl` draws fs_core with Magic's sky130 device generators (`make layout`). The input
pair is common-centroid in two rows with end dummies, the load mirror is interdigitated, the ladder's
four units and two end dummies sit in one row beside their tap switches, and out and outr run to the
latch as mirror images. `signoff run signoff/fs_core.toml` finds no DRC error (the kit's KLayout
deck and Magic's full rules), matches LVS over the whole hierarchy, and reports 8464.5 um2. The
picture is generated from the GDS by `make layout-png`.

## Set-up

The project needs the `signoff` command of this machine, with ngspice, Icarus Verilog, Yosys,
Magic, netgen and KLayout, and the sky130A kit under `$PDK_ROOT`. It is the project's sign-off: its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items, `signoff/pending`.

```
make read     # whole-circuit read at typical: prints the four words read and the bit errors
make check    # the project's tests (pytest)
```

`make layout` draws the core into `build/layout`, `make sim BENCH=trip CORNER=slow` runs one bench
at one corner, `make crossings` runs the preamp, latch and sequencer path at the crossing points,
and `make signoff` runs the whole sign-off as CI does. `.ci/run` installs what it needs, builds the
RTL and the layout, runs `signoff run` on every configuration in `signoff/`, prints
`signoff/pending` and runs `make check`. On 8 cores, with an empty HOME on a clean clone of commit
244fe96, it took 14 min 48 s on 2026-12-25 (the spec check of `signoff/fusesense.toml` 810 s of it).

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
| `benches/` | ngspice decks, the shared sequencer interface and the whole-circuit read script |
| `layout/` | the Magic script that draws fs_core, and the script that plots it |
| `signoff/` | configurations, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossing points, run by `make crossings` and never in CI |
| `tests/` | the project's own tests and their cases |
| `doc/` | datasheet, design notes, design review and attempt records |
