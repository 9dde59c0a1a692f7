#!/usr/bin/env python3
"""Quadrature start-up bench: Q's LO lag after a start from the reversed imbalance and after a start forced into
the wrong mode, at mid-scale trim."""
import harness
import numpy as np
import qharness
from measure import oscillator

REVERSED_STOP_S = 1.2e-6
FORCED_STOP_S = 2.5e-6
WINDOW_S = 0.3e-6
STEP_S = 50e-9

try:
    vdd = harness.environment()["vdd"]
    time, loi, loq = qharness.lo_record("reversed", vdd, harness.MID_CODE, REVERSED_STOP_S, imbalance=-1)
    reversed_lag, reversed_hz = qharness.q_lag_deg(time, loi, loq, REVERSED_STOP_S - WINDOW_S, REVERSED_STOP_S)
    # untrimmed, so the LO's size is printed but judged only at the trimmed code (qgain)
    reversed_lo = min(oscillator.smallest_peak(time, lo, REVERSED_STOP_S - WINDOW_S, REVERSED_STOP_S)
                      for lo in (loi, loq))

    time, loi, loq = qharness.lo_record("forced", vdd, harness.MID_CODE, FORCED_STOP_S, force_hz=reversed_hz)
    _, end = qharness.FORCE_S
    forced_lag, _ = qharness.q_lag_deg(time, loi, loq, FORCED_STOP_S - WINDOW_S, FORCED_STOP_S)
    # the drive must really have held the wrong mode before its release
    held_lag, _ = qharness.q_lag_deg(time, loi, loq, end - 0.1e-6, end)

    # time from the drive's release until Q lags again, in 50 ns windows
    release = end + qharness.FORCE_RAMP_S
    turn = None
    for opening in np.arange(release, FORCED_STOP_S - STEP_S, STEP_S / 2):
        if qharness.q_lag_deg(time, loi, loq, opening, opening + STEP_S)[0] > 45:
            turn = opening + STEP_S - release
            break
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"lag_reversed_deg = {reversed_lag:.2f}")
print(f"lo_reversed_mv = {reversed_lo * 1e3:.1f}")
print(f"lag_held_deg = {held_lag:.2f}")
print(f"lag_forced_deg = {forced_lag:.2f}")
if turn is None:
    print("* Q did not lag again before the end of the forced run")
else:
    print(f"turn_us = {turn * 1e6:.3f}")
