import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gmid  # noqa: E402
from gmid import TableError, operating_point, width_for  # noqa: E402

CASES = ROOT / "tests" / "cases"


def lookup(length, gm_over_id, current, **bias):
    return width_for("nfet_test", "tt", length, gm_over_id, current, folder=CASES, **bias)


def test_width_at_a_tabulated_point():
    width, point = lookup(0.5, 15, 30e-6, vds=0.4, vsb=0.0)
    assert width == pytest.approx(30e-6 / 4.2e-6, rel=1e-6)
    assert point["vgs"] == pytest.approx(0.4)
    assert point["id"] == pytest.approx(30e-6, rel=1e-6)
    assert point["gm"] == pytest.approx(15 * 30e-6, rel=1e-6)
    assert point["gds"] == pytest.approx(0.1 * 30e-6, rel=1e-6)
    assert point["gmbs"] == pytest.approx(0.2 * 15 * 30e-6, rel=1e-6)
    assert point["cgg"] == pytest.approx(0.5e-15 * width, rel=1e-6)


def test_width_between_tabulated_points():
    width, point = lookup(0.5, 17.5, 10e-6, vds=0.4, vsb=0.0)
    assert point["vgs"] == pytest.approx(0.35)
    assert width == pytest.approx(10e-6 / 2.8e-6, rel=1e-6)


def test_width_uses_the_strong_inversion_branch():
    _, point = lookup(0.5, 22, 10e-6, vds=0.4, vsb=0.0)
    assert point["vgs"] == pytest.approx(0.26)


def test_width_takes_the_first_crossing_past_a_shoulder():
    _, point = lookup(1.0, 15.5, 10e-6, vds=0.4, vsb=0.0)
    assert point["vgs"] == pytest.approx(0.39)


@pytest.mark.parametrize("vds, vsb, used, scale", [
    (0.4, 0.0, (0.4, 0.0), 1.4),
    (0.8, 0.0, (0.9, 0.0), 1.9),
    (0.5, 0.3, (0.4, 0.4), 1.96),
    (1.5, 0.9, (0.9, 0.4), 2.66),
])
def test_width_at_the_nearest_bias(vds, vsb, used, scale):
    width, point = lookup(0.5, 15, 30e-6, vds=vds, vsb=vsb)
    assert (point["vds"], point["vsb"]) == used
    assert width == pytest.approx(30e-6 / (scale * 3e-6), rel=1e-6)
    assert point["vth"] == pytest.approx(0.4 + 0.1 * used[1])


def test_length_selects_its_own_curve():
    width, _ = lookup(1.0, 15, 30e-6, vds=0.4, vsb=0.0)
    assert width == pytest.approx(30e-6 / 2.1e-6, rel=1e-6)


@pytest.mark.parametrize("gm_over_id", [26.0, 3.9, float("nan")])
def test_width_rejects_gm_over_id_outside_the_table(gm_over_id):
    with pytest.raises(TableError):
        lookup(0.5, gm_over_id, 10e-6)


def test_width_rejects_bad_requests(tmp_path):
    with pytest.raises(TableError):
        lookup(0.7, 15, 10e-6)
    with pytest.raises(TableError):
        lookup(0.5, 15, 0.0)
    with pytest.raises(TableError):
        width_for("nfet_test", "ss", 0.5, 15, 10e-6, folder=CASES)
    with pytest.raises(TableError):
        width_for("nfet_test", "tt", 0.5, 15, 10e-6, folder=tmp_path)


@pytest.mark.parametrize("text", [
    "l_um,vds,vsb,vgs,id_per_um\n0.5,0.4,0.0,0.0,1e-9\n",
    "l_um,vds,vsb,vgs,id_per_um,gm_per_um,gds_per_um,gmbs_per_um,cgg_per_um,vth\n",
    "l_um,vds,vsb,vgs,id_per_um,gm_per_um,gds_per_um,gmbs_per_um,cgg_per_um,vth\n0.5,0.4,0.0,0.0,x,1,1,1,1,1\n",
    "l_um,vds,vsb,vgs,id_per_um,gm_per_um,gds_per_um,gmbs_per_um,cgg_per_um,vth\n0.5,0.4,0.0,0.0,nan,1,1,1,1,1\n",
])
def test_garbled_tables_fail(tmp_path, text):
    (tmp_path / "nfet_bad_tt.csv").write_text(text)
    with pytest.raises(TableError):
        width_for("nfet_bad", "tt", 0.5, 15, 10e-6, folder=tmp_path)


def test_operating_point_scales_with_width():
    point = operating_point("nfet_test", "tt", 0.5, 0.45, 10.0, vds=0.9, vsb=0.0, folder=CASES)
    assert point["id"] == pytest.approx(10 * 1.9 * 4.5e-6, rel=1e-6)
    assert point["gm"] == pytest.approx(10 * 1.9 * (15 * 3e-6 + 12 * 6e-6) / 2, rel=1e-6)
    assert point["gm_over_id"] == pytest.approx(point["gm"] / point["id"])
    with pytest.raises(TableError):
        operating_point("nfet_test", "tt", 0.5, 1.2, 10.0, folder=CASES)
    with pytest.raises(TableError):
        operating_point("nfet_test", "tt", 0.5, 0.4, 0.0, folder=CASES)


def test_project_tables_are_read():
    table = ROOT / "build" / "tables" / "nfet_01v8_tt_1v80_27.csv"
    if not table.is_file():
        pytest.fail(f"{table} is missing (run scripts/tables.py)")
    width, point = gmid.width_for("nfet_01v8", "tt_1v80_27", 0.5, 15, 250e-6, vds=0.6)
    assert point["gm_over_id"] == pytest.approx(15, rel=5e-3)
    assert point["id"] == pytest.approx(250e-6, rel=1e-9)
    assert 1 < width < 1000
