# Model fault planted in the drawn core's schematic

The first circuit fault for the model was R_s typed ten times small in design/som.spice, meant to move the model's
IF return away from the drawn core and trip the model agreement row. A single-corner run of the model bench on a
patched copy (tt_1v80_27) gave no figure at all: signoff compares each [[cell]] with an extracted key against its
schematic and refused the run ("build/layout/core.spice is not an extraction of this cell"), so the fault never
reached the model.

## Cause

A block that is drawn and extracted cannot differ from its schematic in a front-end run; the check that catches
such a slip is LVS in signoff/core.toml.

## Fix

The fault moved to a block that stays schematic in both the model and the transistors: the shunt match coil typed
as 4.3 nH (match_coil_tenfold_small). It moves the model's R_in and gain and is caught by the s11 row, in the
clean-clone CI run of commit 400721c.
