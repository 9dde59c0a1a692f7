#!/usr/bin/env python3
"""Quadrature start-up bench: Q's LO lag after a start from the reversed imbalance and after a start forced into
the wrong mode, at mid-scale trim."""
import harness
import qharness

REVERSED_STOP_S = 1.2e-6
FORCED_STOP_S = 2.0e-6
WINDOW_S = 0.3e-6

try:
    vdd = harness.environment()["vdd"]
    time, loi, loq = qharness.lo_record("reversed", vdd, harness.MID_CODE, REVERSED_STOP_S, imbalance=-1)
    reversed_lag, reversed_hz = qharness.q_lag_deg(time, loi, loq, REVERSED_STOP_S - WINDOW_S, REVERSED_STOP_S)
    # untrimmed, so the LO's size is printed but judged only at the trimmed code (qgain)
    reversed_lo = min(harness.oscillator.smallest_peak(time, lo, REVERSED_STOP_S - WINDOW_S, REVERSED_STOP_S)
                      for lo in (loi, loq))

    time, loi, loq = qharness.lo_record("forced", vdd, harness.MID_CODE, FORCED_STOP_S, force_hz=reversed_hz)
    begin, end = qharness.FORCE_S
    forced_lag, _ = qharness.q_lag_deg(time, loi, loq, FORCED_STOP_S - WINDOW_S, FORCED_STOP_S)
    # the drive must really have held the wrong mode before its release
    held_lag, _ = qharness.q_lag_deg(time, loi, loq, end - 0.1e-6, end)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"lag_reversed_deg = {reversed_lag:.2f}")
print(f"lo_reversed_mv = {reversed_lo * 1e3:.1f}")
print(f"lag_held_deg = {held_lag:.2f}")
print(f"lag_forced_deg = {forced_lag:.2f}")
