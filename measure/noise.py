import numpy as np

from . import MeasurementError
from ._trace import clip, fourier_integral, number, trace, window

TAPERS = 4
# a record coarser than this many points a period of the band's top gives no density
POINTS_PER_PERIOD = 10


def spectrum(time, value, start, stop, low, high, tapers=TAPERS):
    """One-sided density [unit^2/Hz] at each bin m / (stop - start) in [low, high], averaged over sine tapers.

    The record over [start, stop] is taken as the piecewise-linear waveform through its points, less its
    least-squares line. Each tapered transform is a difference of two exact Fourier integrals of that waveform
    half a bin either side, so the uneven time points alias nothing. The tapers smooth each bin over
    +/-(tapers + 1) / (2 (stop - start)).
    """
    time, value = trace(time, value)
    start, stop = window(time, start, stop)
    low = number(low, "low", positive=True)
    high = number(high, "high", positive=True)
    tapers = int(tapers)
    if tapers < 1:
        raise MeasurementError(f"need at least one taper, got {tapers}")
    span = stop - start
    first = int(np.ceil(low * span * (1 - 1e-9)))
    last = int(np.floor(high * span * (1 + 1e-9)))
    if last < first:
        raise MeasurementError(f"no bin of the {span:.6g} s record lies in [{low:.6g}, {high:.6g}] Hz")
    # the bins nearest DC must clear the removed line by a bin beyond the tapers' half width
    if 2 * first < tapers + 3:
        raise MeasurementError(f"band starts at {low:.6g} Hz, within the tapers' width of DC for a "
                               f"{span:.6g} s record")

    segment_time, segment_value = clip(time, value, start, stop)
    coarsest = float(np.max(np.diff(segment_time)))
    if coarsest * high * POINTS_PER_PERIOD > 1:
        raise MeasurementError(f"record has a {coarsest:.6g} s step, too coarse for a band up to {high:.6g} Hz")

    # LINE REMOVED
    step = np.diff(segment_time)
    weight = np.zeros_like(segment_time)
    weight[:-1] += step / 2
    weight[1:] += step / 2
    centred = segment_time - start - span / 2
    slope = np.sum(weight * centred * segment_value) / np.sum(weight * centred ** 2)
    level = np.sum(weight * segment_value) / span
    residual = segment_value - level - slope * centred

    # TAPERED TRANSFORMS
    # sin(pi k (t - start) / span) e^(-j w t) is two exponentials k / (2 span) either side of the bin
    half = 1 / (2 * span)
    wanted = {2 * bin + sign * k for bin in range(first, last + 1) for k in range(1, tapers + 1) for sign in (-1, 1)}
    plain = {index: fourier_integral(segment_time, residual, 2 * np.pi * index * half) for index in wanted}
    bins = np.arange(first, last + 1)
    densities = np.zeros(bins.size)
    for position, bin in enumerate(bins):
        for k in range(1, tapers + 1):
            turn = np.exp(1j * np.pi * k * start / span)
            tapered = (turn.conjugate() * plain[2 * bin - k] - turn * plain[2 * bin + k]) / 2j
            densities[position] += 2 * abs(tapered) ** 2 / (span / 2)
    return bins / span, densities / tapers


def density(time, value, start, stop, low, high, tapers=TAPERS):
    """One-sided density [unit^2/Hz] averaged over the bins of [low, high]; see spectrum."""
    return float(np.mean(spectrum(time, value, start, stop, low, high, tapers)[1]))


def white_scatter(span, low, high, tapers=TAPERS, records=200, seed=0):
    """Relative standard deviation of density() over a record of this span, on white Gaussian noise.

    Each record is the piecewise-linear waveform through independent samples 1 / (20 high) apart, which is flat
    within 2% to high.
    """
    span = number(span, "span", positive=True)
    high = number(high, "high", positive=True)
    if records < 2:
        raise MeasurementError(f"need at least two records, got {records}")
    step = 1 / (20 * high)
    time = np.linspace(0, span, int(np.ceil(span / step)) + 1)
    rng = np.random.default_rng(seed)
    readings = [density(time, rng.normal(0, 1, time.size), 0, span, low, high, tapers) for _ in range(records)]
    return float(np.std(readings, ddof=1) / np.mean(readings))
