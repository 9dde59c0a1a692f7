#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402

RUN_PART = Path("sky130hd") / "sequencer" / "base"
SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def read_report(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not text.strip():
        raise MeasurementError(f"{path} is empty")
    return text


def worst_slack(path, path_type):
    """Worst slack of the paths of one type (max or min) in an OpenSTA report_checks report."""
    text = read_report(path)
    if "No paths found" in text:
        raise MeasurementError(f"{path}: the timer found no paths")

    slacks = []
    for block in text.split("Startpoint:")[1:]:
        kind = re.search(r"^Path Type: (\S+)\s*$", block, re.MULTILINE)
        if kind is None:
            raise MeasurementError(f"{path}: a path without its type")
        if kind.group(1) != path_type:
            continue

        lines = [line for line in block.splitlines() if "slack (" in line]
        if len(lines) != 1:
            raise MeasurementError(f"{path}: a {path_type} path with {len(lines)} slack lines")
        match = SLACK_LINE.match(lines[0])
        if match is None:
            raise MeasurementError(f"{path}: unreadable slack line {lines[0].strip()!r}")

        value, status = match.groups()
        if value.startswith("-") != (status == "VIOLATED"):
            raise MeasurementError(f"{path}: slack {value} is marked {status}")

        # A violation that rounds to -0.000 would pass a bar at zero, so it counts as one step of the last digit.
        slack = float(value)
        if status == "VIOLATED" and slack == 0:
            slack = -10.0 ** -len(value.split(".")[1])
        slacks.append(slack)

    if not slacks:
        raise MeasurementError(f"{path}: no {path_type} paths")
    return min(slacks)


def route_violations(metrics_path, drc_path):
    """Violations left by the detailed router and nets that break the antenna rule after it."""
    text = read_report(metrics_path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{metrics_path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{metrics_path} holds no metrics")

    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise MeasurementError(f"{metrics_path}: {key} is {value!r}, not a count")
        counts[key] = value

    # The router leaves its report empty when it is clean, so the file must exist and agree with the count.
    try:
        listed = Path(drc_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {drc_path}: {error}") from None
    entries = sum(1 for line in listed.splitlines() if line.startswith("violation type:"))
    if entries != counts[ROUTE_KEYS[0]]:
        raise MeasurementError(f"{drc_path} lists {entries} violations, the router's metrics "
                               f"{counts[ROUTE_KEYS[0]]}")
    return sum(counts.values())


def figures(run):
    reports = run / "reports" / RUN_PART
    logs = run / "logs" / RUN_PART
    return {
        "route_violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
        "setup_slack_ns": worst_slack(reports / "sta_slow.rpt", "max"),
        "hold_slack_ns": worst_slack(reports / "sta_fast.rpt", "min"),
    }


def main():
    parser = argparse.ArgumentParser(description="the sequencer through the stock OpenROAD flow")
    parser.add_argument("--run", type=Path, help="flow folder (default: flow/ in the bench's own folder)")
    parser.add_argument("--reports-only", action="store_true", help="read a finished run without running the flow")
    args = parser.parse_args()

    run = args.run
    if run is None:
        if not os.environ.get("SIGNOFF_DIR"):
            sys.exit("seqflow: SIGNOFF_DIR is not set: give --run or run the bench under signoff")
        run = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    run = run.resolve()

    if not args.reports_only:
        flow = subprocess.run([str(ROOT / "flow" / "run.sh"), str(run)], cwd=ROOT, stdout=sys.stderr)
        if flow.returncode != 0:
            sys.exit(f"seqflow: the flow failed (exit {flow.returncode})")

    try:
        values = figures(run)
    except MeasurementError as error:
        sys.exit(f"seqflow: {error}")
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")


if __name__ == "__main__":
    main()
