#!/usr/bin/env python3
"""LO mismatch bench: smallest differential LO peak at the part's own trimmed code, read in that code's search run.
Its search runs stop at 1.1 us and are read over 0.8 to 1.1 us; the other benches' search runs stop at 1.4 us."""
import os

import harness
from measure import mixer, oscillator

runs = {}


def search_run(vdd, code):
    data = harness.simulate(f"search_code{code}", harness.fixture(vdd, code), harness.PEAK_STOP_S,
                            ["lo", "ifd"], [harness.LO_LET, "ifd = v(if_p) - v(if_n)"],
                            [*harness.LO_SAVES, "v(if_p)", "v(if_n)"])
    runs[code] = data
    return oscillator.frequency(data["time"], data["lo"], *harness.PEAK_WINDOW_S)


try:
    vdd = harness.environment()["vdd"]
    # A row can start the search at the code that its corner trims to without mismatch (--at start_code=N), which
    # saves the probe at mid-scale; the search still runs until the code nearest 433.92 MHz is known.
    start = int(float(os.environ.get("SIGNOFF_START_CODE", harness.MID_CODE)))
    if start == harness.MID_CODE:
        code, frequency, _ = harness.search(vdd, measure=lambda code: search_run(vdd, code))
    else:
        code, frequency, _ = harness.nearest_code(lambda code: search_run(vdd, code), start=start)
    data = runs[code]
    time, lo = data["time"], data["lo"]
    amplitude = oscillator.smallest_peak(time, lo, *harness.PEAK_WINDOW_S)

    # offsets over the whole LO periods of the window
    edges = oscillator.crossings(time, lo)
    edges = edges[(edges >= harness.PEAK_WINDOW_S[0]) & (edges <= harness.PEAK_WINDOW_S[1])]
    if edges.size < 3:
        raise harness.MeasurementError(f"{edges.size} rising LO crossings in the window, need 3")
    tank_offset = mixer.average(time, lo, edges[0], edges[-1])
    if_offset = mixer.average(time, data["ifd"], edges[0], edges[-1])
except (ValueError, harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {code}")
print(f"lo_mhz = {frequency / 1e6:.4f}")
print(f"amp_mv = {amplitude * 1e3:.2f}")
print(f"tank_offset_mv = {tank_offset * 1e3:.3f}")
print(f"if_offset_mv = {if_offset * 1e3:.3f}")
