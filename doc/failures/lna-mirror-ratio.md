# LNA halves above their current

The first cut drew the LNA reference as one 1 um finger against the halves' five 5 um fingers, a ratio of 25.
The operating point of a development deck (core, coils, bias and IF buffer) at tt_1v80_27 gave 0.29 mA a half instead of 0.25 mA, and ct sat at 1.365 V.

## Cause

A 1 um wide nfet_01v8 has a higher threshold than a 5 um finger (narrow-width effect), so at the same gate
voltage the halves carry more than 25 times the reference current. The drain voltages differ by only 0.15 V,
which accounts for about 2%.

## Fix

The reference is 1.16 um wide, which gives 0.25 mA a half at tt. A reference drawn from the halves' own 5 um
finger would track better across corners but costs 50 uA, so it was not taken.

## Second cause: the model's nf

The tuned 1.16 um reference fell in another model bin than the halves, and its width held the ratio only at tt.
When the halves were redrawn as 25 fingers of 1 um copying a 1 um reference finger, the half carried 0.279 mA
at tt instead of 0.25 mA (operating point of the s11 deck, `signoff sim signoff/downmix.toml s11 --corner
tt_1v80_27`, schematic). An nfet_01v8 written as w=25 nf=25 carries 29.3 times the current of one w=1 finger at
the same bias in the kit's model, while 25 separate fingers, or m=25 of one finger, carry exactly 25 times
(ngspice operating point, VGS 0.838 V, VDS 0.6 V, tt). The drawn fingers extract as single fingers, so the
schematic ran about 17% above what the layout would.

With the ratio right, two smaller errors showed. The shunt coil's series loss resistance carries the stack
current and lifts the halves' sources by about 6 mV, 5% of their current at gm/ID 9, and the cascode held the
reference's drain 0.15 V below sa.

## Second fix

- Each half is written as m=25 (with mult=25 for the mismatch draw) of the reference's own 1 um finger, and our
  extraction merges the drawn fingers the same way.
- Five reference fingers, drawn among the halves' fingers, carry 52.5 uA from five pfet units of 4.2 um. The 5%
  over 50 uA stands for the coil's drop, which the reference at vss does not see. Five fingers rather than one
  bring the core current's mismatch from about 7% to 3% (sigma).
- The cascode is 20 um wide, so its VGS leaves ref within about 0.15 V of sa.

The latch bench reads 0.252 mA a half at tt on the extracted core and 0.239 to 0.257 mA over the five corners on
the schematic (latch bench, before the core was drawn); 20 mismatch samples at tt on the extracted core give
0.240 to 0.269 mA (sigma 2.5%).
