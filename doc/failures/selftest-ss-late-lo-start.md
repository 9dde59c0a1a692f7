# First LO flag reads 0 at ss_1v62_85

The selftest deck gave 10100111 for both sequences at ss_1v62_85 (LO 260 mV over the last three strobes), while
tt_1v80_27 and ff_1v98_m40 gave 10101111.

## What was seen

A run with the detector nodes saved showed the differential LO below 0.5 mV from the bias enable at 4.5 us until
about 8.3 us, and 260 mV from 9.2 us on. The lo and startup benches at the same corner, whose transients use a
23 ps step limit, start the LO 0.7 to 0.9 us after the enable, with and without the held imbalance.

## Cause

The selftest transient had no step limit. With a 1 mV LO the truncation-error control takes steps of several
nanoseconds, longer than the LO period, so the growth of the oscillation is misrepresented and takes about 4 us.
The front end itself was not at fault. The pair was also widened from 200 um to 300 um at the same time for its
own start-up margin (see lo-amplitude-ss-hot).

## Fix

The deck drives an idle RC with a sine at the LO frequency that starts at each bias enable and decays in 0.25 us,
so the truncation control keeps LO-rate steps while the LO grows. A 50 ps limit on the whole record also passed
but took 9 minutes of CPU, a 100 ps limit 5.2 minutes, and pulse trains that force breakpoints about 6 minutes.
With the decaying sine the deck reads 10101111 twice at ss_1v62_85, with the LO at 284 mV, in 2.7 minutes of CPU
(`signoff sim` of the selftest bench at that corner). Without any of these it read 10100111 first.
