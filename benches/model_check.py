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
LEVELS_DBM = (-50.0, -40.0, -30.0, -25.0, -20.0, -15.0, -10.0)
# the IF network's block runs end at 10 MHz; a tone further from the LO has no IF to read
IF_BAND_HZ = 10e6
SETTLE_S = 1.4e-6
IF_PERIODS = 2
WORKERS = 4


def transient(vdd, code, search_hz, if_hz, dbm):
    """LO, IF and gain of one record with a tone if_hz above the searched LO at this available power.

    A strong tone can pull the LO or stop it; such a record has no gain, and its note says why.
    """
    emf = frontend.emf_for_dbm(dbm)
    tone = search_hz + if_hz
    stop = SETTLE_S + IF_PERIODS / if_hz * 1.1
    name = f"check_{if_hz / 1e6:g}mhz_{-dbm:g}dbm".replace(".", "p")
    data = harness.simulate(name, harness.fixture(vdd, code, rf_hz=tone, rf_volts=emf), stop, ["lo", "ifd"],
                            [harness.LO_LET, "ifd = v(if_p) - v(if_n)"], [*harness.LO_SAVES, "v(if_p)", "v(if_n)"])
    try:
        lo_hz = oscillator.frequency(data["time"], data["lo"], SETTLE_S, stop)
    except harness.MeasurementError as error:
        return None, if_hz, None, f"no LO to read: {error}"
    measured_if = tone - lo_hz
    if abs(measured_if) > IF_BAND_HZ:
        return lo_hz, measured_if, None, f"LO pulled to {lo_hz / 1e6:.1f} MHz, the tone lies outside the IF band"
    amplitude = mixer.tone_amplitude(data["time"], data["ifd"], abs(measured_if), SETTLE_S, stop)
    return lo_hz, measured_if, 20 * math.log10(amplitude / emf), ""


def main():
    try:
        env = harness.environment()
        vdd = env["vdd"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        code, search_hz, _ = harness.search(vdd)
        cases = [(f * 1e6, -50.0) for f in IF_MHZ] + [(1e6, level) for level in LEVELS_DBM if level != -50.0]
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = list(pool.map(lambda case: transient(vdd, code, search_hz, *case), cases))
        measured = [run[0] for run in runs if run[2] is not None]
        if not measured:
            raise harness.MeasurementError("no record has a gain")
        lo_hz = float(np.mean(measured))
        parts = model_figures.build(vdd, code, lo_hz, lo_hz + 1e6, 1e6, temperature)
        match, sweep, tank, network = parts["match"], parts["sweep"], parts["tank"], parts["network"]
        grid, sources, stack = parts["device_grid"], parts["sources"], parts["stack"]
        result, path = frontend.figures(match, sweep, grid, sources, tank, network, stack, lo_hz + 1e6, lo_hz,
                                        parts["rf_ampere"])
        change, _ = frontend.compression(match, *parts["lna"], grid, tank, network, stack, LEVELS_DBM)
        # the 1 dB point on the model bench's finer steps
        fine, first_clip = frontend.compression(match, *parts["lna"], grid, tank, network, stack,
                                                model_figures.COMPRESSION_DBM)
    except (harness.SimulationError, harness.MeasurementError, frontend.ModelError, KeyError, ValueError) as error:
        harness.fail(error)

    rows = []
    for (if_hz, dbm), (lo, measured_if, transistors, note) in zip(cases, runs):
        model = None
        if transistors is not None and dbm in LEVELS_DBM[:len(change)]:
            try:
                model = 20 * math.log10(frontend.conversion_gain(match, path, sources, tank, network,
                                                                 lo + measured_if, lo, parts["rf_ampere"]))
                model += change[LEVELS_DBM.index(dbm)]
            except frontend.ModelError as error:
                print(f"* model: {error}")
                model = None
        if transistors is not None and model is None and not note:
            note = "the model's compression curve ends below this input"
        rows.append({"if_mhz": f"{measured_if / 1e6:.4f}", "pin_dbm": f"{dbm:g}",
                     "lo_mhz": "" if lo is None else f"{lo / 1e6:.4f}",
                     "transistor_db": "" if transistors is None else f"{transistors:.3f}",
                     "model_db": "" if model is None else f"{model:.3f}",
                     "error_db": "" if model is None else f"{model - transistors:.3f}", "note": note})
        print(f"* IF {measured_if / 1e6:.3f} MHz, {dbm:g} dBm: transistors "
              f"{'none' if transistors is None else f'{transistors:.3f} dB'}, model "
              f"{'none' if model is None else f'{model:.3f} dB'} {note}")
    with open(env["dir"] / "model_check.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    errors = [abs(float(row["error_db"])) for row in rows if row["error_db"]]
    try:
        p1db = f"{frontend.one_db_point(model_figures.COMPRESSION_DBM[:len(fine)], fine):.2f} dBm"
    except frontend.ModelError as error:
        p1db = f"none ({error})"
    print(f"* model: 1 dB compression {p1db}, IF first clipped at "
          f"{'no level' if first_clip is None else f'{first_clip:g} dBm'} (steps of 1 dB)")
    print(f"code = {code}")
    print(f"worst_error_db = {max(errors):.3f}")


if __name__ == "__main__":
    main()
