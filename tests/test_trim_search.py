import numpy as np
import pytest

import measure_signals  # noqa: F401
from measure import MeasurementError
from benches.harness import (MID_CODE, NOMINAL_STEP, PROBE_TOLERANCE, TARGET_HZ, NoOscillation, local_step,
                             nearest_code)

CODES = np.arange(16)


def uniform_bank(nearest, fraction, step=NOMINAL_STEP):
    """Frequency a code on a bank of equal steps, with the target fraction of a step below code nearest."""
    return TARGET_HZ * (1 + step * (fraction - (CODES - nearest)))


def odd_bank(odd_code, ratio, offset):
    """Equal 1.1% steps except the step from odd_code to odd_code + 1, which is ratio times as large."""
    steps = np.full(15, 0.011)
    steps[odd_code] *= ratio
    return TARGET_HZ * (1 + offset - np.concatenate([[0.0], np.cumsum(steps)]))


def run(bank):
    calls = []

    def measure(code):
        calls.append(code)
        return float(bank[code])

    code, frequency, measured = nearest_code(measure, report=lambda line: None)
    assert frequency == bank[code]
    assert measured == {c: float(bank[c]) for c in calls}
    assert len(set(calls)) == len(calls)
    return code, calls


def nearest(bank):
    return int(np.argmin(np.abs(bank - TARGET_HZ)))


def is_nearest(bank, code):
    # a target midway between two codes may take either
    return abs(bank[code] - TARGET_HZ) <= np.min(np.abs(bank - TARGET_HZ)) * (1 + 1e-9)


# UNIFORM BANK
@pytest.mark.parametrize("fraction", [-0.45, -0.3, -0.1, 0.0, 0.2, 0.35, 0.49])
@pytest.mark.parametrize("code", [1, 4, 7, 8, 9, 12, 14])
def test_nearest_code_on_a_uniform_bank(code, fraction):
    bank = uniform_bank(code, fraction)
    found, calls = run(bank)
    assert found == nearest(bank) == code
    assert len(calls) <= 3


def test_code_within_a_quarter_step_needs_one_run():
    found, calls = run(uniform_bank(MID_CODE, 0.2))
    assert (found, calls) == (MID_CODE, [MID_CODE])
    found, calls = run(uniform_bank(MID_CODE, -0.2))
    assert (found, calls) == (MID_CODE, [MID_CODE])


def test_code_beyond_a_quarter_step_runs_its_neighbour():
    found, calls = run(uniform_bank(MID_CODE, 0.35))
    assert (found, calls) == (MID_CODE, [MID_CODE, MID_CODE + 1])
    found, calls = run(uniform_bank(MID_CODE, -0.35))
    assert (found, calls) == (MID_CODE, [MID_CODE, MID_CODE - 1])


def test_far_code_stops_on_the_local_step():
    # 1.1% steps read from codes 8 and 12, so 0.2 of a step off is inside a quarter step
    found, calls = run(uniform_bank(12, 0.2, 0.011))
    assert (found, calls) == (12, [MID_CODE, 12])


# ONE ODD STEP
@pytest.mark.parametrize("ratio", [0.6, 1.8])
@pytest.mark.parametrize("odd_code", [2, 7, 8, 12])
def test_nearest_code_on_a_bank_with_one_odd_step(odd_code, ratio):
    for offset in np.linspace(0.0, 0.165, 67):
        bank = odd_bank(odd_code, ratio, offset)
        assert is_nearest(bank, run(bank)[0]), f"offset {offset:.4f}"


# ENDS OF THE BANK
@pytest.mark.parametrize("fraction", [-0.3, 0.0, 0.3])
def test_nearest_code_at_either_end(fraction):
    assert run(uniform_bank(0, fraction))[0] == 0
    assert run(uniform_bank(15, fraction))[0] == 15


@pytest.mark.parametrize("steps_beyond", [0.8, 3.0, 12.0])
def test_target_off_either_end(steps_beyond):
    above_all = uniform_bank(0, -steps_beyond)
    below_all = uniform_bank(15, steps_beyond)
    assert np.all(above_all < TARGET_HZ) and np.all(below_all > TARGET_HZ)
    assert run(above_all)[0] == 0
    assert run(below_all)[0] == 15


# LOCAL STEP
def test_local_step_reads_the_nearest_measured_code():
    measured = {8: TARGET_HZ * 1.02, 10: TARGET_HZ * 0.995, 14: TARGET_HZ * 0.95}
    assert local_step(measured, 10) == pytest.approx(0.0125)
    assert local_step({8: TARGET_HZ}, 8) == NOMINAL_STEP


def test_local_step_prefers_the_side_of_the_target():
    below, above = {11: TARGET_HZ * 0.98}, {9: TARGET_HZ * 1.03}
    assert local_step({10: TARGET_HZ * 1.004, **below, **above}, 10) == pytest.approx(0.024)
    assert local_step({10: TARGET_HZ * 0.996, **below, **above}, 10) == pytest.approx(0.034)


# NO LO
def test_no_lo_at_the_first_code_is_no_oscillation():
    def dead(code):
        raise MeasurementError("0 rising crossings")

    with pytest.raises(NoOscillation, match="code 8"):
        nearest_code(dead, report=lambda line: None)


def test_no_lo_at_a_later_code_is_a_failure():
    bank = uniform_bank(12, 0.0)

    def dies_after_mid(code):
        if code != MID_CODE:
            raise MeasurementError("0 rising crossings")
        return float(bank[code])

    with pytest.raises(MeasurementError) as raised:
        nearest_code(dies_after_mid, report=lambda line: None)
    assert not isinstance(raised.value, NoOscillation)


# PROBE OF THE FIRST CODE
PROBE_LOW = 3e-4  # the probe's short window reads up to 0.03% low


def run_probed(bank, probe_error=-PROBE_LOW):
    probes, calls = [], []

    def probe(code):
        probes.append(code)
        return float(bank[code]) * (1 + probe_error)

    def measure(code):
        calls.append(code)
        return float(bank[code])

    code, frequency, measured = nearest_code(measure, report=lambda line: None, probe=probe)
    assert frequency == bank[code]
    return code, probes, calls, measured


@pytest.mark.parametrize("probe_error", [-PROBE_LOW, PROBE_LOW])
@pytest.mark.parametrize("fraction", [-0.45, -0.1, 0.0, 0.2, 0.49])
@pytest.mark.parametrize("code", [1, 5, 8, 9, 13, 14])
def test_probed_search_finds_the_nearest_code(code, fraction, probe_error):
    bank = uniform_bank(code, fraction)
    found, probes, calls, _ = run_probed(bank, probe_error)
    assert found == nearest(bank) == code
    assert probes == [MID_CODE]
    assert len(calls) <= 3


def test_probed_code_that_is_not_nearest_is_not_run_again():
    bank = uniform_bank(12, 0.2, 0.011)
    found, probes, calls, measured = run_probed(bank)
    assert (found, probes, calls) == (12, [MID_CODE], [12])
    assert measured[MID_CODE] == pytest.approx(bank[MID_CODE] * (1 - PROBE_LOW))


def test_probed_code_that_ends_nearest_is_run_in_full():
    bank = uniform_bank(MID_CODE, 0.2)
    found, probes, calls, measured = run_probed(bank)
    assert (found, probes, calls) == (MID_CODE, [MID_CODE], [MID_CODE])
    assert measured[MID_CODE] == bank[MID_CODE]


def test_probed_code_within_the_tolerance_of_the_nearest_is_run_in_full():
    # code 8 lies 0.49 of a step above the target and code 9 0.51 below; the probe, 0.03% high, puts 9 nearer
    bank = uniform_bank(MID_CODE, 0.49)
    found, probes, calls, _ = run_probed(bank, probe_error=PROBE_LOW)
    assert found == MID_CODE
    assert calls == [MID_CODE + 1, MID_CODE]


def test_probed_code_beyond_the_tolerance_is_not_run_again():
    # code 12 lies 0.4 of a 1.1% step above the target; code 8, 4.4 steps above, is far beyond the tolerance
    bank = uniform_bank(12, 0.4, 0.011)
    assert abs(bank[MID_CODE] / TARGET_HZ - 1) > abs(bank[12] / TARGET_HZ - 1) + PROBE_TOLERANCE
    found, probes, calls, _ = run_probed(bank)
    assert found == 12
    assert MID_CODE not in calls


def test_full_run_of_a_probed_code_can_hand_the_choice_to_its_neighbour():
    # code 8 lies 0.51 of a step above the target and code 9 0.49 below; the probe, 0.05% low, puts 8 nearer
    bank = uniform_bank(MID_CODE, 0.51)
    assert nearest(bank) == MID_CODE + 1
    found, probes, calls, _ = run_probed(bank, probe_error=-5e-4)
    assert found == MID_CODE + 1
    assert calls == [MID_CODE + 1, MID_CODE]


def test_failed_probe_falls_back_to_a_full_run():
    bank = uniform_bank(12, 0.0)
    calls = []

    def probe(code):
        raise MeasurementError("1 rising crossing")

    def measure(code):
        calls.append(code)
        return float(bank[code])

    found, _, _ = nearest_code(measure, report=lambda line: None, probe=probe)
    assert found == 12
    assert calls[0] == MID_CODE


def test_no_lo_in_probe_and_full_run_is_no_oscillation():
    def dead(code):
        raise MeasurementError("0 rising crossings")

    with pytest.raises(NoOscillation, match="code 8"):
        nearest_code(dead, report=lambda line: None, probe=dead)
