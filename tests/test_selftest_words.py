import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WORDS = ROOT / "benches" / "selftest_words.ctl"

PASS_WORD = 0b1010_1111
BIT_S = 1e-6
EDGE_S = 2e-9
FIRST_WORD_S = 13.5e-6   # where the bench's sequencer puts the first word's MSB
SECOND_WORD_S = 35.5e-6


def pwl(levels):
    """A PWL list for (time, level) steps with 2 ns edges."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + EDGE_S, level)]
    return " ".join(f"{time:.9g} {level:.6g}" for time, level in points)


def serial(words, starts, vdd, done_ok=True):
    sdo = [(0.0, 0.0)]
    done = [(0.0, 0.0)]
    for word, start in zip(words, starts):
        if word is None:
            continue
        for index in range(8):
            sdo.append((start + index * BIT_S, vdd * ((word >> (7 - index)) & 1)))
        sdo.append((start + 8 * BIT_S, 0.0))
        done.append((start - 11 * BIT_S, 0.0))
        if done_ok:
            done.append((start + 8 * BIT_S, vdd))
    return pwl(sdo), pwl(done)


def decode(tmp_path, words, starts=(FIRST_WORD_S, SECOND_WORD_S), vdd=1.8, done_ok=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    sdo, done = serial(words, starts, vdd, done_ok)
    deck = tmp_path / "words.sp"
    deck.write_text("\n".join([
        "selftest word decoder on a known sdo waveform",
        f"vdd vdd 0 {vdd}",
        f"vsdo sdo 0 pwl({sdo})",
        "rsdo sdo 0 1meg",
        f"vdone done 0 pwl({done})",
        "rdone done 0 1meg",
        ".csparam t_test1=2u t_test2=24u t_stop=45u",
        ".control",
        "tran 20n 45u",
        f".include {WORDS}",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name: float(value)
             for name, value in re.findall(r"^(pass|word1|word2) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    return found, result.stdout


# KNOWN WORDS
def test_pass_word_twice_passes(tmp_path):
    found, _ = decode(tmp_path, [PASS_WORD, PASS_WORD])
    assert found == {"word1": PASS_WORD, "word2": PASS_WORD, "pass": 1}


def test_stuck_flag_fails_in_either_run(tmp_path):
    found, _ = decode(tmp_path, [PASS_WORD, 0b1011_1111])
    assert found == {"word1": PASS_WORD, "word2": 0b1011_1111, "pass": 0}
    found, _ = decode(tmp_path, [0b1011_1111, PASS_WORD])
    assert found == {"word1": 0b1011_1111, "word2": PASS_WORD, "pass": 0}


def test_dead_lo_fails(tmp_path):
    found, _ = decode(tmp_path, [0b1010_0000, 0b1010_0000])
    assert found["pass"] == 0
    assert found["word1"] == 0b1010_0000


def test_bit_order_is_msb_first(tmp_path):
    # the pass word read LSB first would be this one
    found, _ = decode(tmp_path, [0b1111_0101, PASS_WORD])
    assert found["word1"] == 0b1111_0101
    assert found["pass"] == 0


def test_late_word_is_framed_by_its_header(tmp_path):
    found, _ = decode(tmp_path, [PASS_WORD, PASS_WORD],
                      starts=(FIRST_WORD_S + 0.3e-6, SECOND_WORD_S - 0.4e-6))
    assert found["pass"] == 1


def test_low_supply_threshold(tmp_path):
    found, _ = decode(tmp_path, [PASS_WORD, PASS_WORD], vdd=1.62)
    assert found["pass"] == 1


# MISSING OR GARBLED WORDS GIVE NO PASS FIGURE
def test_no_second_word_gives_no_figure(tmp_path):
    found, log = decode(tmp_path, [PASS_WORD, None])
    assert "pass" not in found, log
    assert "1 complete words out of 2" in log


def test_sdo_never_shifts_gives_no_figure(tmp_path):
    found, log = decode(tmp_path, [None, None])
    assert found == {}, log


def test_done_missing_gives_no_figure(tmp_path):
    found, log = decode(tmp_path, [PASS_WORD, PASS_WORD], done_ok=False)
    assert "pass" not in found, log
