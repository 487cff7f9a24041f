# offset_sigma_stretch: attempts

The stretch row holds the input-referred offset sigma of the preamp and latch at the normal tap to
1.5 mV, from 30 fixed-seed Monte Carlo samples at tt, slow and fast. It gates nothing. The binding
row (3 mV) was met throughout.

## Before: the equalizer switch at w = 4 um

The latch's output equalizer switch went from w = 1 to w = 4 um for the sequence trip
(`doc/attempts/seq_trip.md`). In `.ci/run` on commit 244fe96 the extracted core gave 1.53 (tt),
1.51 (slow) and 1.59 mV (fast), against 1.27 to 1.38 mV with the narrower switch on commit abac1ed.
The model's split for that circuit (pair 0.86, load 0.92, latch 0.29 mV at tt) gives 1.29 mV. We
did not find which part of the wider switch reaches the input, and with 30 samples the sigma has a
standard error of about 13 %, so part of the rise may be the draw: every finger of the extraction
draws its own sample, and a changed drawing can reorder the draws.

## Attempt 1: the load mirror at w = 192, l = 1

The load was made wider and shorter to keep the pair saturated at the margin-intact tap at fs,
1.62 V, 125 C (`doc/crossings.md`). Its threshold mismatch falls from 0.79 to 0.56 mV a pair, but
in weak inversion gm3/gm1 rises from 1.17 to 1.56, and the preamp's gain at tt falls from 52 to 35,
so the model's split hardly moves: pair 0.86, load 0.87, latch 0.44 mV, 1.30 mV in all at tt
(model bench).

| Corner | Before (244fe96) | Attempt 1 (c6d20c7) | Model's split, attempt 1 |
|---|---|---|---|
| tt | 1.53 mV | 1.46 mV | 1.30 mV |
| slow | 1.51 mV | 1.44 mV | 1.28 mV |
| fast | 1.59 mV | 1.49 mV | 1.28 mV |

Runs: `.ci/run` on clean clones of each commit (Monte Carlo on the extracted core), and the model
bench of the same run of c6d20c7. The row is met, by 0.013 mV at fast. The Monte Carlo stays
0.16 to 0.21 mV above the model's split, which leaves out every latch device but the input pair.
Note that the margin is well inside the statistic's own spread, so a later change to the drawing
can move the figure across the limit without a change in the circuit's true sigma.
