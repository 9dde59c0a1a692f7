#!/usr/bin/env python3
"""Quadrature S11 bench: input reflection at 433.92 MHz into 50 ohm, both LOs at their symmetric equilibrium."""
import harness
import qharness

try:
    vdd = harness.environment()["vdd"]
    s11 = harness.s11_db(qharness.fixture(vdd, harness.MID_CODE, imbalance=0, edge=False))
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"s11_db = {s11:.3f}")
