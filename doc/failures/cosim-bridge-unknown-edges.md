# Extra sequencer clock edges in the co-simulation

The first co-simulated run of the sequencer stepped its sequence twice per tester clock after the first
few microseconds. Bias was on for 4 us instead of 8 us and the LO strobes were 1 ns wide.

## Cause

The adc bridges had in_low = 0.3 vdd and in_high = 0.7 vdd. While the clock edge crossed that window the
bridge output was unknown, and Icarus counts 0 to x and x to 1 as two rising edges (and 1 to x as a falling
edge). Every clock edge was seen twice by the sequencer.

## Fix

Every bridge into the sequencer has in_low = in_high = vdd/2, so no unknown state reaches Icarus. The
tester clock and the flag are buffered by kit cells before the bridges, so their edges are monotonic
through the threshold. The comment in the selftest deck keeps the reason beside the model line.
