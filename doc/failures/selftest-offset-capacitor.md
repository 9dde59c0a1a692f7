# Self-test offset capacitor too large

The first selftest run on the real front end gave 10101111 with the offset capacitor on di_p and
10100000 with it on di_n, at tt with the LO at 311 mV.

## Cause

The StrongARM's integrating nodes are only a few fF, so 1 fF on one of them moves the trip by about
33 mV (comparator alone at tt, input common mode 0.4 V). The 2 fF first used gave more than 40 mV, larger
than the detector's whole margin between det and rep at the LO amplitude, and about fifteen times the
comparator's offset budget of 2.7 mV.

## Fix

The deck uses 0.25 fF, which gives -8 mV on di_p and +9 mV on di_n, three times the budget. Both words
read 10101111 at tt. The comparator is unchanged.
