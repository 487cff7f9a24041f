# fusesense datasheet

fusesense reads eight one-time fuses into an 8-bit shadow register at power-up, and lets a
production tester read them again at two margin levels. A fuse reads 1 (blown) when its resistance
is above the trip of the selected mode.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | bench reference current, 20 uA sunk from the pin; the wake figures hold with no capacitance on the pin (1 pF adds about 60 ns at tt) |
| clk | input | sequencer clock, 25 MHz nominal (see "Clock and wake") |
| re | input | read enable, sampled by a two-flop synchroniser |
| mode[1:0] | input | static mode pins, taken when en rises and held through the read |
| bl | analog | bitline, common to the top ends of the eight fuses |
| f0 .. f7 | analog | bottom end of each fuse, grounded through its select switch |
| shadow[7:0] | output | fuse i in bit i; holds while re stays high |
| done | output | rises when the eighth fuse is latched; holds while re stays high |

## Modes

| mode[1:0] | Mode | Reference tap | Trip |
|---|---|---|---|
| 00 | normal | 2 kOhm | 1 kOhm |
| 01 | margin-blown | 4 kOhm | 2 kOhm |
| 10 | margin-intact | 1 kOhm | 0.5 kOhm |
| 11 | reserved, read as normal | 2 kOhm | 1 kOhm |

A weak 1.5 kOhm fuse reads blown in normal mode and intact in margin-blown mode.

## Power-up and read

re must be held low until vdd is above 1.62 V, I_REF has settled and the clock runs, and then for at
least four more rising clock edges. The sequencer clears itself only after re has been low at two
edges, and from an unknown power-up state its outputs are known at the third, so a system that
releases re as the clock starts may never reset. Once the sequencer has been cleared, a glitch on
re shorter than a clock cycle changes nothing. During the power-up low time re must be low at four
consecutive rising edges, because a glitch that lands on one of the first two while the state is
still unknown delays the reset by up to two edges.

When re has been high at two edges the mode is taken and en rises, with the select of fuse 0. The
mode pins must be stable from re rising until done, since a change before en rises is used and a
change after it is ignored. After W cycles of bias settling (the parameter WAKE of `fs_seq`, 16 by
default) each fuse takes two cycles.

| Event | Clock edge after en rises |
|---|---|
| select of fuse i rises (i at least 1) | W + 2i |
| strobe rises | W + 1 + 2i |
| shadow[i] takes the latch output, strobe falls | W + 2 + 2i |
| done rises, en and every select fall | W + 16 |

The select of fuse 0 is high from en rising to edge W + 2, so the bitline never floats up before the
first bit. A read takes W + 16 cycles after en rises (32 cycles, 1.28 us, at 25 MHz with the default
wake). Taking re low for two edges aborts a read, and a later release starts a new one.

### Clock and wake

When en rises the bias must settle before fuse 0 is strobed. The slowest wake over the crossings of
process, supply and temperature is 592 ns with the drawn mirror (fs, 1.62 V, -40 C,
`doc/crossings.md`), so W clock cycles must last at least 600 ns. The default of 16 cycles allows clocks up to 26.7 MHz. A faster
clock needs a larger WAKE, set when the sequencer is built:

| Clock | Period | WAKE (cycles) | Wake | Read, en to done |
|---|---|---|---|---|
| 25 MHz or slower | 40 ns or more | 16 | 640 ns or more | 1.28 us or more |
| 33.3 MHz | 30 ns | 20 | 600 ns | 1.08 us |
| 40 MHz | 25 ns | 24 | 600 ns | 1.00 us |
| 50 MHz | 20 ns | 30 | 600 ns | 0.92 us |

WAKE is max(16, ceil(600 ns / period)). The characteristics below hold at 25 MHz, where the trip
shift after a far fuse is judged. At a faster clock the read stays right only for fuses farther
from the trip than that shift; `tread` reads fuses 3 % from each trip right down to the shortest
period in the table of characteristics, with the wake above, with each select, en, sn, smb and smi
driven by a sky130_fd_sc_hd__buf_2 and strobe by a sky130_fd_sc_hd__buf_4, and the clock period
must not be shorter than that. With sky130_fd_sc_hd__buf_1 on those inputs, a margin-blown read of
a fuse 3 % below the trip right after a 4 kOhm fuse is wrong at the eight-fuse build's shortest
periods.

## Characteristics

Figures from `signoff run signoff/fusesense.toml`, `signoff/fs_core.toml`, `signoff/fs_mirror.toml`,
`signoff/fs_fusesel.toml` and `signoff/fs_readpath.toml` in `.ci/run` on a clean clone of commit
8dc3472 on 2026-12-26 (the rows that moved against the run of f1c7c70 are in `doc/design_notes.md`,
"Rows that moved with the sixteen-fuse build"). The mirror,
the select switches and the core (preamp, latch and reference ladder) are simulated from their
Magic extractions. tt is 1.8 V, 27 C; slow is ss, 1.62 V, -40 C with high resistors and
capacitors; fast is ff, 1.98 V, 125 C with low resistors and capacitors.

| Parameter | Condition | tt | Range over tt, slow, fast | Unit |
|---|---|---|---|---|
| Supply current while reading | whole circuit, pattern A | 367.8 | (tt only) | uA |
| Supply current after the read, less I_REF | en low for 1.5 us, every select low | 0.02 | 0.01 to 0.98 | uA |
| Wake, en rising to I_F within 0.1 % and the preamp tail within 1 % | bias bench, schematic preamp and ladder | 272 | 212 to 272 | ns |
| Wake of the mirror alone, en rising to I_F within 0.1 % into 1 kOhm | first wake and a wake after a read | 282 | 258 to 295 | ns |
| Normal trip | nominal matching | 997.5 | 901.4 to 1102.9 | Ohm |
| Margin-blown trip | nominal matching | 1999.9 | 1808.8 to 2210.1 | Ohm |
| Margin-intact trip | nominal matching | 498.2 | 449.8 to 550.9 | Ohm |
| Normal trip against the 1 kOhm tap's own resistance | mean and 3 sigma, 30 samples | -2.01 to 2.01 | -2.29 to 2.09 | % |
| Margin-blown trip against 2 x normal trip | nominal matching | 0.25 | 0.19 to 0.36 | % |
| Margin-intact trip against 0.5 x normal trip | nominal matching | -0.10 | -0.09 to -0.13 | % |
| Trip shift 40 ns after a 4 kOhm or 150 Ohm fuse | normal, -40 and 125 C | 0.04, -0.20 | -0.20 to 0.27 | % |
| Trip shift 40 ns after a 4 kOhm or 150 Ohm fuse | margin-blown, -40 and 125 C | -0.12, -0.35 | -0.43 to -0.12 | % |
| Trip shift 40 ns after a 4 kOhm or 150 Ohm fuse | margin-intact, -40 and 125 C | 0.04, -0.12 | -0.51 to 0.51 | % |
| Comparator offset, input-referred, sigma | normal tap, 30 samples | 1.18 | 1.13 to 1.26 | mV |
| Comparator offset, sigma | margin-intact tap, 30 samples | 1.18 | 1.12 to 1.28 | mV |
| Comparator offset, sigma | margin-blown tap, 30 samples | 1.19 | 1.14 to 1.26 | mV |
| Ladder ratio R(t2k) / 2 R(t1k), sigma | 30 samples | 0.162 | 0.160 to 0.163 | % |
| Select to a valid latched bit at the shortest clock period (see below) | slow, -40 and 125 C, buf_2 on selects, en, sn, smb and smi, buf_4 on strobe | | 18.78, 20.29 | ns |
| Shortest clock period that reads fuses 3 % from each mode's trip right (see below) | slow, -40 and 125 C, buf_2 on selects, en, sn, smb and smi, buf_4 on strobe | | 15.38, 18.88 | ns |
| Recovery after the largest bitline step, select to strobe | -40 and 125 C | 8.80, 9.70 | 2.91 to 10.61 | ns |
| Recovery as above, on the extracted macro | -40 and 125 C | 9.25, 11.06 | 3.81 to 11.06 | ns |
| Select rising to the bitline within 0.1 %, select switches into the core | 1 kOhm after 4 kOhm or 150 Ohm | 11.82 | 11.82 to 16.99 | ns |
| Preamp tail current | margin bench | 42.9 | 41.5 to 45.8 | uA |
| Core area | preamp, latch and ladder, drawn | 9659.7 | | um2 |
| Mirror area, select switches' area | drawn | 4658.0, 671.6 | | um2 |
| Macro area | the three leaves joined | 16192 | | um2 |

The trip is set by the ladder's res_high_po units, so in Ohm it moves with the resistor corner and
with temperature; against the ladder's own resistance it holds within 3 %. A fuse read 40 ns after
a blown or an intact fuse trips within 0.51 % of the static trip in every mode at every corner run.

The read time is the time from a select to a valid latched bit. `tread` finds each mode's static
trip T first, in the same run, and then reads two power-ups in each mode, with a 4 kOhm and a
150 Ohm fuse at f0 that settle through the wake, and fuses at 0.97 T right after 4 kOhm and at
1.03 T right after 150 Ohm. Every period runs with the wake that the table under "Clock and wake"
gives for it (32 cycles at 18.88 ns). The clock period is bisected from 32 ns to the shortest at
which every read is right, and the read time is select to q at that period. Fuse 0, whose select is
high through the wake, counts from where its select would rise at its slot's clock edge. At slow the period is limited by a
fuse at 0.97 T read right after the wake-settled 4 kOhm fuse, in margin-blown mode at 125 C.

The supply current after the read is taken 1.5 us after en falls, with every select low and re still
high. The preamp's tail is then off, so besides I_REF only leakage is left, most of it at 125 C.

At fs, 1.62 V, 125 C, where the preamp pair has the least headroom at the margin-intact tap, the
drawn core's offset sigma at that tap is 1.65 mV (30 samples) and the margin-intact combination of
its nominal tap offsets -0.78 mV, from the same run of `signoff/fs_core.toml`. The other crossings
of process, supply and temperature are in `doc/crossings.md`.

A 30-sample sigma is known only to about 13 %, so each is printed here beside its one-sided 95 %
upper bound, sigma sqrt(29 / chi2(0.05, 29)) = 1.28 sigma. The bounds are computed and printed by
`model/plot_datasheet.py` (`make plots`) from the same runs:

| Row | Tap | tt | slow | fast | fs, 1.62 V, 125 C | Unit |
|---|---|---|---|---|---|---|
| offset_sigma, sigma and 95 % bound | normal | 1.18, 1.51 | 1.13, 1.44 | 1.26, 1.61 | | mV |
| offset_sigma_t1k, sigma and 95 % bound | margin-intact | 1.18, 1.51 | 1.12, 1.43 | 1.28, 1.63 | | mV |
| offset_sigma_top, sigma and 95 % bound | margin-blown | 1.19, 1.53 | 1.14, 1.46 | 1.26, 1.61 | | mV |
| core_offset_sigma_t1k, sigma and 95 % bound | margin-intact | | | | 1.65, 2.12 | mV |

The sigmas differ from earlier CI runs (1.23 to 1.31 mV at the normal tap before the output clamp,
1.49 to 1.60 mV with it) by the mismatch draws, which follow the other subcircuits of the bench's
netlist: here the mirror's and the switches' extractions (`doc/design_notes.md`, "Rows that moved
with the drawn read path").

### Trip against temperature

![Normal trip against temperature](trip_temperature.png)

The normal trip at nominal matching, on transistors with the extracted leaves, from the stretch row
`trip_ohm_temperature` of the same run. It rises by 8 to 9 % from -40 to 125 C, with the
res_high_po ladder.

### Offset at the worst corner

![Offset at the worst corner](offset_histogram.png)

The input-referred offset at the normal tap (offset_mv) of every sample of the row offset_sigma at
the corner with the largest sigma, on transistors with the extracted core, from the same CI run,
drawn by `make plots`. The plot script picks the corner from the samples and checks that they give
the row's own sigma. Fast has the largest sigma there, 1.26 mV over 30 samples with a mean of
0.26 mV, against 1.18 mV at tt and 1.13 mV at slow.

### Latch and sequencer outputs

The latch bench decides +1 mV and then -1 mV at the preamp's output common mode, on the latch's
schematic. The cosim bench runs the sequencer's RTL behind the kit's buffers and the read path's
loads, with q from a source, and times its outputs at 25 MHz. The figures are from the same CI run.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| latch_decide | at most 5 | 0.70 | 1.89 | 0.49 | ns |
| latch_sign_positive, latch_sign_negative | q = 1, q = 0 | 1, 0 | 1, 0 | 1, 0 | |
| select_to_strobe | 30 to 45 | 40.29 | 40.41 | 40.18 | ns |
| select_wake | 1 | 1 | 1 | 1 | |

## Macro

The analog read path is one macro, fs_readpath: the mirror, the select switches and the core, each
drawn in Magic, placed as subcells and joined on metal3 and metal4 (`layout/fs_readpath.tcl`).
`make layout` writes its GDS and its LEF, `build/layout/fs_readpath.lef`, in which every layer
outside the pins is one obstruction. The sequencer, the fuses and the wiring to them are the chip's.
The macro is 101.055 by 160.285 um (16192 um2) and uses metal1 to metal4. Positions are from the
LEF, with the origin at the macro's lower-left corner.

| Pin | Edge | Layer | Position (um) | Direction, use |
|---|---|---|---|---|
| vss | west | met4 | strap x 0 to 1, y 0 to 153.94 | inout, ground |
| vdd | west | met4 | strap x 2.2 to 3.2, y 0 to 150.94 | inout, power |
| strobe, q, qb | south | met4, 0.4 wide | x = 10.1, 15.3, 20.5 | input, output, output |
| smi, sn, smb | south | met4, 0.4 wide | x = 56.0, 57.0, 58.0 | input |
| s0 .. s3 | south | met3, 1.2 wide | x = 80.315, 82.515, 84.715, 86.915 | input |
| en | south | met3 | x = 88.425 to 89.165 | input |
| s4 .. s7 | south | met3, 1.2 wide | x = 90.215, 92.415, 94.615, 96.815 | input |
| f7 .. f0 | east | met3, 0.6 wide | y = 15.87, 17.47, 19.07, 20.67, 22.27, 23.93, 25.74, 27.735 | inout, analog |
| bl | east | met3, 0.5 wide | y = 97.94 | inout, analog |
| iref | east | met3, 0.5 wide | y = 101.94 | input, analog |

The x and y given are the pins' centres on their edge. The read-time and clock-period figures of
the characteristics hold with s0 to s7, en, sn, smb and smi each driven by a sky130_fd_sc_hd__buf_2
and strobe by a sky130_fd_sc_hd__buf_4.

## Sequencer

| Check | Result | Run |
|---|---|---|
| Self-checking bench against a reference model, every output at every edge, 16 and 151 wake cycles (171 and 441 reads) | 0 failures | `seqbench` in Icarus |
| Reset test, from an all-x start with re low for four edges, 16 and 151 wake cycles | 0 unknown outputs | `seqreset` in Icarus |
| Stock OpenROAD flow on sky130_fd_sc_hd, 10 ns clock | 0 routing violations | `flow` |
| Worst setup slack, ss -40 C 1.60 V and ff -40 C 1.95 V libraries, 5 % derate | 5.78 ns | `flow` |
| Worst hold slack, same corners and derate | 0.20 ns | `flow` |

The flow places 194 cells (1607.8 um2 with tap cells) on a 64.9 um square die; two of them, a tie
cell and a buffer, drive split, which the eight-fuse build holds at 0. It extracts
parasitics with one nominal rule set for both corners, and its fast library is at -40 C, not the
125 C of the analog fast corner.

## Sixteen-fuse build

The sixteen-fuse build keeps two fuses for each trim bit, so that a blow that stops short or a
blown fuse that regrows over life can be forgiven in normal reads and shown to the tester. Trim bit
i is the pair (f[i], f[i+8]), whose fuses sit in the two halves of the array. The sequencer is built
with PAIRS = 1 (`fs_seq`, 0 by default), and the analog macro is fs_readpath16, whose select block
has sixteen switches. The comparator, mirror and ladder are those of the eight-fuse build.

| Pin | Direction | Description |
|---|---|---|
| f0 .. f15 | analog | bottom end of each fuse, grounded through its select switch; f[i] and f[i+8] form trim bit i |
| bl | analog | bitline, common to the top ends of the sixteen fuses, which runs across both halves of the array |
| shadow[7:0] | output | bit i is the vote of the pair (f[i], f[i+8]); holds while re stays high |
| done | output | rises when the sixteenth fuse is latched |
| split | output | rises with done when the two fuses of any pair read differently in that read's mode; held and cleared with shadow; always 0 in the eight-fuse build |

The other pins are as in the eight-fuse build. Between the sequencer and the macro the selects are
s0 to s15. The read-time and clock-period figures of this build hold with s0 to s15, en, sn, smb and
smi each driven by a sky130_fd_sc_hd__buf_2 and strobe by a sky130_fd_sc_hd__buf_4.

| mode[1:0] | Mode | Trip | A pair reads blown when |
|---|---|---|---|
| 00 | normal | 1 kOhm | either fuse reads blown |
| 01 | margin-blown | 2 kOhm | both fuses read blown |
| 10 | margin-intact | 0.5 kOhm | either fuse reads blown |
| 11 | reserved, read as normal | 1 kOhm | either fuse reads blown |

The fuses are read in order, f0 to f15, two cycles each, and the first fuse's bit waits in its own
shadow bit until the second fuse of the pair is latched. Taking re low for two edges between the two
fuses of a pair aborts the read as it does in the eight-fuse build, and clears shadow and split.

| Event | Clock edge after en rises |
|---|---|
| select of fuse i rises (i from 1 to 15); s0 is high from en to W + 2 | W + 2i |
| strobe rises, the first at W + 1 and the last at W + 31 | W + 1 + 2i |
| shadow[i] takes f[i] (i from 0 to 7) | W + 2 + 2i |
| shadow[i] becomes the vote of its pair | W + 18 + 2i |
| done and split rise, en and every select fall | W + 32 |

A read takes W + 32 cycles after en rises: 48 cycles, 1.92 us, at 25 MHz with the default wake, and
1.56, 1.40 and 1.24 us at 33.3, 40 and 50 MHz with the wakes of the table under "Clock and wake".

What each read tells:

- Normal mode gives the trim word. A pair with one fuse that failed to blow or regrew still reads
  blown, and split tells the system that a pair has degraded. Note that the vote also reads an
  unprogrammed pair with one fuse above 1 kOhm as blown; split flags it, and the margin-intact read
  at test screens it.
- In margin-blown mode a bit reads 1 only if both of its fuses are above 2 kOhm, so a programmed bit
  that reads 0 has a weak or failed fuse. split also flags an unprogrammed pair with one stray
  blown fuse, which leaves the word unchanged.
- In margin-intact mode a bit reads 1 if either fuse is above 0.5 kOhm, so an unprogrammed bit that
  reads 1 has a weak intact fuse. split also flags a programmed pair with one fuse below 0.5 kOhm.
- split never says which pair disagrees; a bit that differs from the programmed word does.

### Characteristics of the sixteen-fuse build

Figures from `signoff run signoff/fusesense_pairs.toml`, `signoff/fs_fusesel16.toml` and
`signoff/fs_readpath16.toml` in `.ci/run` on a clean clone of commit 8dc3472 on 2026-12-26. The mirror, the sixteen select switches and the core are
simulated from their Magic extractions; the corners are those of the eight-fuse build.

| Parameter | Condition | tt | Range over tt, slow, fast | Unit |
|---|---|---|---|---|
| Bits read wrong after the vote | P, Q and Q2, every read, -40 and 125 C | 0 | 0 | bits |
| Reads whose split is wrong | P, Q and Q2, every read, -40 and 125 C | 0 | 0 | |
| Supply current while reading | whole circuit, pattern P, -40 and 125 C | 366.9, 374.0 | (tt only) | uA |
| Select to a valid latched bit at the shortest clock period | slow, -40 and 125 C, buf_2 on selects, en, sn, smb and smi, buf_4 on strobe | | 21.03, 23.06 | ns |
| Shortest clock period that reads fuses 3 % from each mode's trip right | slow, -40 and 125 C, buf_2 on selects, en, sn, smb and smi, buf_4 on strobe | | 18.44, 21.5 | ns |
| Recovery after the largest bitline step, select to strobe | -40 and 125 C | 8.80, 10.16 | 3.81 to 10.61 | ns |
| Recovery as above, on the extracted macro fs_readpath16 | -40 and 125 C | 9.25, 10.16 | 4.27 to 10.61 | ns |
| Trip shift 40 ns after a 4 kOhm or 150 Ohm fuse | normal, -40 and 125 C | -0.04, -0.20 | -0.27 to 0.27 | % |
| Trip shift 40 ns after a 4 kOhm or 150 Ohm fuse | margin-blown, -40 and 125 C | -0.20, -0.35 | -0.59 to -0.20 | % |
| Trip shift 40 ns after a 4 kOhm or 150 Ohm fuse | margin-intact, -40 and 125 C | 0.04, -0.12 | -0.43 to 0.51 | % |
| Select rising to the bitline within 0.1 %, sixteen switches into the core | 1 kOhm after 4 kOhm or 150 Ohm | 13.06 | 13.06 to 18.05 | ns |
| Sixteen-switch block area, macro area | drawn | 2120.3, 16260 | | um2 |

The sequencer's own checks, in Icarus: 0 failures in 207856 checks over 395 reads with a 16-cycle
wake and in 1096345 checks over 665 reads with 151 cycles, 0 unknown outputs after reset at both
wakes, and, through the stock OpenROAD flow, 326 cells (2449.9 um2) with no routing violation, a
setup slack of 4.91 ns and a hold slack of 0.20 ns at the corners of the eight-fuse build's flow.
The read time is longer than the eight-fuse build's, 23.06 against 20.29 ns at slow, 125 C, because
the bitline carries sixteen switch drains and twice the wire. Margin-blown reads fail first below
21.5 ns, against the 40 ns of the 25 MHz clock.

The whole-circuit bench reads pattern P, whose eight pairs disagree in every way (a fuse that failed
to blow, a weak blown fuse of 1.5 kOhm, a weak intact fuse of 700 Ohm and a fuse regrown to 300 Ohm,
each as the first and as the second fuse of a pair), in normal, margin-blown and margin-intact mode,
then pattern Q, whose pairs agree, in 11, margin-blown and margin-intact after a new power-up, and
pattern Q2, whose pairs also agree, in 11 after another. `benches/pairs_patterns.py` chose them so
that every exchange of two select lines between pairs, split tied high or low, and every mode
decoded as one that votes differently change a word or split.

| Read | Pattern (f0 to f15, Ohm) | Word | split |
|---|---|---|---|
| P, 00 | 4000 1500 150 150 700 4000 4000 300 150 4000 4000 700 150 1500 300 4000 | 0xE7 | 1 |
| P, 01 | as above | 0x00 | 1 |
| P, 10 | as above | 0xFF | 1 |
| Q, 11 | 150 700 150 1500 4000 700 4000 1500, twice | 0xD8 | 0 |
| Q, 01 | as above | 0x50 | 0 |
| Q, 10 | as above | 0xFA | 0 |
| Q2, 11 | 150 700 4000 700 150 1500 4000 1500, twice | 0xE4 | 0 |

The macro fs_readpath16 is 101.48 by 160.285 um (16260 um2) and uses metal1 to metal4. Its pins follow those of
fs_readpath: bl, iref and f0 to f15 on the east edge on metal3 (f0 highest, 0.6 um wide), s0 to s15
and en on the south edge on metal3 (s0 westmost, 2.2 um apart, en between s7 and s8), strobe, q,
qb, sn, smb and smi on the south edge on metal4, and vdd and vss as metal4 straps on the west edge.
Its LEF is `build/layout/fs_readpath16.lef`.

## Error and noise model

`model/fs_model.py` predicts the trips, the margin errors, the offset sigma from the split budget,
the ladder's matching, the share of dies that misread a fuse and the misread probability at each
read on one die. The model bench (`benches/model.py`) takes its parameters from block decks run at
each corner through signoff's netlist, with the extracted leaves:
the mirror's currents at each mode's bitline trip level, the tap and switch resistances at those
currents, the comparator's systematic offset at each tap, and the preamp's noise from `.noise`.
gm1, gm3 and I_D/gm1 come from the schematic preamp, whose devices LVS matches to the drawing. Every
figure in this section is the model's unless it says otherwise.

| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| Normal trip, model | 998.1 | 1103.7 | 902.3 | Ohm |
| Normal trip, transistors (bisection in the same run) | 997.5 | 1102.9 | 901.4 | Ohm |
| Model against transistors (row model_trip, within 3 %) | 0.06 | 0.07 | 0.10 | % |
| Margin-blown and margin-intact errors, model | 0.25, -0.15 | 0.18, -0.08 | 0.32, -0.24 | % |
| Offset split at the normal tap: pair, load, latch | 0.86, 0.87, 0.44 | 0.86, 0.84, 0.43 | 0.86, 0.82, 0.48 | mV |
| Offset sigma, model, normal tap | 1.30 | 1.28 | 1.28 | mV |
| Offset sigma, Monte Carlo, extracted core | 1.18 | 1.13 | 1.26 | mV |
| Ladder ratio sigma, model | 0.179 | 0.178 | 0.180 | % |
| Ladder ratio sigma, Monte Carlo, extracted core | 0.162 | 0.163 | 0.160 | % |
| Input noise, estimate from `.noise`, 1 kHz to 10 GHz | 54 | 49 | 61 | uV rms |
| Distance from the normal trip beyond which fewer than 1e-9 of dies misread | 38.5 | 38.2 | 37.5 | Ohm |
| Distance from the normal trip beyond which a die 3 sigma out misreads less than once in 1e9 reads | 20.9 | 20.5 | 20.5 | Ohm |

The split leaves out every latch device but its input pair. The Monte Carlo sits 0.02 to 0.15 mV
below it in this run, 0.21 to 0.32 mV above it in the CI run of 7c609a7 and 0.03 to 0.05 mV from
it in that of 1bb85bf, whose draws differed (README, Results); a 30-sample sigma is known to about
13 %, and its 95 % upper bound is 1.28 times it. The ladder's Monte Carlo moved from 0.183 to 0.187 %
to 0.160 to 0.163 % with the same draws. The kit draws no beta mismatch, so the beta term is zero in both.

The noise is an estimate: ngspice has no periodic noise analysis, so the preamp's noise is taken
from `.noise` at the balanced operating point with the latch in reset. The output noise is
integrated to 10 GHz, well past the preamp's pole, and divided by the DC gain of the same run; the
figure moves by at most 0.010 % when the stop frequency doubles. It is 3 to 4 % lower than
before the output clamp; the cause was not looked into. The ladder's thermal noise in that
run is 0.99 of 4kT(R_t2k + R_dmy), so the poly resistors are noisy there.

![Misread probability against fuse resistance](misread.png)

The comparator's offset is drawn once on a die, and its noise is new at every read, so the model
gives two misread curves against fuse resistance, in each mode at each corner. Both use the margin
at nominal matching, m = I_F (R + R_sw) - I_L (R_tap + R_dmy) - V_os.

- Share of dies that misread the fuse at a read, from offset and noise together (left):
  P_die = Phi(-|m| / sqrt(sigma_os^2 + sigma_n^2)).
- Misread probability at each read on one die with offset v, from noise alone (right):
  P_read = Phi(-(|m| - sign(m) v) / sigma_n). The curve takes v at 3 sigma of the model's offset,
  on the side that works against the margin.

Fewer than one die in 1e9 misreads a fuse more than 37 to 39 Ohm from the normal trip. On a die
whose offset is 3 sigma against the margin, a fuse within about 19 Ohm of the normal trip is misread
at almost every read, and one more than 20.5 to 20.9 Ohm away is misread less often than once in
1e9 reads. The per-read curve falls from 1 to 1e-9 within 2 Ohm, since the noise (49 to 61 uV) is
about 0.3 Ohm of fuse at 200 uA. The 700 Ohm and 1.5 kOhm fuses of the test patterns (dotted) sit
far outside every curve.

Every figure of this section and the picture are from the CI run named under Characteristics.
