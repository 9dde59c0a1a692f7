# Quadrature phase error under mismatch at ss_1v62_85

Twenty fixed-seed mismatch samples of the qgain bench at ss_1v62_85 on commit e3bc1f5 read phase errors of
-3.54 to 3.52 degrees and an image rejection down to 30.15 dB, three samples beyond the 3 degree row. The same run
at tt on commit b04716e stayed within 1.76 degrees.
Neither row runs with mismatch in CI.

## Cause

Two things. The bench read the IF over one IF period from 1.3 us, while the IF's DC was still settling, and the
settling leaked into the DFT: the nominal run at ss_1v62_85 read 0.87 degrees over 1.3 to 2.5 us and 0.41 over
1.3 to 3.5 us. And R_b, 0.69 um by 3.9 um of res_high_po, sets the coupling's lead through x = omega R_b
(C_c + C_gate), so its mismatch makes the two cells' leads differ. With R_b as seven units of the loads' 5.73 um
segment the first sample's Q lag moved from 88.1 to 89.7 degrees.

## Attempts

Each row is `signoff sim signoff/quadrature.toml qgain --corner ss_1v62_85 --samples N` on the working tree of
commit 98ea638 (the bench reading two IF periods from 1.4 us) with the change named. The same seeds draw the same
devices where the netlist keeps its instances.

| attempt | samples | phase error | image rejection, least | gain at ff_1v62_85 |
|---|---|---|---|---|
| as committed, R_b 0.69 um wide | 10 | -2.68 to 2.75 degrees | 32.6 dB | 6.71 dB (over one IF period) |
| 1. coupling pair 60 um, C_c 0.14 pF, R_b 1.7 kohm | 10 | first sample -2.94 degrees | 31.5 dB | 6.21 dB |
| 2. C_c 0.15 pF, R_b 1.8 kohm | 10 | first sample -2.77 degrees | 32.3 dB | 6.72 dB |
| 3. R_b 2.85 um wide, l 19.4 um | 20 | -2.40 to 2.52 degrees (-2.40 to 2.02 in the first ten) | 33.1 dB | 6.71 dB |

A stronger coupling left the first sample's error where it was, so the error is not the tank mismatch that
coupling strength divides down.

## Fix

The design keeps attempt 3 and the bench's two IF periods. `make quadrature-matching` records 20 samples at tt and
at ss_1v62_85 outside CI (doc/quadrature_matching_tt_1v80_27.md, doc/quadrature_matching_ss_1v62_85.md). A
mismatch row at ss_1v62_85 in CI would cost about 27 CPU-minutes, which the 170 CPU-minute budget does not hold
beside the single-phase sign-off.
