import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
TESTBENCH = ROOT / "tests" / "sequencer_tb.sv"


def figures(text):
    """Every `name = value` line of a testbench log, as integers."""
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)", text, re.M)}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path_factory.mktemp("sequencer") / "sequencer_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), str(RTL), str(TESTBENCH)],
                   check=True, capture_output=True, text=True)
    return path


def run(image, *args):
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert "failures" in found and "unknown_outputs" in found, result.stdout
    return found, result.stdout


# WORDS FOR EACH FLAG PATTERN
@pytest.mark.parametrize("mode, word", [
    ("good", 0b1010_1111),
    ("stuck", 0b1011_1111),
    ("dead", 0b1010_0000),
])
def test_word(image, mode, word):
    found, log = run(image, f"+mode={mode}", "+runs=3")
    assert found["failures"] == 0, log
    assert found["unknown_outputs"] == 0, log
    assert [found.get(f"word{index}") for index in (1, 2, 3)] == [word] * 3, log


def test_stuck_flag_never_gives_pass_word(image):
    found, _ = run(image, "+mode=stuck")
    assert found["word1"] != 0b1010_1111
    assert found["word2"] != 0b1010_1111


# LOG READER
def test_figures_reads_names_and_values():
    assert figures("word1 = 175 (10101111)\nfailures = 0\n") == {"word1": 175, "failures": 0}


def test_figures_misses_garbled_lines():
    assert figures("word1 175\nfailures: 0\n") == {}


def test_run_fails_without_summary(tmp_path):
    silent = tmp_path / "silent.vvp"
    source = tmp_path / "silent.v"
    source.write_text("module silent; initial $display(\"word1 = 175\"); endmodule\n")
    subprocess.run(["iverilog", "-o", str(silent), str(source)], check=True)
    with pytest.raises(AssertionError):
        run(silent)
