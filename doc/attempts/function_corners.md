# function_corners: attempts

The row asks for zero bit errors over the four reads of the whole circuit at tt, slow and fast,
each at -40 and 125 C, with the sequencer clocked at 25 MHz (select to strobe 40 ns).

## Attempt 1: first-cut comparator

Run: `signoff run signoff/fusesense.toml` on the first-cut blocks (schematic). Six points:

| Point | Words read (A normal, A margin-blown, A margin-intact, B mode 11) | bit_errors |
|---|---|---|
| tt, -40 C | 0x96, 0x82, 0xDE, 0x8D | 0 |
| tt, 125 C | 0x96, 0x82, 0xDE, 0x8D | 0 |
| slow, -40 C | 0x96, 0x82, 0xDE, 0x8D | 0 |
| slow, 125 C | 0x96, 0x82, 0x9E, 0x8D | 1 |
| fast, -40 C | 0x96, 0x86, 0xDE, 0x8D | 1 |
| fast, 125 C | 0x96, 0x86, 0xDE, 0x8D | 1 |

The static trips were right at every one of these points (`margin` at slow and fast, -40 and
125 C), so the misreads are recovery from a large bitline step within one 40 ns cycle: at fast,
margin-blown, fuse 2 (1.5 kOhm) after fuse 1 (4 kOhm) still read 1, and at slow, 125 C,
margin-intact, fuse 6 (700 Ohm) after fuse 5 (150 Ohm) still read 0. When the bitline is far from
the reference, one branch of the preamp's mirror load turns off and its node collapses; the 2.6 pF
of load gate on outr and the slow pull-up of out at small overdrive then take longer than a cycle.

## Attempt 2: pair and load sized for recovery

A recovery bench (`benches/recovery.sp`) strobes one fuse at a bisected delay after the largest
bitline step of each mode in the top bench's reads (4k to 1.5k and 150 to 4k in margin-blown,
150 to 700 and 4k to 150 in margin-intact, 4k to 700 and 150 to 1.5k in normal). On the first-cut
comparator it needed 47 to 50 ns at fast and 42 ns at slow, 125 C, against 40 ns from select to
strobe. The node voltages of one step at fast showed the cause: the pair's common source follows
the bitline, the reference-side gate charge pulls the 4 kOhm top tap down by 0.27 V, and the tap
settles with a time constant near 15 ns; at slow, 125 C the large load gate on outr recharges
slowly once one side has turned off.

Twelve sizings of the pair (240 to 640 um2 a device, l = 2 to 4 um) and of the load (80 to 240 um2,
l = 2 or 4 um) went through the recovery bench at fast and slow, -40 and 125 C, and the preamp's
nominal gain at the three taps. The chosen one, pair w = 160 l = 2 (320 um2) and load w = 48 l = 2
(96 um2), settles within 22.4 ns at every point. The 240 um2 pairs with small loads settled within
17.9 to 21.5 ns, but their offset sigma at the normal tap was 1.48 to 1.86 mV over tt, slow and
fast, at or over the 1.5 mV stretch limit, or (l = 2 with a 24/4 load) the preamp's gain at the
margin-intact tap fell to 5 at fast and the offset search found no trip within 3 mV.

Run: `signoff run signoff/fusesense.toml -j 8` on the schematic, with the new preamp:

| Point | Words read (A normal, A margin-blown, A margin-intact, B mode 11) | bit_errors |
|---|---|---|
| tt, 27, -40 and 125 C | 0x96, 0x82, 0xDE, 0x8D | 0 |
| slow, -40 and 125 C | 0x96, 0x82, 0xDE, 0x8D | 0 |
| fast, -40 and 125 C | 0x96, 0x82, 0xDE, 0x8D | 0 |

The row is met on the schematic. The same run gave recovery_settle 11.97 to 22.39 ns, offset
sigma 1.35 to 1.41 mV (normal tap), and read time 14.65 and 19.73 ns at slow, -40 and 125 C.
