#!/usr/bin/env python3
"""Latch bench: the pair's DC loop gain from a differential current swept into the tank, up and down."""
import harness
import numpy as np

from measure import waveform

SWEEP_A = 20e-6
STEP_A = 0.5e-6
SLOPE_A = 2e-6  # the slope at the symmetric point is read over +/- this current
FRONT_END = {"tank": ("xfe.tank_p", "xfe.tank_n"), "ct": ("xfe.ct_p", "xfe.ct_n"),
             "coil_ohm": 2 * 3.14159265 * 433.92e6 * 20e-9 / 10}


def sweep(name, body, nodes, direction):
    tank_p, tank_n = nodes["tank"]
    ct_p, ct_n = nodes["ct"]
    body += f"\niinj {tank_n} {tank_p} dc 0"
    start, stop = (-SWEEP_A, SWEEP_A) if direction > 0 else (SWEEP_A, -SWEEP_A)
    control = [f"dc iinj {start} {stop} {direction * STEP_A}", f"let vdiff = v({tank_p}) - v({tank_n})",
               f"let vct = (v({ct_p}) + v({ct_n})) / 2", f"wrdata {name}.txt vdiff vct"]
    table = waveform.read_table(harness.run_deck(name, body, control, f"{name}.txt"))
    order = np.argsort(table["i-sweep"])
    return table["i-sweep"][order], table["vdiff"][order], table["vct"][order]


def slope(current, voltage):
    near = np.abs(current) <= SLOPE_A * (1 + 1e-9)
    if near.sum() < 3:
        raise harness.MeasurementError("fewer than 3 sweep points near zero current")
    return np.polyfit(current[near], voltage[near], 1)[0]


def loop(vdd, body, nodes):
    """Sweeps of the fixture body, whose enable is held at vdd, and the figures they give."""
    held = f"ven en_src 0 {vdd}"
    if held not in body:
        raise harness.SimulationError("the fixture has no held enable source to turn off")
    current, up, centre = sweep("latch_up", body, nodes, 1)
    current_down, down, _ = sweep("latch_down", body, nodes, -1)
    if not np.allclose(current, current_down):
        raise harness.MeasurementError("the up and down sweeps have different points")
    idle_current, idle, _ = sweep("latch_off", body.replace(held, "ven en_src 0 0"), nodes, 1)
    closed = slope(current, up)
    # with the stack off the pair is open, so the tank sees the two loads alone
    opened = slope(idle_current, idle)

    # each load carries half the stack current; the open slope is both loads and both coil halves
    load = opened / 2 - nodes["coil_ohm"]
    ct = np.interp(0.0, current, centre)
    return {"half_ua": (vdd - ct) / load * 1e6, "ct_v": ct, "r_open_ohm": opened, "r_closed_ohm": closed,
            "loop_gain": 1 - opened / closed, "offset_mv": abs(np.interp(0.0, current, up)) * 1e3,
            "hysteresis_mv": np.max(np.abs(up - down)) * 1e3}


def report(figures):
    print(f"half_ua = {figures['half_ua']:.1f}")
    print(f"ct_v = {figures['ct_v']:.4f}")
    print(f"r_open_ohm = {figures['r_open_ohm']:.1f}")
    print(f"r_closed_ohm = {figures['r_closed_ohm']:.1f}")
    print(f"loop_gain = {figures['loop_gain']:.4f}")
    print(f"offset_mv = {figures['offset_mv']:.4f}")
    print(f"hysteresis_mv = {figures['hysteresis_mv']:.4f}")


if __name__ == "__main__":
    try:
        vdd = harness.environment()["vdd"]
        figures = loop(vdd, harness.fixture(vdd, harness.MID_CODE, enable=False, imbalance=False), FRONT_END)
    except (harness.SimulationError, harness.MeasurementError) as error:
        harness.fail(error)
    report(figures)
