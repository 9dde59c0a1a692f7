# StrongARM held its previous decision

The first comparator drove a NOR SR latch straight from its regeneration nodes ls_p and ls_n. In the
first det transient at tt the flag never set, although det was 7 mV above rep at the last strobes. On its
own, with the latch starting clear, the comparator gave flag = 0 for inp 5 mV above inn and for inp 5 mV
below it.

## Cause

Each ls node saw the gate of one NOR pfet, whose channel is inverted or not depending on the stored
state. With the latch clear, ls_n carried the larger load and lost every race, so the comparator
favoured the decision already stored. The ls nodes are small, so this imbalance outweighed the input.

## Fix

ls_p and ls_n each drive an equal inverter. Both inverters start every decision in the same state, and
their outputs set and reset a NAND latch. The comparator then resolved 0.5 mV of either sign at tt, with
the flag set 2 ns after the strobe edge.
