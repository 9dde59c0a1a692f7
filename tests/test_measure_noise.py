import numpy as np
import pytest

from measure_signals import ROOT, uneven_times
from measure import MeasurementError, waveform
from measure.noise import density, spectrum, white_scatter

CASES = ROOT / "tests" / "cases" / "noise"
RECORD = 40e-6
KNOT = 10e-9
SIGMA = 1e-3
BAND = (0.5e6, 2e6)
# linear interpolation between independent samples: 2 sigma^2 T_knot, less sinc^4 (0.26% at 2 MHz)
EXPECTED = 2 * SIGMA ** 2 * KNOT


def white(times, seed):
    rng = np.random.default_rng(seed)
    knots = np.arange(0, RECORD + KNOT, KNOT)
    return np.interp(times, knots, rng.normal(0, SIGMA, knots.size))


@pytest.fixture(scope="module")
def times():
    return uneven_times(RECORD, 8e-9, seed=5)


@pytest.fixture(scope="module")
def noise(times):
    return white(times, 7)


def test_white_noise_reads_its_density(times, noise):
    # 60 bins in band read within about 10% (one sigma), so a factor of 2 cannot pass
    assert density(times, noise, 0, RECORD, *BAND) == pytest.approx(EXPECTED, rel=0.25)


def test_density_scales_as_power(times, noise):
    assert density(times, 2 * noise, 0, RECORD, *BAND) == pytest.approx(
        4 * density(times, noise, 0, RECORD, *BAND), rel=1e-9)


def test_seeds_average_to_the_density(times):
    readings = [density(times, white(times, seed), 0, RECORD, *BAND) for seed in range(8)]
    assert np.mean(readings) == pytest.approx(EXPECTED, rel=0.08)


def test_tones_offset_and_drift_outside_the_band_do_not_count(times, noise):
    plain = density(times, noise, 0, RECORD, *BAND)
    rms = SIGMA / np.sqrt(3)
    disturbed = (noise + 0.05 + 2e3 * times + 100 * rms * np.sin(2 * np.pi * 5e6 * times)
                 + 100 * rms * np.sin(2 * np.pi * 0.1e6 * times + 0.4))
    assert density(times, disturbed, 0, RECORD, *BAND) == pytest.approx(plain, rel=0.03)


def test_lo_feedthrough_on_a_fine_record_does_not_count():
    # the front end's records step at most 30 ps; a coarser record would fold the LO into the band
    stop = 8e-6
    fine = uneven_times(stop, 60e-12, seed=9)
    plain = white(fine, 3)
    lo = plain + 300 * SIGMA * np.sin(2 * np.pi * 433.92e6 * fine + 1.1)
    assert density(fine, lo, 0, stop, *BAND) == pytest.approx(density(fine, plain, 0, stop, *BAND), rel=0.03)


def test_tone_inside_the_band_counts(times, noise):
    tone = noise + 10 * SIGMA * np.sin(2 * np.pi * 1.0e6 * times)
    assert density(times, tone, 0, RECORD, *BAND) > 5 * EXPECTED


def test_spectrum_bins_lie_in_the_band(times, noise):
    frequencies, densities = spectrum(times, noise, 0, RECORD, *BAND)
    assert frequencies[0] == pytest.approx(0.5e6) and frequencies[-1] == pytest.approx(2e6)
    assert np.allclose(np.diff(frequencies), 1 / RECORD)
    assert densities.shape == frequencies.shape and np.all(densities > 0)


def test_window_inside_the_record(times, noise):
    whole = density(times, noise, 0, RECORD, *BAND)
    part = density(times, noise, 10e-6, RECORD, *BAND)
    assert part == pytest.approx(EXPECTED, rel=0.3) and part != whole


@pytest.mark.parametrize("start, stop, low, high", [
    (0, 2e-6, 0.5e6, 2e6),      # no clearance from DC
    (0, RECORD, 2.101e6, 2.11e6),  # no bin in band
    (0, RECORD, 2e6, 0.5e6),
    (0, 2 * RECORD, 0.5e6, 2e6),
    (0, RECORD, 0.5e6, 200e6),  # record too coarse
])
def test_impossible_band_or_window_fails(times, noise, start, stop, low, high):
    with pytest.raises(MeasurementError):
        density(times, noise, start, stop, low, high)


def test_non_finite_or_unsorted_record_fails(times, noise):
    broken = noise.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        density(times, broken, 0, RECORD, *BAND)
    with pytest.raises(MeasurementError):
        density(times[::-1], noise, 0, RECORD, *BAND)
    with pytest.raises(MeasurementError):
        density(times, noise[:-1], 0, RECORD, *BAND)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "truncated.txt", "header_only.txt"])
def test_missing_or_garbled_table_fails(name):
    with pytest.raises(MeasurementError):
        data = waveform.read_table(CASES / name, "ifd")
        density(data["time"], data["ifd"], 0, 10e-9, *BAND)


def test_short_table_has_no_band():
    data = waveform.read_table(CASES / "short.txt", "ifd")
    with pytest.raises(MeasurementError):
        density(data["time"], data["ifd"], 0, data["time"][-1], *BAND)


def test_white_scatter_falls_with_the_record():
    short = white_scatter(8e-6, *BAND)
    long = white_scatter(32e-6, *BAND)
    # about one over the root of the band's cells, B T
    assert 0.15 < short < 0.4
    assert long == pytest.approx(short / 2, rel=0.3)
    assert white_scatter(8e-6, *BAND, tapers=1) > short
