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


# COMPRESSION
def square_law_grid(k=0.01, ct=1.0, threshold=0.4):
    """One pair device as i = k (v_gs - V_t)^2, gate at ct - v/2, source on the grid's axis."""
    source = np.arange(0.0, 1.2 + 1e-9, 0.005)
    tank = np.linspace(-0.8, 0.8, 201)
    overdrive = np.maximum(ct - tank[None, :] / 2 - source[:, None] - threshold, 0.0)
    current = k * overdrive ** 2
    return frontend.Grid(source=source, tank=tank, current=current, body=np.zeros_like(current))


@pytest.mark.parametrize("offset", [0.05, -0.1])
def test_pair_state_slow_current_known_answer(offset):
    # square-law pair: i1 - i2 = k v_d sqrt(2 I / k - v_d^2), v_d = gate1 - gate2 = -tank offset
    k, stack = 0.01, 0.5e-3
    grid = square_law_grid(k)
    expected = k * (-offset) * math.sqrt(2 * stack / k - offset ** 2)
    slow, fundamental, _ = frontend.pair_state(grid, 0.0, stack, offset, 0.0)
    assert slow == pytest.approx(expected, rel=0.01)
    assert fundamental == pytest.approx(0.0, abs=1e-12)
    # the sources split by the same amount move the pair the same way: sa up is gate 1 down
    assert frontend.pair_state(grid, 0.0, stack, 0.0, offset)[0] == pytest.approx(expected, rel=0.01)


def test_pair_state_outside_grid_fails():
    with pytest.raises(frontend.ModelError):
        frontend.pair_state(square_law_grid(), 0.5, 0.5e-3, 0.4, 0.0)
    with pytest.raises(frontend.ModelError):
        frontend.pair_state(square_law_grid(), 0.1, 50e-3, 0.0, 0.0)


def test_lo_starts_only_above_the_pair_loss():
    # small-signal gain of the square-law pair d(i1 - i2)/dv = sqrt(2 I k); the LO needs R_p above its inverse
    k, stack = 0.01, 0.5e-3
    gain = math.sqrt(2 * stack * k)
    grid = square_law_grid(k)

    def tank(r_p):
        # a lossless coil with only the trim bank's conductance across it
        return frontend.Tank(inductance=20e-9, series_ohm=1e-9, capacitance=6.7e-12, trim_siemens=1 / r_p)

    assert frontend.lo_with_offset(grid, tank(0.8 / gain), stack, 0.0, 0.0) == 0.0
    amplitude = frontend.lo_with_offset(grid, tank(1.5 / gain), stack, 0.0, 0.0)
    assert 0.05 < amplitude < 0.6
    _, fundamental, _ = frontend.pair_state(grid, amplitude, stack, 0.0, 0.0)
    assert fundamental * 1.5 / gain == pytest.approx(amplitude, rel=1e-3)


def test_if_loop_small_signal_bracket():
    # without an LO the loop is X (1 - g R_A + g R_s / 2), g the pair's gain at balance
    k, stack = 0.01, 0.5e-3
    gain = math.sqrt(2 * stack * k)
    dead = frontend.Tank(inductance=20e-9, series_ohm=1e-9, capacitance=6.7e-12, trim_siemens=gain / 0.5)
    network = frontend.IfNetwork(load_ohm=1600.0, source_ohm=2880.0, bypass_farad=11.5e-12, hertz=np.array([1e6]),
                                 ct=np.zeros(1), source=np.zeros(1), follower=np.ones(1))
    currents, needed, _, peaks = frontend.if_loop(square_law_grid(k), dead, network, stack)
    assert np.all(peaks == 0.0)
    middle = np.argmin(np.abs(currents))
    slope = (needed[middle + 1] - needed[middle - 1]) / (currents[middle + 1] - currents[middle - 1])
    assert slope == pytest.approx(1 - gain * 1600 + gain * 2880 / 2, rel=0.02)


def linear_loop(reach=1e-3, slope=1.1, steering=1.2, points=401):
    currents = np.linspace(-reach, reach, points)
    return currents, slope * currents, np.full(points, steering), np.full(points, 0.3)


def test_if_response_linear_known_answer():
    # X = (i_rf / 2) S / slope
    response, clipped = frontend.if_response(linear_loop(), 100e-6)
    assert response == pytest.approx(100e-6 / 2 * 1.2 / 1.1, rel=1e-3)
    assert not clipped


def test_if_response_clips_at_the_end_of_the_table():
    # a cosine of peak 2c clipped at c: fundamental (2 A / pi) (asin(c / A) + (c / A) sqrt(1 - (c / A)^2))
    reach = 1e-3
    peak = 2 * reach
    rf = peak * 2 * 1.1 / 1.2
    response, clipped = frontend.if_response(linear_loop(reach), rf, phases=720)
    expected = 2 * peak / math.pi * (math.asin(0.5) + 0.5 * math.sqrt(0.75))
    assert clipped
    assert response == pytest.approx(expected, rel=5e-3)


def test_lna_large_signal_linear_and_square_law():
    match = matched()
    volts = np.linspace(-1.5, 1.5, 3001)
    # a linear half of 2 mS: both halves are the 250 ohm of the match and the mean does not move
    rf, lift = frontend.lna_large_signal(match, volts, 0.25e-3 - 2e-3 * volts, frontend.emf_for_dbm(-30))
    assert rf == pytest.approx(abs(frontend.rf_current(match, frontend.emf_for_dbm(-30))), rel=1e-3)
    assert lift == pytest.approx(0.0, abs=1e-12)
    # a square-law half i = c (v0 - v)^2 with 2 c v0 = 2 mS: its fundamental stays linear, both halves' mean
    # rises by c a^2 for a drive of peak a
    c, v0 = 0.02, 0.05
    square = c * np.clip(v0 - volts, 0, None) ** 2
    emf = frontend.emf_for_dbm(-30)
    rf, lift = frontend.lna_large_signal(match, volts, square, emf)
    drive = abs(frontend.match_voltages(match, emf)[1])
    assert rf == pytest.approx(abs(frontend.rf_current(match, emf)), rel=2e-3)
    assert lift == pytest.approx(c * drive ** 2, rel=2e-3)


def test_lo_beyond_a_short_source_sweep_fails():
    # the sources rise with the LO; a sweep that ends at 0.6 V cannot hold an LO that wants to exceed 0.45 V
    k, stack = 0.01, 0.5e-3
    full = square_law_grid(k)
    rows = full.source <= 0.6
    short = frontend.Grid(source=full.source[rows], tank=full.tank, current=full.current[rows], body=full.body[rows])
    tank = frontend.Tank(inductance=20e-9, series_ohm=1e-9, capacitance=6.7e-12, trim_siemens=1 / 20e3)
    with pytest.raises(frontend.ModelError):
        frontend.lo_with_offset(short, tank, stack, 0.0, 0.0)
    small = frontend.Tank(inductance=20e-9, series_ohm=1e-9, capacitance=6.7e-12,
                          trim_siemens=math.sqrt(2 * stack * k) / 1.5)
    amplitude = frontend.lo_with_offset(full, small, stack, 0.0, 0.0)
    assert 0.05 < amplitude < 0.4
    assert frontend.lo_with_offset(short, small, stack, 0.0, 0.0) == pytest.approx(amplitude, rel=1e-3)


def test_pair_state_with_sources_split_off_the_sweep_fails():
    # split by 1 V, both sources are inside the sweep only from 0.5 V up, where the pair already carries less
    # than the stack: the level lies where one source is off the sweep
    grid = square_law_grid(threshold=0.6)
    with pytest.raises(frontend.ModelError, match="leave the pair's 2-D sweep"):
        frontend.pair_state(grid, 0.0, 0.5e-3, -0.7, 1.0)


# NOISE IN THE CONVERSION MATRIX

def still_pair(g=2e-3, h=-1.5e-3, body=0.3e-3, r_s=3000.0, r_a=1600.0, swing=0.0):
    """A pair with a near-zero tank half at the IF; without swing it is time-invariant (no LO), so that the IF loop
    has a closed form. swing modulates each device's gains by 1 +/- swing cos(LO phase)."""
    phases = 64
    cycle = swing * np.cos(np.arange(phases) * 2 * np.pi / phases)
    path = {"g1": g * (1 + cycle), "g2": g * (1 - cycle), "h1": h * (1 + cycle), "h2": -h * (1 - cycle),
            "k1": (g - body) * (1 + cycle), "k2": (g - body) * (1 - cycle)}
    hertz = np.array([1e3, 1e9])
    sources = frontend.Sources(node_farad=0.0, gate_farad=0.0, tie_farad=0.0, tie_ohm=r_s,
                               common_hertz=np.array([1e3, 1e11]), common_ohm=np.array([100.0 + 0j, 100.0 + 0j]))
    tank = frontend.Tank(inductance=1e-15, series_ohm=1e-9, capacitance=1e-18, trim_siemens=0.0)
    network = frontend.IfNetwork(load_ohm=r_a, source_ohm=r_s, bypass_farad=1e-12, hertz=hertz, ct=np.zeros(2, complex),
                                 source=np.full(2, r_s + 0j), follower=np.ones(2, complex))
    return frontend.Conversion(path, sources, tank, network, 434e6, 433e6, sidebands=3), tank, network


def test_load_noise_meets_the_closed_form_if_loop():
    g, h, r_s, r_a = 2e-3, -1.5e-3, 3000.0, 1600.0
    system, _, _ = still_pair(g, h, r_s=r_s, r_a=r_a)
    expected = r_a / (1 + 2 * h * r_a / (1 + g * r_s / 2))
    assert abs(system.load(-1)) == pytest.approx(abs(expected), rel=1e-6)
    assert abs(system.load(-1, first=False)) == pytest.approx(abs(expected), rel=1e-6)


def test_tie_noise_meets_the_closed_form_and_the_common_mode_stays_out():
    g, h, r_s, r_a = 2e-3, -1.5e-3, 3000.0, 1600.0
    system, _, _ = still_pair(g, h, r_s=r_s, r_a=r_a)
    expected = 1 / (h - (g + 2 / r_s) * (1 + 2 * h * r_a) / (2 * g * r_a))
    assert abs(system.tie(-1)) == pytest.approx(abs(expected), rel=1e-6)
    assert abs(system.rf_difference(-1)) == pytest.approx(abs(expected) / 2, rel=1e-6)
    # a symmetric pair turns no common-mode IF into a differential one
    assert abs(system.rf(-1)) < 1e-9 * abs(expected)


def test_adjoint_reading_matches_a_direct_solve():
    system, _, _ = still_pair()
    drive = np.random.default_rng(3).normal(size=system.size) + 0j
    assert system.reading @ drive == pytest.approx(system.solve(drive)[system.d(-1)], rel=1e-9)


def test_cyclostationary_known_answers():
    transfer = {n: 0j for n in range(-3, 4)}
    transfer[0] = 2.0 + 0j
    theta = np.arange(64) * 2 * np.pi / 64
    # constant modulation: |T|^2 m^2
    assert frontend.cyclostationary(transfer, np.full(64, 3.0), 6) == pytest.approx(36.0)
    # m = c cos: white noise reaches sideband 0 from both neighbours, |T|^2 c^2 / 2
    assert frontend.cyclostationary(transfer, 3.0 * np.cos(theta), 6) == pytest.approx(4 * 9 / 2)
    # flicker lies at the IF alone, so only M_1 carries it to sideband 0
    assert frontend.cyclostationary(transfer, 3.0 * np.cos(theta), 6, flicker=True) == pytest.approx(4 * 9 / 4)
    assert frontend.cyclostationary(transfer, 3.0 * np.cos(theta), 6, flicker=True) == pytest.approx(
        frontend.cyclostationary(transfer, 3.0 * np.sin(theta), 6, flicker=True))


def noise_inputs(**change):
    phases = 64
    values = {"lna": {n: {"source": (1e-23, 0.0), "LNA halves": (2e-23, 3e-23)} for n in range(-3, 4)},
              "load": (1e-23, 1e-23), "tie": (5e-24, 5e-24), "pair_thermal": np.full(phases, 1e-23),
              "pair_flicker": np.zeros(phases), "follower": 1e-18, "temperature": 27.0}
    values.update(change)
    return frontend.Noise(**values)


def test_noise_budget_has_every_part_and_the_factor_is_the_ratio():
    system, tank, network = still_pair(swing=0.8)
    budget = frontend.noise_budget(system, noise_inputs(), tank, network, 1e6)
    assert set(budget) == {"source", "LNA halves at the RF", "LNA halves at the IF", "loads", "R_s", "tank coils", "trim bank",
                           "pair", "followers"}
    assert budget["followers"] == 1e-18
    assert frontend.noise_factor(budget) == pytest.approx(sum(budget.values()) / budget["source"])
    # twice the loads' density is exactly twice their part
    double = frontend.noise_budget(system, noise_inputs(load=(2e-23, 2e-23)), tank, network, 1e6)
    assert double["loads"] == pytest.approx(2 * budget["loads"])
    assert double["R_s"] == pytest.approx(budget["R_s"])


@pytest.mark.parametrize("change, message", [
    ({"load": (-1e-23, 1e-23)}, "negative"),
    ({"pair_thermal": np.full(64, np.nan)}, "not finite"),
    ({"pair_flicker": np.zeros(32)}, "LO cycle"),
    ({"lna": {0: {"source": (1e-23, 0.0)}}}, "RF and IF"),
    ({"lna": {n: {"source": (0.0, 0.0)} for n in (-1, 0)}}, "source"),
])
def test_noise_budget_refuses_bad_densities(change, message):
    system, tank, network = still_pair(swing=0.8)
    with pytest.raises(frontend.ModelError, match=message):
        frontend.noise_budget(system, noise_inputs(**change), tank, network, 1e6)


def test_floor_drops_the_degenerated_parts():
    budget = {"source": 1.0, "loads": 8.0, "R_s": 3.0, "LNA halves at the IF": 5.0, "followers": 2.0}
    assert frontend.floor_factor(budget, 2.0) == pytest.approx(1.0 + 8.0 / 4 + 2.0)
    assert frontend.floor_factor(budget, 1.0) == pytest.approx(11.0)
    with pytest.raises(frontend.ModelError, match="below 1"):
        frontend.floor_factor(budget, 0.5)


def test_drive_current_prefers_the_block_run():
    match = matched(250.0)
    assert frontend.drive_current(match) == pytest.approx(abs(frontend.rf_current(match)))
    assert frontend.drive_current(match, 4.7e-3) == 4.7e-3
