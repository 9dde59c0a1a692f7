#!/usr/bin/env python3
"""Trim bench: the code whose LO lies nearest 433.92 MHz, its distance from it, and the bank's span."""
import harness

try:
    vdd = harness.environment()["vdd"]
    code, frequency, measured = harness.search(vdd)
    # the ends of the bank show that the switches turn on at this corner
    for end in (0, 15):
        if end not in measured:
            measured[end] = harness.lo_frequency(vdd, end)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {code}")
print(f"f_mhz = {frequency / 1e6:.4f}")
print(f"error_pct = {abs(frequency - harness.TARGET_HZ) / harness.TARGET_HZ * 100:.4f}")
print(f"f_code0_mhz = {measured[0] / 1e6:.4f}")
print(f"f_code15_mhz = {measured[15] / 1e6:.4f}")
print(f"span_pct = {(measured[0] / measured[15] - 1) * 100:.3f}")
