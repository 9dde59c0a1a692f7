import json
import shutil
import struct
import sys

import numpy as np
import pytest

from measure_signals import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from datasheet import (DatasheetError, Entry, gather, main, noise_rows, page, read_trim, s11_curve,  # noqa: E402
                       summary)

CASES = ROOT / "tests" / "cases" / "datasheet"
RUNS = CASES / "runs"
CONFIGS = ["tests/cases/datasheet/downmix.toml", "tests/cases/datasheet/core.toml"]
PENDING = "tests/cases/datasheet/pending"
CORNERS = ["tt_1v80_27", "ss_1v62_85", "ff_1v98_m40"]


def lines(runs=RUNS):
    return {line.name: line for line in gather(runs, CONFIGS, PENDING, "0123abc").lines}


@pytest.fixture
def runs(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(RUNS, copy)
    return copy


def edit_values(runs, change):
    path = runs / "downmix" / "spec" / "values.csv"
    path.write_text(change(path.read_text()))


# LEAST, TYPICAL AND GREATEST
def test_corner_rows_pick_least_and_greatest():
    found = lines()
    assert (found["conversion_gain"].low, found["conversion_gain"].typical, found["conversion_gain"].high) == \
        ("7.5 (ff_1v98_m40)", "9.0", "10.5 (ss_1v62_85)")
    assert (found["if_offset"].low, found["if_offset"].typical, found["if_offset"].high) == \
        ("-20.0 (ss_1v62_85)", "1.0", "30.0 (ff_1v98_m40)")


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_either_order_of_values(order):
    row = {"name": "gain", "figure": "gain.cg_db", "unit": "dB"}
    entries = [Entry("tt_1v80_27", None, 9.0, "9.0", "dB"), Entry("ss_1v62_85", None, 7.0, "7.0", "dB"),
               Entry("ff_1v98_m40", None, 11.0, "11.0", "dB")]
    assert summary(row, [entries[index] for index in order], CORNERS) == \
        ("7.0 (ss_1v62_85)", "9.0", "11.0 (ff_1v98_m40)")


def test_mismatch_row_spans_its_samples():
    trip = lines()["detector_trip_mismatch"]
    assert (trip.low, trip.typical, trip.high) == ("130.0", "", "170.0")


def sampled(corner, values):
    return [Entry(corner, number, value, str(value), "uA") for number, value in enumerate(values, 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_row_at_two_corners_names_the_corner_of_each_end(order):
    row = {"name": "half", "figure": "latch.half_ua", "unit": "uA", "samples": 2,
           "corners": ["tt_1v80_27", "ss_1v62_85"]}
    entries = sampled("tt_1v80_27", [250.0, 262.0]) + sampled("ss_1v62_85", [228.0, 241.0])
    assert summary(row, entries[::order], CORNERS) == ("228.0 (ss_1v62_85)", "", "262.0 (tt_1v80_27)")
    entries = sampled("tt_1v80_27", [226.0, 240.0]) + sampled("ss_1v62_85", [230.0, 270.0])
    assert summary(row, entries[::order], CORNERS) == ("226.0 (tt_1v80_27)", "", "270.0 (ss_1v62_85)")


def test_mismatch_row_short_at_one_of_its_corners_fails():
    row = {"name": "half", "figure": "latch.half_ua", "unit": "uA", "samples": 2,
           "corners": ["tt_1v80_27", "ss_1v62_85"]}
    with pytest.raises(DatasheetError, match="1 samples at ss_1v62_85 for 2"):
        summary(row, sampled("tt_1v80_27", [250.0, 262.0]) + sampled("ss_1v62_85", [228.0]), CORNERS)


def test_mismatch_samples_off_the_row_corners_fail():
    row = {"name": "half", "figure": "latch.half_ua", "unit": "uA", "samples": 2}
    with pytest.raises(DatasheetError, match="samples at ss_1v62_85, which is not one of its corners"):
        summary(row, sampled("tt_1v80_27", [250.0, 262.0]) + sampled("ss_1v62_85", [228.0, 241.0]), CORNERS)


def test_one_corner_rows_give_their_value():
    found = lines()
    assert (found["selftest"].low, found["selftest"].typical, found["selftest"].high) == ("", "1.0", "")
    assert found["startup_rests_on_imbalance"].typical == "0.0908 (ss_1v62_85)"


# SOURCE AND STATUS
def test_sources_come_from_the_configuration():
    assert {name: line.source for name, line in lines().items()} == {
        "conversion_gain": "extracted core",
        "if_offset": "extracted core",
        "s11": "extracted core",
        "selftest": "extracted core",
        "detector_trip_mismatch": "schematic",
        "model_agreement": "model",
        "noise_figure": "model, estimate",
        "compression": "model",
        "sequencer_bench": "RTL simulation",
        "sequencer_setup_slack": "routed layout",
        "startup_rests_on_imbalance": "schematic",
        "s11 (core)": "extracted core",
    }


def test_statuses():
    found = lines()
    assert found["conversion_gain"].status == "met"
    assert found["noise_figure"].status == "stretch, missed"
    assert found["compression"].status == "stretch, pending (the model's compression is not built)"
    assert found["sequencer_setup_slack"].status == "pending (the flow is not built)"
    assert (found["compression"].low, found["compression"].typical, found["compression"].high) == ("", "", "")


# MISSING AND GARBLED INPUT
def test_missing_row_fails(runs):
    edit_values(runs, lambda text: "".join(line for line in text.splitlines(True)
                                           if not line.startswith("model_agreement,")))
    with pytest.raises(DatasheetError, match="model_agreement has no value and is not in signoff/pending"):
        lines(runs)


def test_missing_corner_fails(runs):
    edit_values(runs, lambda text: text.replace("conversion_gain,ff_1v98_m40,7.5,dB,schematic\n", ""))
    with pytest.raises(DatasheetError, match="conversion_gain has no value at ff_1v98_m40"):
        lines(runs)


def test_wrong_sample_count_fails(runs):
    edit_values(runs, lambda text: text.replace("detector_trip_mismatch,tt_1v80_27 sample 4,140.0,mV,schematic\n", ""))
    with pytest.raises(DatasheetError, match="3 samples for 4"):
        lines(runs)


def test_sample_at_a_setting_is_read(runs):
    edit_values(runs, lambda text: text.replace("detector_trip_mismatch,tt_1v80_27 sample",
                                                "detector_trip_mismatch,tt_1v80_27 start_code=13 sample"))
    trip = lines(runs)["detector_trip_mismatch"]
    assert (trip.low, trip.typical, trip.high) == ("130.0", "", "170.0")


def test_row_at_two_settings_fails(runs):
    edit_values(runs, lambda text: text.replace("detector_trip_mismatch,tt_1v80_27 sample 4",
                                                "detector_trip_mismatch,tt_1v80_27 start_code=13 sample 4"))
    with pytest.raises(DatasheetError, match="more than one setting"):
        lines(runs)


@pytest.mark.parametrize("line, message", [
    ("if_offset,tt_1v80_27 start_code sample 1,1.0,mV,schematic\n", "not a corner"),
    ("if_offset,tt_1v80_27 sample one,1.0,mV,schematic\n", "not a corner"),
    ("if_offset,tt_1v80_27\n", "2 fields for 5"),
    ("if_offset,tt_1v80_27,abc,mV,schematic\n", "not a number"),
    ("if_offset,tt_1v80_27,nan,mV,schematic\n", "not a number"),
    ("if_offset,sf_1v80_27,1.0,mV,schematic\n", "not a corner"),
    ("if_offset,tt_1v80_27,2.0,mV,schematic\n", "appears twice"),
])
def test_garbled_values_line_fails(runs, line, message):
    edit_values(runs, lambda text: text + line)
    with pytest.raises(DatasheetError, match=message):
        lines(runs)


def test_wrong_unit_fails(runs):
    edit_values(runs, lambda text: text.replace("9.0,dB", "9.0,mV"))
    with pytest.raises(DatasheetError, match="conversion_gain is in mV"):
        lines(runs)


def test_missing_table_fails(runs):
    (runs / "core" / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md: missing"):
        lines(runs)


def test_missing_model_fails(runs):
    (runs / "downmix" / "spec" / "model" / "ss_1v62_85" / "model.json").unlink()
    with pytest.raises(DatasheetError, match="ss_1v62_85/model.json: missing"):
        lines(runs)


def test_model_without_a_figure_fails(runs):
    path = runs / "downmix" / "spec" / "model" / "tt_1v80_27" / "model.json"
    model = json.loads(path.read_text())
    del model["figures"]["p1db_dbm"]
    path.write_text(json.dumps(model))
    with pytest.raises(DatasheetError, match="figure p1db_dbm is missing"):
        lines(runs)


def test_model_without_a_compression_point_is_read(runs):
    path = runs / "downmix" / "spec" / "model" / "tt_1v80_27" / "model.json"
    model = json.loads(path.read_text())
    model["figures"]["p1db_dbm"] = None
    path.write_text(json.dumps(model))
    lines(runs)


@pytest.mark.parametrize("change, message", [
    (lambda model: model.update(corner="ss_1v62_85"), "not the model of tt_1v80_27"),
    (lambda model: model.update(curves=[]), "no curves"),
    (lambda model: model["curves"]["compression"]["pout_dbm"].pop(), "4 pin_dbm and 3 pout_dbm"),
    (lambda model: model["curves"]["gain_vs_if"]["if_hz"].reverse(), "if_hz of curve gain_vs_if does not increase"),
    (lambda model: model.pop("noise"), "no noise"),
    (lambda model: model["noise"]["shares"].pop("source"), "no source"),
    (lambda model: model["noise"]["shares"].update(loads=-0.08, followers=0.26), "not a share"),
    (lambda model: model["noise"]["shares"].update(loads=0.16), "add up to 1.080000"),
    (lambda model: model["noise"].pop("floor_db"), "floor_db is missing"),
])
def test_garbled_model_fails(runs, change, message):
    path = runs / "downmix" / "spec" / "model" / "tt_1v80_27" / "model.json"
    model = json.loads(path.read_text())
    change(model)
    path.write_text(json.dumps(model))
    with pytest.raises(DatasheetError, match=message):
        lines(runs)


def test_noise_budget_rows_order_by_the_typical_corner():
    models = {"tt": {"noise": {"shares": {"source": 0.1, "loads": 0.9}, "degeneration": 2.5, "floor_db": 12.0},
                     "figures": {"nf_dsb_db": 20.0}},
              "ff": {"noise": {"shares": {"source": 0.6, "loads": 0.3, "pair": 0.1}, "degeneration": 2.0,
                               "floor_db": 11.0}, "figures": {"nf_dsb_db": 2.2}}}
    rows = noise_rows(models, ["tt", "ff"], "tt")
    assert rows[:3] == ["| loads | 90.0 | 30.0 |", "| source | 10.0 | 60.0 |", "| pair | 0.0 | 10.0 |"]
    assert rows[3:] == ["| NF, DSB estimate (dB) | 20.00 | 2.20 |", "| D = 1 + G_s Z_s / 2 | 2.50 | 2.00 |",
                        "| NF at D = 1, analysis (dB) | 12.00 | 11.00 |"]


def test_row_of_another_configuration_fails(runs):
    edit_values(runs, lambda text: text + "retired_row,tt_1v80_27,1.0,,schematic\n")
    with pytest.raises(DatasheetError, match="no row retired_row"):
        lines(runs)


def test_run_of_another_tree_fails(runs):
    path = runs / "downmix" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"] = {"design/frontend.spice": "0" * 64}
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="design/frontend.spice as they were before"):
        lines(runs)


# TRIM POINTS AND S11
def test_trim_points():
    assert read_trim(RUNS / "downmix" / "spec" / "trim" / "ss_1v62_85" / "command.log") == [
        (0, 465.5945), (4, 438.031), (5, 432.347), (8, 413.913), (15, 381.4967)]


def test_trim_probe_point_gives_way_to_its_full_run(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("* code 8: 457.972 MHz (probe)\n* code 13: 433.352 MHz\nf_code0_mhz = 488.7602\n"
                   "f_code15_mhz = 424.6\n")
    assert read_trim(log) == [(0, 488.7602), (8, 457.972), (13, 433.352), (15, 424.6)]
    log.write_text("* code 8: 434.100 MHz (probe)\n* code 9: 430.000 MHz\n* code 8: 434.230 MHz\n"
                   "f_code0_mhz = 488.7602\nf_code15_mhz = 390.0\n")
    assert read_trim(log) == [(0, 488.7602), (8, 434.23), (9, 430.0), (15, 390.0)]


def test_trim_without_an_end_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("* code 8: 435.442 MHz\nf_code0_mhz = 488.7602\n")
    with pytest.raises(DatasheetError, match="no f_code15_mhz"):
        read_trim(log)


def test_s11_curve():
    frequency, level = s11_curve(RUNS / "downmix" / "spec" / "s11" / "tt_1v80_27" / "s11.txt")
    assert frequency[1] == pytest.approx(433.92e6)
    assert level == pytest.approx([20 * np.log10(1 / 3), 20 * np.log10(0.6), 20 * np.log10(1 / 3)], abs=1e-6)


# PAGE
def test_page_names_the_run_and_keeps_its_order():
    sheet = gather(RUNS, CONFIGS, PENDING, "0123abc-dirty")
    pictures = {name: ROOT / "doc" / "plots" / f"{name}.png" for name in
                ["model_gain_vs_if", "model_compression_tt", "lo_startup_tt", "if_output_tt", "s11", "trim",
                 "detector_trip", "core_layout"]}
    text = page(sheet, pictures, ROOT / "doc" / "datasheet.md")
    assert text.splitlines()[2] == ("Generated by `make datasheet` (scripts/datasheet.py) from the sign-off run of "
                                    "0123abc-dirty (downmix SIGNOFF OPEN, core SIGNOFF PASS); edit the generator, "
                                    "not this page.")
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## Pins", "## Operating conditions", "## Results", "## Model", "## Waveforms and sweeps",
                        "## Layout"]
    assert "| supply | 1.62 V to 1.98 V |" in text
    assert "| t0..t3 | in |" in text
    assert "| conversion_gain | at least 6 | 7.5 (ff_1v98_m40) | 9.0 | 10.5 (ss_1v62_85) | dB | extracted core " \
           "| met |" in text
    assert "![Drawn core](plots/core_layout.png)" in text
    assert "0.200 mm2 with 5.00 pF" in text
    # the model's IF response carries the model check's caveat right under its curve
    lines = text.splitlines()
    curve = lines.index("![Conversion gain against IF frequency at every corner, model](plots/model_gain_vs_if.png)")
    assert lines[curve + 2].startswith("The model's IF response is flatter than the transistors'.")


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_whole_page_with_plots(tmp_path):
    plots = tmp_path / "plots"
    plots.mkdir()
    (plots / "core_layout.png").write_bytes(b"")
    output = tmp_path / "datasheet.md"
    main(["--runs", str(RUNS), "--config", CONFIGS[0], "--config", CONFIGS[1], "--pending", PENDING,
          "--commit", "0123abc", "--output", str(output), "--plots", str(plots)])
    text = output.read_text()
    for name in ["model_gain_vs_if", "model_compression_tt", "lo_startup_tt", "if_output_tt", "s11", "trim",
                 "detector_trip"]:
        assert f"(plots/{name}.png)" in text
        assert png_size(plots / f"{name}.png") == (600, 300)


def test_missing_layout_picture_fails(tmp_path):
    with pytest.raises(SystemExit, match="core_layout.png: missing"):
        main(["--runs", str(RUNS), "--config", CONFIGS[0], "--config", CONFIGS[1], "--pending", PENDING,
              "--commit", "0123abc", "--output", str(tmp_path / "datasheet.md"), "--plots", str(tmp_path)])
