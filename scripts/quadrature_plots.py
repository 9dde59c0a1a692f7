#!/usr/bin/env python3
"""Plots of the quadrature front end from the last sign-off run of signoff/quadrature.toml."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasurementError, oscillator, quadrature, waveform  # noqa: E402

TYPICAL = "tt_1v80_27"
FORCED_CORNER = "ss_1v62_m40"
STEP_S = 50e-9


def lag_series(time, lo_i, lo_q, start, stop):
    """Q's LO lag behind I's in consecutive windows of STEP_S from start to stop."""
    centres, lags = [], []
    for opening in np.arange(start, stop - STEP_S * (1 - 1e-9), STEP_S):
        frequency = oscillator.frequency(time, lo_i, opening, opening + STEP_S)
        lags.append(-quadrature.lead_deg(time, lo_i, lo_q, frequency, opening, opening + STEP_S))
        centres.append(opening + STEP_S / 2)
    if not lags:
        raise MeasurementError(f"no {STEP_S * 1e9:.0f} ns window in [{start}, {stop}]")
    return np.array(centres), np.array(lags)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/quadrature/spec",
                        help="the run's spec folder")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    args = parser.parse_args(argv)

    import plots
    import qharness
    try:
        record = waveform.read_table(args.runs / "qgain" / TYPICAL / "gain.txt", ["ifi", "ifq"])
        forced = waveform.read_table(args.runs / "qforce" / FORCED_CORNER / "forced.txt", ["loi", "loq"])
        release = qharness.FORCE_S[1] + qharness.FORCE_RAMP_S
        times, lags = lag_series(forced["time"], forced["loi"], forced["loq"], 0.3e-6, forced["time"][-1])
    except MeasurementError as error:
        sys.exit(f"quadrature_plots: {error}")
    args.plots.mkdir(parents=True, exist_ok=True)
    plots.quadrature_if(args.plots / "quadrature_if_tt.png", record["time"], record["ifi"], record["ifq"], TYPICAL)
    plots.quadrature_forced(args.plots / "quadrature_forced_start.png", times, lags, release, FORCED_CORNER)


if __name__ == "__main__":
    main()
