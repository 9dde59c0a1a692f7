# LO falling with the trim code at the hot corners

At ff_1v62_85 the cap-low tank trims near the top of the bank, and the LO fell steeply with the code. The
lo_code bench on the extracted core of commit a748b8a (`signoff sim` of lo_code at ff_1v62_85 with
`--at code=8,...,13`, and codes 14 and 15 in a second run) read:

| code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| LO (mV) | 333.6 | 321.6 | 308.6 | 297.8 | 284.1 | 275.0 | 264.6 | 256.2 |
| f (MHz) | 455.2 | 450.4 | 445.1 | 440.5 | 434.6 | 430.4 | 425.7 | 421.7 |

The trimmed code there was 12, so a part one code higher through mismatch or extraction read about 275 mV, and
code 15 read 6 mV above the 250 mV limit.

## Cause

Two effects add up. Every bit had 10 um of switch for each unit of MIM, so each switch's on-resistance loads its
coil half in proportion to the capacitance it switches in, and the loss grows with the code. The coil's loss is a
fixed series resistance (Q 10 at 433.92 MHz), so R_p falls as f^2 and a code below the trimmed frequency reads
lower still: code 15 sat 2.8% below 433.92 MHz and lost about 6% of R_p to that alone.

## Fix

The switches are twice as wide (20 um a unit). On the schematic core at ff_1v62_85 (one 1.4 us run of the front-end
fixture a code, smallest peak from 1.1 to 1.4 us) we compared switch widths:

| switch a unit | code 12 | code 15 |
|---|---|---|
| 10 um | 311.5 mV at 453.2 MHz | 278.5 mV at 437.6 MHz |
| 20 um | 325.9 mV at 451.1 MHz | 293.6 mV at 435.8 MHz |
| 30 um | 325.1 mV at 448.9 MHz | 293.6 mV at 433.9 MHz |
| 40 um | 320.9 mV at 446.8 MHz | 290.1 mV at 432.2 MHz |

Beyond 20 um the switches' off capacitance pulls every code down in frequency and nothing is gained at a given
frequency, so we kept 20 um. The wider switches lowered every code by about 0.5%, and on the redrawn core code 15
at ff_1v62_85 read 271.5 mV at 419.6 MHz. The tank MIM was then cut from 42.4 um to 41.45 um a side, about one step
of the bank, so that the top code sits nearer 433.92 MHz at the cap-low corners. After that the trim codes of the
sign-off corners are 5 (ss_1v62_m40), 9 (tt_1v80_27) and 13 (ff_1v98_m40 and ff_1v62_85), and at ff_1v62_85 the
trimmed LO read 298.6 mV at code 13 and 279.7 mV at code 15 (424.2 MHz), against 284.2 mV and 256.2 mV before
(`signoff sim signoff/downmix.toml lo lo_code --corner ff_1v62_85` on commit 51bba7f). The project row
lo_amplitude_top_code holds code 15 there at 275 mV or more, and `make trim-codes` writes every code at ss_1v62_85
and ff_1v62_85 into doc/trim_codes.md.

With the loads and R_s later drawn from a 4.7 um unit (failure note "LO under mismatch at the hot, low-supply
corner"), `make trim-codes` on commit 0608cb6 read 300.6 mV at code 13 (433.35 MHz) and 281.6 mV at code 15
(424.61 MHz) at ff_1v62_85 (doc/trim_codes.md).
The row holds code 15 at its nominal figure. Over signoff's 20 fixed-seed mismatch samples
(`signoff sim signoff/downmix.toml lo_code --corner ff_1v62_85 --samples 20` on commit 4cc2ac9) code 15 read
259.0 to 295.4 mV (sigma 10.9 mV), above the 250 mV LO limit in every sample, although no sample trims there.
With the LNA halves enlarged for noise (4 um by L 2 um), `make trim-codes` on commit 5a2f66a read 305.0 mV at
code 13 (433.46 MHz) and 285.7 mV at code 15 (424.72 MHz) at ff_1v62_85, and the same 20 samples on that commit
read 268.6 to 297.1 mV at code 15 (sigma 8.2 mV).
Because the 275 mV row's margin there is within three of those sigmas, the row lo_amplitude_top_code_mismatch
now runs code 15 over the same 20 samples in CI, against the specification's 250 mV LO limit.
