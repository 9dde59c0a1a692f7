import os
import subprocess
import sys

import pytest

from measure_signals import ROOT
from measure import MeasurementError
from benches.seqflow import route_violations, worst_slack

CASES = ROOT / "tests" / "cases" / "seqflow"
SCRIPT = ROOT / "benches" / "seqflow.py"


# SLACK
def test_known_answers_from_the_flow():
    assert worst_slack(CASES / "sta_slow.rpt", "max") == pytest.approx(297.619)
    assert worst_slack(CASES / "sta_fast.rpt", "min") == pytest.approx(0.177)
    assert worst_slack(CASES / "sta_fast.rpt", "max") == pytest.approx(299.044)


@pytest.mark.parametrize("report", ["sta_negative_first.rpt", "sta_positive_first.rpt"])
def test_worst_is_the_least_of_its_own_type(report):
    assert worst_slack(CASES / report, "max") == pytest.approx(-1.25)
    assert worst_slack(CASES / report, "min") == pytest.approx(-9.0)


def test_rounded_violation_stays_negative():
    assert worst_slack(CASES / "sta_rounded_violation.rpt", "min") == pytest.approx(-0.001)


@pytest.mark.parametrize("report", ["sta_no_paths.rpt", "sta_empty.rpt", "sta_garbled_slack.rpt",
                                    "sta_sign_mismatch.rpt", "sta_no_type.rpt", "no_such_report.rpt"])
def test_unreadable_reports_fail(report):
    with pytest.raises(MeasurementError):
        worst_slack(CASES / report, "max")


def test_report_without_that_type_fails():
    assert worst_slack(CASES / "sta_setup_only.rpt", "max") == pytest.approx(297.619)
    with pytest.raises(MeasurementError, match="no min paths"):
        worst_slack(CASES / "sta_setup_only.rpt", "min")


# ROUTE
def test_clean_route():
    assert route_violations(CASES / "route_clean.json", CASES / "drc_clean.rpt") == 0


def test_violations_and_antenna_nets_add():
    assert route_violations(CASES / "route_three.json", CASES / "drc_three.rpt") == 4


@pytest.mark.parametrize("metrics, drc", [
    ("route_clean.json", "drc_three.rpt"),
    ("route_three.json", "drc_clean.rpt"),
    ("route_clean.json", "no_such_report.rpt"),
    ("route_garbled.json", "drc_clean.rpt"),
    ("route_no_count.json", "drc_clean.rpt"),
    ("no_such_metrics.json", "drc_clean.rpt"),
    ("drc_clean.rpt", "drc_clean.rpt"),
])
def test_bad_route_reports_fail(metrics, drc):
    with pytest.raises(MeasurementError):
        route_violations(CASES / metrics, CASES / drc)


# COMMAND
def test_flow_that_cannot_start_fails(tmp_path):
    environment = {**os.environ, "FLOW_HOME": str(tmp_path / "nokit")}
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", str(tmp_path / "flow")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_run_without_reports_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", str(tmp_path), "--reports-only"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
