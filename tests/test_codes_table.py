import shutil
import subprocess
import sys

import pytest

from measure_signals import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from codes_table import TableError, table  # noqa: E402

SCRIPT = ROOT / "scripts" / "codes_table.py"
RUNS = ROOT / "tests" / "cases" / "codes"
CORNERS = ["ss_1v62_85", "ff_1v62_85"]


def rows(runs=RUNS, corners=CORNERS):
    lines = table(runs, corners, "make trim-codes", "0123abc", "extracted").splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("| code |"))
    return lines[start:]


def write(runs, corner, code, text):
    folder = runs / corner / "spec" / "lo_code" / f"{corner}_code_{code}.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


# KNOWN TABLE
def test_known_table_in_code_order():
    # code 15 sorts after code 1, and each corner keeps its own columns
    lines = rows()
    assert lines[0] == "| code | ss_1v62_85 MHz | ss_1v62_85 mV | ff_1v62_85 MHz | ff_1v62_85 mV |"
    assert lines[2:5] == ["| 0 | 470.10 | 330.2 | 480.00 | 310.0 |",
                          "| 1 | 465.00 | 328.0 | 475.20 | 305.5 |",
                          "| 15 | 400.50 | 301.5 | 421.70 | 276.4 |"]
    assert "At ff_1v62_85 the smallest LO is 276.4 mV, at code 15." in lines
    assert "At ss_1v62_85 the smallest LO is 301.5 mV, at code 15." in lines


def test_names_the_run():
    text = table(RUNS, CORNERS, "make trim-codes", "0123abc", "extracted")
    assert "| command | `make trim-codes` |" in text
    assert "| commit | 0123abc |" in text


def test_code_missing_at_one_corner_is_marked(tmp_path):
    write(tmp_path, "ss_1v62_85", 3, "code = 3\nf_mhz = 450\namp_mv = 300\n")
    write(tmp_path, "ff_1v62_85", 4, "code = 4\nf_mhz = 460\namp_mv = 290\n")
    lines = rows(tmp_path)
    assert "| 3 | 450.00 | 300.0 | not run | not run |" in lines
    assert "| 4 | not run | not run | 460.00 | 290.0 |" in lines


# WEAKEST CODE IN BOTH ORDERS
@pytest.mark.parametrize("low, high, weakest", [(280.0, 300.0, 2), (300.0, 280.0, 9)])
def test_weakest_code_in_either_order(tmp_path, low, high, weakest):
    write(tmp_path, "ff_1v62_85", 2, f"code = 2\nf_mhz = 450\namp_mv = {low}\n")
    write(tmp_path, "ff_1v62_85", 9, f"code = 9\nf_mhz = 430\namp_mv = {high}\n")
    lines = rows(tmp_path, ["ff_1v62_85"])
    assert f"At ff_1v62_85 the smallest LO is 280.0 mV, at code {weakest}." in lines


# MISSING OR GARBLED INPUT
def test_missing_corner_fails(tmp_path):
    shutil.copytree(RUNS / "ss_1v62_85", tmp_path / "ss_1v62_85")
    with pytest.raises(TableError, match="missing"):
        table(tmp_path, CORNERS, "c", "x", "n")


def test_missing_figure_fails(tmp_path):
    write(tmp_path, "ff_1v62_85", 5, "code = 5\nf_mhz = 440\n")
    with pytest.raises(TableError, match="no figure amp_mv"):
        table(tmp_path, ["ff_1v62_85"], "c", "x", "n")


def test_garbled_figure_fails(tmp_path):
    write(tmp_path, "ff_1v62_85", 5, "code = 5\nf_mhz = 440\namp_mv = nan\n")
    with pytest.raises(TableError, match="not a number"):
        table(tmp_path, ["ff_1v62_85"], "c", "x", "n")


def test_code_twice_fails(tmp_path):
    write(tmp_path, "ff_1v62_85", 5, "code = 5\nf_mhz = 440\namp_mv = 280\n")
    folder = tmp_path / "ff_1v62_85" / "spec" / "lo_code" / "ff_1v62_85_code_5.1"
    folder.mkdir()
    (folder / "command.log").write_text("code = 5\nf_mhz = 441\namp_mv = 281\n")
    with pytest.raises(TableError, match="code 5 twice"):
        table(tmp_path, ["ff_1v62_85"], "c", "x", "n")


def test_code_off_the_bank_fails(tmp_path):
    write(tmp_path, "ff_1v62_85", 16, "code = 16\nf_mhz = 440\namp_mv = 280\n")
    with pytest.raises(TableError, match="not a trim code"):
        table(tmp_path, ["ff_1v62_85"], "c", "x", "n")


def test_script_exits_non_zero_on_missing_runs(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(tmp_path), "--command", "c", "--commit", "x",
                           "--netlist", "n", "--output", str(tmp_path / "out.md"), "ff_1v62_85"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.md").exists()
