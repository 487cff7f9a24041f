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

CHARACTERISTICS_TABLE
