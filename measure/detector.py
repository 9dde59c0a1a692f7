import numpy as np

from . import MeasurementError
from ._trace import number, trace
from .oscillator import crossings

SETTLED = 0.9  # share of the strobe period after the edge at which the latch is read
WINDOW_S = 5e-9  # LO record before each strobe edge that gives its amplitude


def _vertex(time, value, index):
    # A parabola through the sample and its neighbours finds the true extremum between coarse steps.
    if index == 0 or index == time.size - 1:
        return value[index]
    offsets = time[index - 1:index + 2] - time[index]
    curve, slope, level = np.polyfit(offsets, value[index - 1:index + 2], 2)
    if curve == 0:
        return value[index]
    apex = -slope / (2 * curve)
    if not offsets[0] <= apex <= offsets[2]:
        return value[index]
    return level - slope * slope / (4 * curve)


def peak_amplitude(time, value, start, stop):
    """Half the peak-to-peak of value inside [start, stop], with each extremum refined by a parabola."""
    time, value = trace(time, value)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 3:
        raise MeasurementError(f"{inside.size} samples in [{start}, {stop}], need at least 3")
    high = inside[np.argmax(value[inside])]
    low = inside[np.argmin(value[inside])]
    return 0.5 * (_vertex(time, value, high) - _vertex(time, value, low))


def strobe_decisions(time, strobe, flag, vdd):
    """Rising strobe edges and the latch level each one leaves, read late in the following period."""
    time, strobe = trace(time, strobe, "strobe")
    _, flag = trace(time, flag, "flag")
    vdd = number(vdd, "vdd", positive=True)
    try:
        edges = crossings(time, strobe - vdd / 2)
    except MeasurementError:
        raise MeasurementError("the strobe never rises") from None
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} strobe edge, need at least 2")
    period = np.diff(edges)
    reads = edges[:-1] + SETTLED * period
    levels = np.interp(reads, time, flag)
    unsettled = np.flatnonzero((levels > 0.1 * vdd) & (levels < 0.9 * vdd))
    if unsettled.size:
        first = unsettled[0]
        raise MeasurementError(f"flag at {levels[first]:.3f} V after the strobe at {edges[first]:.6g} s "
                               "is neither low nor high")
    return edges[:-1], levels > vdd / 2


def trip_amplitude(time, strobe, flag, lo, vdd, window=WINDOW_S):
    """LO peak amplitude at the first strobe whose decision is 1."""
    time, lo = trace(time, lo, "lo")
    window = number(window, "window", positive=True)
    edges, decisions = strobe_decisions(time, strobe, flag, vdd)
    tripped = np.flatnonzero(decisions)
    if tripped.size == 0:
        raise MeasurementError(f"the flag never trips in {edges.size} strobes")
    edge = edges[tripped[0]]
    if edge - window < time[0]:
        raise MeasurementError(f"the strobe at {edge:.6g} s has less than {window:.3g} s of LO before it")
    return peak_amplitude(time, lo, edge - window, edge)
