# LO 2.4% high at mid-scale on the first cut

The first development transient at tt_1v80_27 (core, coils, bias and IF buffer) with code 1000 ran at 444.5 MHz. The tank MIM had been sized from the 6.73 pF
that each coil half needs, less the pair's gate capacitance and the mid-scale bank only.

## Cause

The trim switches' junctions, the wire loads and the detector taps add about 0.3 pF a half that the first sizing
left out.

## Fix

The fixed MIM was tuned in simulation so that mid-scale lands at 433.9 MHz at tt. It was tuned again after the
pair grew to 300 um (the trim bench then found code 1000 at 417 MHz), to 44.9 um a side.

## On the extracted core

The first extraction of the drawn core put code 8 at 419.8 MHz at tt (trim bench on the extracted core), 3.3%
low. The wiring across each coil half, about 210 fF between ct_p and tank_p, is far above the 40 fF that the
schematic's estimate carried. The tank MIM went from 44.9 um to 42.4 um a side (two units a half), which puts
code 8 at 435.44 MHz on the extracted core (trim bench at tt, 0.35% from 433.92 MHz). The schematic alone now
trims to code 12 at tt.
