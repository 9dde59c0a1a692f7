import numpy as np

from . import MeasurementError
from ._trace import number, trace, window


def _crossings(time, value):
    # Samples at exactly zero take no side, so a waveform that only touches zero does not cross.
    signed = np.flatnonzero(value != 0)
    sides = value[signed] > 0
    change = np.flatnonzero(sides[1:] != sides[:-1])
    before = signed[change]
    after = signed[change + 1]
    rising = sides[change + 1]

    adjacent = after == before + 1
    times = np.empty(before.size)
    fraction = value[before[adjacent]] / (value[before[adjacent]] - value[after[adjacent]])
    times[adjacent] = time[before[adjacent]] + fraction * (time[after[adjacent]] - time[before[adjacent]])
    flat = ~adjacent
    times[flat] = 0.5 * (time[before[flat] + 1] + time[after[flat] - 1])
    return times, rising, before, after


def crossings(time, value, edge="rising"):
    """Times where value crosses zero on the given edge, by linear interpolation."""
    time, value = trace(time, value)
    if edge not in ("rising", "falling"):
        raise MeasurementError(f"edge must be 'rising' or 'falling', not {edge!r}")
    times, rising, _, _ = _crossings(time, value)
    found = times[rising] if edge == "rising" else times[~rising]
    if found.size == 0:
        raise MeasurementError(f"no {edge} zero crossing")
    return found


def frequency(time, value, start, stop):
    """Mean frequency over the whole periods between the first and last rising crossing in the window."""
    time, value = trace(time, value)
    start, stop = window(time, start, stop)
    times, rising, _, _ = _crossings(time, value)
    found = times[rising & (times >= start) & (times <= stop)]
    if found.size < 3:
        raise MeasurementError(f"{found.size} rising crossings in [{start}, {stop}], need at least 3")
    return (found.size - 1) / (found[-1] - found[0])


def _half_cycles(time, value):
    times, _, before, after = _crossings(time, value)
    if times.size < 2:
        raise MeasurementError(f"{times.size} zero crossings, need 2 for a whole half cycle")
    magnitude = np.abs(value)
    first = after[:-1]
    last = before[1:] + 1
    peak_times = np.empty(times.size - 1)
    peaks = np.empty(times.size - 1)
    for index, (low, high) in enumerate(zip(first, last)):
        top = low + int(np.argmax(magnitude[low:high]))
        peak_times[index] = time[top]
        peaks[index] = magnitude[top]
    return times[:-1], times[1:], peak_times, peaks


def cycle_peaks(time, value):
    """Peak of |value| and its time in every half cycle between consecutive zero crossings."""
    time, value = trace(time, value)
    _, _, peak_times, peaks = _half_cycles(time, value)
    return peak_times, peaks


def smallest_peak(time, value, start, stop):
    """Smallest half-cycle peak of |value| among the half cycles wholly inside the window."""
    time, value = trace(time, value)
    start, stop = window(time, start, stop)
    begins, ends, _, peaks = _half_cycles(time, value)
    inside = (begins >= start) & (ends <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no whole half cycle in [{start}, {stop}]")
    return float(np.min(peaks[inside]))


def start_time(time, value, threshold, enable):
    """Time from enable to the first half-cycle peak of |value| at or above threshold."""
    time, value = trace(time, value)
    threshold = number(threshold, "threshold", positive=True)
    enable = number(enable, "enable")
    if not time[0] <= enable < time[-1]:
        raise MeasurementError(f"enable {enable} is outside the record [{time[0]}, {time[-1]}]")
    _, _, peak_times, peaks = _half_cycles(time, value)
    reached = np.flatnonzero((peak_times >= enable) & (peaks >= threshold))
    if reached.size == 0:
        raise MeasurementError(f"no half-cycle peak reaches {threshold} after {enable}")
    return float(peak_times[reached[0]] - enable)
