# Extracted core five times slower than its schematic

The first front-end run on signoff's own extraction of the drawn core, the lo bench at tt_1v80_27, did not
finish within its 10 minutes; its first 1.4 us search run alone took about 3 minutes against about 45 s on the
schematic.

## Cause

The extraction writes every drawn finger as its own device: the LNA halves and reference become 55 devices, the
pair 60 and the trim switches 60, against 13 lines in the schematic. Each BSIM4 device costs time at every one of
the 23 ps steps, so the transient ran four to five times slower.

## Fix

The project extracts the core itself (layout/extract.tcl, run by `make layout`) with Magic, capacitance only,
and merges parallel fingers with the same terminals into one device with m=N and mult=N. It never merges them
into one wider device, which the kit's model would not treat as the same fingers. signoff simulates that
netlist through the core's `extracted` key, after checking that it matches the schematic and holds Magic's
capacitance. The lo and trim benches at tt then took 4 min 14 s on the extracted core against 4 min 12 s on the
schematic, two at a time on the same machine.

The trim bank's 160 bias resistor segments are still separate devices.
