#!/usr/bin/env python3
"""LO bench: smallest differential peak from 2 to 3 us after the enable edge and the start-up time, at the trimmed code."""
import harness
from measure import oscillator

STOP_S = harness.ENABLE_S + 3e-6
THRESHOLD_V = 0.25

try:
    vdd = harness.environment()["vdd"]
    code, _, _ = harness.search(vdd)
    data = harness.simulate("lo", harness.fixture(vdd, code), STOP_S, ["lo"], [harness.LO_LET], harness.LO_SAVES)
    time, lo = data["time"], data["lo"]
    amplitude = oscillator.smallest_peak(time, lo, harness.ENABLE_S + 2e-6, STOP_S)
    start = oscillator.start_time(time, lo, THRESHOLD_V, harness.ENABLE_S)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {code}")
print(f"amp_mv = {amplitude * 1e3:.2f}")
print(f"start_us = {start * 1e6:.4f}")
