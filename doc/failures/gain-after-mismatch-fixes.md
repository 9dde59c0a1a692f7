# Conversion gain at ff_1v62_85 below its 7.5 dB target after the mismatch fixes

The halves at four times the gate area, the wider trim switches with the retuned tank MIM and the loads and R_s
from the 5.73 um unit (failure note "LO under mismatch at the hot, low-supply corner") took the gain at
ff_1v62_85 from 7.70 dB to 7.40 dB on the extracted core (gain bench, commit 9cd3df4, code 13), under the design
target of 7.5 dB at every corner. The row's limit is 6 dB, so the row was met throughout.

## Cause

The split bench (`signoff sim dev/dev.toml split --schematic --corner ff_1v62_85`) on three copies of commit
9cd3df4, each differing in one change, reads (the schematic core trims to code 15 there):

| copy | gain | ideal (R_A) | LNA drains against sources | source nodes | IF return |
|---|---|---|---|---|---|
| as committed | 7.944 dB | 12.061 dB (1408 ohm) | -0.290 dB | -0.832 dB | -1.685 dB |
| loads and R_s from the 2.85 um unit (l 1.617 um) | 8.186 dB | 12.280 dB (1444 ohm) | -0.251 dB | -0.736 dB | -1.916 dB |
| halves back at 1 um by 0.5 um fingers, L_P 43 nH | 8.281 dB | 12.061 dB (1408 ohm) | -0.093 dB | -0.811 dB | -1.558 dB |

Two causes add up. The 5.73 um unit has relatively more body and less contact head than the 2.85 um unit, so at
the same nominal value it reads 2.5% lower at 85 C with res low, which is 0.22 dB of the ideal (2/pi) i_rf R_A.
The larger halves lose 0.2 dB more of the RF current between their sources and drains, into their fourfold
gate-source capacitance, and a little more in the IF return.

## Fix

The larger halves stay, because they halve the IF offset from the halves, and so does the wide unit. The unit is
lengthened instead, which raises R_A and R_s together and keeps their ratio a count. The pair's DC loop gain and
the centre taps' headroom at ss_1v62_m40 rise and fall with it. On the extracted core (gain and latch benches,
`signoff sim signoff/downmix.toml gain latch --corner ff_1v62_85,ss_1v62_m40`; ct is the latch bench's centre-tap
level at zero injected current):

| unit length | R_A at tt | gain, ff_1v62_85 | loop gain, ss_1v62_m40 | ct, ss_1v62_m40 | gain, ss_1v62_m40 |
|---|---|---|---|---|---|
| 4.356 um | 1.57 kohm | 7.396 dB | 0.9148 | 1.191 V | not run |
| 4.6 um | 1.64 kohm | 7.623 dB | 0.9201 | 1.174 V | 11.01 dB |
| 4.7 um (kept) | 1.67 kohm | 7.872 dB | 0.9224 | 1.166 V | not run |
| 4.8 um | 1.70 kohm | 7.973 dB | 0.9246 | 1.159 V | 11.00 dB |

The 4.7 um unit keeps 0.37 dB over the 7.5 dB target and 0.008 under the loop gain of 0.93 that the design
holds at every corner. The gain at ss_1v62_m40 did not move from 4.6 to 4.8 um, so the lower centre taps still
leave the LNA halves out of triode there. The 4.6 and 4.8 um rows ran on copies of commit 9cd3df4 with only the
unit changed, and the kept unit's row on commit 447fb52 (`signoff sim signoff/downmix.toml gain lo lo_code
--corner ff_1v62_85` and `signoff sim signoff/downmix.toml latch --samples 0`).
