#!/usr/bin/env python3
"""Record of the noise check, from the noise_check bench's noise_runs.csv, noise_sources.csv and noise_setup.csv."""
import argparse
import csv
import math
import sys
from pathlib import Path

RUN_COLUMNS = ("run", "seed", "scale", "sources", "record_us", "band_low_mhz", "band_high_mhz", "tapers",
               "density_v2_hz")
SOURCE_COLUMNS = ("source", "element", "nodes", "white", "flicker", "unit")
SETUP_KEYS = ("code", "lo_mhz", "seeds", "settle_us", "record_us", "check_record_us", "band_low_mhz",
              "band_high_mhz", "split_mhz", "tapers", "check_tapers", "scatter", "noise_on_us", "fast_ns", "slow_ns",
              "scale", "check_scale", "pair_source_v", "pair_vgs_low_v", "pair_vgs_high_v", "pair_vds_low_v", "pair_vds_high_v",
              "pair_points", "pair_current_ua", "probe_mean_ua", "table_mean_ua", "drain_min_ua", "drain_max_ua")


class TableError(RuntimeError):
    """A file of the run is missing or cannot be read."""


def number(text, where, positive=False):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{where}: not a number {text!r}") from None
    if not math.isfinite(value) or positive and value <= 0:
        raise TableError(f"{where}: {text!r} is not a {'positive ' if positive else ''}finite number")
    return value


def read_csv(path, columns):
    if not path.exists():
        raise TableError(f"{path}: missing")
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or tuple(reader.fieldnames) != columns:
            raise TableError(f"{path}: columns are {reader.fieldnames}, expected {', '.join(columns)}")
        rows = []
        for line, row in enumerate(reader, 2):
            if None in row.values() or None in row:
                raise TableError(f"{path}:{line}: wrong number of fields")
            rows.append((f"{path}:{line}", row))
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def read_run(folder):
    setup = {}
    for where, row in read_csv(folder / "noise_setup.csv", ("key", "value")):
        if row["key"] in setup:
            raise TableError(f"{where}: {row['key']} given twice")
        setup[row["key"]] = row["value"]
    missing = [key for key in SETUP_KEYS if key not in setup]
    if missing:
        raise TableError(f"{folder / 'noise_setup.csv'}: no {', '.join(missing)}")
    for key in SETUP_KEYS:
        if key != "seeds":
            setup[key] = number(setup[key], f"noise_setup.csv {key}")
    try:
        setup["seeds"] = [int(seed) for seed in setup["seeds"].split()]
    except ValueError:
        raise TableError(f"noise_setup.csv seeds: not whole numbers {setup['seeds']!r}") from None
    if len(setup["seeds"]) < 3 or len(set(setup["seeds"])) != len(setup["seeds"]):
        raise TableError(f"noise_setup.csv seeds: need at least three different seeds, got {setup['seeds']}")

    runs = []
    for where, row in read_csv(folder / "noise_runs.csv", RUN_COLUMNS):
        if row["sources"] not in ("all", "source", "none"):
            raise TableError(f"{where}: sources {row['sources']!r} is not all, source or none")
        runs.append({"run": row["run"], "seed": int(number(row["seed"], where)), "sources": row["sources"],
                     "scale": number(row["scale"], where), "record_us": number(row["record_us"], where, True),
                     "band": (number(row["band_low_mhz"], where, True), number(row["band_high_mhz"], where, True)),
                     "tapers": int(number(row["tapers"], where, True)),
                     "density": number(row["density_v2_hz"], where, row["sources"] != "none")})
    sources = []
    for where, row in read_csv(folder / "noise_sources.csv", SOURCE_COLUMNS):
        sources.append({"source": row["source"], "element": row["element"], "nodes": row["nodes"],
                        "white": number(row["white"], where, True),
                        "flicker": number(row["flicker"], where) if row["flicker"] else None, "unit": row["unit"]})
    return setup, runs, sources


def pick(runs, seed, scale, sources, record_us, band):
    found = [run["density"] for run in runs if run["seed"] == seed and run["sources"] == sources
             and math.isclose(run["scale"], scale) and math.isclose(run["record_us"], record_us)
             and all(math.isclose(edge, wanted) for edge, wanted in zip(run["band"], band))]
    if len(found) != 1:
        raise TableError(f"{len(found)} runs of seed {seed} at K {scale:g} with {sources} over {record_us:g} us and "
                         f"{band[0]:g} to {band[1]:g} MHz, need one")
    return found[0]


def figure(runs, seed, scale, record_us, band):
    return 10 * math.log10(pick(runs, seed, scale, "all", record_us, band)
                           / pick(runs, seed, scale, "source", record_us, band))


def figures(setup, runs):
    """Figure of each seed over the band and its halves, the floor against the first seed's source alone, and
    the figure at both K over the shorter window."""
    record = setup["record_us"]
    band = (setup["band_low_mhz"], setup["band_high_mhz"])
    halves = ((band[0], setup["split_mhz"]), (setup["split_mhz"], band[1]))
    seeds = {}
    for seed in setup["seeds"]:
        seeds[seed] = {"all": pick(runs, seed, setup["scale"], "all", record, band),
                       "source": pick(runs, seed, setup["scale"], "source", record, band),
                       "nf_db": figure(runs, seed, setup["scale"], record, band),
                       "halves_db": [figure(runs, seed, setup["scale"], record, half) for half in halves]}
    first = setup["seeds"][0]
    floor = pick(runs, first, setup["scale"], "none", record, band)
    check = {scale: figure(runs, first, scale, setup["check_record_us"], band)
             for scale in (setup["scale"], setup["check_scale"])}
    values = [seed["nf_db"] for seed in seeds.values()]
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"seeds": seeds, "mean_db": mean, "std_db": deviation, "low_db": min(values), "high_db": max(values),
            "halves_db": [sum(seed["halves_db"][index] for seed in seeds.values()) / len(seeds) for index in (0, 1)],
            "floor_db": 10 * math.log10(floor / seeds[first]["source"]) if floor > 0 else None, "check": check}


def held_loss(hertz, step_s):
    """Fraction by which samples held for step_s read low at this frequency (sinc squared)."""
    angle = math.pi * hertz * step_s
    return 1 - (math.sin(angle) / angle) ** 2


def render(setup, runs, sources, commit, command, model):
    result = figures(setup, runs)
    first = setup["seeds"][0]
    low, high, split = setup["band_low_mhz"], setup["band_high_mhz"], setup["split_mhz"]
    lo_hz = setup["lo_mhz"] * 1e6
    fast = setup["fast_ns"] * 1e-9
    scales = list(result["check"])
    lines = [
        "# Noise figure on the transistors", "",
        f"Generated by `{command}` (scripts/noise_check_table.py, from the noise_check bench in "
        f"benches/noise_check.py) at commit {commit}. The figure is an estimate on the schematic core at "
        "tt_1v80_27. The whole front end runs with its LO, and seeded noise sources stand in for the noise that "
        "ngspice leaves out of a transient.", "",
        f"The bench trims the LO first (code {setup['code']:.0f}, {setup['lo_mhz']:.3f} MHz) and applies no RF "
        f"tone. Each transient runs {setup['settle_us']:g} us for the LO to settle and then records "
        f"{setup['record_us']:g} us of v(if_p) - v(if_n). The double-sideband figure of one seed is the IF density "
        f"with every source on over the density with the 50 ohm source's noise alone, both averaged over {low:g} "
        f"to {high:g} MHz. The band spans an octave either side of the 1 MHz IF and stays below the pole at the "
        "centre taps near 3.7 MHz.", "",
        "## Result", "",
        f"| seed | every source [V^2/Hz] | source alone [V^2/Hz] | NF, DSB [dB] | {low:g} to {split:g} MHz [dB] | "
        f"{split:g} to {high:g} MHz [dB] |", "|---|---|---|---|---|---|"]
    for seed, row in result["seeds"].items():
        lines.append(f"| {seed} | {row['all']:.3e} | {row['source']:.3e} | {row['nf_db']:.2f} | "
                     f"{row['halves_db'][0]:.2f} | {row['halves_db'][1]:.2f} |")
    # a ratio of two independent densities, each with this relative scatter, linearised in dB
    seed_db = 10 / math.log(10) * math.sqrt(2) * setup["scatter"]
    lines += ["", f"The mean is {result['mean_db']:.2f} dB over {len(result['seeds'])} seeds, which range from "
              f"{result['low_db']:.2f} to {result['high_db']:.2f} dB (standard deviation {result['std_db']:.2f} dB). "
              f"On white noise one density read this way scatters by {100 * setup['scatter']:.0f}% (one sigma, "
              f"measure/noise.py), so one seed's figure is good to about {seed_db:.1f} dB and the mean of "
              f"{len(result['seeds'])} to about {seed_db / math.sqrt(len(result['seeds'])):.1f} dB (one sigma). "
              "Over the band's halves the seeds average "
              f"{result['halves_db'][0]:.2f} dB and {result['halves_db'][1]:.2f} dB.", "",
              f"The model's figure at tt_1v80_27: {model or 'not compared in this run'}.", "",
              "## Checks", ""]
    if result["floor_db"] is None:
        lines.append("- With every source off, the IF density in band read exactly zero.")
    else:
        lines.append(f"- With every source off (seed {first}), the IF density in band lies "
                     f"{-result['floor_db']:.1f} dB below that of the source alone. This floor holds the "
                     "simulator's own numerical noise and what the settling IF leaks into the band.")
    lines += [f"- Every source's amplitude is scaled by K = {setup['scale']:g} to keep the floor that far down. The "
              "figure is a ratio of densities and the front end is linear in its noise, so K drops out. At seed "
              f"{first}, over the first {setup['check_record_us']:g} us of the record and with "
              f"{setup['check_tapers']:.0f} taper, K = {scales[0]:g} gives {result['check'][scales[0]]:.2f} dB and "
              f"K = {scales[1]:g} gives {result['check'][scales[1]]:.2f} dB. The sources switch on at "
              f"{setup['noise_on_us']:g} us, once the LO runs at its amplitude, so every run's LO starts alike and "
              "both K draw the same samples. Their difference therefore shows nonlinearity and the floor rather than "
              "the scatter of the estimate.",
              f"- The pair's drain terminal swings from {setup['drain_min_ua']:.0f} to {setup['drain_max_ua']:.0f} uA "
              "over the LO cycle, because it also carries the displacement current of the device's capacitances. "
              "The pair's density is therefore tabulated on its gate-source and drain-source voltages "
              f"({setup['pair_vgs_low_v']:.3f} to {setup['pair_vgs_high_v']:.3f} V by "
              f"{setup['pair_vds_low_v']:.2f} to {setup['pair_vds_high_v']:.2f} V, {setup['pair_points']:.0f} points, "
              f"source at {setup['pair_source_v']:.3f} V) and interpolated as the channel moves. Over the LO cycle "
              f"the table's DC current averages {setup['table_mean_ua']:.1f} uA against "
              f"{setup['probe_mean_ua']:.1f} uA through the drain probe.", ""]

    lines += ["## Sources", "",
              "Each density comes from .noise with the element held at its own terminal voltages: the LNA halves, "
              "loads, R_s and coils at the DC operating point of the front end, the pair over its LO swing. White "
              f"parts are samples held for {setup['fast_ns']:g} ns, which read {100 * held_loss(lo_hz, fast):.1f}% "
              f"low at the LO and {100 * held_loss(3 * lo_hz, fast):.1f}% low at its third harmonic. A device's "
              "flicker is its .noise density at 1 MHz less its white part, held for "
              f"{setup['slow_ns']:g} ns, so it is flat at its 1 MHz level across the band.", "",
              "| source | element | between | white | flicker at 1 MHz | unit |", "|---|---|---|---|---|---|"]
    for source in sources:
        flicker = "" if source["flicker"] is None else f"{source['flicker']:.3e}"
        lines.append(f"| {source['source']} | {source['element']} | {source['nodes']} | {source['white']:.3e} | "
                     f"{flicker} | {source['unit']} |")
    lines += ["", f"The pair's row is the table point at {setup['pair_current_ua']:.0f} uA. The seeds are "
              f"{', '.join(str(seed) for seed in setup['seeds'])}. The density estimate averages "
              f"{setup['tapers']:.0f} sine tapers at every bin of the band, each an exact Fourier integral of the "
              "record's piecewise-linear waveform (measure/noise.py).", "",
              "## Left out", "",
              "- The IF followers, the bias block with the mirror reference, the trim banks and their switches, the "
              "LO detector and comparator, and the bench's IF loads make no noise here.",
              "- The MIM capacitors are noiseless, and the coils' loss is their series resistance alone.",
              "- Flicker is flat across the band at its 1 MHz level rather than falling as 1/f.",
              "- The pair's table holds its source at the mean of sa and sb, so it does not follow their swing at "
              "twice the LO.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, type=Path)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--model", default="", help="the model's figure at tt_1v80_27, as text")
    args = parser.parse_args(argv)
    try:
        setup, runs, sources = read_run(args.runs)
        page = render(setup, runs, sources, args.commit, args.command, args.model)
    except TableError as error:
        print(f"noise check table: {error}", file=sys.stderr)
        return 1
    args.output.write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
