import numpy as np
import pytest

from measure_signals import ROOT  # noqa: F401  (puts the repository on the path)
from measure import MeasurementError
from measure.match import impedance, reflection_db

RF = 433.92e6


@pytest.mark.parametrize("load, expected", [
    (100.0, 20 * np.log10(1 / 3)),
    (25.0, 20 * np.log10(1 / 3)),
    (50 + 50j, 20 * np.log10(50 / abs(100 + 50j))),
    (40 - 10j, 20 * np.log10(abs(-10 - 10j) / abs(90 - 10j))),
])
def test_reflection_of_known_loads(load, expected):
    frequency = np.array([400e6, RF, 460e6])
    loads = np.array([1.0, load, 1.0], dtype=complex)
    assert reflection_db(frequency, loads, RF) == pytest.approx(expected, abs=1e-9)


def test_reflection_against_another_reference():
    frequency = np.array([400e6, 460e6])
    loads = np.array([75.0, 75.0])
    assert reflection_db(frequency, loads, RF, reference=50.0) == pytest.approx(20 * np.log10(0.2))
    assert reflection_db(frequency, loads, RF, reference=25.0) == pytest.approx(20 * np.log10(0.5))


def test_reflection_is_interpolated():
    frequency = np.array([400e6, 420e6, 440e6, 460e6])
    loads = np.array([20 + 0j, 30 + 10j, 70 - 30j, 90 + 0j])
    at = 427e6
    load = complex(30 + 40 * 0.35, 10 - 40 * 0.35)
    expected = 20 * np.log10(abs((load - 50) / (load + 50)))
    assert reflection_db(frequency, loads, at) == pytest.approx(expected, abs=1e-9)
    assert reflection_db(frequency, loads, 440e6) == pytest.approx(20 * np.log10(abs((20 - 30j) / (120 - 30j))))


def test_reflection_at_a_single_frequency():
    assert reflection_db([RF], [60 + 5j], RF) == pytest.approx(20 * np.log10(abs((10 + 5j) / (110 + 5j))))
    with pytest.raises(MeasurementError):
        reflection_db([RF], [60 + 5j], 434e6)


@pytest.mark.parametrize("frequency, loads, at", [
    ([400e6, 460e6], [60, 70], 399e6),
    ([400e6, 460e6], [60, 70], 461e6),
    ([400e6, 460e6], [60, 70], np.nan),
    ([460e6, 400e6], [60, 70], RF),
    ([400e6, 460e6], [60], RF),
    ([], [], RF),
    ([400e6, 460e6], [60, np.nan], RF),
    ([400e6, 460e6], [50, 50], RF),
    ([400e6, 460e6], ["a", 50], RF),
])
def test_reflection_rejects_bad_input(frequency, loads, at):
    with pytest.raises(MeasurementError):
        reflection_db(frequency, loads, at)


def test_reflection_rejects_a_bad_reference():
    with pytest.raises(MeasurementError):
        reflection_db([400e6, 460e6], [60, 70], RF, reference=0)


def test_impedance_keeps_its_sign():
    voltage = np.array([1.0 + 0j, 0.5 - 0.5j])
    current = np.array([0.01 + 0j, -0.5e-3 - 0.5e-3j])
    assert impedance(voltage, current) == pytest.approx([100.0, 1000j])
    assert impedance(voltage, -current) == pytest.approx([-100.0, -1000j])


def test_impedance_rejects_bad_input():
    with pytest.raises(MeasurementError):
        impedance([1.0, 2.0], [0.01, 0.0])
    with pytest.raises(MeasurementError):
        impedance([1.0, 2.0], [0.01])
    with pytest.raises(MeasurementError):
        impedance([1.0, np.inf], [0.01, 0.01])
    with pytest.raises(MeasurementError):
        impedance([], [])
