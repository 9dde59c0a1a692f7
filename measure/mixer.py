import numpy as np

from ._trace import clip, fourier_integral, integral, number, trace, whole_periods, window


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the tone at frequency, by DFT over whole periods ending at stop."""
    time, value = trace(time, value)
    frequency = number(frequency, "frequency", positive=True)
    start, stop = window(time, start, stop)
    period = 1 / frequency
    begin = stop - whole_periods(stop - start, period) * period
    begin = max(begin, start)
    segment_time, segment_value = clip(time, value, begin, stop)
    component = fourier_integral(segment_time, segment_value, 2 * np.pi * frequency)
    return 2 * abs(component) / (stop - begin)


def phasor(time, value, frequency, start, stop):
    """Complex peak amplitude of the component at frequency over exactly [start, stop], cosine reference."""
    time, value = trace(time, value)
    frequency = number(frequency, "frequency", positive=True)
    start, stop = window(time, start, stop)
    segment_time, segment_value = clip(time, value, start, stop)
    return 2 * fourier_integral(segment_time, segment_value, 2 * np.pi * frequency) / (stop - start)


def average(time, value, start, stop):
    """Time average of the piecewise-linear waveform over exactly [start, stop]."""
    time, value = trace(time, value)
    start, stop = window(time, start, stop)
    segment_time, segment_value = clip(time, value, start, stop)
    return integral(segment_time, segment_value) / (stop - start)
