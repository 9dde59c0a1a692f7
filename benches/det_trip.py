#!/usr/bin/env python3
"""Trip amplitude of the LO detector from the table that benches/det.sp writes."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, detector, waveform  # noqa: E402


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"det_trip: {missing.args[0]} is not set: the bench runs under signoff")
    try:
        table = waveform.read_table(folder / "det_wave.txt", ["v(clk)", "v(flag)", "lo"])
        trip = detector.trip_amplitude(table["time"], table["v(clk)"], table["v(flag)"], table["lo"], vdd)
    except MeasurementError as error:
        sys.exit(f"det_trip: {error}")
    print(f"trip_mv = {trip * 1e3:.2f}")


if __name__ == "__main__":
    main()
