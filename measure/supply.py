import numpy as np

from . import MeasurementError
from ._trace import clip, integral, number, trace, whole_periods, window


def period_average(time, value, start, stop, period):
    """Mean of value over the largest whole number of periods from start inside [start, stop]."""
    time, value = trace(time, value)
    period = number(period, "period", positive=True)
    start, stop = window(time, start, stop)
    end = min(start + whole_periods(stop - start, period) * period, stop)
    return integral(*clip(time, value, start, end)) / (end - start)


def cycle_average(time, value, edges):
    """Mean of value between the first and last of the given edge times."""
    time, value = trace(time, value)
    try:
        edges = np.asarray(edges, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasurementError("edge times are not numeric") from None
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} edge times, need at least 2")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times contain non-finite values")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must increase")
    start, stop = window(time, edges[0], edges[-1])
    return integral(*clip(time, value, start, stop)) / (stop - start)
