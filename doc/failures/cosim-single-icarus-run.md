# One Icarus run per ngspice process

The selftest deck first covered both offset signs with two transients in one ngspice session
(alterparam, reset, tran). The second transient had a sequencer with no ports ("mismatched
XSPICE/co-simulator input counts: 5/0"), and sdo never shifted. A deck with two d_cosim instances of
the same image failed the same way on the second instance.

## Cause

The ivlng shim runs one VVP simulation per process and cannot restart it after reset.

## Fix

The deck runs one transient with both sequences. It stops between them (stop when time > t_swap),
moves the offset capacitor from di_p to di_n with alter, clears the stop with delete all and resumes.
The sequencer and the front end keep their state across the stop, so the second sequence still runs
without a power cycle.
