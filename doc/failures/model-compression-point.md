# Model finds no compression point

The first model of compression took the halves' large-signal current through the match and let the pair
commutate the whole drain-current waveform through a tail-held sweep. Its gain fell less than 1 dB up to +15 dBm
at tt_1v80_27, ss_1v62_m40 and ff_1v98_m40, and only above 0 dBm at the other two corners (clean-clone CI run of
commit 66dc33d). The transients of the whole front end at tt kept their gain to -15 dBm and lost the LO by -10 dBm
(the LO pulled to 340 MHz), so the model's figure was not credible.

## Cause

A common-gate stage behind a resonant match delivers nearly the available RF current whatever its conductance,
and a square-law half keeps its fundamental linear, so neither the LNA nor the commutation compresses at these
levels. What ends the range is the IF swing. At -15 dBm the transient shows 0.32 V peak between the centre taps
and 0.29 V between the sources. The source offset nearly cancels the gate offset, so the LO survives, but the
device whose drain falls and whose source rises runs out of drain voltage and can carry no more of the stack.

## Fix

The pair's IF loop is solved in large signal on the device's 2-D sweep, with the LO at each slow offset, and the
IF clips at the largest slow current that the pair carries. The model bench now prints p1db_dbm at every corner
(-15.2 dBm at ss_1v62_m40 to -12.3 dBm at ff_1v62_85, -14.1 dBm at tt, in the clean-clone CI run of commit
9c41be9).
The source axis of the 2-D sweep was raised from 1.2 V to 1.6 V, because at ff_1v98_m40 the sources sit near
1.2 V and left the sweep once the LO swung.
