"""Front-end transients for the command benches, run through ngspice at the corner that signoff sets."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, match, mixer, oscillator, waveform  # noqa: E402

TARGET_HZ = 433.92e6
ENABLE_S = 10e-9
# The trapezoidal rule reads the LO 0.056% low at 30 ps ((w h)^2/12), against 0.033% at 23 ps, and no corner's
# gain moved by more than 0.04 dB (failure note "Front-end step limit"). signoff sim --at step_ps=N runs another
# step, to compare steps; sign-off runs set no step_ps.
STEP_S = float(os.environ.get("SIGNOFF_STEP_PS", 30)) / 1e12
IMBALANCE_A = 0.33e-6
IMBALANCE_HOLD_S = 0.6e-6
# The window opens 0.85 us after the slowest start to 250 mV of the five corners (0.25 us, ss_1v62_85). In the lo
# records of a sign-off run, 1.1 to 1.4 us read within 0.001% of 1.1 to 1.6 us.
SEARCH_STOP_S = 1.4e-6
SEARCH_WINDOW_S = (1.1e-6, 1.4e-6)
# The search's first run only points it to the next code, so it stops at 0.9 us and reads 0.6 to 0.9 us, which
# lies within 0.03% of the full window on the search runs of a sign-off run, a tenth of the quarter step that the
# search stops on (failure note "Front-end step limit"). The trim bench's span runs use the same length.
PROBE_STOP_S = 0.9e-6
PROBE_WINDOW_S = (0.6e-6, 0.9e-6)
# A probed code is run in full unless it lies farther from the target than the nearest code by more than this,
# three times the largest difference between the windows.
PROBE_TOLERANCE = 1e-3
# The top-code and mismatch benches read the LO from one run at a code, over 0.8 to 1.1 us. On the search runs
# of a sign-off run this read the smallest peak within 0.3 mV, and the tank and IF offsets within 0.2 mV, of
# 1.1 to 1.4 us.
PEAK_STOP_S = 1.1e-6
PEAK_WINDOW_S = (0.8e-6, 1.1e-6)
MID_CODE = 8
NOMINAL_STEP = 0.012
MAX_SEARCH_RUNS = 6
# A code within a quarter step of the target is taken without running its neighbour. The neighbour could only be
# nearer where the bank's step on that side is under half the estimate.
EARLY_STOP_FRACTION = 0.5

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice did not finish a run, or its output cannot be read."""


class NoOscillation(MeasurementError):
    """The LO did not start at the first code that the search tried."""


def environment():
    try:
        return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: the bench runs under signoff") from None


def code_pins(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def fixture(vdd, code, rf_hz=None, rf_volts=2e-3, imbalance=True, enable=True, test_pins=None):
    """The front end in its bench: 50 ohm source, IF loads, bench current, trim pins and enable edge."""
    # A core that the sign-off netlist already holds is not included again; a bench that leaves the core out of
    # its cells gets the schematic. Only a schematic core, which holds its som, gets the wiring estimates, because
    # an extracted one carries its own.
    netlist = Path(environment()["netlist"]).read_text()
    listed = re.search(r"(?im)^\.subckt\s+core\s", netlist)
    schematic = not listed or re.search(r"(?im)^\.subckt\s+som\s", netlist)
    core = [] if listed else [f'.include "{ROOT}/design/{name}.spice"' for name in ("core", "lna", "som", "trim_bank")]
    lines = [*core, f'.include "{ROOT}/design/frontend.spice"', "",
             "* SUPPLY AND BIAS", f"vdd vdd 0 {vdd}", "iref ibias 0 dc 10u", "",
             "* ENABLE EDGE",
             f"ven en_src 0 pwl(0 0 {ENABLE_S} 0 {ENABLE_S + 200e-12} {vdd})" if enable else f"ven en_src 0 {vdd}",
             "ren en_src en 1k", "",
             "* TRIM CODE"]
    for bit, level in enumerate(code_pins(code)):
        lines += [f"vt{bit} t{bit}_src 0 {vdd if level else 0}", f"rt{bit} t{bit}_src t{bit} 10k"]
    if test_pins is None:
        # The sequencer holds det_en and cmp_clk low and the reference pins are open pads, which get a
        # leakage path for the operating point. signoff sim --at vref_pk=LEVEL drives vref_pk instead, to
        # show that normal mode does not depend on it.
        level = os.environ.get("SIGNOFF_VREF_PK")
        reference = [f"vpk vref_pk_src 0 {float(level)}", "rpk vref_pk_src vref_pk 1k"] if level else \
            ["rpk vref_pk 0 1g"]
        test_pins = ["* TEST MODE OFF", "rdet det_en 0 10k", "rclk cmp_clk 0 10k", *reference,
                     "rthr vref_thr 0 1g"]
    lines += ["", *test_pins, "cflag flag 0 5f", "", "* ANTENNA"]
    if rf_hz:
        lines.append(f"vrf rf_src 0 sin(0 {rf_volts} {rf_hz})")
    else:
        lines.append("vrf rf_src 0 0")
    lines += ["rsrc rf_src rf_in 50", "", "* IF LOAD",
              "cifp if_p 0 10p", "rifp if_p 0 100k", "cifn if_n 0 10p", "rifn if_n 0 100k", ""]
    if imbalance and enable:
        # Held past the bias settling, so the start never rests on round-off.
        hold = ENABLE_S + IMBALANCE_HOLD_S
        lines += ["* HELD 1 MV IMBALANCE",
                  f"iimb xfe.tank_n xfe.tank_p pwl(0 {IMBALANCE_A} {hold} {IMBALANCE_A} {hold + 10e-9} 0)", ""]
    lines.append("xfe rf_in if_p if_n en t0 t1 t2 t3 ibias det_en cmp_clk vref_pk vref_thr flag vdd 0 frontend")
    lines += [f'.include "{ROOT}/design/core_wires.spice"'] if schematic else []
    return "\n".join(lines)


def run_deck(name, body, control, table, netlist=None, header=None):
    """Run one deck in the run folder and return the path of the table that its control block writes."""
    env = environment()
    table = env["dir"] / table
    table.unlink(missing_ok=True)
    deck = "\n".join([f"* {name}", f'.include "{header or env["header"]}"', f'.include "{netlist or env["netlist"]}"', body,
                      ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])
    path = env["dir"] / f"{name}.sp"
    path.write_text(deck)
    log = env["dir"] / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=env["dir"], stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found or not table.exists():
        raise SimulationError(f"ngspice failed in {name} (exit {done.returncode}"
                              f"{', ' + found.group(0).strip() if found else ''}); see {log}")
    return table


def simulate(name, body, stop, vectors, lets=(), saves=(), netlist=None):
    """Run one transient from the enable edge and return the table it writes."""
    table = f"{name}.txt"
    control = [f"tran {STEP_S} {stop} 0 {STEP_S}", *[f"let {line}" for line in lets],
               f"wrdata {table} {' '.join(vectors)}"]
    body = body + (f"\n.save {' '.join(saves)}" if saves else "")
    return waveform.read_table(run_deck(name, body, control, table, netlist))


LO_SAVES = ["v(xfe.tank_p)", "v(xfe.tank_n)"]
LO_LET = "lo = v(xfe.tank_p) - v(xfe.tank_n)"


def lo_record(name, vdd, code, stop, imbalance=True):
    """Time and differential LO of one transient from the enable edge."""
    data = simulate(name, fixture(vdd, code, imbalance=imbalance), stop, ["lo"], [LO_LET], LO_SAVES)
    return data["time"], data["lo"]


def lo_frequency(vdd, code, stop=SEARCH_STOP_S, window=SEARCH_WINDOW_S, name="search"):
    time, lo = lo_record(f"{name}_code{code}", vdd, code, stop)
    return oscillator.frequency(time, lo, *window)


def local_step(measured, code):
    """Fractional LO step per code near code, from the nearest other measured code, else the nominal step."""
    others = [c for c in measured if c != code]
    if not others:
        return NOMINAL_STEP
    toward = 1 if measured[code] >= TARGET_HZ else -1
    other = min(others, key=lambda c: (abs(c - code), (c - code) * toward < 0))
    return abs(measured[code] - measured[other]) / abs(code - other) / TARGET_HZ


def nearest_code(measure, report=print, probe=None, start=MID_CODE):
    """The trim code whose LO lies nearest 433.92 MHz, from as few calls of measure(code) as the bank allows,
    starting at start. probe(code), where given, measures the first code more roughly; a probed code that ends
    nearest, or within PROBE_TOLERANCE of the nearest, is measured again."""
    measured = {}
    probed = set()
    code = start
    for _ in range(MAX_SEARCH_RUNS):
        try:
            if probe and not measured:
                try:
                    measured[code] = probe(code)
                    probed.add(code)
                except MeasurementError as error:
                    # a late start shows in the full run
                    report(f"* probe at code {code}: {error}")
                    measured[code] = measure(code)
            else:
                measured[code] = measure(code)
        except MeasurementError as error:
            if not measured:
                raise NoOscillation(f"no LO at code {code}: {error}") from None
            raise
        report(f"* code {code}: {measured[code] / 1e6:.3f} MHz{' (probe)' if code in probed else ''}")
        above = [c for c, f in measured.items() if f >= TARGET_HZ]
        below = [c for c, f in measured.items() if f < TARGET_HZ]

        # STOP
        # more code is more capacitance, so a lower LO
        if above and below and min(below) - max(above) == 1:
            break
        if not below and max(measured) == 15 or not above and min(measured) == 0:
            break
        best = min(measured, key=lambda c: abs(measured[c] - TARGET_HZ))
        if abs(measured[best] / TARGET_HZ - 1) <= EARLY_STOP_FRACTION * local_step(measured, best) / 2:
            break

        # NEXT CODE
        codes = sorted(measured)
        if len(codes) >= 2:
            low, high = (max(above), min(below)) if above and below else (codes[0], codes[-1])
            slope = (measured[high] - measured[low]) / (high - low)
            guess = low + (TARGET_HZ - measured[low]) / slope if slope < 0 else code + 1
        else:
            guess = code + (measured[code] / TARGET_HZ - 1) / NOMINAL_STEP
        step = int(round(guess))
        if above and below:
            step = min(max(step, max(above) + 1), min(below) - 1)
        step = min(max(step, 0), 15)
        if step in measured:
            step = step + (1 if measured[step] >= TARGET_HZ else -1)
            if step in measured or not 0 <= step <= 15:
                break
        code = step
    # a probed code that ends nearest, or within the probe's tolerance of the nearest, is measured in full
    while True:
        best = min(measured, key=lambda c: abs(measured[c] - TARGET_HZ))
        doubtful = [c for c in sorted(probed)
                    if abs(measured[c] - TARGET_HZ) <= abs(measured[best] - TARGET_HZ) + PROBE_TOLERANCE * TARGET_HZ]
        if not doubtful:
            return best, measured[best], measured
        for c in doubtful:
            probed.discard(c)
            measured[c] = measure(c)
            report(f"* code {c}: {measured[c] / 1e6:.3f} MHz")


def search(vdd, report=print, measure=None):
    """Trim search on the front end. measure(code) gives a code's LO frequency, by default from its own search
    run; the first code is probed with a shorter run."""
    return nearest_code(measure or (lambda code: lo_frequency(vdd, code)), report,
                        lambda code: lo_frequency(vdd, code, PROBE_STOP_S, PROBE_WINDOW_S, "probe"))


# CONVERSION GAIN RECORD
GAIN_EMF_V = 2e-3  # -50 dBm available from 50 ohm
GAIN_OFFSET_HZ = 1e6
# Two whole IF periods after the LO has settled, with room for an IF down to 0.95 MHz. Over the four corners'
# records of a sign-off run, a 4 us window moved the gain by at most 0.007 dB.
GAIN_RECORD_S = (1.4e-6, 3.5e-6)


def gain_record(vdd, name="gain"):
    """Trim search, then one record with a -50 dBm tone 1 MHz above the trimmed LO."""
    code, search_hz, measured = search(vdd)
    tone_hz = search_hz + GAIN_OFFSET_HZ
    start, stop = GAIN_RECORD_S
    data = simulate(name, fixture(vdd, code, rf_hz=tone_hz, rf_volts=GAIN_EMF_V), stop, ["lo", "ifd"],
                    [LO_LET, "ifd = v(if_p) - v(if_n)"], [*LO_SAVES, "v(if_p)", "v(if_n)"])
    # The IF is read at the tone less the LO measured in this record, never at an assumed 1 MHz.
    lo_hz = oscillator.frequency(data["time"], data["lo"], start, stop)
    if_hz = tone_hz - lo_hz
    amplitude = mixer.tone_amplitude(data["time"], data["ifd"], abs(if_hz), start, stop)
    # the IF's DC level over the same whole IF periods that the DFT reads
    periods = int((stop - start) * abs(if_hz))
    offset = mixer.average(data["time"], data["ifd"], stop - periods / abs(if_hz), stop)
    return {"code": code, "measured": measured, "tone_hz": tone_hz, "lo_hz": lo_hz, "if_hz": if_hz,
            "amplitude": amplitude, "offset": offset, "data": data,
            "lo_peak": oscillator.smallest_peak(data["time"], data["lo"], start, stop),
            "early_hz": oscillator.frequency(data["time"], data["lo"], start, start + 1e-6),
            "late_hz": oscillator.frequency(data["time"], data["lo"], stop - 1e-6, stop)}


def s11_db(body):
    """Input reflection at 433.92 MHz into 50 ohm of a fixture whose antenna source is at 0 V."""
    if "vrf rf_src 0 0" not in body:
        raise SimulationError("the fixture has no idle antenna source to drive")
    body = body.replace("vrf rf_src 0 0", "vrf rf_src 0 dc 0 ac 1")
    table = run_deck("s11", body, ["op", "ac lin 101 383.92e6 483.92e6", "let iport = -i(vrf)",
                                   "wrdata s11.txt v(rf_in) iport"], "s11.txt")
    data = waveform.read_complex_table(table)
    return match.reflection_db(data["frequency"], match.impedance(data["v(rf_in)"], data["iport"]), TARGET_HZ)


def fail(error):
    print(f"bench failed: {error}", file=sys.stderr)
    sys.exit(1)

