import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "seqbench.py"
CASES = ROOT / "tests" / "cases" / "seqbench"

spec = importlib.util.spec_from_file_location("seqbench", SCRIPT)
seqbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqbench)


def copy_bench(tmp_path):
    """The bench's sources in a copy, so that one of them can be damaged."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    for path in (ROOT / "benches").glob("seqbench*"):
        shutil.copy(path, copy / "benches" / path.name)
    return copy


def run_script(copy, path=None):
    return subprocess.run([sys.executable, str(copy / "benches" / "seqbench.py")], cwd=copy,
                          capture_output=True, text=True, timeout=120,
                          env={"PATH": path or os.environ["PATH"]})


# LOG READER
def test_reads_both_counts():
    assert seqbench.read_figures((CASES / "pass.log").read_text()) == {"failures": 0, "unknown_outputs": 0}


def test_keeps_each_count_with_its_name():
    assert seqbench.read_figures((CASES / "fault.log").read_text()) == {"failures": 21, "unknown_outputs": 1}


@pytest.mark.parametrize("case", ["missing.log", "garbled.log", "garbled_sign.log", "duplicated.log"])
def test_refuses_bad_log(case):
    with pytest.raises(seqbench.BenchError):
        seqbench.read_figures((CASES / case).read_text())


def test_refuses_empty_log():
    with pytest.raises(seqbench.BenchError):
        seqbench.read_figures("")


# WHOLE BENCH
def test_clean_bench_prints_each_count_once(tmp_path):
    result = run_script(copy_bench(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines.count("failures = 0") == 1, result.stdout
    assert lines.count("unknown_outputs = 0") == 1, result.stdout
    assert "LO starting after the first LO strobe: word 10100111, 5 strobes, 0 failed checks" in lines


def test_fails_without_icarus(tmp_path):
    result = run_script(copy_bench(tmp_path), path=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert "failures =" not in result.stdout


def test_fails_when_rtl_does_not_compile(tmp_path):
    copy = copy_bench(tmp_path)
    rtl = copy / "rtl" / "sequencer.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_script(copy)
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr
    assert "failures =" not in result.stdout


def test_fails_at_cycle_limit(tmp_path):
    copy = copy_bench(tmp_path)
    bench = copy / "benches" / "seqbench_tb.sv"
    text = bench.read_text()
    assert "CYCLE_LIMIT = 1000;" in text
    bench.write_text(text.replace("CYCLE_LIMIT = 1000;", "CYCLE_LIMIT = 50;"))
    result = run_script(copy)
    assert result.returncode != 0
    assert "cycle limit of 50 clocks reached" in result.stderr
    assert "failures =" not in result.stdout


def test_fails_when_a_count_is_not_printed(tmp_path):
    copy = copy_bench(tmp_path)
    bench = copy / "benches" / "seqbench_tb.sv"
    line = '$display("unknown_outputs = %0d", unknown_outputs);'
    assert line in bench.read_text()
    bench.write_text(bench.read_text().replace(line, ""))
    result = run_script(copy)
    assert result.returncode != 0
    assert "no unknown_outputs in the bench log" in result.stderr


def test_simulator_time_out_is_an_error(monkeypatch):
    monkeypatch.setattr(seqbench, "TIMEOUT_S", 0.2)
    with pytest.raises(seqbench.BenchError, match="ran past"):
        seqbench.run(["sleep", "5"], "vvp")
