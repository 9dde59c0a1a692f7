import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import frontend  # noqa: E402


def matched(r_in=250.0, frequency=433.92e6):
    """A lossless series-C, shunt-L match to r_in (R_in = R_s (1 + Q^2))."""
    omega = 2 * math.pi * frequency
    q = math.sqrt(r_in / 50 - 1)
    series = 1 / (-1j * q * 50)
    coil = 1j * r_in / q
    return frontend.Match(series=series, shunt_in=0j, lna=1 / r_in + 0j, coil=coil)


def test_match_known_answer():
    match = matched()
    assert frontend.input_resistance(match) == pytest.approx(250.0)
    assert frontend.match_q(match) == pytest.approx(2.0)
    # all available power reaches R_in: i = EMF / (2 sqrt(R_s R_in))
    assert abs(frontend.rf_current(match)) == pytest.approx(1 / (2 * math.sqrt(50 * 250)), rel=1e-9)
    assert frontend.s11_db(match) < -60


def test_match_half_resistance_is_not_matched():
    match = matched()
    match.lna = 1 / 125.0 + 0j
    assert frontend.s11_db(match) > -12


def test_tank_frequency_and_parallel_resistance():
    tank = frontend.Tank(inductance=20e-9, series_ohm=0.0 + 1e-12, capacitance=6.7e-12, trim_siemens=0.0)
    assert frontend.tank_frequency(tank) == pytest.approx(1 / (2 * math.pi * math.sqrt(20e-9 * 6.7e-12)), rel=1e-6)
    lossy = frontend.Tank(inductance=20e-9, series_ohm=5.0, capacitance=6.7e-12, trim_siemens=0.0)
    omega = 2 * math.pi * frontend.tank_frequency(lossy)
    assert frontend.parallel_ohm(lossy) == pytest.approx((25 + (omega * 20e-9) ** 2) / 5)
    assert frontend.tank_frequency(lossy) < frontend.tank_frequency(tank)


def switch_sweep(tail=0.5e-3):
    """An ideal switching pair: i1 - i2 = -tail sign(v), steering -sign(v)."""
    volts = np.linspace(-0.8, 0.8, 1601)
    sign = np.sign(volts)
    return frontend.Sweep(volts=volts, current=-tail * sign, steering=-sign, source_gain=np.zeros_like(volts))


def test_hard_switch_commutation_and_lo():
    sweep = switch_sweep()
    assert frontend.commutation(sweep, 0.3) == pytest.approx(1.0, rel=2e-3)
    # A = (4/pi) I R_p of a half
    tank = frontend.Tank(inductance=20e-9, series_ohm=5.0, capacitance=6.7e-12, trim_siemens=0.0)
    expected = 4 / math.pi * 0.5e-3 * frontend.parallel_ohm(tank)
    assert frontend.lo_amplitude(sweep, tank) == pytest.approx(expected, rel=2e-3)


def test_lo_outside_sweep_fails():
    with pytest.raises(frontend.ModelError):
        frontend.commutation(switch_sweep(), 0.9)


@pytest.mark.parametrize("change", [[0.0, -0.5, -1.5], [-0.0, -0.2, -1.2]])
def test_one_db_point(change):
    powers = [-30.0, -20.0, -10.0]
    point = frontend.one_db_point(powers, change)
    assert -20 < point < -10
    low, high = change[1], change[2]
    assert point == pytest.approx(-20 + (-1 - low) / (high - low) * 10)


def test_one_db_point_not_reached_fails():
    with pytest.raises(frontend.ModelError):
        frontend.one_db_point([-30.0, -20.0], [0.0, -0.5])


def test_harmonics_known_answer():
    theta = np.arange(64) * 2 * np.pi / 64
    coefficients = frontend.harmonics(3 + 2 * np.cos(theta) + np.sin(2 * theta), 3)
    assert coefficients[0] == pytest.approx(3)
    assert coefficients[1] == pytest.approx(1)
    assert coefficients[-1] == pytest.approx(1)
    assert coefficients[2] == pytest.approx(-0.5j)
    assert coefficients[-2] == pytest.approx(0.5j)
