import os
import subprocess
import sys

import numpy as np
import pytest

from measure_signals import ROOT, uneven_times
from measure import MeasurementError
from measure.detector import peak_amplitude, strobe_decisions, trip_amplitude

LO = 433.92e6
STROBE_PERIOD = 20e-9
FIRST_EDGE = 10e-9
EDGE = 0.2e-9
LATCH_DELAY = 2e-9
VDD = 1.8
SCRIPT = ROOT / "benches" / "det_trip.py"


def strobe(times, vdd=VDD):
    """50 MHz strobe, high for half the period, with straight 0.2 ns edges."""
    phase = np.mod(times - FIRST_EDGE + EDGE / 2, STROBE_PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - STROBE_PERIOD / 2) / EDGE, 0, 1)
    level = np.where(times < FIRST_EDGE - EDGE / 2, 0.0, rising - falling)
    return vdd * level


def edge_time(index):
    return FIRST_EDGE + index * STROBE_PERIOD


def latch(times, decisions, start=1, vdd=VDD):
    """Latch output that takes each decision LATCH_DELAY after its strobe edge, starting at start."""
    level = np.full(times.shape, float(start))
    for index, decision in enumerate(decisions):
        level[times >= edge_time(index) + LATCH_DELAY] = decision
    return vdd * level


def stepped_lo(times, amplitudes, offset=0.0):
    """LO whose amplitude is amplitudes[k] from half a period before strobe k to half a period after."""
    index = np.clip(np.floor((times - FIRST_EDGE) / STROBE_PERIOD + 0.5).astype(int), 0, len(amplitudes) - 1)
    return offset + np.asarray(amplitudes)[index] * np.sin(2 * np.pi * LO * times + 0.4)


def record(decisions, amplitudes, start=1, step=None):
    stop = edge_time(len(decisions)) + 5e-9
    times = uneven_times(stop, step or 1 / LO / 20)
    return times, strobe(times), latch(times, decisions, start), stepped_lo(times, amplitudes, 4e-3)


AMPLITUDES = 0.100 + 0.003 * np.arange(30)  # 3 mV a strobe, so an edge or window slip shows


# PEAK AMPLITUDE

def test_peak_amplitude_of_a_coarse_sine():
    # 15 samples a cycle with the positive crest midway between samples, where it reads 2% low.
    times = np.arange(0, 20e-9, 1 / LO / 15)
    values = 0.16 * np.sin(2 * np.pi * LO * times + np.pi / 30) - 0.01
    assert peak_amplitude(times, values, 10e-9, 20e-9) == pytest.approx(0.16, rel=1e-3)
    inside = times >= 10e-9
    assert 0.5 * (values[inside].max() - values[inside].min()) < 0.16 * 0.995


def test_peak_amplitude_is_half_the_peak_to_peak():
    times = uneven_times(20e-9, 1 / LO / 20)
    values = 0.07 + 0.21 * np.sin(2 * np.pi * LO * times)
    assert peak_amplitude(times, values, 5e-9, 20e-9) == pytest.approx(0.21, rel=2e-4)


def test_peak_amplitude_needs_samples():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        peak_amplitude(times, np.sin(times), 3.01e-9, 3.05e-9)
    with pytest.raises(MeasurementError):
        peak_amplitude(times, np.full(100, 0.1), 0, 10e-9)


# DECISIONS

def test_decisions_are_read_after_each_rising_edge():
    decisions = [0, 0, 1, 0, 1, 1]
    times, clock, flag, _ = record(decisions, AMPLITUDES)
    edges, found = strobe_decisions(times, clock, flag, VDD)
    assert edges == pytest.approx([edge_time(index) for index in range(len(decisions))], abs=1e-12)
    assert list(found) == [bool(decision) for decision in decisions]


def test_decisions_reject_a_flag_between_the_rails():
    times, clock, flag, _ = record([0, 0, 1, 1], AMPLITUDES)
    flag = np.where(times > edge_time(2) + LATCH_DELAY, 0.5 * VDD, flag)
    with pytest.raises(MeasurementError, match="neither low nor high"):
        strobe_decisions(times, clock, flag, VDD)


def test_decisions_need_a_strobe():
    times, _, flag, _ = record([0, 0, 1], AMPLITUDES)
    with pytest.raises(MeasurementError):
        strobe_decisions(times, np.zeros_like(times), flag, VDD)
    with pytest.raises(MeasurementError):
        strobe_decisions(times, strobe(times), flag[:-1], VDD)
    with pytest.raises(MeasurementError):
        strobe_decisions(times, strobe(times), flag, -1.0)


# TRIP

def test_trip_at_the_first_strobe_that_sets_the_flag():
    # The latch starts set and the first strobes clear it, so the starting level must not count.
    decisions = [0] * 12 + [1, 0, 1, 1, 1]
    times, clock, flag, lo = record(decisions, AMPLITUDES)
    assert trip_amplitude(times, clock, flag, lo, VDD) == pytest.approx(AMPLITUDES[12], abs=2e-4)


def test_trip_follows_the_decision_not_the_index():
    for first in (3, 21):
        decisions = [0] * first + [1] * 5
        times, clock, flag, lo = record(decisions, AMPLITUDES)
        assert trip_amplitude(times, clock, flag, lo, VDD) == pytest.approx(AMPLITUDES[first], abs=2e-4)


def test_trip_at_a_low_supply():
    decisions = [0] * 7 + [1] * 3
    times = uneven_times(edge_time(len(decisions)) + 5e-9, 1 / LO / 20)
    clock = strobe(times, 1.62)
    flag = latch(times, decisions, 1, 1.62)
    lo = stepped_lo(times, AMPLITUDES)
    assert trip_amplitude(times, clock, flag, lo, 1.62) == pytest.approx(AMPLITUDES[7], abs=2e-4)


def test_trip_fails_when_the_flag_never_sets():
    times, clock, flag, lo = record([0] * 15, AMPLITUDES)
    with pytest.raises(MeasurementError, match="never trips"):
        trip_amplitude(times, clock, flag, lo, VDD)


def test_trip_fails_without_lo_before_the_strobe():
    times, clock, flag, lo = record([1, 1, 1], AMPLITUDES)
    keep = times >= 8e-9
    with pytest.raises(MeasurementError):
        trip_amplitude(times[keep], clock[keep], flag[keep], lo[keep], VDD)


# BENCH SCRIPT

def write_table(folder, times, clock, flag, lo):
    lines = [" time            v(clk)          v(flag)         lo"]
    lines += [f" {t:.9e}  {c:.9e}  {f:.9e}  {v:.9e}" for t, c, f, v in zip(times, clock, flag, lo)]
    (folder / "det_wave.txt").write_text("\n".join(lines) + "\n")


def run_script(folder, vdd=VDD):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def test_script_prints_the_trip_in_millivolts(tmp_path):
    decisions = [0] * 9 + [1] * 4
    write_table(tmp_path, *record(decisions, AMPLITUDES))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "trip_mv"
    assert float(value) == pytest.approx(1e3 * AMPLITUDES[9], abs=0.2)


def test_script_fails_on_a_missing_table(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "trip_mv" not in done.stdout


def test_script_fails_on_a_garbled_table(tmp_path):
    write_table(tmp_path, *record([0, 0, 1], AMPLITUDES))
    path = tmp_path / "det_wave.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "trip_mv" not in done.stdout


def test_script_fails_on_a_table_without_the_lo(tmp_path):
    times, clock, flag, _ = record([0, 0, 1], AMPLITUDES)
    lines = [" time            v(clk)          v(flag)"]
    lines += [f" {t:.9e}  {c:.9e}  {f:.9e}" for t, c, f in zip(times, clock, flag)]
    (tmp_path / "det_wave.txt").write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "trip_mv" not in done.stdout


def test_script_fails_when_the_flag_never_trips(tmp_path):
    write_table(tmp_path, *record([0] * 8, AMPLITUDES))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "trip_mv" not in done.stdout


def test_script_fails_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "trip_mv" not in done.stdout
