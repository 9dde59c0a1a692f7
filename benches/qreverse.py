#!/usr/bin/env python3
"""Quadrature reversed-start bench: Q's LO lag after a start from the held imbalance reversed, at mid-scale trim."""
import harness
import qharness
from measure import oscillator

STOP_S = 1.2e-6
WINDOW_S = 0.3e-6

try:
    vdd = harness.environment()["vdd"]
    time, loi, loq = qharness.lo_record("reversed", vdd, harness.MID_CODE, STOP_S, imbalance=-1)
    lag, _ = qharness.q_lag_deg(time, loi, loq, STOP_S - WINDOW_S, STOP_S)
    # untrimmed, so the LO's size is printed but judged only at the trimmed code (qgain)
    smallest = min(oscillator.smallest_peak(time, lo, STOP_S - WINDOW_S, STOP_S) for lo in (loi, loq))
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"lag_reversed_deg = {lag:.2f}")
print(f"lo_reversed_mv = {smallest * 1e3:.1f}")
