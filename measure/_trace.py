import numpy as np

from . import MeasurementError

SERIES_LIMIT = 0.1  # rad, below this the segment integrals use their power series
SERIES_TERMS = 12


def trace(time, value, name="value"):
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"time or {name} is not numeric: {error}") from None
    if time.ndim != 1 or value.ndim != 1:
        raise MeasurementError(f"time and {name} must be one-dimensional")
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} points but {name} has {value.size}")
    if time.size < 2:
        raise MeasurementError(f"need at least 2 points, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError(f"time or {name} contains non-finite values")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError("time must increase")
    return time, value


def number(quantity, name, positive=False):
    try:
        quantity = float(quantity)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {quantity!r}") from None
    if not np.isfinite(quantity):
        raise MeasurementError(f"{name} is not finite")
    if positive and quantity <= 0:
        raise MeasurementError(f"{name} must be positive, got {quantity}")
    return quantity


def window(time, start, stop):
    start = number(start, "start")
    stop = number(stop, "stop")
    if stop <= start:
        raise MeasurementError(f"window [{start}, {stop}] is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(f"window [{start}, {stop}] is outside the record [{time[0]}, {time[-1]}]")
    return max(start, time[0]), min(stop, time[-1])


def whole_periods(span, period):
    # Allow for round-off so that a window of exactly N periods keeps N.
    count = int(np.floor(span / period * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError(f"window of {span:.6g} s is shorter than one period of {period:.6g} s")
    return count


def clip(time, value, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


def integral(time, value):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


def _series(x, power):
    total = np.zeros_like(x)
    term = np.ones_like(x)
    for order in range(SERIES_TERMS):
        total = total + term / (order + power + 1)
        term = term * x / (order + 1)
    return total


def fourier_integral(time, value, omega):
    """Integral of value(t) exp(-j omega t) on the piecewise-linear waveform, exact."""
    step = np.diff(time)
    theta = omega * step
    x = -1j * theta
    small = np.abs(theta) < SERIES_LIMIT
    whole = np.empty(x.shape, dtype=complex)
    ramp = np.empty(x.shape, dtype=complex)
    whole[small] = _series(x[small], 0)
    ramp[small] = _series(x[small], 1)
    large = ~small
    exponential = np.exp(x[large])
    whole[large] = (exponential - 1) / x[large]
    ramp[large] = ((x[large] - 1) * exponential + 1) / x[large] ** 2
    head = whole - ramp
    phase = np.exp(-1j * omega * time[:-1])
    return complex(np.sum(phase * step * (value[:-1] * head + value[1:] * ramp)))
