#!/usr/bin/env python3
"""Quadrature forced-start bench: both tanks driven with Q leading I until the bias has settled, then released, at
mid-scale trim; Q's LO lag before the release and at the end, and the time it takes to turn."""
import harness
import numpy as np
import qharness
from measure import oscillator

STOP_S = 2.5e-6
WINDOW_S = 0.3e-6
STEP_S = 50e-9

try:
    vdd = harness.environment()["vdd"]

    # the LO's own frequency at this code, for the drive
    time, loi, _ = qharness.lo_record("probe", vdd, harness.MID_CODE, harness.PROBE_STOP_S)
    drive_hz = oscillator.frequency(time, loi, *harness.PROBE_WINDOW_S)

    time, loi, loq = qharness.lo_record("forced", vdd, harness.MID_CODE, STOP_S, force_hz=drive_hz)
    _, end = qharness.FORCE_S
    # the drive must really have held the wrong mode before its release
    held, _ = qharness.q_lag_deg(time, loi, loq, end - 0.1e-6, end)
    final, _ = qharness.q_lag_deg(time, loi, loq, STOP_S - WINDOW_S, STOP_S)

    # time from the drive's release until Q lags again, in 50 ns windows
    release = end + qharness.FORCE_RAMP_S
    turn = None
    for opening in np.arange(release, STOP_S - STEP_S, STEP_S / 2):
        if qharness.q_lag_deg(time, loi, loq, opening, opening + STEP_S)[0] > 45:
            turn = opening + STEP_S - release
            break
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"drive_mhz = {drive_hz / 1e6:.3f}")
print(f"lag_held_deg = {held:.2f}")
print(f"lag_forced_deg = {final:.2f}")
if turn is None:
    print("* Q did not lag again before the end of the forced run")
else:
    print(f"turn_us = {turn * 1e6:.3f}")
