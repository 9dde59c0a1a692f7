"""Plots of the datasheet, drawn from arrays that scripts/datasheet.py has read and checked."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

SIZE = (6, 3)
DPI = 100
TARGET_MHZ = 433.92


def _figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# TRANSIENTS AT THE TYPICAL CORNER
def lo_startup(path, time, lo, corner, threshold_mv=250.0):
    figure, axis = _figure()
    axis.plot(time * 1e6, lo * 1e3, linewidth=0.3)
    for level in (threshold_mv, -threshold_mv):
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axis.set(xlabel="time from 0 (enable at 10 ns) [us]", ylabel="tank_p - tank_n [mV]",
             title=f"LO start-up at {corner}, trimmed code (lo bench)")
    _save(figure, path)


def if_output(path, time, ifd, corner, after_s=1.5e-6):
    figure, axis = _figure()
    keep = time >= after_s
    axis.plot(time[keep] * 1e6, ifd[keep] * 1e3, linewidth=0.6)
    axis.set(xlabel="time [us]", ylabel="if_p - if_n [mV]",
             title=f"IF at {corner}, -50 dBm tone at f_LO + 1 MHz (gain bench)")
    _save(figure, path)


# SWEEPS OVER THE CORNERS
def s11(path, curves, limit_db):
    figure, axis = _figure()
    for corner, (frequency, level) in curves.items():
        axis.plot(frequency / 1e6, level, linewidth=1.0, label=corner)
    axis.axhline(limit_db, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(TARGET_MHZ, color="grey", linestyle=":", linewidth=0.8)
    axis.set(xlabel="frequency [MHz]", ylabel="S11 [dB]", title="Input reflection into 50 ohm (s11 bench)")
    axis.legend(fontsize=6)
    _save(figure, path)


def trim(path, points, model):
    figure, axis = _figure()
    for index, corner in enumerate(points):
        colour = f"C{index}"
        codes, frequency = points[corner]
        axis.plot(codes, frequency, "o", color=colour, markersize=3, label=corner)
        if corner in model:
            axis.plot(*model[corner], color=colour, linewidth=0.8)
    axis.axhspan(0.99 * TARGET_MHZ, 1.01 * TARGET_MHZ, color="grey", alpha=0.2, linewidth=0)
    axis.set(xlabel="trim code", ylabel="f_LO [MHz]", xticks=range(0, 16, 3),
             title="LO against trim code (points: trim bench, lines: model)")
    axis.legend(fontsize=6)
    _save(figure, path)


def trip_histogram(path, trips, low, high, corner):
    figure, axis = _figure()
    axis.hist(trips, bins=10, color="C0")
    for limit in (low, high):
        axis.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set(xlabel="trip [mV differential peak]", ylabel="samples",
             title=f"Detector trip, {len(trips)} mismatch samples at {corner} (det bench)")
    _save(figure, path)


# MODEL
def gain_vs_if(path, curves):
    figure, axis = _figure()
    for corner, (frequency, gain) in curves.items():
        axis.plot(frequency / 1e6, gain, linewidth=1.0, label=corner)
    axis.set(xlabel="IF [MHz]", ylabel="conversion gain [dB]", xscale="log",
             title="Conversion gain against IF (model)")
    axis.legend(fontsize=6)
    _save(figure, path)


def compression(path, power_in, power_out, p1db, corner):
    figure, axis = _figure()
    axis.plot(power_in, power_out, linewidth=1.0, label="model")

    # Small-signal line through the lowest input power
    gain = power_out[0] - power_in[0]
    axis.plot(power_in, power_in + gain, color="grey", linestyle="--", linewidth=0.8, label="small signal")

    if p1db is not None:
        at = float(np.interp(p1db, power_in, power_out))
        axis.plot([p1db], [at], "o", color="C3", markersize=4)
        axis.annotate(f"P1dB {p1db:.1f} dBm", (p1db, at), textcoords="offset points", xytext=(6, -12), fontsize=7)
    axis.set(xlabel="input power [dBm]", ylabel="IF output power [dBm]",
             title=f"Compression at {corner} (model)")
    axis.legend(fontsize=6)
    _save(figure, path)


# QUADRATURE FRONT END
def quadrature_if(path, time, if_i, if_q, corner, after_s=1.4e-6):
    figure, axis = _figure()
    keep = time >= after_s
    axis.plot(time[keep] * 1e6, if_i[keep] * 1e3, linewidth=0.6, label="I: if_ip - if_in")
    axis.plot(time[keep] * 1e6, if_q[keep] * 1e3, linewidth=0.6, label="Q: if_qp - if_qn")
    axis.set(xlabel="time [us]", ylabel="IF [mV]",
             title=f"I and Q IF at {corner}, tone at f_LO + 1 MHz (qgain)")
    axis.legend(fontsize=6)
    _save(figure, path)


def quadrature_forced(path, times, lags, release_s, corner):
    figure, axis = _figure()
    axis.plot(times * 1e6, lags, "o-", markersize=2, linewidth=0.8)
    for level in (90, -90):
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(release_s * 1e6, color="grey", linestyle=":", linewidth=0.8)
    axis.set(xlabel="time [us], drive released at the dotted line", ylabel="Q's LO lag behind I [deg]",
             ylim=(-180, 180), yticks=range(-180, 181, 90),
             title=f"Start forced into the wrong mode at {corner} (qforce)")
    _save(figure, path)
