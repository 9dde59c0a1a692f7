#!/usr/bin/env python3
"""Start-up bench: the LO's start from the enable edge with and without the held 1 mV imbalance, at mid-scale."""
import harness
from measure import oscillator

STOP_S = harness.ENABLE_S + 3e-6
THRESHOLD_V = 0.25


def start(vdd, imbalance):
    time, lo = harness.lo_record("held" if imbalance else "plain", vdd, harness.MID_CODE, STOP_S, imbalance)
    return oscillator.start_time(time, lo, THRESHOLD_V, harness.ENABLE_S)


try:
    vdd = harness.environment()["vdd"]
    held = start(vdd, True)
    try:
        plain = start(vdd, False)
        started = 1
    except harness.MeasurementError:
        # never reached 250 mV in the record, so the record bounds the shift from below
        plain, started = STOP_S - harness.ENABLE_S, 0
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"held_us = {held * 1e6:.4f}")
print(f"plain_started = {started}")
print(f"plain_us = {plain * 1e6:.4f}")
print(f"shift_us = {(plain - held) * 1e6:.4f}")
