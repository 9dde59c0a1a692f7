import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_check"
spec = importlib.util.spec_from_file_location("noise_check_table", ROOT / "scripts" / "noise_check_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


@pytest.fixture
def run(tmp_path):
    for name in ("noise_runs.csv", "noise_sources.csv", "noise_setup.csv"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_figures_and_page():
    setup, runs, sources = table.read_run(CASES)
    result = table.figures(setup, runs)
    assert [round(seed["nf_db"], 2) for seed in result["seeds"].values()] == [23.98, 25.05, 23.01]
    assert result["mean_db"] == pytest.approx((23.979 + 25.051 + 23.010) / 3, abs=1e-3)
    assert result["floor_db"] == pytest.approx(-30.0)
    page = table.render(setup, runs, sources, "abc", "make noise-check", "")
    assert "| 1101 | 2.500e-15 | 1.000e-17 | 23.98 | 23.01 | 23.01 |" in page
    assert "The mean is 24.01 dB over 3 seeds, which range from 23.01 to 25.05 dB" in page
    assert "lies 30.0 dB below" in page
    assert "K = 10 gives 23.01 dB and K = 3 gives 23.01 dB" in page
    assert "one seed's figure is good to about 1.7 dB and the mean of 3 to about 1.0 dB" in page
    assert "The model's figure at tt_1v80_27: not compared in this run." in page
    assert "| xm0a | LNA half xm0a, channel | sa, rf_lna | 8.605e-23 | 3.270e-22 | A^2/Hz |" in page


def test_model_figure_is_printed():
    setup, runs, sources = table.read_run(CASES)
    page = table.render(setup, runs, sources, "abc", "x", "18.00 dB (make model)")
    assert "The model's figure at tt_1v80_27: 18.00 dB (make model)." in page


def test_held_loss():
    assert table.held_loss(433.92e6, 0.1e-9) == pytest.approx(0.0062, abs=2e-4)


@pytest.mark.parametrize("name", ["noise_runs.csv", "noise_sources.csv", "noise_setup.csv"])
def test_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(table.TableError):
        table.read_run(run)


@pytest.mark.parametrize("name, old, new", [
    ("noise_runs.csv", "2.5e-15", "nan"),
    ("noise_runs.csv", "2.5e-15", "-2.5e-15"),
    ("noise_runs.csv", "2.5e-15", ""),
    ("noise_runs.csv", "all_1101,1101,10,all,8,0.5,2,4,2.5e-15\n", ""),
    ("noise_runs.csv", "source_1101,1101,10,source,8,0.5,2,4,1.0e-17",
     "source_1101,1101,10,source,8,0.5,2,4,1.0e-17\nsource_1101,1101,10,source,8,0.5,2,4,1.0e-17"),
    ("noise_runs.csv", ",all,8,0.5,2,4,2.5e-15", ",every,8,0.5,2,4,2.5e-15"),
    ("noise_runs.csv", "floor,1101,10,none,8,0.5,2,4,1.0e-20\n", ""),
    ("noise_runs.csv", "tapers,", ""),
    ("noise_setup.csv", "seeds,1101 2203 3307", "seeds,1101 2203"),
    ("noise_setup.csv", "seeds,1101 2203 3307", "seeds,1101 2203 2203"),
    ("noise_setup.csv", "scale,10", "scale,ten"),
    ("noise_setup.csv", "code,8\n", ""),
    ("noise_sources.csv", "9.780106e-24", "0"),
])
def test_garbled_fails(run, name, old, new):
    edit(run / name, old, new)
    with pytest.raises(table.TableError):
        setup, runs, sources = table.read_run(run)
        table.render(setup, runs, sources, "abc", "x", "")


def test_main_writes_nothing_on_failure(run, tmp_path):
    (run / "noise_runs.csv").unlink()
    output = tmp_path / "noise_check.md"
    assert table.main(["--runs", str(run), "--commit", "abc", "--command", "x", "--output", str(output)]) == 1
    assert not output.exists()
