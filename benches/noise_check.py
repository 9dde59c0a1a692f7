#!/usr/bin/env python3
"""Noise check: the double-sideband noise figure of the whole front end at tt, from seeded noise sources in
transients with the LO running."""
import concurrent.futures
import csv
import math
import re
from pathlib import Path

import numpy as np

import harness
from measure import mixer, noise, oscillator, waveform

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
SOURCE_OHM = 50.0
IF_HZ = 1e6

# RECORDS
SEEDS = (1101, 2203, 3307)
SETTLE_S = 1.6e-6
RECORD_S = 8e-6
BAND_HZ = (0.5e6, 2.0e6)
SPLIT_HZ = 1e6
WORKERS = 4

# SOURCES
# Samples held for 0.1 ns read 0.6% low at the LO and 5.4% low at its third harmonic (sinc squared); the slow
# sources for flicker at the IF step every 10 ns, on the same breakpoints, and read 0.1% low at 2 MHz.
FAST_S = 0.1e-9
SLOW_S = 10e-9
# The sources switch on after the LO has reached its amplitude (0.2 us at tt), 1.1 us before the record. Noise
# during the start sets the LO's phase, by up to half a cycle, and two runs whose LOs start apart do not share
# their IF noise sample for sample.
NOISE_ON_S = 0.5e-6
NOISE_RAMP_S = 10e-9

# SCALE K
# Every source's amplitude is multiplied by K, which puts the simulator's floor near 37 dB under the source alone.
# The figure is a ratio of densities, so K drops out; the first seed runs again at CHECK_SCALE to show it.
SCALE = 10.0
CHECK_SCALE = 3.0
CHECK_RECORD_S = 4e-6
# one taper keeps the shorter window's lowest bin clear of DC; both K are read alike
CHECK_TAPERS = 1

# PAIR TABLE
# The pair's density is tabulated on its gate-source and drain-source voltages, because its drain terminal
# carries the displacement current of its junction and overlap capacitances (about 200 uA at the LO) on top of
# the channel current.
GATE_STEP_V = 0.025
DRAIN_STEP_V = 0.1
TABLE_MARGIN_V = 0.1
# the table's DC current must give the probed mean current within this fraction
CURRENT_TOLERANCE = 0.03

CORE = "xfe.xcore"
NETS = {"rf_lna": "xfe.rf_lna", "vg": "xfe.vg", "sa": f"{CORE}.sa", "sb": f"{CORE}.sb", "tank_p": "xfe.tank_p",
        "tank_n": "xfe.tank_n", "ct_p": "xfe.ct_p", "ct_n": "xfe.ct_n"}
PAIR = {"xm1": ("tank_p", "tank_n", "sa"), "xm2": ("tank_n", "tank_p", "sb")}
PROBE = "v.xfe.xcore.xsom.vid_{}#branch"
TRAJECTORY = ["lo", "vgs1", "vds1", "vgs2", "vds2", "id1", "id2", "vs1", "vs2"]
TRAJECTORY_LETS = [harness.LO_LET,
                   "vgs1 = v(xfe.tank_n) - v(xfe.xcore.sa)", "vds1 = v(xfe.tank_p) - v(xfe.xcore.sa)",
                   "vgs2 = v(xfe.tank_p) - v(xfe.xcore.sb)", "vds2 = v(xfe.tank_n) - v(xfe.xcore.sb)",
                   f"id1 = {PROBE.format('xm1')}", f"id2 = {PROBE.format('xm2')}",
                   "vs1 = v(xfe.xcore.sa)", "vs2 = v(xfe.xcore.sb)"]
TRAJECTORY_SAVES = [*harness.LO_SAVES, "v(xfe.xcore.sa)", "v(xfe.xcore.sb)",
                    PROBE.format("xm1"), PROBE.format("xm2")]


# NETLIST
def cell_lines(netlist, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", netlist)
    if not found:
        raise harness.SimulationError(f"no subcircuit {cell} in the netlist")
    return found.group(0).splitlines()


def instance(lines, name, nodes):
    """Nodes and the rest of one instance line; fails if the instance is missing."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == name:
            if len(words) <= nodes + 1:
                raise harness.SimulationError(f"instance {name} has too few fields: {line}")
            return words[1:nodes + 1], words[nodes + 1:]
    raise harness.SimulationError(f"no instance {name}")


def probed(netlist):
    """The netlist with a zero-volt probe in series with each pair device's drain."""
    som = cell_lines(netlist, "som")
    changed = []
    for line in som:
        words = line.split()
        if words and words[0].lower() in PAIR:
            changed.append(f"vid_{words[0].lower()} {words[1]} d_{words[0].lower()} 0")
            words[1] = f"d_{words[0].lower()}"
            line = " ".join(words)
        changed.append(line)
    if len(changed) != len(som) + len(PAIR):
        raise harness.SimulationError("the pair devices xm1 and xm2 are not both in som")
    return netlist.replace("\n".join(som), "\n".join(changed))


# OPERATING POINT
def operating_point(vdd, code):
    body = harness.fixture(vdd, code, enable=False, imbalance=False)
    control = ["op", *[f"let op_{name} = v({net})" for name, net in NETS.items()],
               f"wrdata op.txt {' '.join(f'op_{name}' for name in NETS)}"]
    table = waveform.read_table(harness.run_deck("op", body, control, "op.txt"), [f"op_{name}" for name in NETS])
    op = {name: float(table[f"op_{name}"][0]) for name in NETS}
    op["vdd"] = vdd
    return op


# LO TRAJECTORY
def trajectory(data, start, stop):
    """The pair's voltage ranges and mean currents over the whole LO periods of [start, stop]."""
    time = data["time"]
    edges = oscillator.crossings(time, data["lo"])
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise harness.MeasurementError(f"{edges.size} rising LO crossings in {start}..{stop} s, need 3")
    inside = (time >= edges[0]) & (time <= edges[-1])
    out = {"edges": (edges[0], edges[-1])}
    for name in ("vgs1", "vds1", "vgs2", "vds2", "id1", "id2"):
        out[f"{name}_min"] = float(data[name][inside].min())
        out[f"{name}_max"] = float(data[name][inside].max())
    for name in ("id1", "id2", "vs1", "vs2"):
        out[f"{name}_mean"] = mixer.average(time, data[name], edges[0], edges[-1])
    return out


# DENSITIES FROM .NOISE
def held(name, net, volts):
    return f"vh_{name} {net} 0 {volts:.9g}"


def sizing(op, swing, lo_hz, netlist):
    """Short-circuit current density of every noisy element, each held at its own terminal voltages."""
    lna = cell_lines(netlist, "lna")
    som = cell_lines(netlist, "som")
    frontend = (harness.ROOT / "design" / "frontend.spice").read_text().splitlines()
    nets = {name: f"h_{name}" for name in op}
    body = ["* HELD NETS", *[held(name, f"h_{name}", volts) for name, volts in op.items()], ""]
    groups = {}

    def group(name, lines, probe_net, probe_node):
        """One element group whose probe_node connects to the held probe_net through the group's probe."""
        groups[name] = probe_node
        body.extend([f"vp_{name} {probe_net} {probe_node} 0", *lines, f"hs_{name} o_{name} 0 vp_{name} 1", ""])

    # LNA halves
    for half, drain in (("xm0a", "sa"), ("xm0b", "sb")):
        nodes, rest = instance(lna, half, 4)
        if nodes != [drain, "vg", "rf_lna", "vss"]:
            raise harness.SimulationError(f"{half} is wired {nodes}, expected {drain} vg rf_lna vss")
        group(half, [f"xn_{half} p_{half} {nets['vg']} {nets['rf_lna']} 0 {' '.join(rest)}"], nets[drain],
              f"p_{half}")

    # loads and R_s
    for chain, prefix, ends in (("ra", "xra", ("ct_p", "vdd")), ("rb", "xrb", ("ct_n", "vdd")),
                                ("rs", "xrs", ("sa", "sb"))):
        members = [line.split() for line in som if re.match(rf"{prefix}\d+\s", line.lower())]
        if not members:
            raise harness.SimulationError(f"no {prefix} segments in som")
        lines = []
        for words in members:
            mapped = []
            for node in words[1:3]:
                if node == ends[0]:
                    mapped.append(f"p_{chain}")
                elif node == ends[1]:
                    mapped.append(nets[ends[1]])
                else:
                    mapped.append(f"{chain}_{node}")
            lines.append(f"xn_{words[0]} {' '.join(mapped)} 0 {' '.join(words[4:])}")
        group(chain, lines, nets[ends[0]], f"p_{chain}")

    # coils
    for coil in ("xlp", "xltp", "xltn"):
        nodes, rest = instance(frontend, coil, 2)
        if rest[0] != "coil":
            raise harness.SimulationError(f"{coil} is not a coil")
        far = "0" if nodes[1] == "vss" else nets[nodes[1]]
        group(coil, [f"xn_{coil} p_{coil} {far} {' '.join(rest)}"], nets[nodes[0]], f"p_{coil}")

    # pair over its LO swing
    nodes, rest = instance(som, "xm1", 4)
    source = (swing["vs1_mean"] + swing["vs2_mean"]) / 2
    gates = grid(min(swing["vgs1_min"], swing["vgs2_min"]), max(swing["vgs1_max"], swing["vgs2_max"]), GATE_STEP_V)
    drains = grid(min(swing["vds1_min"], swing["vds2_min"]), max(swing["vds1_max"], swing["vds2_max"]),
                  DRAIN_STEP_V)
    body += ["* PAIR DEVICE OVER THE LO SWING", held("pair_s", "h_pair_s", source)]
    body += [held(f"pair_g{i}", f"h_pair_g{i}", source + volts) for i, volts in enumerate(gates)]
    body += [held(f"pair_d{j}", f"h_pair_d{j}", source + volts) for j, volts in enumerate(drains)]
    for i in range(gates.size):
        for j in range(drains.size):
            group(f"q{i}_{j}", [f"xq{i}_{j} p_q{i}_{j} h_pair_g{i} h_pair_s 0 {' '.join(rest)}"], f"h_pair_d{j}",
                  f"p_q{i}_{j}")

    body += ["* NOISE INPUT", "vin in 0 0 ac 1", "rin in 0 1k"]
    pair_probes = [f"i(vp_q{i}_{j})" for i in range(gates.size) for j in range(drains.size)]
    control = ["op", f"wrdata sizing_op.txt {' '.join(pair_probes)}"]
    for index, name in enumerate(groups, 1):
        control += [f"noise v(o_{name}) vin lin 2 {IF_HZ} {lo_hz}", f"setplot noise{2 * index - 1}",
                    f"wrdata sizing_{name}.txt onoise_spectrum"]
    # KLU breaks .noise
    header = harness.environment()["dir"] / "sizing_header.spice"
    header.write_text(f'.include "{harness.environment()["header"]}"\n.options sparse\n')
    harness.run_deck("sizing", "\n".join(body), control, f"sizing_{list(groups)[-1]}.txt", header=str(header))

    directory = harness.environment()["dir"]
    densities = {}
    for name in groups:
        table = waveform.read_table(directory / f"sizing_{name}.txt", "onoise_spectrum")
        frequency = table["frequency"]
        if frequency.size != 2 or abs(frequency[0] - IF_HZ) > 1 or abs(frequency[1] - lo_hz) > 1e3:
            raise harness.MeasurementError(f"sizing_{name}.txt holds {frequency}, expected {IF_HZ} and {lo_hz} Hz")
        densities[name] = table["onoise_spectrum"] ** 2
    currents = waveform.read_table(directory / "sizing_op.txt", pair_probes)
    pair = {"source": source, "gates": gates, "drains": drains,
            "current": np.array([[currents[f"i(vp_q{i}_{j})"][0] for j in range(drains.size)]
                                 for i in range(gates.size)]),
            "white": np.array([[densities[f"q{i}_{j}"][1] for j in range(drains.size)] for i in range(gates.size)])}
    pair["flicker"] = np.clip(np.array([[densities[f"q{i}_{j}"][0] for j in range(drains.size)]
                                        for i in range(gates.size)]) - pair["white"], 0, None)
    return {name: value for name, value in densities.items() if not name.startswith("q")}, pair


def grid(low, high, step):
    first = math.floor((low - TABLE_MARGIN_V) / step) * step
    last = math.ceil((high + TABLE_MARGIN_V) / step) * step
    return np.round(np.arange(first, last + step / 2, step), 6)


def bilinear(pair, values, gate, drain):
    """The table's values at these voltages, interpolated as the behavioural sources do."""
    gate = np.clip(gate, pair["gates"][0], pair["gates"][-1])
    drain = np.clip(drain, pair["drains"][0], pair["drains"][-1])
    total = np.zeros_like(gate)
    for j in range(pair["drains"].size):
        hat = np.interp(drain, pair["drains"], np.eye(pair["drains"].size)[j])
        total += hat * np.interp(gate, pair["gates"], values[:, j])
    return total


# NOISY FRONT END
def unit(name, step):
    return f"vu_{name} u_{name} 0 trrandom(2 {step:g} 0 1 0)"


def amplitude(density, step):
    """Gain from a unit held sample of this step to a source of this one-sided density."""
    return math.sqrt(max(density, 0.0) / (2 * step))


def pwl(argument, xs, ys):
    return f"pwl({argument}, {', '.join(f'{x:.6g}, {y:.6g}' for x, y in zip(xs, ys))})"


def table_expression(pair, values, device):
    drains = pair["drains"]
    parts = []
    for j in range(drains.size):
        hat = pwl(f"v(vds_{device})", drains, np.eye(drains.size)[j])
        parts.append(f"{hat} * {pwl(f'v(vgs_{device})', pair['gates'], values[:, j])}")
    return "\n+ + ".join(parts)


def noise_sources(sources, pair, scale, source_on, devices_on):
    """Unit held samples and the behavioural sources that scale them to each density, times scale."""
    on_source = scale * source_on
    on_devices = scale * devices_on
    lines = ["* NOISE SOURCES",
             f"vgate gate 0 pwl(0 0 {NOISE_ON_S:g} 0 {NOISE_ON_S + NOISE_RAMP_S:g} 1)", unit("src", FAST_S),
             f"bn_src rf_src rf_emf v = {on_source * amplitude(sources['src']['white'], FAST_S):.6g} * v(gate) * "
             "v(u_src)"]
    for name, source in sources.items():
        if name == "src":
            continue
        plus, minus = source["nodes"]
        expression = f"{on_devices * amplitude(source['white'], FAST_S):.6g} * v(u_{name})"
        lines.append(unit(name, FAST_S))
        if source.get("flicker") is not None:
            lines.append(unit(f"{name}_slow", SLOW_S))
            expression += f" + {on_devices * amplitude(source['flicker'], SLOW_S):.6g} * v(u_{name}_slow)"
        lines.append(f"bn_{name} {plus} {minus} i = v(gate) * ({expression})")

    # the pair's channel, from its voltages; table nodes in uA per unit
    white = np.vectorize(amplitude)(pair["white"], FAST_S) * 1e6
    flicker = np.vectorize(amplitude)(pair["flicker"], SLOW_S) * 1e6
    for device, (drain, gate, source) in PAIR.items():
        lines += [unit(device, FAST_S), unit(f"{device}_slow", SLOW_S),
                  f"bvgs_{device} vgs_{device} 0 v = min(max(v({NETS[gate]}) - v({NETS[source]}), "
                  f"{pair['gates'][0]:g}), {pair['gates'][-1]:g})",
                  f"bvds_{device} vds_{device} 0 v = min(max(v({NETS[drain]}) - v({NETS[source]}), "
                  f"{pair['drains'][0]:g}), {pair['drains'][-1]:g})",
                  f"bat_{device} at_{device} 0 v = {table_expression(pair, white, device)}",
                  f"baf_{device} af_{device} 0 v = {table_expression(pair, flicker, device)}",
                  f"bn_{device} {NETS[drain]} {NETS[source]} i = {on_devices * 1e-6:.6g} * v(gate) * "
                  f"(v(at_{device}) * v(u_{device}) + v(af_{device}) * v(u_{device}_slow))"]
    return "\n".join(lines) + "\n"


def noisy_body(vdd, code, sources, pair, scale, source_on, devices_on):
    body = harness.fixture(vdd, code)
    series = "rsrc rf_src rf_in 50"
    if body.count(series) != 1:
        raise harness.SimulationError(f"the fixture has no single '{series}' to put the source's noise in")
    body = body.replace(series, "rsrc rf_emf rf_in 50")
    return body + "\n" + noise_sources(sources, pair, scale, source_on, devices_on)


def record(name, body, seed, stop, netlist):
    """IF record of one transient from the enable edge; points before the settling time are not kept."""
    table = f"{name}.txt"
    control = [f"setseed {seed}", f"tran {harness.STEP_S} {stop} {SETTLE_S - 10e-9} {harness.STEP_S}",
               "let ifd = v(if_p) - v(if_n)", f"wrdata {table} ifd"]
    data = waveform.read_table(harness.run_deck(name, body + "\n.save v(if_p) v(if_n)\n", control, table,
                                                netlist), "ifd")
    return data["time"], data["ifd"]


# SOURCES AND THEIR PLACES
ELEMENTS = {"src": ("50 ohm source at 290 K, in series with rsrc", "rf_src, rf_emf"),
            "xra": ("load R_A (xra1 to xra5)", "vdd, ct_p"),
            "xrb": ("load R_B (xrb1 to xrb5)", "vdd, ct_n"),
            "xrs": ("R_s (xrs1 to xrs9)", "sa, sb"),
            "xlp": ("shunt coil xlp, loss", "across rloss"),
            "xltp": ("tank coil xltp, loss", "across rloss"),
            "xltn": ("tank coil xltn, loss", "across rloss"),
            "xm0a": ("LNA half xm0a, channel", "sa, rf_lna"),
            "xm0b": ("LNA half xm0b, channel", "sb, rf_lna"),
            "pair": ("pair xm1, xm2, channel at the table point nearest the mean current",
                     "tank_p, sa and tank_n, sb")}
PLACES = {"xra": ("ra", ("vdd", "xfe.ct_p")), "xrb": ("rb", ("vdd", "xfe.ct_n")),
          "xrs": ("rs", (NETS["sa"], NETS["sb"])), "xlp": ("xlp", ("xfe.xlp.mid", "0")),
          "xltp": ("xltp", ("xfe.xltp.mid", "xfe.ct_p")), "xltn": ("xltn", ("xfe.xltn.mid", "xfe.ct_n")),
          "xm0a": ("xm0a", (NETS["sa"], NETS["rf_lna"])), "xm0b": ("xm0b", (NETS["sb"], NETS["rf_lna"]))}


def noise_table(densities):
    """Every source's density; the LNA halves' white part is their density at the LO, the rest is flicker."""
    sources = {"src": {"white": 4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHM, "nodes": ("rf_src", "rf_emf"),
                       "unit": "V^2/Hz"}}
    for name, (group, nodes) in PLACES.items():
        at_if, at_lo = densities[group]
        source = {"nodes": nodes, "unit": "A^2/Hz", "white": at_if}
        if name.startswith("xm0"):
            source.update(white=at_lo, flicker=max(at_if - at_lo, 0.0))
        sources[name] = source
    return sources


# RUNS
def plan():
    """Seed, K, source on, devices on and stop time of every run; the longest first."""
    stop = SETTLE_S + RECORD_S
    runs = {}
    for seed in SEEDS:
        runs[f"all_{seed}"] = (seed, SCALE, 1, 1, stop)
        runs[f"source_{seed}"] = (seed, SCALE, 1, 0, stop)
    runs["floor"] = (SEEDS[0], SCALE, 0, 0, stop)
    for kind, devices_on in (("all", 1), ("source", 0)):
        runs[f"{kind}_{SEEDS[0]}_check"] = (SEEDS[0], CHECK_SCALE, 1, devices_on, SETTLE_S + CHECK_RECORD_S)
    return runs


def windows(runs):
    """Run, window stop, band and tapers of every density read. Each full record is also read over both halves
    of the band, and the first seed's records at K over the check's shorter window."""
    low, high = BAND_HZ
    reads = []
    for name, (seed, scale, source_on, devices_on, stop) in runs.items():
        if name.endswith("_check"):
            reads.append((name, stop, BAND_HZ, CHECK_TAPERS))
            continue
        reads.append((name, stop, BAND_HZ, noise.TAPERS))
        if source_on:
            reads += [(name, stop, (low, SPLIT_HZ), noise.TAPERS), (name, stop, (SPLIT_HZ, high), noise.TAPERS)]
        if seed == SEEDS[0] and source_on:
            reads.append((name, SETTLE_S + CHECK_RECORD_S, BAND_HZ, CHECK_TAPERS))
    return reads


def write_csv(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    try:
        env = harness.environment()
        vdd = env["vdd"]
        directory = env["dir"]
        netlist_text = Path(env["netlist"]).read_text()
        netlist = directory / "probed.spice"
        netlist.write_text(probed(netlist_text))

        # TRIM AND LO SWING
        searched = {}

        def search_run(code):
            data = harness.simulate(f"search_code{code}", harness.fixture(vdd, code), harness.SEARCH_STOP_S,
                                    TRAJECTORY, TRAJECTORY_LETS, TRAJECTORY_SAVES, netlist)
            searched[code] = data
            return oscillator.frequency(data["time"], data["lo"], *harness.SEARCH_WINDOW_S)

        code, lo_hz, _ = harness.search(vdd, measure=search_run)
        swing = trajectory(searched[code], *harness.SEARCH_WINDOW_S)
        print(f"* pair xm1 over {swing['edges'][0] * 1e6:.3f} to {swing['edges'][1] * 1e6:.3f} us: "
              f"vgs {swing['vgs1_min']:.3f} to {swing['vgs1_max']:.3f} V, vds {swing['vds1_min']:.3f} to "
              f"{swing['vds1_max']:.3f} V, drain terminal {swing['id1_min'] * 1e6:.0f} to "
              f"{swing['id1_max'] * 1e6:.0f} uA, mean {swing['id1_mean'] * 1e6:.1f} uA")

        # DENSITIES
        op = operating_point(vdd, code)
        print("* operating point: " + ", ".join(f"{name} {volts:.4f} V" for name, volts in op.items()))
        densities, pair = sizing(op, swing, lo_hz, netlist_text)
        sources = noise_table(densities)
        for name, source in sources.items():
            flicker = f", flicker {source['flicker']:.4g}" if source.get("flicker") is not None else ""
            print(f"* density {name}: white {source['white']:.4g}{flicker} {source['unit']}")
        print(f"* pair table, source at {pair['source']:.4f} V:")
        for j, drain in enumerate(pair["drains"]):
            for i, gate in enumerate(pair["gates"]):
                print(f"*   vds {drain:.2f} V, vgs {gate:.3f} V: id {pair['current'][i, j] * 1e6:9.3f} uA, white "
                      f"{pair['white'][i, j]:.4g}, flicker {pair['flicker'][i, j]:.4g} A^2/Hz")

        # the table's DC current against the probe's mean over the same LO periods
        data = searched[code]
        start, stop = swing["edges"]
        means = {}
        for device, index in (("xm1", "1"), ("xm2", "2")):
            channel = bilinear(pair, pair["current"], data[f"vgs{index}"], data[f"vds{index}"])
            means[device] = (mixer.average(data["time"], channel, start, stop), swing[f"id{index}_mean"])
            print(f"* {device} mean current: table {means[device][0] * 1e6:.2f} uA, probe "
                  f"{means[device][1] * 1e6:.2f} uA")
            if abs(means[device][0] / means[device][1] - 1) > CURRENT_TOLERANCE:
                raise harness.MeasurementError(f"{device}: the table's mean current {means[device][0] * 1e6:.2f} uA "
                                               f"is not the probed {means[device][1] * 1e6:.2f} uA")
        mean_current = np.mean([probe for _, probe in means.values()])
        mean_drain = np.mean([swing["vds1_min"] + swing["vds1_max"], swing["vds2_min"] + swing["vds2_max"]]) / 2
        column = int(np.argmin(np.abs(pair["drains"] - mean_drain)))
        row = int(np.argmin(np.abs(pair["current"][:, column] - mean_current)))
        pair_source = {"white": pair["white"][row, column], "flicker": pair["flicker"][row, column],
                       "unit": "A^2/Hz"}

        # the estimate's own scatter on white noise, for the record
        scatter = noise.white_scatter(RECORD_S, *BAND_HZ)
        print(f"* one density over {RECORD_S * 1e6:g} us scatters by {scatter * 100:.1f}% on white noise")

        # NOISY RUNS
        runs = plan()
        print("* seeds " + " ".join(str(seed) for seed in SEEDS))

        def run(item):
            name, (seed, scale, source_on, devices_on, end) = item
            body = noisy_body(vdd, code, sources, pair, scale, source_on, devices_on)
            return name, record(name, body, seed, end, netlist)

        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            records = dict(pool.map(run, runs.items()))

        # DENSITIES AT THE IF PINS
        rows = []
        for name, end, (low, high), tapers in windows(runs):
            seed, scale, source_on, devices_on, _ = runs[name]
            time, value = records[name]
            rows.append({"run": name, "seed": seed, "scale": f"{scale:g}",
                         "sources": "all" if devices_on else "source" if source_on else "none",
                         "record_us": f"{(end - SETTLE_S) * 1e6:g}", "band_low_mhz": f"{low / 1e6:g}",
                         "band_high_mhz": f"{high / 1e6:g}", "tapers": tapers,
                         "density_v2_hz": f"{noise.density(time, value, SETTLE_S, end, low, high, tapers):.6e}"})
    except (harness.SimulationError, harness.MeasurementError, KeyError, ValueError) as error:
        harness.fail(error)

    # RECORD
    write_csv(directory / "noise_runs.csv", rows)
    listed = [{"source": name, "element": ELEMENTS[name][0], "nodes": ELEMENTS[name][1],
               "white": f"{source['white']:.6e}",
               "flicker": "" if source.get("flicker") is None else f"{source['flicker']:.6e}", "unit": source["unit"]}
              for name, source in [*sources.items(), ("pair", pair_source)]]
    write_csv(directory / "noise_sources.csv", listed)
    setup = {"code": code, "lo_mhz": f"{lo_hz / 1e6:.4f}", "seeds": " ".join(str(seed) for seed in SEEDS),
             "settle_us": f"{SETTLE_S * 1e6:g}", "record_us": f"{RECORD_S * 1e6:g}",
             "check_record_us": f"{CHECK_RECORD_S * 1e6:g}", "band_low_mhz": f"{BAND_HZ[0] / 1e6:g}",
             "band_high_mhz": f"{BAND_HZ[1] / 1e6:g}", "split_mhz": f"{SPLIT_HZ / 1e6:g}", "tapers": noise.TAPERS,
             "check_tapers": CHECK_TAPERS, "scatter": f"{scatter:.3f}", "noise_on_us": f"{NOISE_ON_S * 1e6:g}",
             "fast_ns": f"{FAST_S * 1e9:g}",
             "slow_ns": f"{SLOW_S * 1e9:g}", "scale": f"{SCALE:g}", "check_scale": f"{CHECK_SCALE:g}",
             "pair_source_v": f"{pair['source']:.4f}", "pair_vgs_low_v": f"{pair['gates'][0]:.3f}",
             "pair_vgs_high_v": f"{pair['gates'][-1]:.3f}", "pair_vds_low_v": f"{pair['drains'][0]:.3f}",
             "pair_vds_high_v": f"{pair['drains'][-1]:.3f}", "pair_points": pair["current"].size,
             "pair_current_ua": f"{pair['current'][row, column] * 1e6:.1f}",
             "probe_mean_ua": f"{mean_current * 1e6:.2f}",
             "table_mean_ua": f"{np.mean([table for table, _ in means.values()]) * 1e6:.2f}",
             "drain_min_ua": f"{min(swing['id1_min'], swing['id2_min']) * 1e6:.1f}",
             "drain_max_ua": f"{max(swing['id1_max'], swing['id2_max']) * 1e6:.1f}"}
    write_csv(directory / "noise_setup.csv", [{"key": key, "value": value} for key, value in setup.items()])

    for row in rows:
        print(f"* {row['run']} over {row['record_us']} us, {row['band_low_mhz']} to {row['band_high_mhz']} MHz, "
              f"{row['tapers']} tapers: "
              f"{float(row['density_v2_hz']):.4g} V^2/Hz")
    figures = []
    for seed in SEEDS:
        pick = {row["sources"]: float(row["density_v2_hz"]) for row in rows
                if row["seed"] == seed and row["scale"] == f"{SCALE:g}" and row["record_us"] == f"{RECORD_S * 1e6:g}"
                and row["band_low_mhz"] == f"{BAND_HZ[0] / 1e6:g}" and row["band_high_mhz"] == f"{BAND_HZ[1] / 1e6:g}"
                and row["sources"] != "none"}
        figures.append(10 * math.log10(pick["all"] / pick["source"]))
        print(f"* seed {seed}: {figures[-1]:.2f} dB")
    print(f"code = {code}")
    print(f"lo_mhz = {lo_hz / 1e6:.4f}")
    print(f"nf_dsb_db = {np.mean(figures):.2f}")
    print(f"nf_spread_db = {np.max(figures) - np.min(figures):.2f}")


if __name__ == "__main__":
    main()
