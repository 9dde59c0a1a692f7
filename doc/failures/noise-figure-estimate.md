# Noise figure far above 8 dB

The stretch row asks for a double-sideband noise figure of at most 8 dB. The model's complete estimate of the
signed-off design was 28.6 dB at tt on the extracted core (model bench of commit fcc825b, `signoff sim
signoff/downmix.toml model --corner tt_1v80_27`). The design kept below reads 24.2 to 28.4 dB over the five corners
in the clean-clone CI run of commit 5a2f66a, 26.3 dB at tt, and the row stays printed as missed. The datasheet
gives the noise budget at every corner.

## What the old estimate missed

The old estimate (18.4 to 20.2 dB) took the RF noise factor of match and LNA from .noise, then added the loads, R_s
and the followers through the averaged pair. It left out the LNA halves and the pair at the IF, took the signal
and the noise from two different pair models, and referred the source to the corner's temperature. The model now
injects every noise current into the conversion matrix that gives the gain: the LNA's at the sources at the RF
and its sidebands (source at 290 K, match coil, halves), the halves' own at the IF, R_s between the sources, each
pair device following its LO cycle, the loads at the centre taps, the coils' and trim bank's loss across each
half, and the followers at the pins. The missing term turned out to be the largest.

## Cause

- The halves are two separate current sources into sa and sb. At the IF their noise difference is a differential
  current at the pair's sources. The pair carries it to the loads as it carries the down-converted signal, and
  only the part that R_s returns is lost. At 1 MHz a half's drain noise was 4.3e-22 A^2/Hz, 0.9e-22 of it
  thermal and the rest flicker (.noise of one 2 um by L 1 um half at 0.25 mA, tt). Against the source's RF
  current commutated at about 2/pi, this term alone was 85% of the IF noise on the schematic.
- The signal meets the IF return's degeneration D = 1 + G_s Z_s / 2 through R_s, and the loads' noise does not.
  R_s's own noise and the halves' IF noise reach the pair only through Z_s, so they scale with D - 1. D is 2.8 at
  tt and is pinned by the DC latch condition: the pair's loop gain G R_A / D must stay at or below 0.95 at every
  corner, and it is 0.906 at ss_1v62_m40 (clean-clone CI run of commit 1a1280e).
- The pair's IF loop raises the signal and the loads' noise alike, so it costs nothing. The old note named it as
  the cause, which was wrong.
- Taking D out by analysis (the loads' part over D squared, R_s's and the halves' IF parts gone, the rest kept)
  gives the floor of this signal path. It was 16.1 dB at tt on the schematic of the signed-off design, where the
  followers' 24 nV/rtHz at the IF pins was more than half of what remained. Reaching 8 dB would take both the
  halves' IF noise gone, which needs D = 1 and so a latched pair, and an IF buffer several times quieter.

## Attempts

Each estimate is the model bench at tt on the schematic (`signoff sim signoff/downmix.toml model --corner
tt_1v80_27 --schematic`, bench of commit 7d82af3 with the change applied). The signed-off design read 26.34 dB
there. Binding rows were run on the schematic at their worst corners with `--samples 0`.

| attempt | change | estimate at tt | binding rows at the worst corner | kept |
|---|---|---|---|---|
| 1 | R_s of eight units instead of nine (D lower) | 25.36 dB | pair_no_latch 0.989 at ss_1v62_m40, above 0.95 | no |
| 2 | halves and reference fingers 4 um by L 2 um instead of 2 um by L 1 um, match coil 30 nH instead of 40 nH | 23.14 dB | S11 -10.84 dB at ff_1v98_m40; gain 7.857 dB, LO 305.4 mV, pair_no_latch 0.857 at ff_1v62_85; pair_no_latch 0.906 and half current 244.7 uA at ss_1v62_m40 | yes |
| 3 | with 2, followers four fingers of 10 um at L 1 um instead of 20 um at L 0.5 um, sinks at 50 uA instead of 25 uA | 22.81 dB | gain 9.873 dB at tt against 9.542 dB with 2 alone; supply current in CI | yes |

- Attempt 1 buys 1 dB and latches the pair. R_s is a count of the loads' unit, so nine is the smallest count that
  keeps the row.
- Attempt 2 gives the halves sixteen times the gate area of a minimum half at the same W/L. A half's drain noise at
  1 MHz falls to 1.8e-22 A^2/Hz, and the halves' current difference sigma from 1.85 to 0.87 uA. Its Cgs lowers the
  coil to 30 nH. A longer L again would put the coil's loss and the match's Q out of reach, and the thermal part,
  0.9e-22 A^2/Hz, stays whatever the area, which puts this lever's limit near 23.5 dB.
- Attempt 3 quarters the followers' flicker and doubles their gm for 50 uA more supply current.

## Fix

Attempts 2 and 3 are kept, and the core was redrawn with the larger halves (layout/core.py, with the LNA islands
0.8 um apart so that the row fits between the vss lines). The clean-clone CI run of commit 5a2f66a met every
binding row at every corner on the extracted core, among them S11 -12.24 dB at ff_1v98_m40, gain 7.60 dB and the
LO 305.2 mV at ff_1v62_85, the LO over 20 mismatch samples 288.3 mV or more, pair_no_latch 0.906 at ss_1v62_m40
and 0.910 over its mismatch samples, and supply current 0.721 mA at tt. Its estimate is 26.3 dB at tt and
24.2 to 28.4 dB over the corners. The model's drive changed in the same work (failure note "Model's gain 1.6 dB
under the transistors after the LNA halves grew"): with the vg bounce that the larger halves cause now in the
drive, the estimate at tt on the extracted core went from 25.23 dB (CI run of commit ce3e0e6) to 26.3 dB, so
the attempts' estimates above, made with the earlier drive, read about 1 dB low against it.

The floor at D = 1 is 16.1 dB at tt and 14.2 to 18.1 dB over the corners in that run, with the loads, the
followers and the pair the largest of what remains. The 8 dB row is out of reach of this architecture: the
halves' IF noise goes only with D = 1, which latches the pair, and what remains at D = 1 is still 6 to 10 dB
above the row. The row stays printed as missed with the figure above.
