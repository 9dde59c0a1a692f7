#!/usr/bin/env python3
"""Self-checking sequencer bench and reset test in Icarus, printing their two counts."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sequencer.sv", "benches/seqbench_model.sv", "benches/seqbench_tb.sv"]
TOP = "seqbench_tb"
FIGURES = ("failures", "unknown_outputs")

# The bench stops itself at its own cycle limit. This time-out only catches a simulator that hangs.
TIMEOUT_S = 120


class BenchError(Exception):
    pass


def read_figures(text, names=FIGURES):
    """Each named count, printed exactly once as `name = N` on a line of its own."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match is None:
            raise BenchError(f"garbled figure line: {line!r}")
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed more than once")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench log")
    return found


def run(command, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {TIMEOUT_S} s")
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = Path(folder) / "seqbench.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *SOURCES], "iverilog")
    log = run(["vvp", "-n", str(image)], "vvp")
    (Path(folder) / "seqbench.log").write_text(log)
    return log, read_figures(log)


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            log, figures = bench(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory(prefix="seqbench-") as folder:
                log, figures = bench(folder)
    except (BenchError, OSError) as error:
        sys.exit(f"seqbench: {error}")

    # the bench's own lines, then each count once
    for line in log.splitlines():
        words = line.split()
        if words and words[0] not in FIGURES:
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
