import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "strobe_copy_on_rising_edge.patch"
COPIED = ["benches", "design", "measure", "rtl", "scripts", "signoff", "tests/faults"]


def figure(text, name):
    found = re.search(rf"\b{name}=([-+0-9.eE]+)", text)
    assert found, f"{name} not printed:\n{text}"
    return float(found.group(1))


def bench_in_copy(tmp_path, patched):
    for tool in ("patch", "iverilog", "vvp", "signoff"):
        assert shutil.which(tool), f"{tool} is not installed"
    copy = tmp_path / "project"
    for folder in COPIED:
        shutil.copytree(ROOT / folder, copy / folder)
    # the command runs on the project's own Python environment
    (copy / "build").mkdir()
    (copy / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    if patched:
        subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
        assert "always_ff @(negedge clk" not in (copy / "rtl" / "sequencer.sv").read_text()
    result = subprocess.run(["signoff", "sim", "signoff/downmix.toml", "seqbench", "--out", str(tmp_path / "run")],
                            cwd=copy, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


@pytest.mark.parametrize("patched", [False, True])
def test_strobe_copy_on_rising_edge_fails_the_bench(tmp_path, patched):
    log = bench_in_copy(tmp_path, patched)
    if patched:
        assert figure(log, "failures") > 0, log
        assert "row sequencer_bench, missed" in log, log
    else:
        assert figure(log, "failures") == 0, log
        assert "row sequencer_bench, met" in log, log
    assert figure(log, "unknown_outputs") == 0, log
