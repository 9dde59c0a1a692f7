import numpy as np
import pytest

from measure_signals import centres, half_sines, uneven_times
from measure import MeasurementError
from measure.oscillator import crossings, cycle_peaks, frequency, smallest_peak, start_time

LO = 433.92e6
PERIOD = 1 / LO


# CROSSINGS

def test_crossings_rising_and_falling_edges():
    times = uneven_times(20 * PERIOD, PERIOD / 60)
    phase = 0.3
    values = 0.28 * np.sin(2 * np.pi * LO * times + phase)
    first_rising = (1 - phase / (2 * np.pi)) * PERIOD
    rising = crossings(times, values, "rising")
    falling = crossings(times, values, "falling")
    expected_rising = first_rising + PERIOD * np.arange(rising.size)
    expected_falling = first_rising - PERIOD / 2 + PERIOD * np.arange(falling.size)
    assert rising.size == 20
    assert falling.size == 20
    assert np.max(np.abs(rising - expected_rising)) < 1e-4 * PERIOD
    assert np.max(np.abs(falling - expected_falling)) < 1e-4 * PERIOD


def test_crossings_interpolate_linearly():
    times = np.array([0.0, 1.0, 3.0, 3.5, 6.0])
    values = np.array([-1.0, -1.0, 3.0, 1.0, -4.0])
    assert crossings(times, values) == pytest.approx([1.5])
    assert crossings(times, values, "falling") == pytest.approx([4.0])
    assert crossings(times, -values) == pytest.approx([4.0])


def test_crossings_ignore_a_touch_and_split_a_flat_zero():
    times = np.arange(7.0)
    touch = np.array([-1.0, -0.5, 0.0, -0.5, -1.0, -1.0, -1.0])
    with pytest.raises(MeasurementError):
        crossings(times, touch)
    flat = np.array([-1.0, 0.0, 0.0, 0.0, 2.0, 2.0, 2.0])
    assert crossings(times, flat) == pytest.approx([2.0])


def test_crossings_reject_bad_input():
    times = np.linspace(0, 1, 5)
    with pytest.raises(MeasurementError):
        crossings(times, np.array([-1.0, 1.0, -1.0, 1.0, -1.0]), edge="up")
    with pytest.raises(MeasurementError):
        crossings(times, np.array([-1.0, 1.0, np.nan, 1.0, -1.0]))
    with pytest.raises(MeasurementError):
        crossings(times[::-1], np.array([-1.0, 1.0, -1.0, 1.0, -1.0]))
    with pytest.raises(MeasurementError):
        crossings(times, np.array([-1.0, 1.0, -1.0]))
    with pytest.raises(MeasurementError):
        crossings([], [])
    with pytest.raises(MeasurementError):
        crossings(times, np.ones(5))


# FREQUENCY

def test_frequency_of_the_lo():
    times = uneven_times(300 * PERIOD, PERIOD / 50, seed=1)
    values = 0.28 * np.sin(2 * np.pi * LO * times + 1.0) + 0.01
    measured = frequency(times, values, 20 * PERIOD, 300 * PERIOD)
    assert measured == pytest.approx(LO, rel=2e-5)


def test_frequency_follows_the_window():
    low, high = 420e6, 450e6
    switch = 100 / low
    times = uneven_times(switch + 100 / high, PERIOD / 50, seed=2)
    phase = np.where(times < switch, 2 * np.pi * low * times, 2 * np.pi * (100 + high * (times - switch)))
    values = np.sin(phase + 0.2)
    assert frequency(times, values, 0, switch) == pytest.approx(low, rel=1e-4)
    assert frequency(times, values, switch, times[-1]) == pytest.approx(high, rel=1e-4)


def test_frequency_needs_three_rising_crossings():
    times = uneven_times(2.5 * PERIOD, PERIOD / 50, seed=3)
    values = np.sin(2 * np.pi * LO * times + 0.1)
    with pytest.raises(MeasurementError):
        frequency(times, values, 0, times[-1])
    longer = uneven_times(3.5 * PERIOD, PERIOD / 50, seed=3)
    values = np.sin(2 * np.pi * LO * longer + 0.1)
    assert frequency(longer, values, 0, longer[-1]) == pytest.approx(LO, rel=1e-4)


def test_frequency_rejects_a_window_outside_the_record():
    times = uneven_times(10 * PERIOD, PERIOD / 50)
    values = np.sin(2 * np.pi * LO * times + 0.5)
    with pytest.raises(MeasurementError):
        frequency(times, values, 0, 20 * PERIOD)
    with pytest.raises(MeasurementError):
        frequency(times, values, 5 * PERIOD, 2 * PERIOD)


# PEAKS

def test_cycle_peaks_of_a_differential_lo():
    peaks = [0.1, 0.25, 0.3, 0.22, 0.31, 0.27, 0.15]
    times = uneven_times(5 * PERIOD, PERIOD / 80, seed=4)
    values = half_sines(peaks, LO, times, delay=0.4 * PERIOD)
    peak_times, found = cycle_peaks(times, values)
    assert found == pytest.approx(peaks[1:-1], rel=2e-3)
    assert peak_times == pytest.approx(centres(len(peaks), LO, 0.4 * PERIOD)[1:-1], abs=0.02 * PERIOD)
    _, negated = cycle_peaks(times, -values)
    assert negated == pytest.approx(found)


def test_cycle_peaks_need_a_whole_half_cycle():
    times = np.linspace(0, 1, 9)
    with pytest.raises(MeasurementError):
        cycle_peaks(times, np.array([-1, -1, -1, 1, 2, 1, 1, 1, 1.0]))


@pytest.mark.parametrize("peaks, expected", [
    ([0.4, 0.30, 0.28, 0.26, 0.29, 0.31, 0.1], 0.26),
    ([0.1, 0.26, 0.29, 0.31, 0.30, 0.28, 0.4], 0.26),
    ([0.1, 0.31, 0.30, 0.29, 0.28, 0.26, 0.4], 0.26),
])
def test_smallest_peak_in_either_order(peaks, expected):
    times = uneven_times(5 * PERIOD, PERIOD / 80, seed=5)
    values = half_sines(peaks, LO, times, delay=0.3 * PERIOD)
    assert smallest_peak(times, values, 0, times[-1]) == pytest.approx(expected, rel=2e-3)


def test_smallest_peak_keeps_to_the_window():
    peaks = [0.3, 0.05, 0.3, 0.29, 0.27, 0.3, 0.06, 0.3]
    times = uneven_times(5 * PERIOD, PERIOD / 80, seed=6)
    values = half_sines(peaks, LO, times, delay=0.2 * PERIOD)
    half = 0.5 * PERIOD
    start = 0.2 * PERIOD + 2 * half - 0.01 * half
    stop = 0.2 * PERIOD + 6 * half + 0.01 * half
    assert smallest_peak(times, values, start, stop) == pytest.approx(0.27, rel=2e-3)
    with pytest.raises(MeasurementError):
        smallest_peak(times, values, start, start + 0.5 * half)


# START-UP

@pytest.mark.parametrize("peaks, index", [
    ([0.01, 0.05, 0.12, 0.26, 0.24, 0.30, 0.29, 0.02], 3),
    ([0.01, 0.05, 0.12, 0.24, 0.26, 0.30, 0.29, 0.02], 4),
    ([0.01, 0.05, 0.12, 0.22, 0.30, 0.26, 0.29, 0.02], 4),
])
def test_start_time_is_the_first_peak_over_threshold(peaks, index):
    delay = 0.35 * PERIOD
    enable = 0.1 * PERIOD
    times = uneven_times(5 * PERIOD, PERIOD / 80, seed=7)
    values = half_sines(peaks, LO, times, delay=delay)
    expected = centres(len(peaks), LO, delay)[index] - enable
    assert start_time(times, values, 0.25, enable) == pytest.approx(expected, abs=0.02 * PERIOD)


def test_start_time_ignores_peaks_before_enable():
    peaks = [0.01, 0.3, 0.05, 0.1, 0.2, 0.27, 0.3, 0.02]
    delay = 0.35 * PERIOD
    times = uneven_times(5 * PERIOD, PERIOD / 80, seed=8)
    values = half_sines(peaks, LO, times, delay=delay)
    enable = delay + 2 * 0.5 * PERIOD
    expected = centres(len(peaks), LO, delay)[5] - enable
    assert start_time(times, values, 0.25, enable) == pytest.approx(expected, abs=0.02 * PERIOD)


def test_start_time_fails_when_never_reached():
    peaks = [0.01, 0.1, 0.2, 0.24, 0.2, 0.02]
    times = uneven_times(4 * PERIOD, PERIOD / 80, seed=9)
    values = half_sines(peaks, LO, times, delay=0.2 * PERIOD)
    with pytest.raises(MeasurementError):
        start_time(times, values, 0.25, 0)
    with pytest.raises(MeasurementError):
        start_time(times, values, 0.0, 0)
    with pytest.raises(MeasurementError):
        start_time(times, values, 0.1, times[-1] + PERIOD)
