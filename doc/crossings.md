# Crossings

The CI corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and
fast (ff, 1.98 V, 125 C, resistors and capacitors low). Before the corners count as closed, each
block's shortest bench is run once, outside CI, at the crossings that the specification's ranges
allow. The mirror, switches and ladder were run there with the bias bench and met every row. This
note covers the preamp, the latch and the sequencer path.

## Points

| Point | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 125 C | typical |
| ff_hot_low | ff | 1.62 V | 125 C | typical |
| ff_cold_low | ff | 1.62 V | -40 C | typical |
| sf_cold | sf | 1.62 V | -40 C | typical |
| sf_hot | sf | 1.62 V | 125 C | typical |
| fs_cold | fs | 1.62 V | -40 C | typical |
| fs_hot | fs | 1.62 V | 125 C | typical |
| ss_res_low | ss | 1.62 V | -40 C | low |
| ff_res_high | ff | 1.98 V | 125 C | high |

Note that the kit's sf section lowers the NMOS threshold and raises the PMOS one, and fs does the
reverse.

## How the points are run

`signoff sim --corner` takes only a configuration's own corners, so the points are `[[corner]]`
entries of `crossings/crossings.toml`, which includes `signoff/fusesense.toml`. CI runs only the
configurations in `signoff/` and never sees them.

`make -j 2 crossings` runs every bench below at every point, each with its own `signoff sim` into
its own folder under `build/crossings/`, prints the figures and fails at the end if any run failed.
A run fails when `signoff sim` fails or when a figure is missing from what it printed. The second
test is needed because a bench that gives up prints `offset_mv = none`, and `signoff sim` still
exits 0 when no row of the run holds the figure (the offset bench under `--samples 0`).

- Every run gets its point's temperature with `--at temp=`, because the recovery and function
  rows would otherwise sweep -40 and 125 C at every corner.
- The offset bench runs with `--samples 0`. This leaves out its 30-sample rows and runs it once
  with the kit's mismatch switched off, so its figures are the offsets at nominal matching.

| Bench | Figures | Row that holds them at the CI corners |
|---|---|---|
| recovery | t_settle_ns, the shortest select-to-strobe delay that reads right after the largest bitline step of each mode | recovery_settle, at most 30 ns |
| offset | offset_mv (t2k), offset_t1k_mv, offset_top_mv | offset_sigma, offset_sigma_t1k and offset_sigma_top, at most 3 mV (a sigma of 30 samples, to which the nominal offsets here are held) |
| latch | t_decide_ns for +1 mV and -1 mV at the preamp's output common mode, q_pos and q_neg (the bit decided, 1 and 0 when right) | the design review's DR6, 1 mV decided within 5 ns |
| cosim | word_errors of one read of 0x96 through the sequencer's drivers, t_sel_strobe_ns, t_done_us, s0_wake | function rows, 0 bits (the timing is reported) |
| top | bit_errors of the whole-circuit reads, the four words (0x96, 0x82, 0xDE, 0x8D expected), idd_read_ua | function_corners, 0 bits |

On this machine `make -j 2 crossings` took 1667 s of CPU time (1626 s user, 41 s system) and
14 min 0 s on two cores, measured with `/usr/bin/time -v`. The whole-circuit reads take about 70 %
of it.

## Results

The figures of this section are from the schematic, before the core was drawn. The sections on the
extracted core and on the present load further down hold the later runs. The five tables come from one run of
`make -j 2 crossings` on a clean copy of commit 1769420, which holds the latch's output equalizer
and a core schematic without its estimated wire loads (the extraction will carry them). Each row
names the run that made it.

Every block works at every point, and every figure meets its row except the offset at fs_hot.

### Whole-circuit reads

| Point | Command | bit_errors | Words (A normal, A margin-blown, A margin-intact, B mode 11) | idd_read_ua | Status (0 bits) |
|---|---|---|---|---|---|
| ss_hot | `signoff sim crossings/crossings.toml top --corner ss_hot --at temp=125 -j 1 --out build/crossings/top/ss_hot` | 0 | 0x96, 0x82, 0xDE, 0x8D | 370.3 | met |
| ff_hot_low | `signoff sim crossings/crossings.toml top --corner ff_hot_low --at temp=125 -j 1 --out build/crossings/top/ff_hot_low` | 0 | 0x96, 0x82, 0xDE, 0x8D | 375.9 | met |
| ff_cold_low | `signoff sim crossings/crossings.toml top --corner ff_cold_low --at temp=-40 -j 1 --out build/crossings/top/ff_cold_low` | 0 | 0x96, 0x82, 0xDE, 0x8D | 366.4 | met |
| sf_cold | `signoff sim crossings/crossings.toml top --corner sf_cold --at temp=-40 -j 1 --out build/crossings/top/sf_cold` | 0 | 0x96, 0x82, 0xDE, 0x8D | 364.2 | met |
| sf_hot | `signoff sim crossings/crossings.toml top --corner sf_hot --at temp=125 -j 1 --out build/crossings/top/sf_hot` | 0 | 0x96, 0x82, 0xDE, 0x8D | 369.9 | met |
| fs_cold | `signoff sim crossings/crossings.toml top --corner fs_cold --at temp=-40 -j 1 --out build/crossings/top/fs_cold` | 0 | 0x96, 0x82, 0xDE, 0x8D | 367.1 | met |
| fs_hot | `signoff sim crossings/crossings.toml top --corner fs_hot --at temp=125 -j 1 --out build/crossings/top/fs_hot` | 0 | 0x96, 0x82, 0xDE, 0x8D | 378.2 | met |
| ss_res_low | `signoff sim crossings/crossings.toml top --corner ss_res_low --at temp=-40 -j 1 --out build/crossings/top/ss_res_low` | 0 | 0x96, 0x82, 0xDE, 0x8D | 366.1 | met |
| ff_res_high | `signoff sim crossings/crossings.toml top --corner ff_res_high --at temp=125 -j 1 --out build/crossings/top/ff_res_high` | 0 | 0x96, 0x82, 0xDE, 0x8D | 383.1 | met |

### Recovery

The search bisects between 2 and 60 ns to 0.45 ns, so 2.45 ns means that every case read right at
the shortest delay tried.

| Point | Command | t_settle_ns | Slowest case | Status (30 ns) |
|---|---|---|---|---|
| ss_hot | `signoff sim crossings/crossings.toml recovery --corner ss_hot --at temp=125 -j 1 --out build/crossings/recovery/ss_hot` | 5.17 | normal, 4k to 700 | met |
| ff_hot_low | `signoff sim crossings/crossings.toml recovery --corner ff_hot_low --at temp=125 -j 1 --out build/crossings/recovery/ff_hot_low` | 6.53 | normal, 4k to 700 | met |
| ff_cold_low | `signoff sim crossings/crossings.toml recovery --corner ff_cold_low --at temp=-40 -j 1 --out build/crossings/recovery/ff_cold_low` | 6.08 | normal, 4k to 700 | met |
| sf_cold | `signoff sim crossings/crossings.toml recovery --corner sf_cold --at temp=-40 -j 1 --out build/crossings/recovery/sf_cold` | 2.45 | every case at the floor | met |
| sf_hot | `signoff sim crossings/crossings.toml recovery --corner sf_hot --at temp=125 -j 1 --out build/crossings/recovery/sf_hot` | 4.27 | normal, 4k to 700 | met |
| fs_cold | `signoff sim crossings/crossings.toml recovery --corner fs_cold --at temp=-40 -j 1 --out build/crossings/recovery/fs_cold` | 11.06 | margin-blown, 4k to 1.5k | met |
| fs_hot | `signoff sim crossings/crossings.toml recovery --corner fs_hot --at temp=125 -j 1 --out build/crossings/recovery/fs_hot` | 9.25 | normal, 4k to 700 | met |
| ss_res_low | `signoff sim crossings/crossings.toml recovery --corner ss_res_low --at temp=-40 -j 1 --out build/crossings/recovery/ss_res_low` | 9.70 | margin-blown, 4k to 1.5k | met |
| ff_res_high | `signoff sim crossings/crossings.toml recovery --corner ff_res_high --at temp=125 -j 1 --out build/crossings/recovery/ff_res_high` | 9.70 | margin-intact, 4k to 150 | met |

### Offset, nominal matching

| Point | Command | offset_mv | offset_t1k_mv | offset_top_mv | Status (3 mV) |
|---|---|---|---|---|---|
| ss_hot | `signoff sim crossings/crossings.toml offset --corner ss_hot --at temp=125 --samples 0 -j 1 --out build/crossings/offset/ss_hot` | -0.18 | -0.22 | -0.15 | met |
| ff_hot_low | `signoff sim crossings/crossings.toml offset --corner ff_hot_low --at temp=125 --samples 0 -j 1 --out build/crossings/offset/ff_hot_low` | -0.22 | -0.55 | -0.13 | met |
| ff_cold_low | `signoff sim crossings/crossings.toml offset --corner ff_cold_low --at temp=-40 --samples 0 -j 1 --out build/crossings/offset/ff_cold_low` | -0.11 | -0.13 | -0.10 | met |
| sf_cold | `signoff sim crossings/crossings.toml offset --corner sf_cold --at temp=-40 --samples 0 -j 1 --out build/crossings/offset/sf_cold` | -0.06 | -0.06 | -0.06 | met |
| sf_hot | `signoff sim crossings/crossings.toml offset --corner sf_hot --at temp=125 --samples 0 -j 1 --out build/crossings/offset/sf_hot` | -0.15 | -0.15 | -0.13 | met |
| fs_cold | `signoff sim crossings/crossings.toml offset --corner fs_cold --at temp=-40 --samples 0 -j 1 --out build/crossings/offset/fs_cold` | -0.13 | -0.18 | -0.10 | met |
| fs_hot | `signoff sim crossings/crossings.toml offset --corner fs_hot --at temp=125 --samples 0 -j 1 --out build/crossings/offset/fs_hot` | none | none | none | missed: no figure, the trip at t1k lies outside the 3 mV search window |
| ss_res_low | `signoff sim crossings/crossings.toml offset --corner ss_res_low --at temp=-40 --samples 0 -j 1 --out build/crossings/offset/ss_res_low` | -0.06 | -0.06 | -0.06 | met |
| ff_res_high | `signoff sim crossings/crossings.toml offset --corner ff_res_high --at temp=125 --samples 0 -j 1 --out build/crossings/offset/ff_res_high` | -0.10 | -0.15 | -0.08 | met |

### Latch

input_cm_v is the common mode that the bench sets from its replica of the preamp's load diode.

| Point | Command | t_decide_ns | q_pos | q_neg | input_cm_v | Status (5 ns, q right) |
|---|---|---|---|---|---|---|
| ss_hot | `signoff sim crossings/crossings.toml latch --corner ss_hot --at temp=125 -j 1 --out build/crossings/latch/ss_hot` | 1.10 | 1 | 0 | 0.478 | met |
| ff_hot_low | `signoff sim crossings/crossings.toml latch --corner ff_hot_low --at temp=125 -j 1 --out build/crossings/latch/ff_hot_low` | 0.74 | 1 | 0 | 0.438 | met |
| ff_cold_low | `signoff sim crossings/crossings.toml latch --corner ff_cold_low --at temp=-40 -j 1 --out build/crossings/latch/ff_cold_low` | 0.91 | 1 | 0 | 0.526 | met |
| sf_cold | `signoff sim crossings/crossings.toml latch --corner sf_cold --at temp=-40 -j 1 --out build/crossings/latch/sf_cold` | 1.49 | 1 | 0 | 0.518 | met |
| sf_hot | `signoff sim crossings/crossings.toml latch --corner sf_hot --at temp=125 -j 1 --out build/crossings/latch/sf_hot` | 0.90 | 1 | 0 | 0.430 | met |
| fs_cold | `signoff sim crossings/crossings.toml latch --corner fs_cold --at temp=-40 -j 1 --out build/crossings/latch/fs_cold` | 1.23 | 1 | 0 | 0.573 | met |
| fs_hot | `signoff sim crossings/crossings.toml latch --corner fs_hot --at temp=125 -j 1 --out build/crossings/latch/fs_hot` | 0.89 | 1 | 0 | 0.486 | met |
| ss_res_low | `signoff sim crossings/crossings.toml latch --corner ss_res_low --at temp=-40 -j 1 --out build/crossings/latch/ss_res_low` | 2.00 | 1 | 0 | 0.565 | met |
| ff_res_high | `signoff sim crossings/crossings.toml latch --corner ff_res_high --at temp=125 -j 1 --out build/crossings/latch/ff_res_high` | 0.51 | 1 | 0 | 0.438 | met |

### Sequencer

| Point | Command | word_errors | t_sel_strobe_ns | t_done_us | s0_wake | Status (0 bits) |
|---|---|---|---|---|---|---|
| ss_hot | `signoff sim crossings/crossings.toml cosim --corner ss_hot --at temp=125 -j 1 --out build/crossings/cosim/ss_hot` | 0 | 40.3 | 1.38 | 1 | met |
| ff_hot_low | `signoff sim crossings/crossings.toml cosim --corner ff_hot_low --at temp=125 -j 1 --out build/crossings/cosim/ff_hot_low` | 0 | 40.3 | 1.38 | 1 | met |
| ff_cold_low | `signoff sim crossings/crossings.toml cosim --corner ff_cold_low --at temp=-40 -j 1 --out build/crossings/cosim/ff_cold_low` | 0 | 40.3 | 1.38 | 1 | met |
| sf_cold | `signoff sim crossings/crossings.toml cosim --corner sf_cold --at temp=-40 -j 1 --out build/crossings/cosim/sf_cold` | 0 | 40.4 | 1.38 | 1 | met |
| sf_hot | `signoff sim crossings/crossings.toml cosim --corner sf_hot --at temp=125 -j 1 --out build/crossings/cosim/sf_hot` | 0 | 40.4 | 1.38 | 1 | met |
| fs_cold | `signoff sim crossings/crossings.toml cosim --corner fs_cold --at temp=-40 -j 1 --out build/crossings/cosim/fs_cold` | 0 | 40.4 | 1.38 | 1 | met |
| fs_hot | `signoff sim crossings/crossings.toml cosim --corner fs_hot --at temp=125 -j 1 --out build/crossings/cosim/fs_hot` | 0 | 40.2 | 1.38 | 1 | met |
| ss_res_low | `signoff sim crossings/crossings.toml cosim --corner ss_res_low --at temp=-40 -j 1 --out build/crossings/cosim/ss_res_low` | 0 | 40.4 | 1.38 | 1 | met |
| ff_res_high | `signoff sim crossings/crossings.toml cosim --corner ff_res_high --at temp=125 -j 1 --out build/crossings/cosim/ff_res_high` | 0 | 40.2 | 1.38 | 1 | met |

## fs, 1.62 V, 125 C: preamp pair in triode at the margin-intact tap

At fs_hot the offset bench prints no figure. At t1k the latch still reads 1 with the bitline 3 mV
below the preamp's balance, so the search stops. The whole-circuit reads are right there (0 bits),
because every fuse of the patterns sits at least 40 mV from its trip.

We probed the pair and the tail with the bitline on each tap. `crossings/headroom.sp` prints the
pair's V_SD less its V_DSAT, the tail's margin and the preamp's small-signal gain where the outputs
cross, at nominal matching. Run: `signoff sim crossings/crossings.toml headroom --corner
tt,slow,fast,ss_hot,ff_hot_low,ff_cold_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_res_low,ff_res_high
--schematic -j 2 --out build/crossings/headroom`, on the same copy of 1769420.

| Point | V(t1k) | Load V_GS | Pair margin at t1k | Gain at t1k | Pair margin at t2k | Gain at t2k | Tail margin at top |
|---|---|---|---|---|---|---|---|
| tt | 0.109 V | 0.511 V | 234 mV | 47.6 | 320 mV | 52.5 | 353 mV |
| slow | 0.118 V | 0.567 V | 349 mV | 54.4 | 441 mV | 55.8 | 77 mV |
| fast | 0.102 V | 0.446 V | 85 mV | 20.2 | 164 mV | 36.9 | 639 mV |
| ff_hot_low | 0.118 V | 0.444 V | 46 mV | 11.7 | 136 mV | 31.3 | 290 mV |
| ff_res_high | 0.132 V | 0.443 V | 113 mV | 26.5 | 217 mV | 44.4 | 547 mV |
| fs_cold | 0.105 V | 0.576 V | 125 mV | 32.2 | 208 mV | 45.7 | 254 mV |
| fs_hot | 0.120 V | 0.493 V | -53 mV | 2.0 | 36 mV | 10.0 | 314 mV |

The pair's V_SD is V(tap) + V_SG(pair) - V_GS(load). At fs the PMOS is fast and the NMOS slow. At
125 C the lvt pair then needs only about 0.48 V of V_SG, and at 1.62 V its well on vdd gives less
body effect than at 1.98 V, while the slow load still needs 0.49 V of V_GS. The pair is left
0.11 V of V_SD against 0.16 V of V_DSAT at t1k, and the preamp's gain there falls to 2. The
latch's own offset and kickback then reach the input almost undivided.

The nearest CI corner, fast, is as hot, but its NMOS is fast too and its well sits at 1.98 V, so it
keeps 85 mV of margin and a gain of 20. ff_hot_low, the same process at 1.62 V, keeps 46 mV and 11.7.
The plan named fs at -40 C as the worst crossing for this headroom. It keeps 125 mV, and fs at
125 C is the worst.

What the point costs, from diagnostic runs:

| Figure | fs_hot | fast | Limit | Run |
|---|---|---|---|---|
| offset_mv, nominal | -0.79 mV | -0.13 mV | 3 mV | A |
| offset_t1k_mv, nominal | -3.50 mV | -0.23 mV | 3 mV | A |
| margin_intact_combo_mv, nominal | -6.22 mV | -0.33 mV | 3.6 mV (core_margin_intact_offset) | A |
| offset sigma at t2k, 30 samples | 1.55 mV | 1.41 mV | 3 mV, stretch 1.5 mV | B |
| offset sigma at t1k, 30 samples | 5.19 mV | 1.51 mV | 3 mV (offset_sigma_t1k) | B |
| offset sigma at top, 30 samples | 1.39 mV | 1.40 mV | 3 mV | B |
| mi_err_pct | 3.45 % | -0.32 % | 5 % (margin_intact) | C |
| mb_err_pct | 0.75 % | 0.31 % | 5 % (margin_blown) | C |

- A: `signoff sim crossings/crossings.toml offset --corner fs_hot,fast --samples 0 -j 2`, run once
  on a copy of 1769420 whose offset search window was widened from 3 mV in 8 steps to 30 mV in 12.
- B: the same copy, `signoff sim crossings/crossings.toml offset --corner fs_hot -j 2`. The fast
  column is from the same window on a copy of 7595102, before the latch's equalizer (`--corner
  fs_hot,ff_hot_low,fast`); fs_hot gave 1.55, 5.18 and 1.39 mV there. ff_hot_low gave 1.40, 1.59
  and 1.40 mV.
- C: `signoff sim crossings/crossings.toml margin --corner fast,fs_hot,ff_hot_low -j 2`, on the
  copy of 1769420. ff_hot_low gave -0.54 % and 0.44 %.

So at fs_hot the offset_sigma_t1k row is missed (5.19 mV against 3 mV), the nominal t1k offset
alone is over 3 mV, the core's margin-intact combination is missed (-6.22 mV against 3.6 mV), and
the stretch offset row is missed at t2k (1.55 mV against 1.5 mV). The margin rows are still met.

### Mend

The tail's margin at the top tap at slow is only 77 mV, so the pair's source can't be lifted. The
room has to come from the load's V_GS. We changed the load on copies of 1769420 and reran the
headroom bench (`signoff sim crossings/crossings.toml headroom --corner tt,fast,fs_hot --schematic
-j 2`):

| Load (xdiode, xmirror) and tail | Gain at t1k, fs_hot | Pair margin at t1k, fs_hot | Gain at t1k, fast | Gain at t2k, tt |
|---|---|---|---|---|
| w = 48, l = 2 (present) | 2.0 | -53 mV | 20.2 | 52.5 |
| w = 72, l = 1.5 | 3.6 | -20 mV | 25.9 | 45.5 |
| w = 96, l = 1 | 5.1 | 0 mV | 26.1 | 37.9 |
| w = 192, l = 1 | 9.1 | 36 mV | 27.8 | 34.9 |
| w = 192, l = 1, tail of one mirror unit (20 uA) | 12.2 | 58 mV | 29.5 | 34.6 |

A native load (nfet_03v3_nvt, w = 96, l = 0.9, since its model bins stop at l = 0.9 um) was run
the same way at tt, slow, fast, fs_cold and fs_hot. Its V_GS is 0.01 to 0.12 V, so the mirror itself
leaves saturation and the gain is 0.2 to 6.6 at every tap.

We chose the load at w = 192, l = 1 (192 um2 a device, W/L 192), with the tail unchanged. On a copy
of 1769420 with that load, as 16 fingers (and the 30 mV search window):

| Figure | tt | slow | fast | fs_hot | Run |
|---|---|---|---|---|---|
| offset_t1k_mv, nominal | -0.10 mV | -0.06 mV | -0.04 mV | -0.40 mV | `offset --corner tt,slow,fast,fs_hot --samples 0` |
| margin_intact_combo_mv, nominal | -0.11 mV | -0.06 mV | -0.06 mV | -0.64 mV | same |
| offset sigma at t2k, t1k, top | 1.30, 1.30, 1.31 mV | 1.29, 1.28, 1.31 mV | 1.35, 1.37, 1.34 mV | 1.31, 1.59, 1.30 mV | `offset --corner fs_hot,tt` and `offset --corner slow,fast` |
| mi_err_pct | -0.14 % | -0.14 % | -0.13 % | -0.28 % | `margin --corner tt,slow,fast,fs_hot` |
| t_settle_ns | | 2.45 ns (-40 C), 4.27 ns (125 C) | 10.16 ns (-40 C), 5.63 ns (125 C) | 3.81 ns (fs at -40 C: 6.08 ns) | `recovery --corner slow,fast,fs_hot` |
| bit_errors | | | | 0 | `top --corner fs_hot --at temp=125` |

Each run is `signoff sim crossings/crossings.toml ... -j 2` on that copy. The load's threshold
mismatch falls from 0.79 to 0.56 mV a pair, while the gain at tt falls from 52.5 to 34.9, which
raises the latch's share from 0.29 to about 0.43 mV, and the load's gate area on outr doubles. With the
equalizer, recovery no longer sets that area. Not yet run with this load: the trip Monte Carlo, the
whole-circuit reads at the CI corners, tread, the other crossing points and the drawn core, whose
load grows by 192 um2. The latch bench's replica must follow the load.

This load is now the design, drawn and extracted. Its runs at every point are in the section
"Load at w = 192, l = 1" below.

## Latch bench common mode

The latch bench sets its inputs with a replica of the preamp's load diode at 20 uA, the current of
one side of the 40 uA tail. It still held the first-cut load (nfet_01v8_lvt, w = 60, l = 4, nf = 6).
It now holds a copy of xdiode (w = 48, l = 2, nf = 4 and its junction areas). Runs:
`signoff sim signoff/fusesense.toml latch --corner tt,slow,fast -j 2`, before and after the change
(latch without the equalizer), and again on the copy of 1769420 (latch with the equalizer).

| Corner | Replica | input_cm_v | t_decide_ns | q_pos, q_neg | Status (5 ns, q right) |
|---|---|---|---|---|---|
| tt | w = 60, l = 4 | 0.517 | 0.72 | 1, 0 | met |
| slow | w = 60, l = 4 | 0.573 | 2.01 | 1, 0 | met |
| fast | w = 60, l = 4 | 0.450 | 0.50 | 1, 0 | met |
| tt | w = 48, l = 2 | 0.507 | 0.71 | 1, 0 | met |
| slow | w = 48, l = 2 | 0.565 | 1.99 | 1, 0 | met |
| fast | w = 48, l = 2 | 0.438 | 0.50 | 1, 0 | met |
| tt | w = 48, l = 2, with the equalizer | 0.507 | 0.73 | 1, 0 | met |
| slow | w = 48, l = 2, with the equalizer | 0.565 | 2.01 | 1, 0 | met |
| fast | w = 48, l = 2, with the equalizer | 0.438 | 0.50 | 1, 0 | met |

The preamp's own output level at balance on the normal tap is 0.511, 0.567 and 0.446 V at tt, slow
and fast (headroom bench). The common mode moved by 8 to 12 mV and the decision time by under 1 %.

## Extracted core

Once `signoff/fusesense.toml` gave fs_core its layout, `make -j 5 crossings` was run again on the
tree of commit 8edf43f, where every bench that holds the core simulates its Magic extraction (the
mirror and the select switches stay schematic). Its run folders show "fs_core, extracted by Magic"
in the cells of top, recovery and offset at every point; latch and cosim hold no core. It took
7 min 23 s on five cores (35 min 27 s of CPU).

| Point | top: bit_errors | Words | idd_read_ua | recovery t_settle_ns | offset t2k / t1k / top, mV | Status |
|---|---|---|---|---|---|---|
| ss_hot | 0 | 0x96, 0x82, 0xDE, 0x8D | 370.8 | 5.17 | -0.04 / -0.03 / -0.03 | met |
| ff_hot_low | 0 | 0x96, 0x82, 0xDE, 0x8D | 376.9 | 4.27 | -0.03 / -0.15 / -0.03 | met |
| ff_cold_low | 0 | 0x96, 0x82, 0xDE, 0x8D | 367.1 | 3.36 | 0.06 / 0.06 / 0.04 | met |
| sf_cold | 0 | 0x96, 0x82, 0xDE, 0x8D | 364.6 | 3.36 | 0.06 / 0.06 / 0.06 | met |
| sf_hot | 0 | 0x96, 0x82, 0xDE, 0x8D | 370.5 | 4.27 | -0.01 / -0.01 / -0.01 | met |
| fs_cold | 0 | 0x96, 0x82, 0xDE, 0x8D | 367.8 | 13.33 | 0.04 / 0.06 / 0.04 | met |
| fs_hot | 0 | 0x96, 0x82, 0xDE, 0x8D | 379.0 | 9.70 | -0.37 / -2.68 / -0.06 | t1k missed |
| ss_res_low | 0 | 0x96, 0x82, 0xDE, 0x8D | 366.5 | 17.86 | 0.06 / 0.06 / 0.06 | met |
| ff_res_high | 0 | 0x96, 0x82, 0xDE, 0x8D | 384.9 | 3.36 | -0.01 / -0.03 / -0.01 | met |

The latch and cosim figures did not change from the schematic run above, since neither bench holds
the core. At fs_hot the extracted core now finds a trip inside the offset search's window at t1k,
but the nominal offset there is -2.68 mV, and the margin-intact combination of the tap offsets that
the offset bench prints is -5.00 mV, against the 3.6 mV to which the core bench holds it at the CI
corners. Note that a nominal offset of that size leaves no room for the 3 mV sigma row.

## Load at w = 192, l = 1 (the mend)

The load mirror was changed to the proposed size, w = 192, l = 1, drawn as eight fingers of 24 um a
device (commit 3fc6bcc), and `make -j 5 crossings` was run again on that tree. Every bench that holds
the core simulates its extraction, and the latch's equalizer switch is at w = 4 um. The run took
5 min 16 s on five cores.

| Point | top: bit_errors (words, idd_read_ua) | recovery t_settle_ns | offset t2k / t1k / top, nominal, mV | latch t_decide_ns, q_pos, q_neg | cosim word_errors, t_sel_strobe_ns | Status |
|---|---|---|---|---|---|---|
| ss_hot | 0 (0x96, 0x82, 0xDE, 0x8D, 371.0) | 11.52 | -0.12 / -0.12 / -0.12 | 1.05, 1, 0 | 0, 40.29 | met |
| ff_hot_low | 0 (same words, 377.0) | 11.06 | -0.14 / -0.18 / -0.12 | 0.72, 1, 0 | 0, 40.30 | met |
| ff_cold_low | 0 (same words, 367.2) | 9.70 | -0.02 / -0.02 / -0.02 | 0.88, 1, 0 | 0, 40.33 | met |
| sf_cold | 0 (same words, 364.8) | 3.81 | 0.02 / 0.02 / 0.02 | 1.39, 1, 0 | 0, 40.36 | met |
| sf_hot | 0 (same words, 370.7) | 10.61 | -0.10 / -0.10 / -0.10 | 0.86, 1, 0 | 0, 40.38 | met |
| fs_cold | 0 (same words, 368.0) | 3.36 | -0.04 / -0.04 / -0.04 | 1.18, 1, 0 | 0, 40.35 | met |
| fs_hot | 0 (same words, 379.2) | 14.23 | -0.23 / -0.59 / -0.16 | 0.86, 1, 0 | 0, 40.22 | met |
| ss_res_low | 0 (same words, 366.8) | 5.17 | 0.00 / 0.00 / 0.00 | 1.89, 1, 0 | 0, 40.41 | met |
| ff_res_high | 0 (same words, 385.0) | 13.33 | -0.14 / -0.16 / -0.14 | 0.50, 1, 0 | 0, 40.18 | met |

The offset search resolves about 0.02 mV, so the nominal offsets of 0.00 mV at ss_res_low are below
it. At fs_hot the margin-intact combination of the nominal offsets is -0.94 mV (3.6 mV allowed).

The Monte Carlo at fs_hot, 30 samples, on the same tree:

| Figure | fs_hot | Limit | Run |
|---|---|---|---|
| offset sigma at t2k, t1k, top (offset bench) | 1.53, 2.32, 1.44 mV | 3 mV | `signoff sim crossings/crossings.toml offset --corner fs_hot --at temp=125 -j 3` |
| offset sigma at t1k (core bench) | 2.16 mV | 3 mV | `signoff sim signoff/fs_core.toml core --corner fs_hot -j 5` |
| core margin-intact and margin-blown combinations, nominal | -0.94, 0.31 mV | 3.6, 7 mV | same |

So every block works at every point and meets its rows. fs_hot is now a corner of
`signoff/fs_core.toml`, where CI holds the core's two combination rows there and the project row
`core_offset_sigma_t1k` (at most 3 mV, 30 samples). Its CI cost is one nominal core run and 30
samples of the core bench, about 6.5 min of CPU time.

## Gated preamp tail

Once the preamp's tail took its gate from pt, which en pulls to vdd after the read, the bias and idle
benches were run at every point with `make -j 2` on their crossing targets (commit 3035e09, mirror
and switches on the schematic, the idle bench with the extracted core), and top at fs_cold, where the
wake is slowest. Each run is `signoff sim crossings/crossings.toml BENCH --corner POINT --at
temp=TEMP -j 1 --out build/crossings/BENCH/POINT`.

| Point | bias: fuse current within 0.1 %, ns | bias: tail within 1 %, ns | idle: supply less I_REF, uA | Status (640 ns, 2 uA) |
|---|---|---|---|---|
| ss_hot | 271 | 147 | 0.06 | met |
| ff_hot_low | 196 | 29 | 0.53 | met |
| ff_cold_low | 256 | 162 | 0.02 | met |
| sf_cold | 234 | 148 | 0.02 | met |
| sf_hot | 271 | 147 | 0.06 | met |
| fs_cold | 504 | 586 | 0.02 | met |
| fs_hot | 17 | 30 | 0.31 | met |
| ss_res_low | 246 | 158 | 0.02 | met |
| ff_res_high | 182 | 32 | 0.98 | met |

fs_cold keeps the least margin: its wake is 586 ns against the 640 ns of the 16 wake cycles at
25 MHz. With the tail on pb, as before, the same bench gives 228 ns there, so the extra time is the
recovery of pb from the charge of the tail's gate. The whole-circuit reads at fs_cold, -40 C gave
0 bit errors (words 0x96, 0x82, 0xDE, 0x8D, 362.7 uA).

## Output clamp

With the diode clamp across the preamp's outputs (commit 710424e, core extracted), every bench of
`make crossings` was run again at every point with `make -j 6 crossings` on that tree, 3 min 51 s
on six cores. All 63 runs ended with exit status 0 and printed every figure. Each run is `signoff sim
crossings/crossings.toml BENCH --corner POINT --at temp=TEMP -j 1 --out build/crossings/BENCH/POINT`,
with `--samples 0` for the offset bench.

| Point | top: bit_errors, idd_read_ua | recovery: t_settle_ns | offset_mv, offset_t1k_mv, offset_top_mv | latch: t_decide_ns | cosim: word_errors, t_sel_strobe_ns | bias: wake_ns | idle_ua | Status |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0, 368.0 | 9.70 | -0.14, -0.14, -0.12 | 1.05 | 0, 40.29 | 271 | 0.06 | met |
| ff_hot_low | 0, 373.3 | 10.61 | -0.14, -0.18, -0.14 | 0.71 | 0, 40.30 | 195 | 0.53 | met |
| ff_cold_low | 0, 364.6 | 8.34 | -0.04, -0.04, -0.04 | 0.87 | 0, 40.33 | 255 | 0.02 | met |
| sf_cold | 0, 363.2 | 3.81 | 0.00, 0.00, 0.00 | 1.39 | 0, 40.36 | 233 | 0.01 | met |
| sf_hot | 0, 367.7 | 8.80 | -0.10, -0.12, -0.10 | 0.86 | 0, 40.38 | 271 | 0.05 | met |
| fs_cold | 0, 362.8 | 3.36 | -0.06, -0.06, -0.04 | 1.18 | 0, 40.35 | 586 | 0.02 | met |
| fs_hot | 0, 375.6 | 11.97 | -0.25, -0.63, -0.18 | 0.86 | 0, 40.22 | 30 | 0.31 | met |
| ss_res_low | 0, 364.5 | 5.17 | 0.00, 0.00, 0.00 | 1.89 | 0, 40.41 | 248 | 0.02 | met |
| ff_res_high | 0, 379.7 | 12.42 | -0.16, -0.18, -0.14 | 0.50 | 0, 40.18 | 181 | 0.97 | met |

Every point reads the four words 0x96, 0x82, 0xDE and 0x8D. The latch bench holds the latch
schematic alone, and the bias bench the schematic blocks, so neither sees the clamp; their figures
are listed to show the run complete. The slowest recovery, 12.42 ns at ff_res_high, stays well
inside the 30 ns row. The read time (`tread`) was not run at the crossings.

## Drawn read path

With the mirror and the select switches drawn and the core's pads added (the tree of commit f5c39fd,
every leaf extracted), every bench of `make crossings` was run again at every point with
`make -j 6 crossings`, 5 min 43 s on six cores. All 63 runs ended with exit status 0 and printed
every figure.

| Point | top: bit_errors, idd_read_ua | recovery: t_settle_ns | offset_mv, offset_t1k_mv, offset_top_mv | latch: t_decide_ns | cosim: word_errors, t_sel_strobe_ns | bias: wake_ns | idle_ua | Status |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0, 368.1 | 6.98 | -0.10, -0.10, -0.10 | 1.05 | 0, 40.29 | 286 | 0.06 | met |
| ff_hot_low | 0, 373.3 | 10.16 | -0.10, -0.14, -0.10 | 0.71 | 0, 40.30 | 221 | 0.53 | met |
| ff_cold_low | 0, 364.6 | 8.34 | 0.00, 0.00, 0.00 | 0.87 | 0, 40.33 | 266 | 0.01 | met |
| sf_cold | 0, 363.2 | 3.36 | 0.02, 0.02, 0.02 | 1.39 | 0, 40.36 | 246 | 0.01 | met |
| sf_hot | 0, 367.8 | 6.08 | -0.08, -0.08, -0.08 | 0.86 | 0, 40.38 | 286 | 0.06 | met |
| fs_cold | 0, 362.7 | 3.81 | -0.02, -0.04, -0.02 | 1.18 | 0, 40.35 | 592 | 0.02 | met |
| fs_hot | 0, 375.6 | 10.61 | -0.20, -0.49, -0.14 | 0.86 | 0, 40.22 | 140 | 0.31 | met |
| ss_res_low | 0, 364.6 | 5.17 | 0.00, 0.00, 0.02 | 1.89 | 0, 40.41 | 258 | 0.02 | met |
| ff_res_high | 0, 379.7 | 11.97 | -0.10, -0.12, -0.10 | 0.50 | 0, 40.18 | 208 | 0.98 | met |

Every point reads the four words 0x96, 0x82, 0xDE and 0x8D. The bias wake is 6 to 110 ns slower
than with the schematic mirror, and the slowest, 592 ns at fs_cold (the tail's), still sits under
the 600 ns of wake that every clock is given. The slowest recovery is 11.97 ns at ff_res_high.

## Not run

- The Monte Carlo at the crossing points, except at fs_hot and the diagnostic runs at ff_hot_low
  above.
- The trip, margin, tread, seqtrip and model benches at the crossing points, except the margin runs
  above. The bias bench was run there earlier, and again with the gated tail.
- Crossings outside the list, for example fs at 125 C with resistors low, whose taps sit lower than
  at fs_hot.
