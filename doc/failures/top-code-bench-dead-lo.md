# Tank-lead fault not caught by the top-code bench

In the clean-clone CI run of commit 41c9e7f the planted fault tank_lead_hundredfold (one tank half's strap at
20 ohm) was not caught. On the circuit with the 4.7 um resistor unit the fault kills the LO at code 15 outright
(37 mV of excursion), and the lo_code bench, which read only a running LO, exited with "1 zero crossings" and
gave no figure, which signoff does not count as the row going from pass to fail.

## Fix

A dead LO still gets a figure, as in the lo bench: the largest excursion in the window bounds its peak, and the
bench says that no LO ran. With the fault patched into a copy of the tree, `signoff sim signoff/downmix.toml
lo_code --corner ff_1v62_85` read 37.11 mV against the row's 275 mV, and the fault was caught in every clean-clone
CI run from commit aa38a14 on.
