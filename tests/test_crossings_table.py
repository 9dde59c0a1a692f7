import subprocess
import sys

import pytest

from measure_signals import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from crossings_table import TableError, table  # noqa: E402

SCRIPT = ROOT / "scripts" / "crossings_table.py"
CONFIG = "tests/cases/crossings/config.toml"
RUNS = ROOT / "tests" / "cases" / "crossings" / "runs"
BENCHES = ["gain", "det", "s11"]


def rows(crossings, benches=BENCHES):
    lines = table(CONFIG, RUNS, crossings, benches, "make crossings", "0123abc").splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("| row |"))
    return [lines[start]] + lines[start + 2:]


# KNOWN TABLE
def test_known_table():
    assert rows(["cold", "hot"]) == [
        "| row | limit | unit | cold | hot |",
        "| gain | at least 6 | dB | 6.53 | **4.79 missed** |",
        "| trip | 100 to 220 | mV | 147.9 | missing |",
        "| s11 | at most -8 | dB | -9.9 | -12.1 |",
    ]


def test_columns_follow_the_crossings_in_either_order():
    assert rows(["hot", "cold"])[1] == "| gain | at least 6 | dB | **4.79 missed** | 6.53 |"


def test_run_is_named():
    text = table(CONFIG, RUNS, ["cold"], BENCHES, "make crossings", "0123abc")
    assert "| command | `make crossings` |" in text
    assert f"| configuration | {CONFIG} |" in text
    assert "| commit | 0123abc |" in text
    assert "| netlist | schematic |" in text
    assert "| core |" not in text


def test_core_line_when_given():
    text = table(CONFIG, RUNS, ["cold"], BENCHES, "make crossings", "0123abc", "extracted")
    assert "| netlist | schematic |\n| core | extracted |" in text


def test_only_the_benches_run_are_rows():
    assert [line.split(" | ")[0] for line in rows(["cold"], ["s11"])[1:]] == ["| s11"]


# MISSING FIGURES
def test_crossing_without_a_run_reads_missing():
    assert rows(["cold", "never_run"])[1:] == [
        "| gain | at least 6 | dB | 6.53 | missing |",
        "| trip | 100 to 220 | mV | 147.9 | missing |",
        "| s11 | at most -8 | dB | -9.9 | missing |",
    ]


def test_no_row_for_the_benches_fails():
    with pytest.raises(TableError, match="no row"):
        rows(["cold"], ["selftest"])


# GARBLED INPUT
def test_garbled_value_fails():
    with pytest.raises(TableError, match="not a number"):
        rows(["cold", "garbled"])


def test_value_without_a_status_fails():
    with pytest.raises(TableError, match="status"):
        rows(["unjudged"])


def test_wrong_header_fails(tmp_path):
    spec = tmp_path / "odd" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("name,corner,value\ngain,odd,6.5\n")
    (spec / "table.md").write_text((RUNS / "cold" / "spec" / "table.md").read_text())
    with pytest.raises(TableError, match="header"):
        table(CONFIG, tmp_path, ["odd"], BENCHES, "make crossings", "0123abc")


def test_command_fails_and_writes_nothing_on_garbled_input(tmp_path):
    output = tmp_path / "crossings.md"
    done = subprocess.run([sys.executable, str(SCRIPT), "--config", CONFIG, "--runs", str(RUNS),
                           "--benches", " ".join(BENCHES), "--command", "make crossings", "--commit", "0123abc",
                           "--output", str(output), "cold", "garbled"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert not output.exists()
