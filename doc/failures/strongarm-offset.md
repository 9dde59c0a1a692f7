# Detector trip spread over mismatch

With the first sizes (input pair pfet_01v8_lvt W 10 um L 5 um, tail W 4 um L 0.15 um, cross-coupled
pfets W 2 um and nfets W 1 um at L 0.15 um, one W 2 um L 2 um sink a side) the det bench at tt gave a trip
of 160.6 mV, but the 20 mismatch samples spread from 89.0 to 195.7 mV (sigma 28 mV), and sample 1 missed
the 100 mV limit. The rectifier's slope is about 0.24, so this is 6 to 7 mV of input-referred offset
against a budget of 2.7 mV.

## Cause

The comparator alone had 4.5 mV of offset sigma over 12 seeds, against 2.2 mV expected from its input
pair. The strong tail drove the long, narrow input pair deep into strong inversion (an overdrive near
0.75 V), so the threshold mismatch of the small cross-coupled pfets (about 11 mV each) reached the input
with little attenuation. The single 4 um2 sinks were estimated to add about 1.5 mV between det and rep.

## Fix

Comparator offset over the same 12 seeds, input ramped at 0.2 mV a strobe:

| change | offset sigma |
|---|---|
| first sizes | 4.5 mV |
| input pair W 70 um L 1 um (70 um2, higher gm/ID) | 3.5 mV |
| and tail W 2 um L 0.25 um, which keeps the pair nearer moderate inversion | 2.8 mV |
| and cross-coupled pfets W 8 um, nfets W 2 um, tail W 3 um L 0.25 um | 2.2 mV |

The pfet_01v8_lvt pair alone accounts for 1.8 mV at 70 um2, so little more is to be had from the latch.
The sinks became four bias units each, and the rectifier and replica devices W 30 um L 1 um, which
raised the slope from 0.21 to 0.24. The 20 samples at tt now lie between 145.5 and 175.7 mV (sigma
8.9 mV).
