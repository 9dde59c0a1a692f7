#!/usr/bin/env python3
"""Datasheet of the front end from the last sign-off run, the model's files and the sign-off configurations."""
import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from crossings_table import TableError, limit_text, read_status  # noqa: E402
from measure import MeasurementError, match, waveform  # noqa: E402

TYPICAL = "tt_1v80_27"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# a corner, then a row's settings (NAME=VALUE) and its sample, where it has them
WHERE = re.compile(r"^(\S+)((?: [A-Za-z_]\w*=\S+)*)(?: sample (\d+))?$")
TRIM_POINT = re.compile(r"^\* code (\d+): (\S+) MHz( \(probe\))?$")
TRIM_END = re.compile(r"^f_code(0|15)_mhz = (\S+)$")
TRIP_ROW = "detector_trip_mismatch"
LAYOUT_PICTURE = "core_layout.png"

MODEL_FIGURES = ["cg_db", "cg_transistor_db", "cg_error_db", "lo_mv", "if_offset_mv", "nf_dsb_db", "p1db_dbm"]
MODEL_CURVES = {"gain_vs_if": ("if_hz", "cg_db"), "compression": ("pin_dbm", "pout_dbm"),
                "f_lo_vs_code": ("code", "f_mhz")}

# Benches whose figures never come from a circuit netlist, whatever cells they name
FIXED_SOURCES = {"model": "model", "seqbench": "RTL simulation", "seqflow": "routed layout"}
# The model's noise rests on .noise of the blocks, because ngspice has no periodic noise analysis
ESTIMATES = {"model.nf_dsb_db"}

IF_LOAD = "10 pF in parallel with 100 kohm on each IF pin to vss"
BENCH_CURRENT = "10 uA, sunk at ibias"


class DatasheetError(RuntimeError):
    """The run, the model's files or the configurations cannot make a complete datasheet."""


@dataclass
class Entry:
    corner: str
    sample: int | None
    value: float
    text: str
    unit: str


@dataclass
class Line:
    name: str
    about: str
    limit: str
    low: str
    typical: str
    high: str
    unit: str
    source: str
    status: str


@dataclass
class Sheet:
    commit: str
    verdicts: list
    spec: Path                      # the front end's run folder
    corners: list
    lines: list
    values: dict
    models: dict
    trim: dict
    trip_limits: tuple
    s11_limit: float
    core_figures: dict = field(default_factory=dict)
    core_checks: dict = field(default_factory=dict)


def fail_on(problems):
    if problems:
        raise DatasheetError("\n".join(problems))


# CONFIGURATIONS
def load_config(path, root=ROOT):
    """A sign-off configuration with the files that it includes, merged in order."""
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"name": Path(path).stem, "corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(name, root)
        for key in ("corner", "spec", "bench", "cell"):
            merged[key] += inner[key]
        merged["library"].update(inner["library"])
    for key in ("corner", "spec", "bench", "cell"):
        merged[key] += data.get(key, [])
    merged["library"].update(data.get("library", {}))
    return merged


def deck_cells(deck, root=ROOT, seen=None):
    """Subcircuits instanced in a deck and in the project files that it includes."""
    seen = set() if seen is None else seen
    if deck in seen:
        return set()
    seen.add(deck)
    try:
        text = (root / deck).read_text()
    except OSError as error:
        raise DatasheetError(f"{deck}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            name = words[1].strip("\"'")
            if not name.startswith(("$", "/")):
                cells |= deck_cells(name, root, seen)
        elif words[0][0].lower() == "x":
            names = [word for word in words[1:] if "=" not in word]
            if names:
                cells.add(names[-1])
    return cells


def source(row, config, root=ROOT):
    """Where a row's figure comes from, taken from the bench's cells since signoff's label is coarser."""
    bench_name = row["figure"].split(".")[0]
    if bench_name in FIXED_SOURCES:
        label = FIXED_SOURCES[bench_name]
        return f"{label}, estimate" if row["figure"] in ESTIMATES else label
    bench = next((bench for bench in config["bench"] if bench["name"] == bench_name), None)
    if bench is None:
        raise DatasheetError(f"row {row['name']}: {config['name']} has no bench {bench_name}")
    cells = bench.get("cell")
    if cells is None:
        cells = deck_cells(bench["deck"], root) if "deck" in bench else config["library"].get("cells", [])
    cells = [cells] if isinstance(cells, str) else cells
    extracted = [cell["name"] for cell in config["cell"] if "extracted" in cell and cell["name"] in cells]
    return "extracted " + " and ".join(extracted) if extracted else "schematic"


def read_pending(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    pending = {}
    for line in text.splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def pending_reason(row, config_name, pending):
    # Stretch rows gate nothing, so the pending list carries them under their own words (noise-figure).
    for key in (f"{config_name}:spec:{row['name']}", row["name"], row["name"].replace("_", "-")):
        if key in pending:
            return pending[key]
    return None


# SIGN-OFF RUN
def read_values(path, corners):
    """Entries of each row in a values.csv, checked line by line."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    seen = set()
    settings = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields for {len(VALUES_HEADER)}")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number")
        found = WHERE.match(where)
        if not found or found.group(1) not in corners:
            raise DatasheetError(f"{path}:{number}: {where!r} is not a corner or a sample of one")
        corner, sample = found.group(1), int(found.group(3)) if found.group(3) else None
        # one setting a row, so that no summary mixes the figures of two
        settings.setdefault(row, set()).add(found.group(2).strip())
        if len(settings[row]) > 1:
            raise DatasheetError(f"{path}:{number}: row {row} runs at more than one setting "
                                 f"({', '.join(sorted(settings[row])) or 'none'})")
        if (row, where) in seen:
            raise DatasheetError(f"{path}:{number}: row {row} appears twice at {where}")
        seen.add((row, where))
        values.setdefault(row, []).append(Entry(corner, sample, value, text, unit))
    return values


def summary(row, entries, corners):
    """Least, typical and greatest value of a row: over its corners, or over its samples."""
    name = row["name"]
    wrong_unit = sorted({entry.unit for entry in entries} - {row.get("unit", "")})
    if wrong_unit:
        raise DatasheetError(f"row {name} is in {', '.join(wrong_unit)}, not {row.get('unit', '')!r}")
    if "samples" in row:
        if any(entry.sample is None for entry in entries):
            raise DatasheetError(f"row {name} holds a corner value among its samples")
        # a mismatch row runs its samples at the typical corner unless it names its corners
        sampled = row.get("corners", [TYPICAL])
        stray = sorted({entry.corner for entry in entries} - set(sampled))
        if stray:
            raise DatasheetError(f"row {name} has samples at {stray[0]}, which is not one of its corners")
        for corner in sampled:
            count = sum(entry.corner == corner for entry in entries)
            if count != row["samples"]:
                where = f" at {corner}" if len(sampled) > 1 else ""
                raise DatasheetError(f"row {name} has {count} samples{where} for {row['samples']}")
        low = min(entries, key=lambda entry: entry.value)
        high = max(entries, key=lambda entry: entry.value)
        if len(sampled) == 1:
            return low.text, "", high.text
        return f"{low.text} ({low.corner})", "", f"{high.text} ({high.corner})"

    expected = row.get("corners", corners)
    found = {}
    for entry in entries:
        if entry.sample is not None or entry.corner not in expected:
            where = entry.corner + ("" if entry.sample is None else f" sample {entry.sample}")
            raise DatasheetError(f"row {name} has a value at {where}, which is not one of its corners")
        found[entry.corner] = entry
    missing = [corner for corner in expected if corner not in found]
    if missing and not row.get("stretch"):
        raise DatasheetError(f"row {name} has no value at {', '.join(missing)}")
    expected = [corner for corner in expected if corner in found]
    if len(expected) == 1:
        only = found[expected[0]]
        return "", only.text if only.corner == TYPICAL else f"{only.text} ({only.corner})", ""
    low = min(expected, key=lambda corner: found[corner].value)
    high = max(expected, key=lambda corner: found[corner].value)
    typical = found[TYPICAL].text if TYPICAL in found else ""
    return f"{found[low].text} ({low})", typical, f"{found[high].text} ({high})"


def status(row, has_value, judged, reason, unmeasured=()):
    stretch = "stretch, " if row.get("stretch") else ""
    if unmeasured:
        stretch += f"not measured at {', '.join(unmeasured)}, "
    if not has_value:
        if row.get("stretch") and reason is None:
            return "stretch, not measured"
        if reason is None:
            raise DatasheetError(f"row {row['name']} has no value and is not in signoff/pending")
        return f"{stretch}pending ({reason})"
    verdict = judged.get(row.get("about", row["name"]), judged.get(row["name"]))
    if verdict is None:
        raise DatasheetError(f"row {row['name']} has a value but no status in table.md")
    for word in ("met", "missed"):
        if verdict.startswith(word):
            return stretch + word + (f", pending ({reason})" if word == "missed" and reason else "")
    raise DatasheetError(f"row {row['name']} has a value but the status {verdict!r}")


def read_report(spec):
    """The run's report.json, or None after signoff sim, which leaves none."""
    path = spec.parent / "report.json"
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def changed_inputs(report, root=ROOT):
    """Tracked files that the run read and that differ from the tree now."""
    listing = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True)
    if listing.returncode:
        raise DatasheetError(f"git ls-files: {listing.stderr.strip()}")
    tracked = set(listing.stdout.split())
    changed = []
    for name, digest in report.get("inputs", {}).items():
        if name in tracked:
            path = root / name
            now = hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else None
            if now != digest:
                changed.append(name)
    return changed


def read_model(path, corner):
    try:
        model = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing, so the model bench has not run at {corner}") from None
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(model, dict) or model.get("corner") != corner:
        raise DatasheetError(f"{path}: not the model of {corner}")
    figures = _mapping(model, "figures", path)
    for name in MODEL_FIGURES:
        # the model prints no compression point where its sweeps do not reach 1 dB
        if name == "p1db_dbm" and name in figures and figures[name] is None:
            continue
        if not _number(figures.get(name)):
            raise DatasheetError(f"{path}: figure {name} is missing or not a number")
    curves = {}
    for curve, (x_name, y_name) in MODEL_CURVES.items():
        data = _mapping(_mapping(model, "curves", path), curve, path)
        columns = []
        for name in (x_name, y_name):
            column = data.get(name)
            if not isinstance(column, list) or len(column) < 2 or not all(map(_number, column)):
                raise DatasheetError(f"{path}: curve {curve} has no list of numbers {name}")
            columns.append(column)
        if len(columns[0]) != len(columns[1]):
            raise DatasheetError(f"{path}: curve {curve} has {len(columns[0])} {x_name} "
                                 f"and {len(columns[1])} {y_name}")
        if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
            raise DatasheetError(f"{path}: {x_name} of curve {curve} does not increase")
        curves[curve] = tuple(columns)
    noise = _mapping(model, "noise", path)
    shares = _mapping(noise, "shares", path)
    if "source" not in shares or not all(_number(value) and value >= 0 for value in shares.values()):
        raise DatasheetError(f"{path}: noise shares have no source or a value that is not a share")
    if abs(sum(shares.values()) - 1) > 1e-6:
        raise DatasheetError(f"{path}: noise shares add up to {sum(shares.values()):.6f}, not 1")
    for name in ("degeneration", "floor_db"):
        if not _number(noise.get(name)):
            raise DatasheetError(f"{path}: noise {name} is missing or not a number")
    return {"figures": figures, "curves": curves, "noise": noise}


def _mapping(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DatasheetError(f"{path}: no {key}")
    return value


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_trim(path):
    """Codes and LO frequencies that the trim bench printed, its search (probe included) and both ends of the range."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    points = []
    probes = {}
    ends = set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        found = TRIM_POINT.match(line) or TRIM_END.match(line)
        if not found:
            continue
        try:
            frequency = float(found.group(2))
        except ValueError:
            frequency = math.nan
        if not math.isfinite(frequency) or frequency <= 0:
            raise DatasheetError(f"{path}:{number}: frequency {found.group(2)!r} is not a number")
        code = int(found.group(1))
        if not 0 <= code <= 15:
            raise DatasheetError(f"{path}:{number}: code {code} is outside 0 to 15")
        if found.re is TRIM_END:
            ends.add(code)
        if found.re is TRIM_POINT and found.group(3):
            probes[code] = frequency
        else:
            points.append((code, frequency))
    missing = sorted({0, 15} - ends)
    if missing:
        raise DatasheetError(f"{path}: no f_code{missing[0]}_mhz")
    # a probed code that the search ran again in full keeps only its full run
    measured = {code for code, _ in points}
    points += [(code, frequency) for code, frequency in probes.items() if code not in measured]
    return sorted(set(points))


def gather(runs, configs, pending_path, commit, root=ROOT):
    """Everything the page needs from the run, checked; every fault found is listed before it fails."""
    problems = []
    loaded = [load_config(config, root) for config in configs]
    front = loaded[0]
    corners = [corner["name"] for corner in front["corner"]]
    pending = read_pending(root / pending_path)

    lines, verdicts, all_values = [], [], {}
    core_figures, core_checks = {}, {}
    for index, config in enumerate(loaded):
        spec = runs / config["name"] / "spec"
        config_corners = [corner["name"] for corner in config["corner"]]
        try:
            values = read_values(spec / "values.csv", config_corners)
            judged = read_status(spec / "table.md")
        except (DatasheetError, TableError) as error:
            problems.append(str(error))
            continue
        all_values[config["name"]] = values
        unknown = sorted(set(values) - {row["name"] for row in config["spec"]})
        if unknown:
            problems.append(f"{spec / 'values.csv'}: no row {', '.join(unknown)} in {configs[index]}, "
                            "so the run is of another configuration")

        report = read_report(spec)
        if report is None:
            verdicts.append(f"{config['name']} verdict not recorded")
        else:
            verdicts.append(f"{config['name']} SIGNOFF {report.get('verdict', 'unknown')}")
            changed = changed_inputs(report, root)
            if changed:
                problems.append(f"{spec.parent}: the run read {', '.join(changed)} as they were before, "
                                "so it is not a run of this tree")
            if index:
                core_figures.update(report.get("figures", {}))
                core_checks.update({name: check.get("status") for name, check in report.get("checks", {}).items()})

        for row in config["spec"]:
            name = row["name"] if index == 0 else f"{row['name']} ({config['name']})"
            try:
                entries = values.get(row["name"], [])
                low, typical, high = summary(row, entries, config_corners) if entries else ("", "", "")
                reason = pending_reason(row, config["name"], pending)
                measured = {entry.corner for entry in entries if entry.sample is None}
                unmeasured = [corner for corner in row.get("corners", config_corners)
                              if row.get("stretch") and entries and corner not in measured]
                lines.append(Line(name, row.get("about", ""), limit_text(row), low, typical, high,
                                  row.get("unit", ""), source(row, config, root),
                                  status(row, bool(entries), judged, reason, unmeasured)))
            except DatasheetError as error:
                problems.append(f"{config['name']}: {error}")

    spec = runs / front["name"] / "spec"
    models, trim = {}, {}
    for corner in corners:
        try:
            models[corner] = read_model(spec / "model" / corner / "model.json", corner)
        except DatasheetError as error:
            problems.append(str(error))
        try:
            trim[corner] = read_trim(spec / "trim" / corner / "command.log")
        except DatasheetError as error:
            problems.append(str(error))

    trip = next((row for row in front["spec"] if row["name"] == TRIP_ROW), None)
    s11 = next((row for row in front["spec"] if row["figure"] == "s11.s11_db" and "max" in row), None)
    if trip is None or s11 is None:
        problems.append(f"{configs[0]}: no row {TRIP_ROW} or no s11 row with a max")
    fail_on(problems)
    return Sheet(commit, verdicts, spec, front["corner"], lines, all_values[front["name"]], models, trim,
                 (trip.get("min"), trip.get("max")), s11["max"], core_figures, core_checks)


# PLOTS
def draw(sheet, plots_dir):
    """Every plot of the page, from the same run, by name."""
    import plots

    layout = plots_dir / LAYOUT_PICTURE
    if not layout.exists():
        raise DatasheetError(f"{layout}: missing, run make layout")

    spec = sheet.spec
    corners = [corner["name"] for corner in sheet.corners]
    pictures = {}
    try:
        pictures["model_gain_vs_if"] = plots_dir / "model_gain_vs_if.png"
        plots.gain_vs_if(pictures["model_gain_vs_if"],
                         {corner: tuple(map(_array, sheet.models[corner]["curves"]["gain_vs_if"]))
                          for corner in corners})

        power_in, power_out = map(_array, sheet.models[TYPICAL]["curves"]["compression"])
        p1db = sheet.models[TYPICAL]["figures"]["p1db_dbm"]
        if p1db is not None and not power_in[0] <= p1db <= power_in[-1]:
            raise DatasheetError(f"model at {TYPICAL}: P1dB {p1db} dBm is outside its compression curve")
        pictures["model_compression_tt"] = plots_dir / "model_compression_tt.png"
        plots.compression(pictures["model_compression_tt"], power_in, power_out, p1db, TYPICAL)

        lo = waveform.read_table(spec / "lo" / TYPICAL / "lo.txt", ["lo"])
        pictures["lo_startup_tt"] = plots_dir / "lo_startup_tt.png"
        plots.lo_startup(pictures["lo_startup_tt"], lo["time"], lo["lo"], TYPICAL)

        gain = waveform.read_table(spec / "gain" / TYPICAL / "gain.txt", ["ifd"])
        pictures["if_output_tt"] = plots_dir / "if_output_tt.png"
        plots.if_output(pictures["if_output_tt"], gain["time"], gain["ifd"], TYPICAL)

        reflection = {corner: s11_curve(spec / "s11" / corner / "s11.txt") for corner in corners}
        pictures["s11"] = plots_dir / "s11.png"
        plots.s11(pictures["s11"], reflection, sheet.s11_limit)

        pictures["trim"] = plots_dir / "trim.png"
        plots.trim(pictures["trim"],
                   {corner: tuple(map(_array, zip(*sheet.trim[corner]))) for corner in corners},
                   {corner: tuple(map(_array, sheet.models[corner]["curves"]["f_lo_vs_code"]))
                    for corner in corners})

        trips = [entry.value for entry in sheet.values.get(TRIP_ROW, [])]
        if not trips:
            raise DatasheetError(f"row {TRIP_ROW} has no samples to draw")
        pictures["detector_trip"] = plots_dir / "detector_trip.png"
        plots.trip_histogram(pictures["detector_trip"], trips, *sheet.trip_limits, TYPICAL)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    pictures["core_layout"] = layout
    return pictures


def _array(values):
    return np.asarray(values, dtype=float)


def s11_curve(path):
    """S11 in dB at every frequency of the s11 bench's .ac table."""
    table = waveform.read_complex_table(path, ["v(rf_in)", "iport"])
    frequency = table["frequency"]
    impedance = match.impedance(table["v(rf_in)"], table["iport"])
    return frequency, _array([match.reflection_db(frequency, impedance, at) for at in frequency])


# PAGE
def architecture_parts(root=ROOT):
    """Opening paragraph, block diagram and pin table of the plan."""
    text = (root / "doc" / "architecture.md").read_text()
    paragraphs = [part.strip() for part in text.split("\n\n")]
    opening = next((part for part in paragraphs if part and not part.startswith("#")), None)
    diagram = re.search(r"^```\n(.*?)^```$", text, re.MULTILINE | re.DOTALL)
    pins = {}
    table = re.search(r"^\| front-end pin \| dir \| use \|\n\|[-|]+\|\n((?:\|.*\|\n?)+)", text, re.MULTILINE)
    if opening is None or diagram is None or table is None:
        raise DatasheetError("doc/architecture.md: no opening paragraph, block diagram or front-end pin table")
    for line in table.group(1).splitlines():
        group, direction, use = [cell.strip() for cell in line.strip().strip("|").split("|")]
        for name in expand_pins(group):
            pins[name] = (group, direction or "supply", use)
    return opening, diagram.group(1).rstrip("\n"), pins


def expand_pins(group):
    names = []
    for part in group.split(","):
        part = part.strip()
        found = re.fullmatch(r"([a-z_]+)(\d+)\.\.\1(\d+)", part)
        if found:
            names += [f"{found.group(1)}{index}" for index in range(int(found.group(2)), int(found.group(3)) + 1)]
        else:
            names.append(part)
    return names


def frontend_ports(root=ROOT):
    text = (root / "design" / "frontend.spice").read_text()
    found = re.search(r"^\.subckt frontend (.*)$", text, re.MULTILINE)
    if found is None:
        raise DatasheetError("design/frontend.spice: no .subckt frontend")
    return found.group(1).split()


def pin_rows(ports, pins):
    unlisted = [port for port in ports if port not in pins]
    extra = sorted(set(pins) - set(ports))
    if unlisted or extra:
        raise DatasheetError(f"pin table of doc/architecture.md and design/frontend.spice disagree: "
                             f"not in the table {' '.join(unlisted) or 'none'}, not a port {' '.join(extra) or 'none'}")
    rows, done = [], set()
    for port in ports:
        group, direction, use = pins[port]
        if group not in done:
            done.add(group)
            rows.append(f"| {group} | {direction} | {use} |")
    return rows


def corner_rows(corners):
    rows = []
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        rows.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C "
                    f"| {passives} |")
    return rows


def model_rows(models, corners):
    rows = []
    for corner in corners:
        figures = models[corner]["figures"]
        rows.append(f"| {corner} | " + " | ".join("none" if figures[name] is None else f"{figures[name]:.4g}"
                                              for name in MODEL_FIGURES) + " |")
    return rows


def noise_rows(models, corners, typical):
    """Each part's share of the IF noise at every corner, the largest at the typical corner first."""
    shares = {corner: models[corner]["noise"]["shares"] for corner in corners}
    parts = sorted({part for values in shares.values() for part in values},
                   key=lambda part: -shares[typical].get(part, 0.0))
    rows = [f"| {part} | " + " | ".join(f"{100 * shares[corner].get(part, 0.0):.1f}" for corner in corners) + " |"
            for part in parts]
    rows.append("| NF, DSB estimate (dB) | " + " | ".join(
        f"{models[corner]['figures']['nf_dsb_db']:.2f}" for corner in corners) + " |")
    rows.append("| D = 1 + G_s Z_s / 2 | " + " | ".join(
        f"{models[corner]['noise']['degeneration']:.2f}" for corner in corners) + " |")
    rows.append("| NF at D = 1, analysis (dB) | " + " | ".join(
        f"{models[corner]['noise']['floor_db']:.2f}" for corner in corners) + " |")
    return rows


def page(sheet, pictures, output, root=ROOT):
    opening, diagram, pins = architecture_parts(root)
    corners = [corner["name"] for corner in sheet.corners]
    supplies = [corner["vdd"] for corner in sheet.corners]
    temperatures = [corner["temp"] for corner in sheet.corners]

    def link(name, words):
        return f"![{words}]({os.path.relpath(pictures[name], output.parent)})"

    text = ["# gilt-downmix datasheet", "",
            f"Generated by `make datasheet` (scripts/datasheet.py) from the sign-off run of {sheet.commit} "
            f"({', '.join(sheet.verdicts)}); edit the generator, not this page.", "",
            opening, "", "```", diagram, "```", "",
            "## Pins", "",
            "| pin | direction | use |", "|---|---|---|", *pin_rows(frontend_ports(root), pins), "",
            "## Operating conditions", "",
            "| condition | value |", "|---|---|",
            f"| supply | {min(supplies):g} V to {max(supplies):g} V |",
            f"| temperature | {min(temperatures):g} C to {max(temperatures):g} C |",
            f"| IF load | {IF_LOAD} |",
            f"| bench current | {BENCH_CURRENT} |", "",
            "Every row is judged at these corners unless it names its own.", "",
            "| corner | process | vdd | temperature | res and cap |", "|---|---|---|---|---|",
            *corner_rows(sheet.corners), "",
            "## Results", "",
            f"The typical column is {TYPICAL}. The least and greatest are over the corners, with the corner in "
            "parentheses, or over the mismatch samples for a mismatch row. A row held at one corner gives its "
            "single value.", "",
            "The source column is taken from the sign-off configurations, because signoff labels every row of the "
            "front end's configuration (kind models) as schematic. A bench whose cells include the drawn core "
            "simulates its extraction, and the start-up bench keeps the symmetric schematic core.", "",
            "| row | limit | least | typical | greatest | unit | source | status |",
            "|---|---|---|---|---|---|---|---|"]
    for line in sheet.lines:
        text.append(f"| {line.name} | {line.limit} | {line.low} | {line.typical} | {line.high} | {line.unit} "
                    f"| {line.source} | {line.status} |")
    text += ["", "| row | measures |", "|---|---|"]
    text += [f"| {line.name} | {line.about} |" for line in sheet.lines]

    text += ["", "## Model", "",
             "The model takes its parameters from the block benches at each corner. Its noise figure is an "
             "estimate, because ngspice has no periodic noise analysis. Every noise current that .noise gives at "
             "the operating point is injected into the same conversion matrix that gives the gain, and the "
             "source is taken at 290 K.", "",
             "| corner | model gain (dB) | transistor gain (dB) | difference (dB) | LO (mV) | IF offset (mV) "
             "| NF, DSB estimate (dB) | P1dB (dBm) |",
             "|---|---|---|---|---|---|---|---|", *model_rows(sheet.models, corners), "",
             "### Noise budget", "",
             "Each part's share of the IF noise density at the IF pins, in percent, at the measured IF. The source "
             "counts at every sideband that reaches the IF. D is the IF return's degeneration, which the signal "
             "meets through R_s and the loads' noise does not; the last row takes it out by analysis (the loads' "
             "part over D squared, R_s's and the LNA halves' IF parts gone), which the pair could not survive "
             "without latching.", "",
             "| part | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners),
             *noise_rows(sheet.models, corners, TYPICAL), "",
             link("model_gain_vs_if", "Conversion gain against IF frequency at every corner, model"), "",
             "The model's IF response is flatter than the transistors'. Against transients of the whole front end "
             f"at {TYPICAL} (doc/model_check.md, which names its run) the model read low at 0.5 MHz and high at "
             "4 MHz of IF, within 1.0 dB, so the curve's slope across the band is the model's alone.", "",
             link("model_compression_tt", f"IF output against input power at {TYPICAL}, model"), "",
             "## Waveforms and sweeps", "",
             f"The LO start-up and IF output are from the lo and gain benches at {TYPICAL}, at the corner's "
             "trimmed code.", "",
             link("lo_startup_tt", f"LO start-up at {TYPICAL}"), "",
             link("if_output_tt", f"IF output at {TYPICAL}"), "",
             "S11 is from the .ac table of the s11 bench at each corner, with the LO held at its symmetric "
             "equilibrium.", "",
             link("s11", "S11 against frequency at every corner"), "",
             "The points are the codes that the trim bench simulated at each corner (its search and codes 0 and "
             "15), and the lines are the model. The band is 433.92 MHz within 1%.", "",
             link("trim", "LO frequency against trim code at every corner"), "",
             link("detector_trip", f"Detector trip over the mismatch samples at {TYPICAL}"), "",
             "## Layout", ""]
    area, wiring = sheet.core_figures.get("core.area_um2"), sheet.core_figures.get("core.wiring_fF")
    if area is not None and wiring is not None:
        text += [f"The drawn core is {area / 1e6:.3f} mm2 with {wiring / 1e3:.2f} pF of extracted wiring "
                 f"capacitance. In the same run its DRC check read {sheet.core_checks.get('drc', 'not run')} and "
                 f"its LVS check {sheet.core_checks.get('lvs', 'not run')}.", ""]
    text += [link("core_layout", "Drawn core"), ""]
    return "\n".join(text)


def describe(root=ROOT):
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if described.returncode:
        raise DatasheetError(f"git describe: {described.stderr.strip()}")
    return described.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder holding one sign-off run folder a configuration")
    parser.add_argument("--config", action="append",
                        help="configuration from the root, the front end first (default: downmix, then core)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--commit", help="what the page names as the run's tree (default: git describe)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    try:
        sheet = gather(args.runs, args.config or ["signoff/downmix.toml", "signoff/core.toml"], args.pending,
                       args.commit or describe())
        text = page(sheet, draw(sheet, args.plots), args.output)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    args.output.write_text(text)


if __name__ == "__main__":
    main()
