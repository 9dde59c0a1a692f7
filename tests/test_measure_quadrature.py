import numpy as np
import pytest

from measure_signals import uneven_times
from measure import MeasurementError
from measure.quadrature import balance, image_rejection_db, lead_deg

LO = 433.92e6
IF = 1.03e6
RECORD = 3e-6
AMPLITUDE = 4e-3


@pytest.fixture(scope="module")
def times():
    return uneven_times(RECORD, 1 / LO / 40, seed=5)


def path(times, amplitude, phase_deg, offset=0.0):
    """IF tone with a DC offset and LO feedthrough, as at the IF pins."""
    return (amplitude * np.cos(2 * np.pi * IF * times + np.radians(phase_deg)) + offset
            + 0.01 * np.sin(2 * np.pi * LO * times))


# KNOWN ANSWERS
def test_exact_quadrature(times):
    found = balance(times, path(times, AMPLITUDE, 20), path(times, AMPLITUDE, 110, 0.03), IF, 0.5e-6, RECORD)
    assert found["q_lead_deg"] == pytest.approx(90, abs=0.02)
    assert found["phase_error_deg"] == pytest.approx(0, abs=0.02)
    assert found["imbalance_db"] == pytest.approx(0, abs=0.005)
    assert found["amplitude_i"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert found["image_rejection_db"] > 60


@pytest.mark.parametrize("error", [2.0, -2.0])
def test_phase_error_keeps_its_sign(times, error):
    found = balance(times, path(times, AMPLITUDE, -40), path(times, AMPLITUDE, 50 + error), IF, 0.5e-6, RECORD)
    assert found["phase_error_deg"] == pytest.approx(error, abs=0.02)
    # 20 log10(cot(1 degree))
    assert found["image_rejection_db"] == pytest.approx(35.16, abs=0.2)


@pytest.mark.parametrize("ratio, decibels", [(2.0, 6.021), (0.5, -6.021)])
def test_imbalance_of_a_factor_of_two(times, ratio, decibels):
    found = balance(times, path(times, AMPLITUDE, 0), path(times, ratio * AMPLITUDE, 90), IF, 0.5e-6, RECORD)
    assert found["imbalance_db"] == pytest.approx(decibels, abs=0.01)
    # (1 + 2 + 4) / (1 - 2 + 4) either way round
    assert found["image_rejection_db"] == pytest.approx(10 * np.log10(9), abs=0.01)


def test_swapped_paths_read_minus_ninety(times):
    found = balance(times, path(times, AMPLITUDE, 90), path(times, AMPLITUDE, 0), IF, 0.5e-6, RECORD)
    assert found["q_lead_deg"] == pytest.approx(-90, abs=0.02)
    assert abs(found["phase_error_deg"]) == pytest.approx(180, abs=0.02)
    assert found["image_rejection_db"] < -60


def test_tone_below_the_lo(times):
    found = balance(times, path(times, AMPLITUDE, 0), path(times, AMPLITUDE, -88), IF, 0.5e-6, RECORD,
                    q_lead_deg=-90)
    assert found["phase_error_deg"] == pytest.approx(2, abs=0.02)


def test_lead_of_the_lo(times):
    lo_i = np.cos(2 * np.pi * LO * times)
    lo_q = np.cos(2 * np.pi * LO * times - np.pi / 2)
    assert lead_deg(times, lo_i, lo_q, LO, 2e-6, RECORD) == pytest.approx(-90, abs=0.05)
    assert lead_deg(times, lo_q, lo_i, LO, 2e-6, RECORD) == pytest.approx(90, abs=0.05)


def test_rejection_formula():
    assert image_rejection_db(1.0, 3.0) == pytest.approx(20 * np.log10(1 / np.tan(np.radians(1.5))), abs=1e-9)
    ratio = 10 ** (0.5 / 20)
    assert image_rejection_db(ratio, 0.0) == pytest.approx(20 * np.log10((ratio + 1) / (ratio - 1)), abs=1e-9)
    assert image_rejection_db(ratio, 0.0) == pytest.approx(30.82, abs=0.01)


# BAD INPUTS
def test_missing_tone_fails(times):
    with pytest.raises(MeasurementError):
        balance(times, np.zeros_like(times), path(times, AMPLITUDE, 0), IF, 0.5e-6, RECORD)


def test_window_shorter_than_a_period_fails(times):
    with pytest.raises(MeasurementError):
        balance(times, path(times, AMPLITUDE, 0), path(times, AMPLITUDE, 90), IF, 2.5e-6, RECORD)


def test_garbled_trace_fails(times):
    garbled = path(times, AMPLITUDE, 90)
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        balance(times, path(times, AMPLITUDE, 0), garbled, IF, 0.5e-6, RECORD)
    with pytest.raises(MeasurementError):
        balance(times, path(times, AMPLITUDE, 0), garbled[:-5], IF, 0.5e-6, RECORD)


def test_wanted_lead_must_be_quadrature(times):
    with pytest.raises(MeasurementError):
        balance(times, path(times, AMPLITUDE, 0), path(times, AMPLITUDE, 90), IF, 0.5e-6, RECORD, q_lead_deg=45)


def test_exact_balance_has_no_finite_rejection():
    with pytest.raises(MeasurementError):
        image_rejection_db(1.0, 0.0)
