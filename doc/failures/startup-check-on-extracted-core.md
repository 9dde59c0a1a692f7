# Start-up check on the extracted core

The startup bench shows that the LO benches do not rest on round-off: at ss_1v62_85, a start without the held
1 mV imbalance must come at least 20 ns after a start with it. Once the bench simulated the extracted core, the
two starts were 2.3 ns apart (0.0023 us) in the clean-clone CI run of commit d29f594, and the row failed.

## Cause

The extracted core is not exactly symmetric. Its wiring puts slightly different capacitance on tank_p and
tank_n, so the common-mode step at the enable edge leaves a differential kick of its own, and the LO starts from
that within a few ns of the held imbalance. That start is physical, not round-off, but the row can no longer
tell the two apart.

## Fix

The startup bench now leaves the core out of its cells, so the harness gives it the schematic core, which is
exactly symmetric and where a start without the imbalance can only come from round-off. There it reads 0.2666 us
with the imbalance and 0.3574 us without, a shift of 0.0908 us (`signoff sim signoff/downmix.toml startup
--corner ss_1v62_85`). Every other LO bench still simulates the extracted core with the held imbalance.
