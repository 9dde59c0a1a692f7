import shutil
import subprocess

import numpy as np
import pytest

from measure_signals import ROOT
from measure import MeasurementError
from measure.match import impedance, reflection_db
from measure.mixer import tone_amplitude
from measure.oscillator import frequency
from measure.supply import period_average
from measure.waveform import read_complex_table, read_noise_table, read_table

CASES = ROOT / "tests" / "cases"
TRAN_HEADER = " time            v(a)            v(b)           \n"


def write(folder, text, name="table.txt"):
    path = folder / name
    path.write_text(text)
    return path


# TRANSIENT TABLES

def test_read_table_of_a_transient():
    table = read_table(CASES / "wrdata_tran.txt")
    assert list(table) == ["time", "v(if_p)", "v(if_n)", "i(vdd)"]
    assert table["time"] == pytest.approx([0.0, 1.25e-11, 2.0e-11, 1.02e-10], abs=0)
    assert table["v(if_p)"] - table["v(if_n)"] == pytest.approx([0.0, 5e-3, 8e-3, -2e-9], abs=1e-15)
    assert table["i(vdd)"][3] == -1.0e-3


def test_read_table_selects_columns():
    table = read_table(CASES / "wrdata_tran.txt", ["i(vdd)", "v(if_n)"])
    assert list(table) == ["time", "i(vdd)", "v(if_n)"]
    assert list(read_table(CASES / "wrdata_tran.txt", "v(if_p)")) == ["time", "v(if_p)"]
    with pytest.raises(MeasurementError):
        read_table(CASES / "wrdata_tran.txt", ["v(if_p)", "v(lo_p)"])


@pytest.mark.parametrize("row", [
    " 1.0e-9 2 +3.5E-01\n",
    "1e-9\t-2.\t.5\n",
    " 1.00000000e-09  0.00000000e+00 -0.00000000e+00\n",
])
def test_read_table_accepts_number_spellings(tmp_path, row):
    table = read_table(write(tmp_path, TRAN_HEADER + " 0.0 0.0 0.0\n" + row))
    assert table["time"][1] == 1e-9


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n \n", "empty"),
    (TRAN_HEADER, "no rows"),
    (" 0.0 1.0 2.0\n 1.0 1.0 2.0\n", "no header"),
    (" time v(a) v(a)\n 0.0 1.0 2.0\n", "repeated name"),
    (" time time v(a)\n 0.0 1.0 2.0\n", "repeated scale"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 1.0\n", "short row"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 1.0 2.0 3.0\n", "long row"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 1.0 x\n", "text"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 1.0 1,5\n", "comma"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 1.0 1_5\n", "underscore"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 1.0 0x1p3\n", "hexadecimal"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 1.0 1.2.3\n", "two points"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 --1 2.0\n", "two signs"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 1e 2.0\n", "bare exponent"),
    (TRAN_HEADER + " 0.0 1.0 2.0\n 1.0 e5 2.0\n", "no mantissa"),
    (TRAN_HEADER + " 0.0 1.0 nan\n", "nan"),
    (TRAN_HEADER + " 0.0 1.0 -nan\n", "negative nan"),
    (TRAN_HEADER + " 0.0 inf 1.0\n", "inf"),
    (TRAN_HEADER + " 0.0 1e999 1.0\n", "overflow"),
    (TRAN_HEADER + " 0.0 -1.#IND 1.0\n", "windows nan"),
])
def test_read_table_rejects_garbled_files(tmp_path, text, reason):
    with pytest.raises(MeasurementError):
        read_table(write(tmp_path, text))


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError):
        read_table(tmp_path)


def test_read_table_rejects_binary_data(tmp_path):
    path = tmp_path / "table.raw"
    path.write_bytes(b"\xff\xfe\x00binary\x80\x81")
    with pytest.raises(MeasurementError):
        read_table(path)


# AC TABLES

def test_read_complex_table_of_an_ac_sweep():
    table = read_complex_table(CASES / "wrdata_ac.txt")
    assert list(table) == ["frequency", "v(rf_in)", "i(vrf)"]
    assert table["frequency"].dtype == float
    assert table["frequency"] == pytest.approx([400e6, 433.92e6, 460e6], abs=0)
    assert table["v(rf_in)"] == pytest.approx([0.95 - 0.125j, 1.0, 0.875 + 0.25j], abs=0)
    assert table["i(vrf)"] == pytest.approx([-0.01 + 0.0025j, -0.02, -0.015 - 0.005j], abs=0)
    assert list(read_complex_table(CASES / "wrdata_ac.txt", ["i(vrf)"])) == ["frequency", "i(vrf)"]
    with pytest.raises(MeasurementError):
        read_complex_table(CASES / "wrdata_ac.txt", ["v(lo_p)"])


def test_ac_table_is_not_read_as_real():
    with pytest.raises(MeasurementError):
        read_table(CASES / "wrdata_ac.txt")


@pytest.mark.parametrize("text", [
    " frequency v(a) v(a) v(b)\n 1.0 1.0 2.0 3.0\n",
    " frequency v(a) v(b) v(a) v(b)\n 1.0 1.0 2.0 3.0 4.0\n",
    " frequency v(a) v(a) v(a) v(a)\n 1.0 1.0 2.0 3.0 4.0\n",
    " frequency v(a) v(a)\n 1.0 1.0\n",
    " frequency v(a) v(a)\n",
    " frequency v(a) v(a)\n 1.0 1.0 nan\n",
])
def test_read_complex_table_rejects_garbled_files(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_complex_table(write(tmp_path, text))


def test_transient_table_is_not_read_as_complex():
    with pytest.raises(MeasurementError):
        read_complex_table(CASES / "wrdata_tran.txt")


# NGSPICE OUTPUT

@pytest.fixture(scope="module")
def ngspice_tables(tmp_path_factory):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on the path, so the wrdata format check cannot run")
    folder = tmp_path_factory.mktemp("wrdata")
    done = subprocess.run([program, "-b", str(CASES / "wrdata_rc.sp")], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder / "rc_tran.txt", folder / "rc_ac.txt"


def test_ngspice_transient_table(ngspice_tables):
    table = read_table(ngspice_tables[0])
    assert list(table) == ["time", "v(in)", "v(out)", "i(v1)"]
    time = table["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(4e-6, rel=1e-12)
    assert frequency(time, table["v(in)"] - 0.25, 0, 4e-6) == pytest.approx(1e6, rel=1e-4)
    assert tone_amplitude(time, table["v(in)"], 1e6, 0, 4e-6) == pytest.approx(1.0, rel=1e-3)
    assert tone_amplitude(time, table["v(out)"], 1e6, 2e-6, 4e-6) == pytest.approx(2 ** -0.5, rel=2e-3)
    assert period_average(time, table["v(out)"], 2e-6, 4e-6, 1e-6) == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(MeasurementError):
        read_complex_table(ngspice_tables[0])


def test_ngspice_ac_table(ngspice_tables):
    with pytest.raises(MeasurementError):
        read_table(ngspice_tables[1])
    table = read_complex_table(ngspice_tables[1])
    assert list(table) == ["frequency", "v(in)", "v(out)", "i(v1)"]
    at = np.flatnonzero(table["frequency"] == 1e6)
    assert at.size == 1
    assert table["v(out)"][at[0]] == pytest.approx(0.5 - 0.5j, abs=1e-5)
    source = impedance(table["v(in)"], -table["i(v1)"])
    assert source[at[0]] == pytest.approx(1000 - 1000j, rel=1e-4)
    expected = 20 * np.log10(abs((950 - 1000j) / (1050 - 1000j)))
    assert reflection_db(table["frequency"], source, 1e6) == pytest.approx(expected, abs=1e-3)


# NOISE SPECTRA

def test_read_noise_table_of_wrdata_all():
    table = read_noise_table(CASES / "wrdata_noise_all.txt")
    assert table["frequency"] == pytest.approx([1e6, 434.42e6], abs=0)
    assert table["onoise_r.xlp.rloss"] == pytest.approx([2.351e-12, 1.939e-12], abs=0)
    assert table["onoise_spectrum"][1] == pytest.approx(7.117e-12, abs=0)


def test_read_noise_table_without_the_repeated_scale_fails(tmp_path):
    path = write(tmp_path, " frequency onoise_spectrum\n 1.0e6 2.0e-11\n")
    with pytest.raises(MeasurementError, match="wrdata all"):
        read_noise_table(path)


def test_read_noise_table_with_a_different_second_scale_fails(tmp_path):
    path = write(tmp_path, " frequency frequency onoise_spectrum\n 1.0e6 2.0e6 2.0e-11\n")
    with pytest.raises(MeasurementError, match="wrdata all"):
        read_noise_table(path)


def test_read_noise_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_noise_table(tmp_path / "none.txt")
    path = write(tmp_path, " frequency frequency onoise_spectrum\n 1.0e6 1.0e6 nan\n")
    with pytest.raises(MeasurementError, match="non-finite"):
        read_noise_table(path)
    path = write(tmp_path, " frequency frequency onoise_spectrum\n 1.0e6 1.0e6 2.0e-11\n", "known.txt")
    with pytest.raises(MeasurementError, match="no column"):
        read_noise_table(path, ["onoise_r.xlp.rloss"])
