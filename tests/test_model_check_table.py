import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_check"
spec = importlib.util.spec_from_file_location("model_check_table", ROOT / "scripts" / "model_check_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def write(tmp_path, text):
    path = tmp_path / "model_check.csv"
    path.write_text(text)
    return path


def test_rows_and_verdicts():
    rows = table.read_rows(CASES / "model_check.csv")
    assert [row["error_db"] for row in rows] == [-0.5, 1.3, None, None]
    page = table.render(rows, "abc", "make model-check")
    assert "| 0.500 | -50 | 435.441 | 9.50 | 9.00 | -0.50 | within 1.0 dB |" in page
    assert "| 1.000 | -50 | 435.441 | 9.30 | 10.60 | +1.30 | missed |" in page
    assert "| 1.000 | -20 | 435.440 | 8.00 | none | | the model's compression curve ends below this input |" in page
    assert "| 96.700 | -10 | 339.700 | none | none | | LO pulled to 339.7 MHz" in page
    assert "Largest difference: 1.30 dB." in page


def test_worst_in_either_order(tmp_path):
    header = "if_mhz,pin_dbm,lo_mhz,transistor_db,model_db,error_db,note\n"
    for body in ("1,-50,434,9,8,-1,\n1,-40,434,9,9.5,0.5,\n", "1,-40,434,9,9.5,0.5,\n1,-50,434,9,8,-1,\n"):
        rows = table.read_rows(write(tmp_path, header + body))
        assert "Largest difference: 1.00 dB." in table.render(rows, "abc", "x")


HEADER = "if_mhz,pin_dbm,lo_mhz,transistor_db,model_db,error_db,note\n"


@pytest.mark.parametrize("text", [
    "",
    "if_mhz,pin_dbm,transistor_db,model_db,error_db\n1,-50,9,9,0\n",
    HEADER + "1,-50,434,nine,9,0,\n",
    HEADER + "1,-50,434,9,9.5,-0.5,\n",
    HEADER + "1,-50,434,9,9.5,0.5\n",
    HEADER + "1,-50,434,,9.5,0.5,\n",
    HEADER + "1,-50,434,9,,,\n",
    HEADER + "1,-50,,,,,\n",
    HEADER + "nan,-50,434,9,9,0,\n",
    HEADER,
])
def test_garbled_fails(tmp_path, text):
    with pytest.raises(table.TableError):
        table.read_rows(write(tmp_path, text))


def test_missing_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.read_rows(tmp_path / "model_check.csv")
