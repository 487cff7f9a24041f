# fusesense datasheet

fusesense reads eight one-time fuses into an 8-bit shadow register at power-up, and lets a
production tester read them again at two margin levels. A fuse reads 1 (blown) when its resistance
is above the trip of the selected mode.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | bench reference current, 20 uA sunk from the pin |
| clk | input | sequencer clock, 25 MHz nominal |
| re | input | read enable, sampled by a two-flop synchroniser |
| mode[1:0] | input | static mode pins, sampled when re is released |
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
releases re as the clock starts may never reset. A glitch on re shorter than a clock cycle changes
nothing.

When re has been high at two edges the mode is sampled and en rises, with the select of fuse 0.
After 16 cycles of bias settling each fuse takes two cycles.

| Event | Clock edge after en rises |
|---|---|
| select of fuse i rises (i at least 1) | 16 + 2i |
| strobe rises | 17 + 2i |
| shadow[i] takes the latch output, strobe falls | 18 + 2i |
| done rises, en and every select fall | 32 |

The select of fuse 0 is high from en rising to edge 18, so the bitline never floats up before the
first bit. A read takes 32 cycles after en rises (1.28 us at 25 MHz). Taking re low for two edges
aborts a read, and a later release starts a new one.

## Characteristics

Figures from `signoff run signoff/fusesense.toml` and `signoff run signoff/fs_core.toml` in
`.ci/run` on a clean clone of commit 244fe96 on 2026-12-25. The preamp, the latch and the reference
ladder (fs_core) are simulated from their Magic extraction, and the mirror and the select switches
from their schematics, since they are not drawn. tt is 1.8 V, 27 C; slow is ss, 1.62 V, -40 C with
high resistors and capacitors; fast is ff, 1.98 V, 125 C with low resistors and capacitors.

| Parameter | Condition | tt | Range over tt, slow, fast | Unit |
|---|---|---|---|---|
| Supply current while reading | whole circuit, pattern A | 370.3 | (tt only) | uA |
| Normal trip | nominal matching | 997.9 | 901.8 to 1103.3 | Ohm |
| Margin-blown trip | nominal matching | 2000.3 | 1809.1 to 2210.1 | Ohm |
| Margin-intact trip | nominal matching | 498.5 | 450.1 to 551.3 | Ohm |
| Normal trip against the 1 kOhm tap's own resistance | mean and 3 sigma, 30 samples | -2.74 to 2.75 | -2.94 to 2.94 | % |
| Margin-blown trip against 2 x normal trip | nominal matching | 0.23 | 0.16 to 0.31 | % |
| Margin-intact trip against 0.5 x normal trip | nominal matching | -0.08 | -0.07 to -0.18 | % |
| Trip shift 40 ns after a 4 kOhm or 150 Ohm fuse | normal, -40 and 125 C | -0.04 to 0.04 | -0.04 to 0.04 | % |
| Trip shift 40 ns after a 4 kOhm or 150 Ohm fuse | margin-blown, -40 and 125 C | 0.04 to 0.27 | -0.12 to 0.51 | % |
| Trip shift 40 ns after a 4 kOhm or 150 Ohm fuse | margin-intact, -40 and 125 C | -0.20 to -0.04 | -0.20 to 0.04 | % |
| Comparator offset, input-referred, sigma | normal tap, 30 samples | 1.53 | 1.51 to 1.59 | mV |
| Comparator offset, sigma | margin-intact tap, 30 samples | 1.53 | 1.50 to 1.78 | mV |
| Comparator offset, sigma | margin-blown tap, 30 samples | 1.55 | 1.54 to 1.56 | mV |
| Select to latched bit at the shortest clock period | slow, -40 and 125 C | | 15.78, 15.26 | ns |
| Shortest clock period that reads pattern C right in all modes | slow, -40 and 125 C | | 12.75, 12.75 | ns |
| Recovery after the largest bitline step, select to strobe | -40 and 125 C | 10.61, 13.33 | 2.91 to 13.33 | ns |
| Preamp tail current | margin bench | 42.9 | 41.4 to 46.0 | uA |
| Core area | preamp, latch and ladder, drawn | 8464.5 | | um2 |

The trip is set by the ladder's res_high_po units, so in Ohm it moves with the resistor corner;
against the ladder's own resistance it holds within 3 %. The sequencer's clock is 25 MHz nominal
(40 ns from select to strobe). A fuse read 40 ns after a blown or an intact fuse trips within 0.6 %
of the static trip in every mode at every corner run. At fs, 1.62 V, 125 C, a crossing outside the
CI corners, the comparator's offset at the margin-intact tap is not yet within its limit (see
`doc/crossings.md`).
