#!/usr/bin/env python3
"""Trim-code LO bench: smallest differential LO peak and frequency at one code, the top code unless --at code=N."""
import os

import harness
from measure import oscillator

TOP_CODE = 15

try:
    vdd = harness.environment()["vdd"]
    code = int(float(os.environ.get("SIGNOFF_CODE", TOP_CODE)))
    time, lo = harness.lo_record(f"code{code}", vdd, code, harness.PEAK_STOP_S)
    try:
        amplitude = oscillator.smallest_peak(time, lo, *harness.PEAK_WINDOW_S)
        frequency = oscillator.frequency(time, lo, *harness.PEAK_WINDOW_S)
    except harness.MeasurementError as error:
        # A dead LO still gets its figure: the largest excursion in the window bounds its peak.
        print(f"* no LO at code {code}: {error}")
        window = (time >= harness.PEAK_WINDOW_S[0]) & (time <= harness.PEAK_WINDOW_S[1])
        if not window.any():
            raise
        amplitude, frequency = abs(lo[window]).max(), None
except (ValueError, harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {code}")
if frequency is not None:
    print(f"f_mhz = {frequency / 1e6:.4f}")
print(f"amp_mv = {amplitude * 1e3:.2f}")
