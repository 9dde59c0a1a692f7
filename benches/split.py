#!/usr/bin/env python3
"""Gain split: the conversion gain taken apart stage by stage, against the ideal (2/pi) i_rf R_A."""
import math
import re
from pathlib import Path

import numpy as np

import harness
from measure import mixer, oscillator, waveform

EMF_V = 2e-3
OFFSET_HZ = 1e6
SOURCE_OHM = 50.0
INPUT_OHM = 250.0
STOP_S = 3.6e-6
IF_PERIODS = 2
TAIL_A = 0.5e-3
TAIL_STEP_A = 5e-6
SWEEP_V = 0.8

# PROBES
# zero-volt sources in series with the device terminals that the split reads
TERMINALS = {"lna": {"xm0a": (1, 3), "xm0b": (1, 3)},
             "som": {"xm1": (1, 3), "xm2": (1, 3), "xra1": (1,), "xrs1": (1,)}}
PATHS = {"lna": "xfe.xcore.xlna", "som": "xfe.xcore.xsom"}


def probed(netlist):
    """The cells netlist with a probe source on each terminal in TERMINALS; fails if a device is missing."""
    lines = netlist.splitlines()
    current = None
    placed = set()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        devices = TERMINALS.get(current, {})
        if words and words[0] in devices:
            for position in devices[words[0]]:
                net = words[position]
                inner = f"p{position}_{words[0]}"
                words[position] = inner
                # current flows from the net into the device's terminal
                out.append(f"vp{position}_{words[0]} {net} {inner} 0")
            placed.add((current, words[0]))
            line = " ".join(words)
        out.append(line)
    missing = {(cell, device) for cell, devices in TERMINALS.items() for device in devices} - placed
    if missing:
        raise harness.SimulationError(f"no device to probe: {sorted(missing)}")
    return "\n".join(out) + "\n"


def probe(cell, device, position):
    return f"v.{PATHS[cell]}.vp{position}_{device}#branch"


SAVES = [probe(cell, device, position) for cell, devices in TERMINALS.items()
         for device, positions in devices.items() for position in positions]
SAVES += [*harness.LO_SAVES, "v(xfe.rf_lna)", "v(xfe.ct_p)", "v(xfe.ct_n)", "v(xfe.xcore.sa)", "v(xfe.xcore.sb)",
          "v(if_p)", "v(if_n)"]


LETS = [f"id_m0 = {probe('lna', 'xm0a', 1)} + {probe('lna', 'xm0b', 1)}",
        f"is_m0 = {probe('lna', 'xm0a', 3)} + {probe('lna', 'xm0b', 3)}",
        f"is_pair = {probe('som', 'xm1', 3)} + {probe('som', 'xm2', 3)}",
        f"id_diff = {probe('som', 'xm1', 1)} - {probe('som', 'xm2', 1)}",
        f"i_ra = {probe('som', 'xra1', 1)}",
        f"i_rs = {probe('som', 'xrs1', 1)}",
        "v_lna = v(xfe.rf_lna)",
        "v_ct = v(xfe.ct_p) - v(xfe.ct_n)",
        "v_ctp = v(xfe.ct_p)",
        "v_s = v(xfe.xcore.sa) - v(xfe.xcore.sb)",
        "v_if = v(if_p) - v(if_n)",
        harness.LO_LET]
VECTORS = ["lo", "v_lna", "is_m0", "id_m0", "is_pair", "id_diff", "i_ra", "i_rs", "v_ct", "v_ctp", "v_s", "v_if"]


def record(name, vdd, code, tone_hz, netlist):
    body = harness.fixture(vdd, code, rf_hz=tone_hz, rf_volts=EMF_V)
    data = harness.simulate(name, body, STOP_S, VECTORS, LETS, SAVES, netlist)
    lo_hz = oscillator.frequency(data["time"], data["lo"], 1.5e-6, STOP_S)
    if_hz = tone_hz - lo_hz
    start = STOP_S - IF_PERIODS / abs(if_hz)

    def at(vector, frequency):
        return mixer.phasor(data["time"], data[vector], frequency, start, STOP_S)

    inside = data["time"] >= start
    mean = {name: data[name][inside].mean() for name in ("v_ctp", "i_ra")}
    return {"lo_hz": lo_hz, "if_hz": if_hz, "r_a": abs((vdd - mean["v_ctp"]) / mean["i_ra"]),
            "ct_v": mean["v_ctp"], "lo": abs(at("lo", lo_hz)),
            "v_lna": at("v_lna", tone_hz), "is_m0": at("is_m0", tone_hz), "id_m0": at("id_m0", tone_hz),
            "is_pair": at("is_pair", tone_hz), "id_diff": at("id_diff", abs(if_hz)),
            "i_ra": at("i_ra", abs(if_hz)), "i_rs": at("i_rs", abs(if_hz)), "v_ct": at("v_ct", abs(if_hz)),
            "v_s": at("v_s", abs(if_hz)), "v_if": at("v_if", abs(if_hz))}


def steering(netlist, level):
    """Incremental share of a tail current step that the pair steers, against the differential tank voltage.

    Two copies of the pair, cross-coupled as in the tank (each drain is the other's gate), with tails a step
    apart; the difference of their drain current splits over the step is the steering that a small RF current
    in the tail sees.
    """
    found = re.search(r"^xm1 \S+ \S+ \S+ \S+ (.+)$", netlist, re.M)
    if not found:
        raise harness.SimulationError("no pair device xm1 in the netlist")
    device = found.group(1)
    body = [f"vctrl ctrl 0 0", f"btp tp 0 v = {level} - v(ctrl) / 2", f"btn tn 0 v = {level} + v(ctrl) / 2"]
    for copy, tail in (("a", TAIL_A), ("b", TAIL_A + TAIL_STEP_A)):
        body += [f"v{copy}1 tp d1{copy} 0", f"x{copy}1 d1{copy} tn s{copy} 0 {device}",
                 f"v{copy}2 tn d2{copy} 0", f"x{copy}2 d2{copy} tp s{copy} 0 {device}", f"i{copy} s{copy} 0 {tail}"]
    control = [f"dc vctrl {-SWEEP_V} {SWEEP_V} 0.002",
               f"let g = ((i(vb1) - i(vb2)) - (i(va1) - i(va2))) / {TAIL_STEP_A}",
               "wrdata steering.txt g"]
    return waveform.read_table(harness.run_deck("steering", "\n".join(body), control, "steering.txt"))


def fundamental_share(sweep, amplitude):
    """Fundamental of the steering at a sine LO of this peak, as a share of a hard switch's 4/pi."""
    if amplitude >= SWEEP_V:
        raise harness.MeasurementError(f"LO of {amplitude:.3f} V is outside the +/-{SWEEP_V} V sweep")
    theta = np.linspace(0, 2 * np.pi, 4001)[:-1]
    steered = np.interp(amplitude * np.sin(theta), sweep["v-sweep"], sweep["g"])
    return np.mean(steered * np.sin(theta)) * 2 / (4 / np.pi)


def db(ratio):
    return 20 * math.log10(abs(ratio))


try:
    env = harness.environment()
    vdd = env["vdd"]
    netlist = env["dir"] / "probed.spice"
    netlist.write_text(probed(Path(env["netlist"]).read_text()))
    code, search_hz, _ = harness.search(vdd)
    tone_hz = search_hz + OFFSET_HZ
    plain = record("split", vdd, code, tone_hz, netlist)
    share = fundamental_share(steering(Path(env["netlist"]).read_text(), plain["ct_v"]), plain["lo"])
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

# STAGES
ideal_current = EMF_V / (2 * math.sqrt(SOURCE_OHM * INPUT_OHM))
ideal = 2 / math.pi * ideal_current * plain["r_a"]
available = EMF_V ** 2 / (8 * SOURCE_OHM)
delivered = 0.5 * (plain["v_lna"] * plain["is_m0"].conjugate()).real
commutated = 2 / math.pi * abs(plain["is_pair"])

print(f"code = {code}")
print(f"if_mhz = {plain['if_hz'] / 1e6:.4f}")
print(f"r_a_ohm = {plain['r_a']:.1f}")
print(f"ideal_db = {db(ideal / EMF_V):.3f}")
print(f"delivered_db = {10 * math.log10(abs(delivered) / available):.3f}")
print(f"r_in_ohm = {abs((plain['v_lna'] / plain['is_m0']).real):.1f}")
print(f"input_current_db = {db(plain['is_m0'] / ideal_current):.3f}")
print(f"cg_current_db = {db(plain['id_m0'] / plain['is_m0']):.3f}")
print(f"source_node_db = {db(plain['is_pair'] / plain['id_m0']):.3f}")
print(f"lo_mv = {plain['lo'] * 1e3:.1f}")
print(f"commutation_db = {db(share):.3f}")
print(f"return_rs_db = {db(plain['id_diff'] / commutated) - db(share):.3f}")
print(f"rs_share = {abs(plain['i_rs'] / plain['id_diff']):.3f}")
print(f"load_pole_db = {db(plain['v_ct'] / (plain['r_a'] * plain['id_diff'])):.3f}")
print(f"follower_db = {db(plain['v_if'] / plain['v_ct']):.3f}")
print(f"ct_db = {db(plain['v_ct'] / EMF_V):.3f}")
print(f"cg_db = {db(plain['v_if'] / EMF_V):.3f}")
