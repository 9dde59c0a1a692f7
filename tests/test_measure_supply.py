import numpy as np
import pytest

from measure_signals import uneven_times
from measure import MeasurementError
from measure.oscillator import crossings
from measure.supply import cycle_average, period_average

LO = 433.92e6
PERIOD = 1 / LO


def supply_current(times):
    """0.59 mA with ripple at twice the LO and a slow droop."""
    return 0.59e-3 + 0.2e-3 * np.sin(4 * np.pi * LO * times + 0.4) + 0.1e-3 * np.sin(2 * np.pi * LO * times)


# PERIOD AVERAGE

def test_period_average_of_a_piecewise_linear_record():
    times = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, 2.0])
    assert period_average(times, values, 0, 3, 1) == pytest.approx(5 / 3, rel=1e-12)
    assert period_average(times, values, 0.5, 3, 1) == pytest.approx(3.75 / 2, rel=1e-12)
    assert period_average(times, values, 0.5, 3, 2.5) == pytest.approx(4.75 / 2.5, rel=1e-12)


def test_period_average_drops_the_partial_period():
    times = uneven_times(10.5 * PERIOD, PERIOD / 60, seed=21)
    values = supply_current(times)
    whole_record = np.trapezoid(values, times) / times[-1]
    assert whole_record != pytest.approx(0.59e-3, rel=3e-3)
    assert period_average(times, values, 0, times[-1], PERIOD) == pytest.approx(0.59e-3, rel=1e-4)
    assert period_average(times, values, 3.3 * PERIOD, times[-1], PERIOD) == pytest.approx(0.59e-3, rel=1e-4)
    assert period_average(times, values, 0, times[-1], 0.7 * PERIOD) != pytest.approx(0.59e-3, rel=1e-4)


def test_period_average_counts_a_negative_supply_current():
    times = uneven_times(20 * PERIOD, PERIOD / 60, seed=22)
    values = -supply_current(times)
    assert period_average(times, values, 0, times[-1], PERIOD) == pytest.approx(-0.59e-3, rel=1e-4)


@pytest.mark.parametrize("start, stop, period", [
    (0, 3, 4), (0, 3, 0), (0, 3, -1), (2, 1, 0.5), (0, 5, 1), (-1, 3, 1), (0, 3, np.nan),
])
def test_period_average_rejects_bad_windows(start, stop, period):
    with pytest.raises(MeasurementError):
        period_average([0.0, 1.0, 3.0], [0.0, 2.0, 2.0], start, stop, period)


def test_period_average_rejects_bad_waveforms():
    with pytest.raises(MeasurementError):
        period_average([0.0, 1.0, 3.0], [0.0, np.nan, 2.0], 0, 3, 1)
    with pytest.raises(MeasurementError):
        period_average([0.0, 1.0, 3.0], [0.0, 2.0], 0, 3, 1)
    with pytest.raises(MeasurementError):
        period_average([0.0], [1.0], 0, 3, 1)
    with pytest.raises(MeasurementError):
        period_average([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0, 3, 1)


# CYCLE AVERAGE

def test_cycle_average_over_lo_edges():
    times = uneven_times(30.3 * PERIOD, PERIOD / 60, seed=23)
    lo = 0.28 * np.sin(2 * np.pi * LO * times + 2.0)
    edges = crossings(times, lo, "rising")
    current = supply_current(times)
    assert np.trapezoid(current, times) / times[-1] != pytest.approx(0.59e-3, rel=1e-3)
    assert cycle_average(times, current, edges) == pytest.approx(0.59e-3, rel=1e-4)


def test_cycle_average_of_a_piecewise_linear_record():
    times = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, -6.0])
    assert cycle_average(times, values, [0.5, 2.0, 3.5]) == pytest.approx(4.75 / 3, rel=1e-12)
    assert cycle_average(times, values, [0.0, 4.0]) == pytest.approx(3.0 / 4, rel=1e-12)


@pytest.mark.parametrize("edges", [[1.0], [], [2.0, 1.0], [1.0, 1.0], [0.5, 5.0], [0.5, np.inf], ["a", 1.0]])
def test_cycle_average_rejects_bad_edges(edges):
    with pytest.raises(MeasurementError):
        cycle_average([0.0, 1.0, 3.0, 4.0], [0.0, 2.0, 2.0, -6.0], edges)
