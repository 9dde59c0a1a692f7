#!/usr/bin/env python3
"""Quadrature gain bench: each path's gain, the I/Q balance at the IF pins and the LOs, with a -50 dBm tone 1 MHz
above the trimmed LO."""
import math

import harness
import qharness

try:
    record = qharness.gain_record(harness.environment()["vdd"])
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

paths = record["paths"]
print(f"code = {record['code']}")
print(f"lo_mhz = {record['lo_hz'] / 1e6:.4f}")
print(f"if_mhz = {record['if_hz'] / 1e6:.4f}")
print(f"trim_error_pct = {abs(record['search_hz'] / harness.TARGET_HZ - 1) * 100:.3f}")
print(f"q_lag_deg = {record['lag_deg']:.2f}")
print(f"lo_i_mv = {record['lo_i'] * 1e3:.1f}")
print(f"lo_q_mv = {record['lo_q'] * 1e3:.1f}")
print(f"start_us = {max(record['start_i'], record['start_q']):.4f}")
print(f"gain_i_db = {20 * math.log10(paths['amplitude_i'] / harness.GAIN_EMF_V):.3f}")
print(f"gain_q_db = {20 * math.log10(paths['amplitude_q'] / harness.GAIN_EMF_V):.3f}")
print(f"phase_error_deg = {paths['phase_error_deg']:.3f}")
print(f"imbalance_db = {paths['imbalance_db']:.3f}")
print(f"image_rejection_db = {paths['image_rejection_db']:.2f}")
print(f"if_offset_i_mv = {record['offset_i'] * 1e3:.3f}")
print(f"if_offset_q_mv = {record['offset_q'] * 1e3:.3f}")
print(f"idd_ma = {record['idd'] * 1e3:.4f}")
