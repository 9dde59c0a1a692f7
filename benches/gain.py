#!/usr/bin/env python3
"""Gain bench: source EMF to differential IF, with a -50 dBm tone 1 MHz above the trimmed LO."""
import math

import harness

try:
    record = harness.gain_record(harness.environment()["vdd"])
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {record['code']}")
print(f"lo_mhz = {record['lo_hz'] / 1e6:.4f}")
print(f"if_mhz = {record['if_hz'] / 1e6:.4f}")
print(f"lo_drift_pct = {(record['late_hz'] / record['early_hz'] - 1) * 100:.4f}")
print(f"lo_mv = {record['lo_peak'] * 1e3:.1f}")
print(f"if_offset_mv = {record['offset'] * 1e3:.3f}")
print(f"cg_db = {20 * math.log10(record['amplitude'] / harness.GAIN_EMF_V):.3f}")
