# Disabled strobe did not clear the flag at ss

With a weak comparator tail (W 1 um L 1 um, chosen for low offset) the det bench read 75 mV at both
ss_1v62_m40 and ss_1v62_85. The latch starts set, and the five strobes before the enable all left it
set, so the first decision of 1 came at the LO amplitude before the enable.

## Cause

At 1.62 V and ss the weak tail charged the 70 um2 input pair's source node too slowly. With det at vss and
rep at vdd, ls_p had reached only 0.44 V when the strobe fell 10 ns after its rising edge, so the latch
was never reset. Decisions after the enable also took most of the strobe's high time.

## Fix

The tail is W 3 um L 0.25 um. At ss_1v62_m40 the comparator clears the latch 2.7 ns after the strobe
edge with rail inputs, and resolves 1 mV of either sign in 3.3 ns. Its offset sigma at tt is 2.2 mV, so
the stronger tail costs little once the cross-coupled pfets are wide.
