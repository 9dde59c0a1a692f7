import sys

import numpy as np
import pytest

from measure_signals import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import quadrature_plots  # noqa: E402

LO = 433.92e6
RELEASE = 0.8e-6


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def forced_start(times):
    """Q leading I by 90 degrees until RELEASE, then lagging."""
    shift = np.where(times < RELEASE, np.pi / 2, -np.pi / 2)
    return np.cos(2 * np.pi * LO * times), np.cos(2 * np.pi * LO * times + shift)


@pytest.fixture()
def runs(tmp_path):
    times = np.arange(0, 2e-6, 1 / LO / 40)
    lo_i, lo_q = forced_start(times)
    write_table(tmp_path / "spec/qforce/ss_1v62_m40/forced.txt", {"time": times, "loi": lo_i, "loq": lo_q})
    record = np.arange(0, 2.5e-6, 1e-9)
    write_table(tmp_path / "spec/qgain/tt_1v80_27/gain.txt",
                {"time": record, "ifi": np.cos(2 * np.pi * 1e6 * record), "ifq": np.sin(2 * np.pi * 1e6 * record)})
    return tmp_path


def test_lag_turns_at_the_release(runs):
    table = quadrature_plots.waveform.read_table(runs / "spec/qforce/ss_1v62_m40/forced.txt")
    times, lags = quadrature_plots.lag_series(table["time"], table["loi"], table["loq"], 0.3e-6, table["time"][-1])
    assert np.allclose(lags[times < RELEASE - 50e-9], -90, atol=0.5)
    assert np.allclose(lags[times > RELEASE + 50e-9], 90, atol=0.5)


def test_plots_are_drawn(runs):
    quadrature_plots.main(["--runs", str(runs / "spec"), "--plots", str(runs / "plots")])
    assert (runs / "plots/quadrature_if_tt.png").stat().st_size > 1000
    assert (runs / "plots/quadrature_forced_start.png").stat().st_size > 1000


def test_missing_run_fails(runs):
    (runs / "spec/qgain/tt_1v80_27/gain.txt").unlink()
    with pytest.raises(SystemExit) as stop:
        quadrature_plots.main(["--runs", str(runs / "spec"), "--plots", str(runs / "plots")])
    assert stop.value.code


def test_record_without_a_path_fails(runs):
    times = np.arange(0, 2.5e-6, 1e-9)
    write_table(runs / "spec/qgain/tt_1v80_27/gain.txt", {"time": times, "ifi": np.cos(times)})
    with pytest.raises(SystemExit) as stop:
        quadrature_plots.main(["--runs", str(runs / "spec"), "--plots", str(runs / "plots")])
    assert stop.value.code
