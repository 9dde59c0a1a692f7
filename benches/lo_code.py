#!/usr/bin/env python3
"""Trim-code LO bench: smallest differential LO peak and frequency at one code, the top code unless --at code=N."""
import os

import harness
from measure import oscillator

TOP_CODE = 15

try:
    vdd = harness.environment()["vdd"]
    code = int(float(os.environ.get("SIGNOFF_CODE", TOP_CODE)))
    time, lo = harness.lo_record(f"code{code}", vdd, code, harness.SEARCH_STOP_S)
    amplitude = oscillator.smallest_peak(time, lo, *harness.SEARCH_WINDOW_S)
    frequency = oscillator.frequency(time, lo, *harness.SEARCH_WINDOW_S)
except (ValueError, harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {code}")
print(f"f_mhz = {frequency / 1e6:.4f}")
print(f"amp_mv = {amplitude * 1e3:.2f}")
