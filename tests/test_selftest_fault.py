import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "selftest_strobe_low.patch"
COPIED = ["benches", "design", "measure", "rtl", "scripts", "signoff", "tests/faults"]
STUCK_WORD = 0b1011_1111


def figure(text, name):
    found = re.search(rf"\b{name}=([-+0-9.eE]+)", text)
    assert found, f"{name} not printed:\n{text}"
    return float(found.group(1))


def test_strobe_held_low_never_gives_pass_word(tmp_path):
    """The self-test with cmp_clk held low, in a patched copy at the typical corner (about 2.5 minutes)."""
    for tool in ("patch", "iverilog", "ngspice", "signoff"):
        assert shutil.which(tool), f"{tool} is not installed"
    copy = tmp_path / "project"
    for folder in COPIED:
        shutil.copytree(ROOT / folder, copy / folder)
    # the drawn core as make layout built it, which the front-end benches simulate
    (copy / "build" / "layout").mkdir(parents=True)
    for name in ("core.gds", "core.spice"):
        shutil.copy(ROOT / "build" / "layout" / name, copy / "build" / "layout" / name)
    subprocess.run(["iverilog", "-g2012", "-o", "build/sequencer.vvp", "rtl/sequencer.sv"], cwd=copy,
                   check=True)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    assert "xcmp_buf 0 0 0" in (copy / "benches" / "selftest.sp").read_text()

    result = subprocess.run(["signoff", "sim", "signoff/downmix.toml", "selftest", "--corner", "tt_1v80_27"],
                            cwd=copy, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    assert figure(log, "pass") == 0, log
    assert figure(log, "word1") == STUCK_WORD, log
    assert figure(log, "word2") == STUCK_WORD, log
