import shutil
import subprocess
import sys

import pytest

from measure_signals import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from matching_table import TableError, table  # noqa: E402

SCRIPT = ROOT / "scripts" / "matching_table.py"
RUNS = ROOT / "tests" / "cases" / "matching" / "gain"
NAMES = ["cg_db", "lo_mv", "if_offset_mv"]


def body(runs=RUNS, names=NAMES):
    lines = table(runs, "tt_1v80_27", names, "make matching", "0123abc", "extracted").splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("| sample |"))
    return [lines[start]] + lines[start + 2:]


# KNOWN TABLE
def test_known_table_in_sample_order():
    # sample 10 sorts after sample 2, and the nominal run is not a sample
    assert body() == [
        "| sample | cg_db | lo_mv | if_offset_mv |",
        "| 1 | 9 | 301 | -2.5 |",
        "| 2 | 9.6 | 297 | 1.5 |",
        "| 10 | 8.4 | 305 | 4 |",
        "| least | 8.4 | 297 | -2.5 |",
        "| greatest | 9.6 | 305 | 4 |",
        "| mean | 9 | 301 | 1 |",
        "| sigma | 0.6 | 4 | 3.28 |",
    ]


def test_names_the_run():
    text = table(RUNS, "tt_1v80_27", NAMES, "make matching", "0123abc", "extracted")
    assert "| command | `make matching` |" in text
    assert "| commit | 0123abc |" in text
    assert "| samples | 3, fixed seeds |" in text


# WORST PICKED IN BOTH ORDERS
@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_least_and_greatest_in_either_order(tmp_path, order):
    for number, value in enumerate(order, 1):
        folder = tmp_path / f"tt_1v80_27_sample_{number}"
        folder.mkdir()
        (folder / "command.log").write_text(f"cg_db = {value}\n")
    lines = body(tmp_path, ["cg_db"])
    assert "| least | 1 |" in lines
    assert "| greatest | 2 |" in lines


# MISSING OR GARBLED INPUT
def test_missing_figure_fails(tmp_path):
    shutil.copytree(RUNS / "tt_1v80_27_sample_1", tmp_path / "tt_1v80_27_sample_1")
    (tmp_path / "tt_1v80_27_sample_1" / "command.log").write_text("cg_db = 9.0\n")
    with pytest.raises(TableError, match="no figure lo_mv"):
        body(tmp_path)


def test_garbled_figure_fails(tmp_path):
    folder = tmp_path / "tt_1v80_27_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text("cg_db = nan\nlo_mv = 300\nif_offset_mv = 1\n")
    with pytest.raises(TableError, match="not a number"):
        body(tmp_path)


def test_missing_log_fails(tmp_path):
    (tmp_path / "tt_1v80_27_sample_1").mkdir()
    with pytest.raises(TableError, match="missing"):
        body(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(TableError, match="no sample folder"):
        body(tmp_path)


def test_command_line_exits_non_zero_on_failure(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(tmp_path), "--corner", "tt_1v80_27",
                           "--figures", "cg_db", "--command", "x", "--commit", "y", "--netlist", "extracted",
                           "--output", str(tmp_path / "out.md")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no sample folder" in done.stderr
    assert not (tmp_path / "out.md").exists()
