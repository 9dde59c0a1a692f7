# First LO flag reads 0 at ss_1v62_85

The selftest deck gave 10100111 for both sequences at ss_1v62_85 (LO 260 mV over the last three
strobes), while tt_1v80_27 and ff_1v98_m40 gave 10101111.

## What was seen

A run of the same deck with the detector nodes saved showed the differential LO below 0.5 mV from the
bias enable at 4.5 us until about 8.3 us, and 260 mV from 9.2 us on. The held 1 mV imbalance ends 0.5 us
after the enable, the tank rings down, and growth starts about 4 us after the enable. At the first LO
strobe (4 us after the enable) det was 0.495 V against rep 0.524 V, and at the later strobes det was
0.535 V. vbn had settled within 1 us of the enable.

## Cause and fix

The sequencer and the deck behave as planned: the late start is a front-end start-up at the slow, hot
corner, which is what the first LO strobe is meant to catch. The lo bench's start-up row at the same
corner is where it must be mended. ss_1v62_m40 was not run.
