# Quadrature pair's loop gain over 0.95 under mismatch

The quadrature cell's DC loop gain reads 0.932 at ss_1v62_m40 without mismatch, 0.018 under the 0.95 row. Twenty
fixed-seed mismatch samples there (`signoff sim signoff/quadrature.toml qlatch --corner ss_1v62_m40 --samples
20`, on commit 2122ff2) read 0.9201 to 0.9673 (sigma 0.0105): 19 samples at most 0.9425 and one at 0.9673. No
sample showed a second DC state (hysteresis at most 0.49 mV against the 1 mV row). The row
pair_no_latch_mismatch now runs these samples in CI and is on signoff/pending.

## Cause

The loop gain and the cell's conversion gain move together, because the IF gain rests on the same positive
feedback through the loads and R_s (failure note "Quadrature gain at ff_1v62_85 under 6 dB"). The spread comes
mostly from the LNA halves: their current difference sits across the tank as a DC offset, which the loop
multiplies by 1 / (1 - loop gain), and the loop gain read at that offset rises with it (offsets up to 158 mV
across the tank in the sweep). At 20 fingers of 2 um by 1 um each half has a third of the single-phase halves'
gate area.

## Attempts

Each row is a variant of commit 2122ff2, on the qlatch bench with the same 20 samples at ss_1v62_m40 and the
qgain bench at ff_1v62_85 without mismatch.

| attempt | loop gain, 20 samples | gain at ff_1v62_85 |
|---|---|---|
| as committed | 0.9201 to 0.9673 | 6.71 dB |
| 1. R_s of sixteen units | 0.8762 to 0.8947 | 5.86 dB |
| 2. the coupling gates held at their own side's centre tap, so the coupling pair leaves the loop | 0.6091 to 0.6617 | 0.79 dB |
| 3. LNA halves of 20 fingers of 4 um at L 2 um (four times the area), match coil 18 nH | 0.8953 to 0.9066 | 5.29 dB, S11 -10.3 dB |

Every attempt that holds the loop gain under 0.95 with mismatch loses the 6 dB gain row at ff_1v62_85.

## Status

Not fixed. The design keeps the committed cell, and pair_no_latch_mismatch stays on signoff/pending with its best
figure. Attempt 3 cut the spread to a sigma of 0.0038 but lost 1.4 dB of gain at ff_1v62_85, with the smaller
match coil that the halves' capacitance needs.
