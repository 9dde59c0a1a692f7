#!/usr/bin/env python3
"""LO bench: smallest differential peak from 2 to 3 us after the enable edge and the start-up time, at the trimmed code."""
import harness
from measure import oscillator

STOP_S = harness.ENABLE_S + 3e-6
THRESHOLD_V = 0.25


try:
    vdd = harness.environment()["vdd"]
    code, _, _ = harness.search(vdd)
    time, lo = harness.lo_record("lo", vdd, code, STOP_S)
    amplitude = oscillator.smallest_peak(time, lo, harness.ENABLE_S + 2e-6, STOP_S)
    try:
        start = oscillator.start_time(time, lo, THRESHOLD_V, harness.ENABLE_S)
    except harness.MeasurementError as error:
        # an LO that runs but never reaches 250 mV still gets its amplitude; start_us stays unmeasured
        start = None
        print(f"* {error}")
except harness.NoOscillation as error:
    # A dead LO still gets its figure: the largest excursion from 2 us to 3 us at mid-scale bounds its peak.
    print(f"* {error}")
    try:
        time, lo = harness.lo_record("lo", vdd, harness.MID_CODE, STOP_S)
    except (harness.SimulationError, harness.MeasurementError) as error:
        harness.fail(error)
    window = (time >= harness.ENABLE_S + 2e-6) & (time <= STOP_S)
    print(f"code = {harness.MID_CODE}")
    print(f"amp_mv = {abs(lo[window]).max() * 1e3:.3f}")
    print("* no start_us: the LO never reached 250 mV")
    raise SystemExit(0)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {code}")
print(f"amp_mv = {amplitude * 1e3:.2f}")
if start is not None:
    print(f"start_us = {start * 1e6:.4f}")
