#!/usr/bin/env python3
"""Quadrature latch bench: the I cell's DC loop gain from a differential current swept into its tank, up and down."""
import harness
import latch
import qharness

I_CELL = {"tank": ("xfe.tank_ip", "xfe.tank_in"), "ct": ("xfe.ct_ip", "xfe.ct_in"),
          "coil_ohm": 2 * 3.14159265 * 433.92e6 * 30e-9 / 10 + 0.2}

try:
    vdd = harness.environment()["vdd"]
    figures = latch.loop(vdd, qharness.fixture(vdd, harness.MID_CODE, imbalance=0, edge=False), I_CELL)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)
latch.report(figures)
