import numpy as np
import pytest

from measure_signals import uneven_times
from measure import MeasurementError
from measure.mixer import average, phasor, tone_amplitude

LO = 433.92e6
RECORD = 4e-6
AMPLITUDE = 5e-3


def intermediate(times, tone, phase=0.7):
    """IF tone with a DC offset and LO feedthrough, as at the IF pins."""
    return (AMPLITUDE * np.cos(2 * np.pi * tone * times + phase) + 0.02
            + 0.01 * np.sin(2 * np.pi * LO * times))


def expected_reading(tone, assumed, start, stop, phase=0.7):
    """DFT of A cos(w0 t + p) at w over [start, stop], from the closed-form exponential integrals."""
    def spin(rate):
        if rate == 0:
            return stop - start
        return (np.exp(1j * rate * stop) - np.exp(1j * rate * start)) / (1j * rate)

    tone_rate = 2 * np.pi * tone
    assumed_rate = 2 * np.pi * assumed
    total = 0.5 * AMPLITUDE * (np.exp(1j * phase) * spin(tone_rate - assumed_rate)
                               + np.exp(-1j * phase) * spin(-tone_rate - assumed_rate))
    return 2 * abs(total) / (stop - start)


@pytest.fixture(scope="module")
def times():
    return uneven_times(RECORD, 1 / LO / 40, seed=11)


@pytest.mark.parametrize("tone", [0.9e6, 1.1e6])
def test_if_tone_read_at_its_own_frequency(times, tone):
    values = intermediate(times, tone)
    assert tone_amplitude(times, values, tone, 0, RECORD) == pytest.approx(AMPLITUDE, rel=1e-3)


@pytest.mark.parametrize("tone", [0.9e6, 1.1e6])
def test_if_tone_read_at_an_assumed_megahertz_reads_low(times, tone):
    values = intermediate(times, tone)
    reading = tone_amplitude(times, values, 1e6, 0, RECORD)
    assert reading == pytest.approx(expected_reading(tone, 1e6, 0, RECORD), rel=2e-3)
    assert reading < 0.8 * AMPLITUDE


def test_tone_read_fifty_kilohertz_off(times):
    values = intermediate(times, 1.0e6)
    reading = tone_amplitude(times, values, 1.05e6, 0, RECORD)
    begin = RECORD - 4 / 1.05e6
    assert reading == pytest.approx(expected_reading(1.0e6, 1.05e6, begin, RECORD), rel=2e-3)
    assert 0.5 * AMPLITUDE < reading < 0.97 * AMPLITUDE


def test_window_ends_at_stop(times):
    burst = np.where(times < 0.5e-6, 0.05 * np.cos(2 * np.pi * 1.0e6 * times), 0.0)
    values = intermediate(times, 1.0e6) + burst
    assert tone_amplitude(times, values, 1.0e6, 0, 3.6e-6) == pytest.approx(AMPLITUDE, rel=1e-3)
    assert tone_amplitude(times, values, 1.0e6, 0, 3.0e-6) > 1.5 * AMPLITUDE


def test_sign_swapped_inputs_read_the_same(times):
    positive = intermediate(times, 0.9e6)
    negative = intermediate(times, 0.9e6, phase=0.7 + np.pi)
    direct = tone_amplitude(times, positive - negative, 0.9e6, 0, RECORD)
    swapped = tone_amplitude(times, negative - positive, 0.9e6, 0, RECORD)
    assert direct == pytest.approx(2 * AMPLITUDE, rel=1e-3)
    assert swapped == pytest.approx(direct, rel=1e-9)


def test_sparse_piecewise_linear_record_is_integrated_exactly():
    times = np.array([0.0, 0.1e-6, 0.7e-6, 0.75e-6, 1.0e-6])
    values = np.array([0.0, 1.0, -2.0, 0.5, 0.0])
    reference_times = np.linspace(0, 1e-6, 2_000_001)
    reference_values = np.interp(reference_times, times, values)
    weights = np.exp(-2j * np.pi * 1e6 * reference_times)
    product = reference_values * weights
    reference = 2 * abs(np.sum(0.5 * (product[1:] + product[:-1])) * (reference_times[1] - reference_times[0])) / 1e-6
    assert tone_amplitude(times, values, 1e6, 0, 1e-6) == pytest.approx(reference, rel=1e-6)


def test_rejects_a_window_shorter_than_one_period(times):
    values = intermediate(times, 1.0e6)
    with pytest.raises(MeasurementError):
        tone_amplitude(times, values, 1.0e6, 3.1e-6, RECORD)
    assert tone_amplitude(times, values, 1.0e6, 2.99e-6, RECORD) == pytest.approx(AMPLITUDE, rel=2e-3)


@pytest.mark.parametrize("frequency, start, stop", [
    (0.0, 0, RECORD), (-1e6, 0, RECORD), (np.nan, 0, RECORD), (1e6, 0, 2 * RECORD), (1e6, -1e-6, RECORD),
])
def test_rejects_bad_arguments(times, frequency, start, stop):
    values = intermediate(times, 1.0e6)
    with pytest.raises(MeasurementError):
        tone_amplitude(times, values, frequency, start, stop)


def test_rejects_bad_waveforms(times):
    values = intermediate(times, 1.0e6)
    with pytest.raises(MeasurementError):
        tone_amplitude(times, values[:-1], 1e6, 0, RECORD)
    broken = values.copy()
    broken[100] = np.inf
    with pytest.raises(MeasurementError):
        tone_amplitude(times, broken, 1e6, 0, RECORD)
    with pytest.raises(MeasurementError):
        tone_amplitude(times[::-1], values, 1e6, 0, RECORD)
    with pytest.raises(MeasurementError):
        tone_amplitude([0.0], [1.0], 1e6, 0, RECORD)


# PHASOR OVER AN EXACT WINDOW
def test_phasor_reads_amplitude_and_phase(times):
    # 4 us holds whole periods of both tones, so neither leaks into the other
    values = 3e-3 * np.cos(2 * np.pi * 1.0e6 * times + 0.4) + 8e-3 * np.cos(2 * np.pi * 433e6 * times)
    reading = phasor(times, values, 1.0e6, 0, RECORD)
    assert abs(reading) == pytest.approx(3e-3, rel=1e-3)
    assert np.angle(reading) == pytest.approx(0.4, abs=2e-3)
    # about 40 uneven points a period of 433 MHz, so the piecewise-linear trace reads it 0.2% low
    assert abs(phasor(times, values, 433e6, 0, RECORD)) == pytest.approx(8e-3, rel=3e-3)


def test_phasor_of_inverted_tone_turns_by_half_a_turn(times):
    values = 3e-3 * np.cos(2 * np.pi * 1.0e6 * times + 0.4)
    ratio = phasor(times, -values, 1.0e6, 0, RECORD) / phasor(times, values, 1.0e6, 0, RECORD)
    assert ratio == pytest.approx(-1, abs=1e-9)


def test_phasor_does_not_trim_the_window(times):
    # a window of 2.5 periods reads the closed form over exactly that window
    values = intermediate(times, 1.0e6)
    reading = abs(phasor(times, values - 0.02 - 0.01 * np.sin(2 * np.pi * LO * times), 1.0e6, 0, 2.5e-6))
    assert reading == pytest.approx(expected_reading(1.0e6, 1.0e6, 0, 2.5e-6), rel=2e-3)


def test_phasor_refuses_window_outside_record(times):
    with pytest.raises(MeasurementError):
        phasor(times, np.zeros_like(times), 1e6, 0, 2 * RECORD)


def test_phasor_refuses_garbled_values(times):
    values = np.zeros_like(times)
    values[5] = np.nan
    with pytest.raises(MeasurementError):
        phasor(times, values, 1e6, 0, RECORD)


# AVERAGE OVER AN EXACT WINDOW
def test_average_reads_offset_under_whole_periods(times):
    values = 0.02 + 5e-3 * np.cos(2 * np.pi * 1.0e6 * times + 0.7)
    assert average(times, values, 0, RECORD) == pytest.approx(0.02, rel=1e-3)
    assert average(times, -values, 0, RECORD) == pytest.approx(-0.02, rel=1e-3)


def test_average_of_ramp_is_its_midpoint(times):
    assert average(times, 3.0 * times, 1e-6, 3e-6) == pytest.approx(6e-6, rel=1e-6)


def test_average_refuses_garbled_values(times):
    values = np.ones_like(times)
    values[3] = np.inf
    with pytest.raises(MeasurementError):
        average(times, values, 0, RECORD)
