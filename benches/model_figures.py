#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model built on them, and one transistor gain run to compare."""
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import harness
from measure import waveform

sys.path.insert(0, str(harness.ROOT))
from model import frontend  # noqa: E402

TARGET_HZ = harness.TARGET_HZ
SWEEP_V = 0.8
SWEEP_STEP_V = 0.004
TAIL_STEP_A = 5e-6
SOURCE_STEP_V = 2e-3
SOURCE_GRID_V = (0.0, 1.6, 0.005)   # sa sits near 1.2 V at ff_1v98_m40
LNA_SWEEP_V = 1.5
COMMON_BAND_HZ = (0.1e6, 10e9)
COMMON_POINTS_PER_DECADE = 40
BODY_STEP_V = 2e-3
MISMATCH_SAMPLES = 20
MISMATCH_SEED = 7
MISMATCH_SWEEP_V = 0.1
COMPRESSION_DBM = np.arange(-60.0, 15.1, 1.0)
IF_BAND_HZ = (0.1e6, 10e6)
IF_POINTS_PER_DECADE = 20
IF_CURVE_HZ = np.geomspace(0.1e6, 10e6, 21)
# the LNA's noise at the IF and at the LO's first five harmonics on both sides (f_RF + n f_LO)
LNA_SIDEBANDS = range(-6, 5)
PAIR_NOISE_PHASES = 64


def device(cell, name):
    """Model and size of one device line of a schematic block, with its own nodes left out."""
    text = (harness.ROOT / "design" / f"{cell}.spice").read_text()
    found = re.search(rf"(?im)^{name}\s+(?:\S+\s+){{4}}(.+)$", text)
    if not found:
        raise harness.SimulationError(f"no device {name} in design/{cell}.spice")
    return found.group(1).strip()


def element(cell, name, nodes):
    """A two-terminal element of a schematic block (MIM or resistor), between new nodes."""
    text = (harness.ROOT / "design" / f"{cell}.spice").read_text()
    found = re.search(rf"(?im)^{name}\s+(.+)$", text)
    if not found:
        raise harness.SimulationError(f"no element {name} in design/{cell}.spice")
    words = found.group(1).split()
    # a kit resistor carries its body node after the two terminals
    count = 3 if "res_" in found.group(1) else 2
    return " ".join([nodes[0], nodes[1], *(["0"] if count == 3 else []), *words[count:]])


def chain(cell, prefix, nodes, tag):
    """Lines for the units prefix1, prefix2, ... of a schematic block in series between two new nodes."""
    text = (harness.ROOT / "design" / f"{cell}.spice").read_text()
    count = len(re.findall(rf"(?im)^{prefix}\d+\s", text))
    if count == 0:
        raise harness.SimulationError(f"no units {prefix}1... in design/{cell}.spice")
    joints = [nodes[0], *[f"{tag}_{index}" for index in range(1, count)], nodes[1]]
    return [f"{prefix}{index}_{tag} {element(cell, f'{prefix}{index}', joints[index - 1:index + 1])}"
            for index in range(1, count + 1)]


def coil(name):
    """The coil instance's parameters in the front end."""
    text = (harness.ROOT / "design" / "frontend.spice").read_text()
    found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+coil\s+(.+)$", text)
    if not found:
        raise harness.SimulationError(f"no coil {name} in design/frontend.spice")
    return found.group(1).strip()


def code_levels(vdd, code):
    return [vdd * level for level in harness.code_pins(code)]


def table(name, body, analyses):
    """Run one deck whose control block writes one table for each analysis; returns them by name."""
    control = []
    for label, command, vectors in analyses:
        control += [command, f"wrdata {name}_{label}.txt {' '.join(vectors)}"]
    harness.run_deck(name, body, control, f"{name}_{analyses[-1][0]}.txt")
    directory = harness.environment()["dir"]
    out = {}
    for label, command, vectors in analyses:
        path = directory / f"{name}_{label}.txt"
        reader = waveform.read_complex_table if command.startswith("ac") else waveform.read_table
        out[label] = reader(path)
    return out


def single(values):
    values = np.atleast_1d(values)
    if values.size < 1:
        raise harness.MeasurementError("empty result")
    return values[0]


# OPERATING POINT OF THE FRONT END
def operating_point(vdd, code):
    body = harness.fixture(vdd, code, enable=False, imbalance=False) + "\nvop op_dummy 0 0"
    names = {"vg": "xfe.vg", "ref": "xfe.ref", "tank_p": "xfe.tank_p", "tank_n": "xfe.tank_n",
             "ct_p": "xfe.ct_p", "ct_n": "xfe.ct_n", "vbn": "xfe.vbn", "if_p": "if_p", "if_n": "if_n",
             "sa": "xfe.xcore.sa", "sb": "xfe.xcore.sb"}
    lets = [f"let op_{key} = v({node})" for key, node in names.items()]
    result = table("model_op", body, [("op", "dc vop 0 0 1\n" + "\n".join(lets), [f"op_{k}" for k in names])])
    return {key: float(single(result["op"][f"op_{key}"])) for key in names}


# CORE AT ITS OPERATING POINT
def held_core(index, vdd, op, code, drive):
    """One copy of the core with every port held at its DC level; drive adds AC to some of them."""
    levels = {"rf_in": 0.0, "rf_lna": 0.0, "vg": op["vg"], "ref": op["ref"], "tank_p": op["tank_p"],
              "tank_n": op["tank_n"], "ct_p": op["ct_p"], "ct_n": op["ct_n"], "vdd": vdd}
    levels.update({f"t{bit}": level for bit, level in enumerate(code_levels(vdd, code))})
    lines = []
    for port, level in levels.items():
        lines.append(f"v{port}_{index} {port}_{index} 0 dc {level} {drive.get(port, '')}".rstrip())
    ports = "rf_in rf_lna vg ref tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd".split()
    lines.append(f"xcore_{index} {' '.join(f'{port}_{index}' for port in ports)} 0 core")
    return lines


def core_runs(vdd, op, code, rf_hz, lo_hz):
    body = ["* RF INTO rf_lna", *held_core(1, vdd, op, code, {"rf_lna": "ac 1"}),
            "* RF INTO rf_in", *held_core(2, vdd, op, code, {"rf_in": "ac 1"}),
            "* LO ACROSS THE TANK", *held_core(3, vdd, op, code, {"tank_p": "ac 0.5", "tank_n": "ac 0.5 180"}),
            "* SOURCE NODES, COMMON MODE", *held_core(5, vdd, op, code, {}),
            "isa_5 0 xcore_5.sa dc 0 ac 0.5", "isb_5 0 xcore_5.sb dc 0 ac 0.5",
            "* TANK AND CENTRE TAPS, COMMON MODE", *held_core(6, vdd, op, code, {name: "ac 1" for name in
                                                                               ("tank_p", "tank_n", "ct_p", "ct_n")}),
            "vop op_dummy 0 0"]
    port = "(-i(v{}_{}))"
    rf = [f"let y12 = {port.format('rf_in', 1)}", f"let y22 = {port.format('rf_lna', 1)}",
          f"let y11 = {port.format('rf_in', 2)}", f"let y21 = {port.format('rf_lna', 2)}",
          "let ysource = 0.5 / v(xcore_5.sa)", "let follow = v(xcore_6.sa)"]
    lo = [f"let yhalf = {port.format('tank_p', 3)} / 0.5"]
    dc = [f"let idd = {port.format('vdd', 1)}"]
    result = table("model_core", "\n".join(body), [
        ("op", "dc vop 0 0 1\n" + "\n".join(dc), ["idd"]),
        ("rf", f"ac lin 1 {rf_hz} {rf_hz}\n" + "\n".join(rf), ["y11", "y12", "y21", "y22", "ysource", "follow"]),
        ("lo", f"ac lin 1 {lo_hz} {lo_hz}\n" + "\n".join(lo), ["yhalf"])])
    rf_table = {key: complex(single(result["rf"][key])) for key in ("y11", "y12", "y21", "y22", "ysource", "follow")}
    return {"stack": float(single(result["op"]["idd"])), **rf_table,
            "yhalf": complex(single(result["lo"]["yhalf"]))}


def common_mode(vdd, op, code):
    """Common-mode impedance at the pair's drains over frequency: tank halves, centre taps, loads and wiring.

    The stack is off (vg at vss) so that the pair adds only its capacitance. Ports keep their DC through 1 H
    chokes, which are open at every frequency of interest.
    """
    levels = {"rf_in": 0.0, "rf_lna": 0.0, "vg": 0.0, "ref": op["ref"], "vdd": vdd}
    levels.update({f"t{bit}": level for bit, level in enumerate(code_levels(vdd, code))})
    body = [f"v{port}_7 {port}_7 0 {level}" for port, level in levels.items()]
    for port in ("tank_p", "tank_n", "ct_p", "ct_n"):
        body += [f"v{port}_7 {port}_dc 0 {op[port]}", f"l{port}_7 {port}_dc {port}_7 1"]
    body += [f"xltp_7 tank_p_7 ct_p_7 coil {coil('xltp')}", f"xltn_7 tank_n_7 ct_n_7 coil {coil('xltn')}",
             "itp_7 0 tank_p_7 dc 0 ac 0.5", "itn_7 0 tank_n_7 dc 0 ac 0.5",
             "xcore_7 rf_in_7 rf_lna_7 vg_7 ref_7 tank_p_7 tank_n_7 ct_p_7 ct_n_7 t0_7 t1_7 t2_7 t3_7 vdd_7 0 core"]
    result = table("model_common", "\n".join(body), [
        ("ac", f"ac dec {COMMON_POINTS_PER_DECADE} {COMMON_BAND_HZ[0]} {COMMON_BAND_HZ[1]}\nlet zc = v(tank_p_7)",
         ["zc"])])
    return result["ac"]["frequency"], result["ac"]["zc"]


def lna_in_place(vdd, code, rf_hz):
    """rf_in and rf_lna per volt of EMF in the front end at its operating point, stack and tank as they are."""
    body = harness.fixture(vdd, code, enable=False, imbalance=False)
    if "vrf rf_src 0 0" not in body:
        raise harness.SimulationError("the fixture has no quiet antenna source to drive")
    body = body.replace("vrf rf_src 0 0", "vrf rf_src 0 dc 0 ac 1")
    result = table("model_inplace", body, [
        ("ac", f"ac lin 1 {rf_hz} {rf_hz}\nlet vin = v(rf_in)\nlet vlna = v(xfe.rf_lna)", ["vin", "vlna"])])
    return complex(single(result["ac"]["vin"])), complex(single(result["ac"]["vlna"]))


# LNA NOISE
def half_paths(netlist):
    """Instance paths of the LNA halves in the held core: the devices between rf_lna and sa or sb."""
    found = set()
    inside = None
    for line in netlist.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        elif (inside and words[0][0] in "xm" and "fet" in line and "rf_lna" in words[1:5]
              and {"sa", "sb"} & set(words[1:5])):
            found.add(("xlna." if inside == "lna" else "") + words[0])
    if len(found) != 2:
        raise harness.SimulationError(f"expected two LNA halves between rf_lna and the sources, found {sorted(found)}")
    return [f"xcore_4.{path}" for path in sorted(found)]


def lna_noise(vdd, op, code, rf_hz, lo_hz):
    """The halves' drain current noise with the match, the match coil and the source, each sideband's frequency.

    The pair's sources are held at their DC levels and the halves' currents read there, as sum (the RF current
    that the pair commutates) and difference. The pair's, R_s's and the tank's own noise also reach the held
    sources; the model injects them elsewhere, so only the halves and the coil are taken from these runs. The
    source is made noiseless and its part computed at 290 K from the same runs' gain.
    """
    body = held_core(4, vdd, op, code, {})
    body = [line for line in body if not line.startswith(("vrf_in_4", "vrf_lna_4", "vtank_p_4", "vtank_n_4", "vvg_4"))]
    # vg keeps its DC through a choke, so that at the RF it has the core's own decoupling, as in the front end:
    # the halves' Cgs current moves it and takes that much off their drain current
    body += [f"vvg_4 vg_dc 0 dc {op['vg']}", "lvg_4 vg_dc vg_4 1",
             "vsrc src 0 dc 0 ac 1", "rsrc src rf_in_4 50 noisy=0", f"xlp rf_lna_4 0 coil {coil('xlp')}",
             f"vtank tank 0 dc {(op['tank_p'] + op['tank_n']) / 2}", "vtp tank tank_p_4 0", "vtn tank tank_n_4 0",
             f"vsa xcore_4.sa 0 dc {op['sa']}", f"vsb xcore_4.sb 0 dc {op['sb']}",
             "hsum_a sum sum_mid vsa 1", "hsum_b sum_mid 0 vsb 1",
             "hdifference_a difference difference_mid vsa 1", "hdifference_b difference_mid 0 vsb -1"]
    halves = half_paths(Path(harness.environment()["netlist"]).read_text())
    control, files = [], {}
    for n in LNA_SIDEBANDS:
        frequency = abs(rf_hz + n * lo_hz)
        for output in ("sum", "difference"):
            name = f"model_lna_noise_{output}_{n + 10}.txt"
            # one frequency leaves the spectrum, with each device's part, as the current plot
            control += [f"noise v({output}) vsrc lin 1 {frequency} {frequency} 1", f"wrdata {name} all"]
            files[n, output] = name
    # the halves' RF drain current per volt of EMF, the conversion matrix's drive
    control += [f"ac lin 1 {rf_hz} {rf_hz}", "let drains = i(vsa) + i(vsb)", "wrdata model_lna_drains.txt drains"]
    harness.run_deck("model_lna_noise", "\n".join(body), control, "model_lna_drains.txt")
    directory = harness.environment()["dir"]
    drains = abs(complex(single(waveform.read_complex_table(directory / "model_lna_drains.txt")["drains"])))
    reference = 4 * frontend.BOLTZMANN * frontend.REFERENCE_KELVIN * frontend.SOURCE_OHM
    out = {}
    for n in LNA_SIDEBANDS:
        parts = {}
        for output in ("sum", "difference"):
            table = waveform.read_noise_table(directory / files[n, output])
            gain = float(single(table["onoise_spectrum"])) / float(single(table["inoise_spectrum"]))
            # each half's total, not its parts (.id, .1overf and the like)
            names = [name for name in table for path in halves
                     if name.startswith(f"onoise.m.{path}.") and "." not in name[len(f"onoise.m.{path}."):]]
            coil_names = [name for name in table if name == "onoise_r.xlp.rloss"]
            if len(names) != 2 or len(coil_names) != 1:
                raise harness.MeasurementError(f"no noise of both halves and the match coil in {files[n, output]}")
            parts[output] = {"source": 0.0 if output == "difference" else gain ** 2 * reference,
                             "match coil": float(single(table[coil_names[0]])) ** 2,
                             "LNA halves": sum(float(single(table[name])) ** 2 for name in names)}
        out[n] = {part: (parts["sum"][part], parts["difference"][part]) for part in parts["sum"]}
    return out, drains


def pair_noise(op, path, amplitude, if_hz, lo_hz):
    """One pair device's drain noise at points of its LO cycle, white (at the LO) and the flicker part at the IF.

    Each point is its own copy of the device with gate, drain and source held where the periodic path puts
    them; the densities are then interpolated to every phase of the path.
    """
    ct = (op["ct_p"] + op["ct_n"]) / 2
    phases = len(path["source"])
    picks = np.arange(0, phases, phases // PAIR_NOISE_PHASES)
    pair = device("som", "xm1")
    body, control = [], []
    for index, pick in enumerate(picks):
        tank = amplitude * math.sin(2 * math.pi * pick / phases)
        body += [f"vd{index} d{index} 0 dc {ct + tank / 2} ac 1", f"vg{index} g{index} 0 {ct - tank / 2}",
                 f"vs{index} s{index} 0 {path['source'][pick]}", f"x{index} d{index} g{index} s{index} 0 {pair}",
                 f"h{index} o{index} 0 vd{index} 1"]
        for label, frequency in (("if", if_hz), ("lo", lo_hz)):
            control += [f"noise v(o{index}) vd{index} lin 1 {frequency} {frequency}",
                        f"wrdata model_pair_noise_{label}_{index}.txt onoise_spectrum"]
    harness.run_deck("model_pair_noise", "\n".join(body), control, f"model_pair_noise_lo_{len(picks) - 1}.txt")
    directory = harness.environment()["dir"]
    at_if, at_lo = [], []
    for index in range(len(picks)):
        for label, values in (("if", at_if), ("lo", at_lo)):
            table = waveform.read_table(directory / f"model_pair_noise_{label}_{index}.txt")
            values.append(float(single(table["onoise_spectrum"])) ** 2)
    at_if, at_lo = np.array(at_if), np.array(at_lo)
    everywhere = np.arange(phases)
    thermal = np.interp(everywhere, picks, at_lo, period=phases)
    flicker = np.interp(everywhere, picks, np.maximum(at_if - at_lo, 0.0), period=phases)
    return thermal, flicker


# PASSIVE BLOCKS, FOLLOWER AND NOISE AT THE IF
def block_runs(vdd, op, code, lo_hz, rf_hz, if_hz, source_level):
    ct = (op["ct_p"] + op["ct_n"]) / 2
    tank = (op["tank_p"] + op["tank_n"]) / 2
    levels = code_levels(vdd, code)
    body = [f"vdd vdd 0 {vdd}",
            "* COILS", f"vcoil_t ct_end 0 dc 0 ac 1", f"xcoil_t ct_end 0 coil {coil('xltp')}",
            f"vcoil_m lp_end 0 dc 0 ac 1", f"xcoil_m lp_end 0 coil {coil('xlp')}",
            "* TRIM BANK AT THE LO", f"vtop top 0 dc {tank} ac 1", f"vbot bot 0 dc {ct}",
            *[f"vt{bit} t{bit} 0 {level}" for bit, level in enumerate(levels)],
            f'.include "{harness.ROOT}/design/trim_bank.spice"', "xtrim top bot t0 t1 t2 t3 0 trim_bank",
            "* TRIM BANK AT THE IF", f"vtop_if top_if 0 dc {tank} ac 1", f"vbot_if bot_if 0 dc {ct} ac 1",
            "xtrim_if top_if bot_if t0 t1 t2 t3 0 trim_bank",
            "* BYPASS", f"vbyp byp 0 dc {ct} ac 1", f"vbyp_n byp_n 0 dc {ct}",
            f"xcb1 {element('som', 'xcb1', ('byp', 'byp_n'))}", f"xcb2 {element('som', 'xcb2', ('byp_n', 'byp'))}",
            "* SOURCE TIE", f"vsa sa 0 dc {source_level} ac 1", f"vsb sb 0 dc {source_level}",
            *chain("som", "xrs", ("sa", "sb"), "tie"),
            f"xcd1 {element('som', 'xcd1', ('sa', 'sb'))}", f"xcd2 {element('som', 'xcd2', ('sb', 'sa'))}",
            "* FOLLOWER", f"vfp fp 0 dc {ct} ac 0.5", f"vfn fn 0 dc {ct} ac 0.5 180", f"vvbn vbn 0 {op['vbn']}",
            "xifbuf fp fn op on vbn vdd 0 ifbuf",
            "cop op 0 10p", "rop op 0 100k", "con on 0 10p", "ron on 0 100k",
            "* FOLLOWER HELD FOR ITS NOISE", f"vnp np 0 dc {ct} ac 1", f"vnn nn 0 dc {ct}",
            "xifbuf_n np nn nop non vbn vdd 0 ifbuf",
            "cnop nop 0 10p", "rnop nop 0 100k", "cnon non 0 10p", "rnon non 0 100k",
            "* R_S AT DC", "irs 0 rsa dc 0 ac 1", f"vrsb rsb 0 dc {source_level}",
            *chain("som", "xrs", ("rsa", "rsb"), "tie_dc"),
            "* ONE LOAD AND R_S, ENDS HELD, FOR THEIR NORTON NOISE",
            f"vlct lct 0 dc {ct} ac 1", *chain("som", "xra", ("lct", "vdd"), "load"), "hload oload 0 vlct 1",
            f"vnsa nsa 0 dc {source_level} ac 1", f"vnsb nsb 0 dc {source_level}",
            *chain("som", "xrs", ("nsa", "nsb"), "noisy"), "htie otie 0 vnsa 1"]
    lo = ["let ycoil_t = -i(vcoil_t)", "let ytrim = -i(vtop)"]
    rf = ["let ycoil_m = -i(vcoil_m)"]
    at_if = ["let ytrim_if = -i(vtop_if) - i(vbot_if)", "let ybyp = -i(vbyp)", "let zsource = 1 / (-i(vsa))",
             "let follower = v(op) - v(on)", "let yfollower = -i(vfp) / 0.5"]
    band = f"ac dec {IF_POINTS_PER_DECADE} {IF_BAND_HZ[0]} {IF_BAND_HZ[1]}"
    analyses = [
        ("lo", f"ac lin 1 {lo_hz} {lo_hz}\n" + "\n".join(lo), ["ycoil_t", "ytrim"]),
        ("rf", f"ac lin 1 {rf_hz} {rf_hz}\n" + "\n".join(rf), ["ycoil_m"]),
        ("band", band + "\n" + "\n".join(at_if), ["ytrim_if", "ybyp", "zsource", "follower", "yfollower"]),
        ("load_noise_if", f"noise v(oload) vlct lin 1 {if_hz} {if_hz}", ["onoise_spectrum"]),
        ("load_noise_lo", f"noise v(oload) vlct lin 1 {lo_hz} {lo_hz}", ["onoise_spectrum"]),
        ("rs_noise_if", f"noise v(otie) vnsa lin 1 {if_hz} {if_hz}", ["onoise_spectrum"]),
        ("rs_noise_lo", f"noise v(otie) vnsa lin 1 {lo_hz} {lo_hz}", ["onoise_spectrum"]),
        ("follower_noise", f"noise v(nop, non) vnp lin 1 {if_hz} {if_hz}", ["onoise_spectrum"]),
        ("rs_dc", f"ac lin 1 {if_hz} {if_hz}\nlet zrs = v(rsa)", ["zrs"]),
    ]
    result = table("model_blocks", "\n".join(body), analyses)
    out = {key: complex(single(result[label][key])) for label, _, keys in analyses[:2] for key in keys}
    out["band"] = result["band"]
    for label in ("load_noise", "rs_noise"):
        out[label] = [float(single(result[f"{label}_{at}"]["onoise_spectrum"])) ** 2 for at in ("if", "lo")]
    out["follower_noise"] = float(single(result["follower_noise"]["onoise_spectrum"])) ** 2
    out["zrs"] = complex(single(result["rs_dc"]["zrs"]))
    return out


# PAIR AND LNA SWEEPS
def pair_copy(name, tail, source_split=None):
    """The cross-coupled pair between held tank nodes tp and tn, tail current from its joined sources."""
    pair = device("som", "xm1")
    if source_split is None:
        sources = (f"s{name}", f"s{name}")
        extra = []
    else:
        sources = (f"s1{name}", f"s2{name}")
        extra = [f"vs1{name} s1{name} s{name} {source_split / 2}", f"vs2{name} s2{name} s{name} {-source_split / 2}"]
    return [f"v1{name} tp d1{name} 0", f"x1{name} d1{name} tn {sources[0]} 0 {pair}",
            f"v2{name} tn d2{name} 0", f"x2{name} d2{name} tp {sources[1]} 0 {pair}",
            f"i{name} s{name} 0 {tail}", *extra]


def sweeps(op, stack):
    ct = (op["ct_p"] + op["ct_n"]) / 2
    half = device("lna", "xm0a")
    body = ["vctrl ctrl 0 0", f"btp tp 0 v = {ct} + v(ctrl) / 2", f"btn tn 0 v = {ct} - v(ctrl) / 2",
            *pair_copy("a", stack), *pair_copy("b", stack + TAIL_STEP_A), *pair_copy("c", stack, SOURCE_STEP_V),
            "* LNA HALF, DRAIN AT THE PAIR'S SOURCES", "bdrain ld 0 v = v(sa)", f"vgate lg 0 {op['vg']}",
            "vlna ls 0 0", f"xlna ld lg ls 0 {half}",
            "* ONE DEVICE OF THE PAIR OVER TANK AND SOURCE VOLTAGES", "vse se 0 0.5",
            f"v1e tp d1e 0", f"x1e d1e tn se 0 {device('som', 'xm1')}",
            f"vbf bf 0 {-BODY_STEP_V}", f"v1f tp d1f 0", f"x1f d1f tn se bf {device('som', 'xm1')}"]
    steps = (-SWEEP_V, SWEEP_V, SWEEP_STEP_V)
    lets = ["let fa = i(v1a) - i(v2a)", "let fb = i(v1b) - i(v2b)", "let fc = i(v1c) - i(v2c)", "let sa = v(sa)"]
    result = table("model_sweeps", "\n".join(body), [
        ("pair", f"dc vctrl {steps[0]} {steps[1]} {steps[2]}\n" + "\n".join(lets), ["fa", "fb", "fc", "sa"]),
        ("lna", f"dc vlna {-LNA_SWEEP_V} {LNA_SWEEP_V} 0.004\nlet ilna = i(vlna)", ["ilna"]),
        ("device", f"dc vse {SOURCE_GRID_V[0]} {SOURCE_GRID_V[1]} {SOURCE_GRID_V[2]} "
                   f"vctrl {steps[0]} {steps[1]} {2 * steps[2]}\nlet ie = i(v1e)\nlet if = i(v1f)", ["ie", "if"])])
    pair = result["pair"]
    volts = pair["v-sweep"]
    sweep = frontend.Sweep(volts=volts, current=pair["fa"], steering=(pair["fb"] - pair["fa"]) / TAIL_STEP_A,
                           source_gain=-(pair["fc"] - pair["fa"]) / SOURCE_STEP_V)
    source_level = float(np.interp(0.0, volts, pair["sa"]))
    lna = result["lna"]
    levels = np.arange(SOURCE_GRID_V[0], SOURCE_GRID_V[1] + SOURCE_GRID_V[2] / 2, SOURCE_GRID_V[2])
    tanks = np.arange(steps[0], steps[1] + steps[2], 2 * steps[2])
    currents = result["device"]["ie"]
    if currents.size != levels.size * tanks.size:
        raise harness.MeasurementError(f"device grid has {currents.size} points, expected {levels.size * tanks.size}")
    body_gain = (currents - result["device"]["if"]) / BODY_STEP_V
    device_grid = frontend.Grid(source=levels, tank=tanks, current=currents.reshape(tanks.size, levels.size).T,
                                body=body_gain.reshape(tanks.size, levels.size).T)
    return sweep, source_level, (lna["v-sweep"], lna["ilna"]), device_grid


# MISMATCH
def mismatch(op, stack, source_level):
    """Fixed-seed mismatch of the loads, the LNA halves and the pair, one copy of each for every sample."""
    header = Path(harness.environment()["header"]).read_text()
    if not re.search(r"(?im)^\.param\s+MC_MM_SWITCH=0\s*$", header) or not re.search(r"(?im)^\.option seed=", header):
        raise harness.SimulationError("the corner's header has no mismatch switch or seed to set")
    header = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header)
    header = re.sub(r"(?im)^\.option seed=.*$", f".option seed={MISMATCH_SEED}", header)
    path = harness.environment()["dir"] / "mismatch_header.spice"
    path.write_text(header)
    ct = (op["ct_p"] + op["ct_n"]) / 2
    vdd = harness.environment()["vdd"]
    half = device("lna", "xm0a")
    body = [f"vdd vdd 0 {vdd}", f"vct ct 0 {ct}", f"vgate lg 0 {op['vg']}", f"vdrain ld 0 {source_level}",
            "vctrl ctrl 0 0", f"btp tp 0 v = {ct} + v(ctrl) / 2", f"btn tn 0 v = {ct} - v(ctrl) / 2"]
    lets = []
    for sample in range(1, MISMATCH_SAMPLES + 1):
        body += [f"* SAMPLE {sample}",
                 f"vla{sample} ct la{sample} 0", *chain("som", "xra", (f"la{sample}", "vdd"), f"a{sample}"),
                 f"vlb{sample} ct lb{sample} 0", *chain("som", "xrb", (f"lb{sample}", "vdd"), f"b{sample}"),
                 f"vha{sample} ha{sample} 0 0", f"xm0a_{sample} ld lg ha{sample} 0 {half}",
                 f"vhb{sample} hb{sample} 0 0", f"xm0b_{sample} ld lg hb{sample} 0 {half}",
                 *pair_copy(f"p{sample}", stack)]
        lets += [f"let ra{sample} = {vdd - ct} / i(vla{sample})", f"let rb{sample} = {vdd - ct} / i(vlb{sample})",
                 f"let dh{sample} = i(vha{sample}) - i(vhb{sample})",
                 f"let fp{sample} = i(v1p{sample}) - i(v2p{sample})"]
    vectors = [name.split()[1] for name in lets]
    result = harness.run_deck("model_mismatch", "\n".join(body), [
        f"dc vctrl {-MISMATCH_SWEEP_V} {MISMATCH_SWEEP_V} 0.001", *lets,
        f"wrdata model_mismatch.txt {' '.join(vectors)}"], "model_mismatch.txt", header=path)
    data = waveform.read_table(result)
    volts = data["v-sweep"]
    loads, halves, offsets = [], [], []
    for sample in range(1, MISMATCH_SAMPLES + 1):
        loads.append(float(data[f"ra{sample}"][0] - data[f"rb{sample}"][0]))
        halves.append(float(data[f"dh{sample}"][0]))
        current = data[f"fp{sample}"]
        if not (current.min() < 0 < current.max()):
            raise harness.MeasurementError(f"pair sample {sample} is not balanced within +/-{MISMATCH_SWEEP_V} V")
        order = np.argsort(current)
        offsets.append(float(np.interp(0.0, current[order], volts[order])))
    return np.array(loads), np.array(halves), np.array(offsets)


# THE MODEL AT THIS CORNER
def build(vdd, code, lo_hz, rf_hz, if_hz, temperature):
    op = operating_point(vdd, code)
    core = core_runs(vdd, op, code, rf_hz, lo_hz)
    stack = core["stack"]
    sweep, source_level, lna, device_grid = sweeps(op, stack)
    blocks = block_runs(vdd, op, code, lo_hz, rf_hz, if_hz, source_level)
    match = frontend.Match(series=-core["y21"], shunt_in=core["y11"] + core["y21"], lna=core["y22"] + core["y12"],
                           coil=1 / blocks["ycoil_m"])
    coil_impedance = 1 / blocks["ycoil_t"]
    omega = 2 * math.pi * lo_hz
    tank = frontend.Tank(inductance=coil_impedance.imag / omega, series_ohm=coil_impedance.real,
                         capacitance=core["yhalf"].imag / omega, trim_siemens=blocks["ytrim"].real)
    band = blocks["band"]
    ct = (op["ct_p"] + op["ct_n"]) / 2
    network = frontend.IfNetwork(load_ohm=(vdd - ct) / (stack / 2), source_ohm=blocks["zrs"].real,
                                 bypass_farad=2 * band["ybyp"][-1].imag / (2 * math.pi * band["frequency"][-1]),
                                 hertz=band["frequency"], ct=2 * band["ybyp"] + band["ytrim_if"] + band["yfollower"],
                                 source=band["zsource"], follower=band["follower"])
    lna_parts, drains = lna_noise(vdd, op, code, rf_hz, lo_hz)
    noise = {"lna": lna_parts, "load": tuple(blocks["load_noise"]),
             "tie": tuple(blocks["rs_noise"]), "follower": blocks["follower_noise"]}
    omega_rf = 2 * math.pi * rf_hz
    gate_farad = (core["follow"] * core["ysource"]).imag / omega_rf
    common_hertz, common_ohm = common_mode(vdd, op, code)
    sources = frontend.Sources(node_farad=core["ysource"].imag / omega_rf - gate_farad, gate_farad=gate_farad,
                               tie_farad=(1 / band["zsource"][-1]).imag / (2 * math.pi * band["frequency"][-1]),
                               tie_ohm=blocks["zrs"].real, common_hertz=common_hertz, common_ohm=common_ohm)
    # the LNA's input as it sits in the front end, from the match's own nodes and its series and shunt parts
    v_in, v_lna = lna_in_place(vdd, code, rf_hz)
    match.lna = (match.series * (v_in - v_lna) - v_lna / match.coil) / v_lna
    return {"device_grid": device_grid, "sources": sources, "rf_ampere": drains,
            "op": op, "stack": stack, "sweep": sweep, "lna": lna, "match": match, "tank": tank,
            "network": network, "noise": noise, "source_level": source_level}


def tank_codes(vdd, op, lo_hz):
    """Each trim code's capacitance across a tank half at the operating point, from the core."""
    body, lets = [], []
    for code in range(16):
        index = 10 + code
        body += [f"* CODE {code}", *held_core(index, vdd, op, code, {"tank_p": "ac 0.5", "tank_n": "ac 0.5 180"})]
        lets.append(f"let c{code} = -i(vtank_p_{index}) / 0.5")
    result = table("model_codes", "\n".join(body), [
        ("lo", f"ac lin 1 {lo_hz} {lo_hz}\n" + "\n".join(lets), [f"c{code}" for code in range(16)])])
    return [complex(single(result["lo"][f"c{code}"])).imag / (2 * math.pi * lo_hz) for code in range(16)]


def main():
    try:
        env = harness.environment()
        vdd = env["vdd"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        record = harness.gain_record(vdd, "model_gain")
        transistors_db = 20 * math.log10(record["amplitude"] / harness.GAIN_EMF_V)
        code, lo_hz, rf_hz = record["code"], record["lo_hz"], record["tone_hz"]
        if_hz = abs(record["if_hz"])
        parts = build(vdd, code, lo_hz, rf_hz, if_hz, temperature)
        match, sweep, tank, network = parts["match"], parts["sweep"], parts["tank"], parts["network"]
        grid, sources, stack = parts["device_grid"], parts["sources"], parts["stack"]
        result, path = frontend.figures(match, sweep, grid, sources, tank, network, stack, rf_hz, lo_hz,
                                        parts["rf_ampere"])
        amplitude = result.lo_mv / 1e3
        thermal, flicker = pair_noise(parts["op"], path, amplitude, if_hz, lo_hz)
        noise = frontend.Noise(lna=parts["noise"]["lna"], load=parts["noise"]["load"], tie=parts["noise"]["tie"],
                               pair_thermal=thermal, pair_flicker=flicker, follower=parts["noise"]["follower"],
                               temperature=temperature)
        system = frontend.Conversion(path, sources, tank, network, rf_hz, lo_hz)
        budget = frontend.noise_budget(system, noise, tank, network, if_hz)
        noise_factor = frontend.noise_factor(budget)
        gate, source = frontend.average_gains(sweep, amplitude)
        degeneration = abs(1 + source * network.at("source", if_hz) / 2)
        floor = frontend.floor_factor(budget, degeneration)
        change, first_clip = frontend.compression(match, *parts["lna"], grid, tank, network, stack, COMPRESSION_DBM)
        try:
            p1db = frontend.one_db_point(COMPRESSION_DBM[:len(change)], change)
        except frontend.ModelError as error:
            # a curve that ends before it is 1 dB down prints no figure
            p1db, unreached = None, error
        loads, halves, offsets = mismatch(parts["op"], stack, parts["source_level"])
        offset = frontend.if_offset(sweep, network, amplitude, stack, loads, halves, offsets)
        # each source of the offset on its own, the others held at zero
        none = np.zeros_like(loads)
        offset_parts = {name: frontend.if_offset(sweep, network, amplitude, stack, *alone) for name, alone in
                        (("loads", (loads, none, none)), ("halves", (none, halves, none)),
                         ("pair", (none, none, offsets)))}
        curve = [20 * math.log10(frontend.conversion_gain(match, path, sources, tank, network, lo_hz + f, lo_hz,
                                                          parts["rf_ampere"]))
                 for f in IF_CURVE_HZ]
        codes = [frontend.tank_frequency(frontend.Tank(tank.inductance, tank.series_ohm, farad, tank.trim_siemens))
                 for farad in tank_codes(vdd, parts["op"], lo_hz)]
    except (harness.SimulationError, harness.MeasurementError, frontend.ModelError, KeyError, ValueError) as error:
        harness.fail(error)

    figures = {"cg_db": result.cg_db, "lo_mv": result.lo_mv, "if_offset_mv": float(np.std(offset, ddof=1)) * 1e3,
               "nf_dsb_db": 10 * math.log10(noise_factor), "p1db_dbm": p1db, "cg_transistor_db": transistors_db,
               "cg_error_db": abs(result.cg_db - transistors_db)}
    print(f"* model: parameters from block runs at this corner, trim code {code}")
    print(f"* model: R_in {frontend.input_resistance(match):.1f} ohm, Q {frontend.match_q(match):.2f}, "
          f"S11 {frontend.s11_db(match):.2f} dB, RF current {result.rf_current_ua:.1f} uA per volt of EMF")
    print(f"* model: R_p of a half {frontend.parallel_ohm(tank):.1f} ohm, tank {frontend.tank_frequency(tank) / 1e6:.2f} "
          f"MHz at code {code}, stack {stack * 1e6:.1f} uA")
    print(f"* model: sources {sources.node_farad * 1e15:.0f} fF to ground and {sources.gate_farad * 1e15:.0f} fF to "
          f"the gate, C_diff {sources.tie_farad * 1e12:.2f} pF, R_s {network.source_ohm:.1f} ohm, R_A "
          f"{network.load_ohm:.1f} ohm")
    print(f"* model, averaged pair for reference: commutation {result.commutation_db:.3f} dB, IF return "
          f"{result.return_db:.3f} dB (G {gate * 1e3:.3f} mS, G_s {source * 1e3:.3f} mS)")
    print(f"* model: follower {20 * math.log10(abs(network.at('follower', if_hz))):.3f} dB, load pole "
          f"{20 * math.log10(abs(frontend.load_impedance(network, if_hz)) / network.load_ohm):.3f} dB")
    print("* model: IF offset sigma from " + ", ".join(f"the {name} alone {np.std(part, ddof=1) * 1e3:.2f} mV"
                                                    for name, part in offset_parts.items()) +
          f" (sigma of R_A - R_B {np.std(loads, ddof=1):.1f} ohm, of the halves' difference "
          f"{np.std(halves, ddof=1) * 1e6:.2f} uA, of the pair's offset {np.std(offsets, ddof=1) * 1e3:.2f} mV)")
    total = sum(budget.values())
    print(f"* model: noise at the IF pins {math.sqrt(total) * 1e9:.1f} nV/rtHz, the source's at 290 K "
          f"{math.sqrt(budget['source']) * 1e9:.2f} nV/rtHz; shares of the IF noise (estimate):")
    for name, value in sorted(budget.items(), key=lambda item: -item[1]):
        print(f"*   {name:22s} {100 * value / total:6.2f} %")
    print(f"* model: the IF return's degeneration D = {degeneration:.3f}; at D = 1 the noise figure would be "
          f"{10 * math.log10(floor):.2f} dB (analysis)")
    print(f"* transistors: {transistors_db:.3f} dB at code {code}, LO {record['lo_peak'] * 1e3:.1f} mV at "
          f"{lo_hz / 1e6:.3f} MHz, IF {if_hz / 1e6:.4f} MHz")
    print("* the model's figures (cg_db, lo_mv, if_offset_mv as the sigma of "
          f"{MISMATCH_SAMPLES} fixed-seed samples, nf_dsb_db as an estimate, p1db_dbm):")
    print(f"* model: the IF first clips at {first_clip:g} dBm" if first_clip is not None else
          f"* model: the IF does not clip up to {COMPRESSION_DBM[len(change) - 1]:g} dBm")
    if p1db is None:
        print(f"* model: no 1 dB compression point: {unreached}")
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.3f}")

    (env["dir"] / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "figures": figures,
        "parameters": {"code": code, "lo_hz": lo_hz, "rf_hz": rf_hz, "if_hz": if_hz, "stack_a": stack,
                       "r_in_ohm": frontend.input_resistance(match), "r_p_ohm": frontend.parallel_ohm(tank),
                       "load_ohm": network.load_ohm, "source_ohm": network.source_ohm,
                       "source_farad": sources.node_farad, "gate_farad": sources.gate_farad},
        "noise": {"shares": {name: value / total for name, value in budget.items()}, "density_v2_hz": total,
                  "degeneration": degeneration, "floor_db": 10 * math.log10(floor)},
        "curves": {"gain_vs_if": {"if_hz": list(map(float, IF_CURVE_HZ)), "cg_db": curve},
                   "compression": {"pin_dbm": list(map(float, COMPRESSION_DBM[:len(change)])),
                                   "pout_dbm": [float(p + result.cg_db + c) for p, c in zip(COMPRESSION_DBM, change)]},
                   "f_lo_vs_code": {"code": list(range(16)), "f_mhz": [f / 1e6 for f in codes]}}}, indent=1) + "\n")


if __name__ == "__main__":
    main()
