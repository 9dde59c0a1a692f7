# Quadrature gain at ff_1v62_85 under 6 dB

The first quadrature cell, with loads of six units (2.0 kohm), R_s of eleven and both pairs at L 0.25 um, read
5.21 dB of gain in each path at ff_1v62_85 and 7.84 dB at tt (qgain bench, `signoff sim signoff/quadrature.toml
qgain --corner CORNER --samples 0`), against the 6 dB row.

## Cause

Each cell gets half of the RF current at the 125 ohm input, and the plan had kept the single-phase drop of 0.42 V
on the loads, so the ideal gain was 1.1 dB under the single-phase cell's. The cell then lost more than the
single-phase losses that the plan had counted on.

The larger loads needed a larger R_s to keep the pairs out of latch, and the IF return's loss and the pairs' DC
loop gain move together, because both follow R_s / R_A and the pair's body effect. At L 0.25 um the pair's body
effect is weaker and its gm rises more in the cold, so its loop gain spread from 0.865 at ff_1v62_85 to 0.964 at
ss_1v62_m40 (qlatch bench). The hot corner's gain and the cold corner's margin against latch could not both be
met.

## Attempts

Each row is a variant of the working tree, with the design as later committed in 1c72d84 otherwise, on the qgain
bench at ff_1v62_85 and the qlatch bench at ss_1v62_m40.

| attempt | gain at ff_1v62_85 | loop gain at ss_1v62_m40 |
|---|---|---|
| 1. loads of seven units, R_s thirteen | 5.92 dB | |
| 2. C_diff 10 pF and C_byp 8.2 pF with 1 | 5.68 dB | |
| 3. loads of eight units, R_s fifteen | 6.50 dB | 0.964, with 479 mV of hysteresis |
| 4. eight units, R_s sixteen | 5.50 dB | 0.887 |
| 5. eight units, R_s seventeen | 4.59 dB | 0.843 |
| 6. seven units, R_s fifteen | 3.79 dB | 0.809 |
| 7. 3 with the switching pair at L 0.5 um and 170 um | 6.87 dB | 0.932 |

## Fix

The design keeps attempt 7, with R_b 2.4 kohm for the direction (failure note "Quadrature LO held in the wrong
mode") and the tank MIM re-centred: 6.71 dB at ff_1v62_85 and 8.79 dB at tt, with the loop gain at most 0.932
(ss_1v62_m40) over the five corners, on commit 1c72d84. The loads' drop is 0.56 V, and ct sits at 1.05 V at
ss_1v62_m40 (qlatch bench).
