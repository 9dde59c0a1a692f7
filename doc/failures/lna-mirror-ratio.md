# LNA halves 16% above their current

The first cut drew the LNA reference as one 1 um finger against the halves' five 5 um fingers, a ratio of 25.
The operating point of a development deck (core, coils, bias and IF buffer) at tt_1v80_27 gave 0.29 mA a half instead of 0.25 mA, and ct sat at 1.365 V.

## Cause

A 1 um wide nfet_01v8 has a higher threshold than a 5 um finger (narrow-width effect), so at the same gate
voltage the halves carry more than 25 times the reference current. The drain voltages differ by only 0.15 V,
which accounts for about 2%.

## Fix

The reference is 1.16 um wide, which gives 0.25 mA a half at tt. A reference drawn from the halves' own 5 um
finger would track better across corners but costs 50 uA, so it was not taken.
