# LO under mismatch at the hot, low-supply corner

The lo bench over signoff's 20 fixed-seed mismatch samples at ff_1v62_85, on the extracted core of commit a748b8a,
read a smallest LO peak of 244.8 to 305.7 mV (sigma 14 mV), and sample 6 missed the 250 mV limit. The ten-sample
matching run at tt on the same tree gave an IF offset sigma of 19.9 mV.

## Cause

The loads' difference (I dR), the LNA halves' current difference (dI R_A) and the pair's offset sit across the
centre taps as the IF offset. Each coil half carries its own side's DC, so the same offset lies across the tank,
and it comes off the smallest half-cycle peak of the LO at its full size. The model bench at tt on the schematic
of a748b8a split the offset's sigma into 9.11 mV from the loads, 14.23 mV from the halves and 0.99 mV from the
pair (19.7 mV together). The halves, at 1 um by 0.5 um fingers, had the least gate area of the three.

## Attempts

Each row is the lo_mismatch bench (`signoff sim signoff/downmix.toml lo_mismatch --corner ff_1v62_85`, 20
fixed-seed samples, each at its own trimmed code, extracted core) on the commit named, with the model bench's split
of the IF offset's sigma at tt on the schematic of the same design.

| attempt | commit | smallest LO, worst to best | worst sample | tank offset sigma | IF offset sigma | model at tt: loads, halves, pair |
|---|---|---|---|---|---|---|
| before | a748b8a | 244.8 to 305.7 mV (lo bench) | 6 | not printed | not printed | 9.11, 14.23, 0.99 mV |
| 1. halves at four times the gate area (2 um by 1 um fingers, same W/L), L_P 40 nH for their capacitance, trim switches 20 um a unit, tank MIM 41.45 um; loads and R_s from a 2.85 um wide unit (l 1.617 um) | 51bba7f | 264.58 to 305.16 mV | 4 | 10.4 mV | 9.86 mV | 11.86, 5.14, 1.45 mV |
| 2. loads and R_s from one 5.73 um wide unit (l 4.356 um), ratio by count | 9cd3df4 | 271.91 to 321.32 mV | 20 | 7.62 mV | 7.51 mV | 4.60, 4.90, 1.42 mV |
| 3. the same unit at l 4.7 um, for the gain (failure note "Conversion gain at ff_1v62_85 below its 7.5 dB target after the mismatch fixes") | 447fb52 | 277.73 to 314.99 mV (sigma 11.2 mV) | 5 | 5.45 mV | 5.52 mV | 4.80, 5.49, 1.50 mV (commit 1f5c438, the same design) |

The first attempt took the halves' share down by a factor of 2.8 and left the loads' share the largest, 11.86 mV
from the small 2.85 um unit. The 5.73 um wide unit has 5.4 times its area and cut the loads' share by a factor of
2.6. All samples trimmed to code 13 in the last two attempts.

## Fix

The design keeps the last attempt. Its worst sample holds 27.7 mV over the 250 mV limit at ff_1v62_85, and the
project row lo_amplitude_mismatch checks it in every sign-off. The bench now reads 0.8 to 1.1 us (failure note
"Front-end step limit"), and in the clean-clone CI run of commit b05dd4e it read 277.83 to 315.1 mV (sigma
11.2 mV, worst sample 5), a tank offset sigma of 5.44 mV and an IF offset sigma of 5.51 mV. `make matching` records gain, LO and IF offset over
ten samples at tt_1v80_27 and ff_1v62_85 (doc/matching_tt_1v80_27.md, doc/matching_ff_1v62_85.md).
