# Self-test and gain benches over their five-minute run time

The longest single bench run must stay under 5 minutes. In the clean-clone CI run, where eight runs share the
cores, the selftest bench took 6 to 7 minutes a corner and the gain bench 5 to 6.3 minutes. On its own
(`signoff sim` of one bench at one corner, one thread) the selftest took 5 minutes 2 seconds at tt_1v80_27 and the
gain bench 4 minutes at tt_1v80_27. The gain bench needs a third search run at the other corners. Both benches
were already past their lines in the plan's bench table (2 x 2 minutes and 2 minutes).

## Causes

ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit as soon as the deck holds an
XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in the log). The selftest deck holds the d_cosim
sequencer and its bridges, so its transient took about 2.7 times the time points per LO period of a deck without
them.

The gain bench ran its trim search with 1.6 us runs and then a 5.5 us record with the IF read over 4 us, on the
23 ps step that every front-end run shares.

## Fixes

The selftest deck sets the control variable xtrtol to 3. We ran the first 8 us of the deck at tt in the bench's
own ngspice set-up, four runs sharing the machine, and read the largest differential LO peak from 7 to 8 us.

| step control | LO peak | accepted / rejected points | CPU |
|---|---|---|---|
| 23 ps step limit, trtol 1 | 333.7 mV | | 363 s |
| trtol 1 | 335.1 mV | 36 080 / 14 021 | 60 s |
| trtol 3 | 336.2 mV | 21 067 / 8 679 | 41 s |
| trtol 7 | 341.1 mV | 13 201 / 3 714 | 25 s |

With trtol 3 the selftest bench reads 10101111 twice at tt_1v80_27 in 3 minutes 13 seconds (LO 336.5 mV against
336.2 mV before) and at ss_1v62_85 in 3 minutes 8 seconds (LO 284.5 mV), each on its own.

The search runs stop at 1.4 us and read the LO over 1.1 to 1.4 us. In the lo records of the clean-clone sign-off
run this reads within 0.001% of 1.1 to 1.6 us at all four corners, and the window still opens 0.4 us after the
slowest start (0.70 us at ss_1v62_85). The gain record stops at 3.5 us and reads the IF over 1.5 to 3.5 us, which
is two IF periods. On the gain records of the same run this moved the gain by at most 0.007 dB at any corner, and
lo_drift_pct (now 1.5 to 2.5 us against 2.5 to 3.5 us) by under 0.00002%. The gain bench then took 3 minutes
42 seconds at ss_1v62_m40, its slowest corner, on its own (cg_db 8.591 against 8.579 before).

A longer fixed step would have cut every front-end run, but it moves the LO. Halving the step to 11.5 ps raised
the LO of the tt search run at code 8 from 433.910 MHz to 434.012 MHz (0.024%) with the amplitude unchanged
(327.3 and 327.2 mV). The trapezoidal rule reads an LC period long by about (w h)^2/12, which is 0.03% at 23 ps
and four times that at 46 ps, so the step stays at 23 ps (design review T7). It was later lengthened to 30 ps
after a comparison on the benches (failure note "Front-end step limit").

## In CI

The clean-clone CI run after these fixes took 19 minutes in all, but with eight runs sharing the cores each run
took 1.3 to 1.45 times as long as on its own. The selftest at ff_1v98_m40 took 5.8 minutes there against
4.0 minutes on its own, and the gain bench at ff_1v98_m40 5.1 minutes. A run with six benches at a time
(`signoff run -j 6`) did not shorten them (6.2 minutes for the same selftest) and took 27.5 minutes in all, so
`make check` keeps the default of one run a core. Under eight-way sharing the longest single run is therefore
still over 5 minutes. On its own, the slowest runs measured are the selftest at ff_1v98_m40 (4.0 minutes) and
the gain bench at ss_1v62_m40 (3.7 minutes).
