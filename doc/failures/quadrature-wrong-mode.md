# Quadrature LO held in the wrong mode

The plan's quadrature cell coupled each tank to the other through a coupling pair of 85 um at L 0.5 um, with
its gates on C_c 0.15 pF and R_b 4 kohm. In the two-cell model of the plan's review (the plan's pairs, tanks and
coupling network on the kit's devices, ideal tail currents in place of the LNA halves, not part of the project),
every start ended with Q leading I, against the plan's Q lagging, and a start forced into either mode stayed
there at ss_1v62_85 and at tt.

## Cause

The C_c, R_b high-pass gives the coupling current a phase lead. Its in-phase part feeds one mode and loads the
other, and in the plan's wiring it fed the mode with Q leading. The plan had the sign the other way round. The
series-R coils favour the mode higher in frequency, but more weakly than the phase lead does.

Both modes stayed stable because the phase lead was weak where it was cheap. The network loads the driving tank by
about omega C_c for each unit of the coupling's in-phase part g_c, so the phase lead pays only while g_c / (omega C_c)
is large. At L 0.5 um the coupling gate's own 0.19 pF left the gate 0.43 of the other tank with a 15 degree lead,
and a larger C_c or a smaller R_b cost LO amplitude. R_b 1 kohm with C_c 0.3 pF turned a forced start at
ss_1v62_85, with 259 mV of LO.

## Attempts

The first three rows are runs of the two-cell model with the wiring swapped (Q into I in phase, I into Q
inverted), both tanks driven in the wrong relation with 200 uA until 0.3 us. The last two are the whole front end
on the start bench of that time, qstart (`signoff sim signoff/quadrature.toml qstart --corner CORNER --samples
0`), since split into qreverse and qforce.

| attempt | forced start | LO |
|---|---|---|
| 1. coupling pair 26 to 52 um at L 0.15 um, C_c 45 to 200 fF, R_b 2 to 6.4 kohm, switching pair at L 0.5 um | turned at ss_1v62_85, except 52 um with C_c 120 fF and R_b 4 kohm; with 52 um, C_c 150 fF and R_b 3 kohm it stayed at ss_1v62_m40 | 163 mV at ff_1v62_85: the short devices' lower threshold took most of the cell's current |
| 2. both pairs at L 0.25 um (85 and 42 um), C_c 0.1 pF, R_b 3 kohm | turned within 0.15 us of release at ss_1v62_85 and ss_1v62_m40 | 312 to 350 mV at ss_1v62_85, ss_1v62_m40 and ff_1v62_85 |
| 3. the same cell on the whole front end | kept; the DC loop gain then read 0.96 at ss_1v62_m40 (failure note "Quadrature gain at ff_1v62_85 under 6 dB") | |
| 4. switching pair back at L 0.5 um (170 um), coupling pair as in 2, R_b 3.4 kohm, whole front end, drive at 433.92 MHz | turned 0.8 us after release at ss_1v62_m40 | |
| 5. R_b 2.4 kohm | turned 0.2 us after release at ss_1v62_m40 | 338.6 mV at ff_1v62_85 (qgain) |

A 0.1% difference between the tanks' coils gave 4.5 degrees of phase error with the 26 um coupling pair and 1.2
to 1.6 degrees with 42 to 52 um (two-cell model at ss_1v62_85 and tt), so the coupling could not simply be made
weaker.

## Fix

The design keeps attempt 5: the switching pair at L 0.5 um for its body effect and DC loop gain, the coupling
pair at L 0.25 um, C_c 0.1 pF and R_b 2.4 kohm.

The forced start first ran its drive at 433.92 MHz. At ff_1v98_m40 the LO at mid-scale runs 9% away from that,
and the drive did not pull the LOs into the wrong mode (Q lagged by 85 degrees at the drive's end), which the
row forced_start_held caught. The drive now runs at the LO's own frequency at the same code, measured by a probe
run. With it, the forced start turned 0.45 to 0.93 us after release over the five corners in the clean-clone CI
run of commit 6a92700, latest at ss_1v62_m40, so the bench reads the lag from 2.2 to 2.5 us.
