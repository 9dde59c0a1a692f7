# Self-test offset capacitor sized for the wrong comparator

The self-test gives the comparator an offset of each sign by a small capacitor on one integrating node. Its size
was set twice.

## What was seen

On the first StrongARM (small input pair, a few fF at di_p and di_n) 1 fF moved the trip by about 33 mV, and the
2 fF first used read 10100000 in the sequence with the capacitor on di_n, at tt with the LO at 311 mV. 0.25 fF
then gave -8 mV and +9 mV. The final comparator has a 70 um2 low-Vt pfet pair with much larger integrating nodes,
where 1 fF moves the offset by -2.7 mV on di_p and +2.9 mV on di_n, so 0.25 fF gave under 1 mV.

## Cause

The capacitor's effect scales with the capacitance already on the integrating nodes, which changed with the pair.

## Fix

The deck uses 3 fF, about -8 mV and +9 mV with the final comparator, three times the detector's offset budget.
