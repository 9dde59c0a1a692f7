#!/usr/bin/env python3
"""Model check: the model's gain against IF frequency and input level, against transients of the whole front end."""
import concurrent.futures
import csv
import math
import os

import numpy as np

import harness
import model_figures
from measure import mixer, oscillator
from model import frontend

IF_MHZ = (0.5, 1.0, 2.0, 4.0)
LEVELS_DBM = (-50.0, -40.0, -30.0, -25.0, -20.0)
SETTLE_S = 1.4e-6
IF_PERIODS = 2
WORKERS = 4


def transient(vdd, code, search_hz, if_hz, dbm):
    """Gain of one record with a tone if_hz above the searched LO at this available power."""
    emf = frontend.emf_for_dbm(dbm)
    tone = search_hz + if_hz
    stop = SETTLE_S + IF_PERIODS / if_hz * 1.1
    name = f"check_{if_hz / 1e6:g}mhz_{-dbm:g}dbm".replace(".", "p")
    data = harness.simulate(name, harness.fixture(vdd, code, rf_hz=tone, rf_volts=emf), stop, ["lo", "ifd"],
                            [harness.LO_LET, "ifd = v(if_p) - v(if_n)"], [*harness.LO_SAVES, "v(if_p)", "v(if_n)"])
    lo_hz = oscillator.frequency(data["time"], data["lo"], SETTLE_S, stop)
    measured_if = tone - lo_hz
    amplitude = mixer.tone_amplitude(data["time"], data["ifd"], abs(measured_if), SETTLE_S, stop)
    return lo_hz, measured_if, 20 * math.log10(amplitude / emf)


def main():
    try:
        env = harness.environment()
        vdd = env["vdd"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        code, search_hz, _ = harness.search(vdd)
        cases = [(f * 1e6, -50.0) for f in IF_MHZ] + [(1e6, level) for level in LEVELS_DBM if level != -50.0]
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = list(pool.map(lambda case: transient(vdd, code, search_hz, *case), cases))
        lo_hz = float(np.mean([run[0] for run in runs]))
        parts = model_figures.build(vdd, code, lo_hz, lo_hz + 1e6, 1e6, temperature)
        match, sweep, tank, network = parts["match"], parts["sweep"], parts["tank"], parts["network"]
        grid, sources, stack = parts["device_grid"], parts["sources"], parts["stack"]
        result, path = frontend.figures(match, sweep, grid, sources, tank, network, stack, lo_hz + 1e6, lo_hz)
        change = frontend.compression(match, *parts["lna"], parts["grid"], result.lo_mv / 1e3, LEVELS_DBM)
    except (harness.SimulationError, harness.MeasurementError, frontend.ModelError, KeyError, ValueError) as error:
        harness.fail(error)

    rows = []
    for (if_hz, dbm), (lo, measured_if, transistors) in zip(cases, runs):
        try:
            model = 20 * math.log10(frontend.conversion_gain(match, path, sources, tank, network, lo + measured_if, lo))
            if dbm in LEVELS_DBM[:len(change)]:
                model += change[LEVELS_DBM.index(dbm)]
            else:
                model = None
        except frontend.ModelError as error:
            print(f"* model: {error}")
            model = None
        rows.append({"if_mhz": f"{measured_if / 1e6:.4f}", "pin_dbm": f"{dbm:g}", "transistor_db": f"{transistors:.3f}",
                     "model_db": "" if model is None else f"{model:.3f}",
                     "error_db": "" if model is None else f"{model - transistors:.3f}"})
        print(f"* IF {measured_if / 1e6:.3f} MHz, {dbm:g} dBm: transistors {transistors:.3f} dB, model "
              f"{'none' if model is None else f'{model:.3f} dB'}")
    with open(env["dir"] / "model_check.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    errors = [abs(float(row["error_db"])) for row in rows if row["error_db"]]
    print(f"code = {code}")
    print(f"worst_error_db = {max(errors):.3f}")


if __name__ == "__main__":
    main()
