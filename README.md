# fusesense

fusesense is the one-time fuse read path of an automotive sensor-interface chip, on SKY130
(sky130A, 1.8 V devices). At power-up it reads eight trim fuses into an 8-bit shadow register and
raises done. A production tester reads the same fuses at two margin levels through the mode pins.
Each fuse is compared with a res_high_po reference ladder: a cascoded PMOS mirror sends 200 uA
through the selected fuse and its nfet_01v8 select switch, and 100 uA through the ladder and a
half-width dummy switch, so the trip is half the selected tap's resistance. A PMOS-pair preamp,
sized from a split offset budget, drives a StrongARM latch, and a SystemVerilog sequencer steps
through the fuses.

```
 iref ─► fs_mirror ─ ifuse ─► bl ─┬─ fuses f0..f7 ─► fs_fusesel (s0..s7) ─► vss
                   ─ ilad ──► top ┴► fs_ladder ─ bot ─► dummy switch (gate en)
                   ─ pb, pc ─► fs_preamp ◄─ vref (tap mux: sn, smb, smi)
                                  └─ out, outr ─► fs_latch (strobe) ─► q
 clk, re, mode[1:0] ─► fs_seq ─► s0..s7, strobe, sn, smb, smi, en    q ─► shadow[7:0], done
```

## Results

Every figure below is from the `signoff run signoff/fusesense.toml` of `.ci/run` on a clean clone
on 2026-12-25, with the 320 um2 preamp pair (an earlier `signoff run` of the same circuit gave the
same values), and every one is from the schematic: no block is drawn or extracted yet, so the rows
that the specification binds to extraction are met on the schematic only. The verdict of that run
is SIGNOFF OPEN: the rows marked pending below are in `signoff/pending`.

| Row | Limit | Result (worst, and where) | Source | Status |
|---|---|---|---|---|
| function_typ | 0 bits | 0 bits at tt (words 0x96, 0x82, 0xDE, 0x8D) | schematic | met |
| function_corners | 0 bits | 0 bits at tt, slow and fast, -40 and 125 C | schematic | met |
| read_current | at most 750 uA | 368.1 uA at tt | schematic | met |
| trip_normal | -12 to 12 %, 3 sigma | -2.73 to 1.87 % (fast), 30 samples a corner | schematic | met, extraction pending |
| margin_blown | -5 to 5 % | 0.17 to 0.31 % (fast) | schematic | met |
| margin_intact | -5 to 5 % | -0.10 to -0.32 % (fast) | schematic | met |
| trip_ohm | reported | 901.8 (fast), 997.9 (tt), 1102.9 (slow) Ohm | schematic | reported |
| offset_sigma | at most 3 mV | 1.35 to 1.41 mV (fast), 30 samples a corner | schematic | met, extraction pending |
| offset_sigma_stretch | at most 1.5 mV | 1.41 mV (fast) | schematic | met |
| read_time | at most 50 ns | 14.65 ns (slow, -40 C), 19.73 ns (slow, 125 C) | schematic | met, extraction pending |
| read_time_stretch | at most 20 ns | 19.73 ns (slow, 125 C) | schematic | met |
| core_area | reported | not drawn yet | | pending |
| model_trip | -3 to 3 % | model not built yet | | pending |
| logic_bench, logic_reset | 0 | benches not built yet | | pending |
| flow_route, flow_setup, flow_hold | 0, slack at least 0 | flow not built yet | | pending |

Rows of the project's own configuration, from the same run:

| Row | Limit | Result | Source |
|---|---|---|---|
| offset_sigma_t1k | at most 3 mV | 1.34 to 1.52 mV (fast) | schematic |
| offset_sigma_top | at most 3 mV | 1.37 to 1.40 mV (fast) | schematic |
| recovery_settle | at most 30 ns | 11.97 to 22.39 ns (fast, -40 C) | schematic |
| trip_same_draw | at most 1 ppm | 0 ppm in every sample, 30 a corner at tt, slow and fast | schematic |
| offset_same_draw | at most 1 uV | at most 8.1e-6 uV (fast), 0 at tt and slow, 30 samples a corner | schematic |

The margin bench prints the preamp's tail current: 42.9 uA at tt, 41.5 uA at slow, 46.9 uA at
fast (schematic, same run).

## Set-up

The project needs the `signoff` command of this machine (with ngspice, Icarus Verilog and Yosys,
and the sky130A kit under `$PDK_ROOT`). It is the project's sign-off: its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items, `signoff/pending`.

```
make read     # whole-circuit read at typical: prints the four words read and the bit errors
make check    # the project's tests (pytest)
```

`make sim BENCH=trip CORNER=slow` runs one bench at one corner, and `make signoff` runs the whole
sign-off as CI does. `.ci/run` installs what it needs, builds the RTL, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending` and runs `make check`. On 8 cores, with an empty HOME
on a clean clone, it took 9 min 5 s on 2026-12-25 (the sign-off's spec check 536 s of it).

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
| `signoff/` | configuration, the locked limits and the list of open items |
| `tests/` | the project's own tests and their cases |
| `doc/` | datasheet, design notes, design review and attempt records |
