#!/usr/bin/env python3
"""Quadrature latch bench: the I cell's DC loop gain from a differential current swept into its tank, up and down."""
import harness
import numpy as np
import qharness

from measure import waveform

SWEEP_A = 20e-6
STEP_A = 0.5e-6
SLOPE_A = 2e-6  # the slope at the symmetric point is read over +/- this current
LETS = ["vdiff = v(xfe.tank_ip) - v(xfe.tank_in)", "vct = (v(xfe.ct_ip) + v(xfe.ct_in)) / 2"]
COIL_OHM = 2 * 3.14159265 * 433.92e6 * 30e-9 / 10 + 0.2


def sweep(name, vdd, enable, direction):
    body = qharness.fixture(vdd, harness.MID_CODE, imbalance=0)
    edge = f"ven en_src 0 pwl(0 0 {harness.ENABLE_S} 0 {harness.ENABLE_S + 200e-12} {vdd})"
    if edge not in body:
        raise harness.SimulationError("the fixture has no enable edge to hold")
    body = body.replace(edge, f"ven en_src 0 {vdd if enable else 0}")
    body += "\niinj xfe.tank_in xfe.tank_ip dc 0"
    start, stop = (-SWEEP_A, SWEEP_A) if direction > 0 else (SWEEP_A, -SWEEP_A)
    control = [f"dc iinj {start} {stop} {direction * STEP_A}", *[f"let {line}" for line in LETS],
               f"wrdata {name}.txt vdiff vct"]
    table = waveform.read_table(harness.run_deck(name, body, control, f"{name}.txt"))
    order = np.argsort(table["i-sweep"])
    return table["i-sweep"][order], table["vdiff"][order], table["vct"][order]


def slope(current, voltage):
    near = np.abs(current) <= SLOPE_A * (1 + 1e-9)
    if near.sum() < 3:
        raise harness.MeasurementError("fewer than 3 sweep points near zero current")
    return np.polyfit(current[near], voltage[near], 1)[0]


try:
    vdd = harness.environment()["vdd"]
    current, up, centre = sweep("latch_up", vdd, True, 1)
    current_down, down, _ = sweep("latch_down", vdd, True, -1)
    if not np.allclose(current, current_down):
        raise harness.MeasurementError("the up and down sweeps have different points")
    idle_current, idle, _ = sweep("latch_off", vdd, False, 1)
    closed = slope(current, up)
    # with the stack off the pairs are open, so the tank sees the two loads alone
    opened = slope(idle_current, idle)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

# each load carries half the cell's current; the open slope is both loads and both coil halves
load = opened / 2 - COIL_OHM
half = (vdd - np.interp(0.0, current, centre)) / load
print(f"half_ua = {half * 1e6:.1f}")
print(f"ct_v = {np.interp(0.0, current, centre):.4f}")
print(f"loop_gain = {1 - opened / closed:.4f}")
print(f"hysteresis_mv = {np.max(np.abs(up - down)) * 1e3:.4f}")
