# MIM top plates failed Magic's DRC through a stacked via

The first layout script, in Magic Tcl, brought each cap_mim_m3_1 top plate up to metal5 with a via4 placed
directly over the generator's own via3 on the plate. Magic's full rules rejected that via4 when it sat over the
MIM cell from the level above, so the drawing could not pass DRC that way.

## Cause

The stack crossed the cell hierarchy: the via3 belongs to the generated MIM cell and the via4 to the core, and
Magic's rules around the MIM's top plate do not accept a via4 there.

## Fix

The script is now Python. It still generates every device with Magic, places and wires them with klayout.db,
and takes each top plate to metal5 through a via4 placed off the MIM, beside the plate. The core passes DRC in
KLayout's deck and Magic's full rules with no error (signoff/core.toml in the clean-clone CI run of commit
3bda780).
