# Detector trip moved with the ramp rate

With 1 pF on det and rep the det bench read 161.9 mV at tt with its ramp of 32 mV/us, 157.7 mV at
16 mV/us and 157.2 mV at 8 mV/us. The lag budget for the ramp is 1 mV.

## Cause

The difference was not lag. At equal LO amplitude det - rep agreed within 0.2 mV in the three runs,
which is less than 1 mV of amplitude. The comparator tripped at det - rep between -0.6 and -1.5 mV,
because det - rep carried 1.45 mV peak to peak of LO ripple and kickback recovery in the 4 ns before each
strobe. The strobe takes a new LO phase every period, and a slower ramp gives more strobes near the
threshold, so a favourable phase is found at a lower amplitude.

## Fix

det and rep each carry 2 pF. The trip is then 161.8 mV at 32 mV/us and 159.3 mV at 8 mV/us. The rest
comes from the strobe phase and is part of the trip's spread in use, where the strobe phase is random.
The bench keeps its ramp of 32 mV/us.
