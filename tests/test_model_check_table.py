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
    assert [row["error_db"] for row in rows] == [-0.5, 1.3, None]
    page = table.render(rows, "abc", "make model-check")
    assert "| 0.500 | -50 | 9.50 | 9.00 | -0.50 | within 1.0 dB |" in page
    assert "| 1.000 | -50 | 9.30 | 10.60 | +1.30 | missed |" in page
    assert "no model figure" in page
    assert "Largest difference: 1.30 dB." in page


def test_worst_in_either_order(tmp_path):
    header = "if_mhz,pin_dbm,transistor_db,model_db,error_db\n"
    for body in ("1,-50,9,8,-1\n1,-40,9,9.5,0.5\n", "1,-40,9,9.5,0.5\n1,-50,9,8,-1\n"):
        rows = table.read_rows(write(tmp_path, header + body))
        assert "Largest difference: 1.00 dB." in table.render(rows, "abc", "x")


@pytest.mark.parametrize("text", [
    "",
    "if_mhz,pin_dbm,transistor_db,model_db\n1,-50,9,9\n",
    "if_mhz,pin_dbm,transistor_db,model_db,error_db\n1,-50,nine,9,0\n",
    "if_mhz,pin_dbm,transistor_db,model_db,error_db\n1,-50,9,9.5,-0.5\n",
    "if_mhz,pin_dbm,transistor_db,model_db,error_db\n1,-50,9,9.5\n",
    "if_mhz,pin_dbm,transistor_db,model_db,error_db\n1,-50,,9.5,0.5\n",
    "if_mhz,pin_dbm,transistor_db,model_db,error_db\n",
])
def test_garbled_fails(tmp_path, text):
    with pytest.raises(table.TableError):
        table.read_rows(write(tmp_path, text))


def test_missing_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.read_rows(tmp_path / "model_check.csv")
