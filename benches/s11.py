#!/usr/bin/env python3
"""S11 bench: input reflection at 433.92 MHz into 50 ohm, with the LO held at its symmetric equilibrium."""
import harness

try:
    vdd = harness.environment()["vdd"]
    s11 = harness.s11_db(harness.fixture(vdd, harness.MID_CODE, enable=False))
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"s11_db = {s11:.3f}")
