# LNA row too wide for the core after the halves grew

Drawing the LNA halves and the reference as 4 um by L 2 um fingers made the LNA row wider. Its metal2 buses then
ended 0.085 um from the vss side lines, and the core's DRC failed on metal2 spacing in both decks (KLayout m2.2,
ten places; Magic met2.2, 120 places) at the row's two ends (`signoff run signoff/core.toml` on the working tree
of commit ce3e0e6 before the fix). LVS still matched.

## Cause

The row's width is the fingers' and the islands' gaps, and the side lines sit at a fixed distance from the axis.
The longer fingers used up the room that the old row left at each end.

## Fix

The islands stand 0.8 um apart instead of 1.0 um (LNA_GAP in layout/core.py), which takes 1 um off each end.
DRC and LVS pass and the core keeps its 0.0991 mm2.
