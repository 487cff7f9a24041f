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

RESULTS_TABLE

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
configuration in `signoff/`, prints `signoff/pending` and runs `make check`.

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
