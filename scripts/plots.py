#!/usr/bin/env python3
"""Draw the README's plots from the tables that the last signoff run left in build/signoff/downmix."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import waveform  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "downmix" / "spec"
OUT = ROOT / "doc" / "plots"
CORNER = "tt_1v80_27"


def lo_startup():
    table = waveform.read_table(RUNS / "lo" / CORNER / "lo.txt", ["lo"])
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(table["time"] * 1e6, table["lo"] * 1e3, linewidth=0.3)
    axis.axhline(250, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-250, color="grey", linestyle="--", linewidth=0.8)
    axis.set(xlabel="time from 0 (enable at 10 ns) [us]", ylabel="tank_p - tank_n [mV]",
             title=f"LO start-up at {CORNER}, trimmed code (lo bench)")
    figure.tight_layout()
    figure.savefig(OUT / "lo_startup_tt.png")


def if_output():
    table = waveform.read_table(RUNS / "gain" / CORNER / "gain.txt", ["ifd"])
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    keep = table["time"] >= 1.5e-6
    axis.plot(table["time"][keep] * 1e6, table["ifd"][keep] * 1e3, linewidth=0.6)
    axis.set(xlabel="time [us]", ylabel="if_p - if_n [mV]",
             title=f"IF at {CORNER}, -50 dBm tone at f_LO + 1 MHz (gain bench)")
    figure.tight_layout()
    figure.savefig(OUT / "if_output_tt.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    lo_startup()
    if_output()
