# Self-test bench over its five-minute run time

The selftest bench took 5 minutes 2 seconds at tt_1v80_27 on its own (`signoff sim` of the selftest bench, one
thread) and 6 to 7 minutes a corner inside the clean-clone CI run, where eight runs share the cores. The longest
single bench run must stay under 5 minutes.

## Cause

ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit as soon as the deck holds an
XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in the log). The selftest deck holds the d_cosim
sequencer and its bridges, so its transient took about 2.7 times the time points per LO period of a deck without
them.

## Fix

The deck sets the control variable xtrtol to 3. The first 8 us of the deck at tt, run in the bench's own ngspice
set-up with four runs sharing the machine, gave these largest differential LO peaks from 7 to 8 us:

| step control | LO peak | accepted / rejected points | CPU |
|---|---|---|---|
| 23 ps step limit, trtol 1 | 333.7 mV | | 363 s |
| trtol 1 | 335.1 mV | 36 080 / 14 021 | 60 s |
| trtol 3 | 336.2 mV | 21 067 / 8 679 | 41 s |
| trtol 7 | 341.1 mV | 13 201 / 3 714 | 25 s |

With trtol 3 the selftest bench reads 10101111 twice at tt_1v80_27 in 3 minutes 13 seconds (LO 336.5 mV against
336.2 mV before) and at ss_1v62_85 in 3 minutes 8 seconds (LO 284.5 mV), each from `signoff sim` of the selftest
bench at that corner on its own.
