#!/usr/bin/env python3
"""Trim bench: the code whose LO lies nearest 433.92 MHz, and its distance from it."""
import harness

try:
    vdd = harness.environment()["vdd"]
    code, frequency, measured = harness.search(vdd)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {code}")
print(f"f_mhz = {frequency / 1e6:.4f}")
print(f"error_pct = {abs(frequency - harness.TARGET_HZ) / harness.TARGET_HZ * 100:.4f}")
