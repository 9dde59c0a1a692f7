"""Quadrature front-end transients for the command benches, run through ngspice at the corner that signoff sets."""
import harness
from harness import ENABLE_S, IMBALANCE_A, IMBALANCE_HOLD_S, ROOT
from measure import mixer, oscillator, quadrature, supply

LO_SAVES = ["v(xfe.tank_ip)", "v(xfe.tank_in)", "v(xfe.tank_qp)", "v(xfe.tank_qn)"]
LO_LETS = ["loi = v(xfe.tank_ip) - v(xfe.tank_in)", "loq = v(xfe.tank_qp) - v(xfe.tank_qn)"]
IF_SAVES = ["v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)"]
IF_LETS = ["ifi = v(if_ip) - v(if_in)", "ifq = v(if_qp) - v(if_qn)"]

# Two whole IF periods from 1.4 us, with room for an IF down to 0.95 MHz, as in the single-phase gain bench. Over
# one period from 1.3 to 2.5 us the IF's settling DC moved the phase error at ss_1v62_85 by 0.46 degrees.
RECORD_S = (1.4e-6, 3.5e-6)

# A start forced into the wrong mode: both tanks driven with Q leading I until the bias has settled, strongly
# enough to hold the LO near its full swing in that mode. The drive runs at the LO's own frequency at that code,
# because 9% away (ff_1v98_m40 at mid-scale) it no longer pulls the LO into its mode.
FORCE_A = 200e-6
FORCE_S = (0.1e-6, 0.5e-6)
FORCE_RAMP_S = 20e-9


def fixture(vdd, code, rf_hz=None, rf_volts=2e-3, imbalance=1, force_hz=None, edge=True):
    """The quadrature front end in its bench: 50 ohm source, four IF loads, bench current, trim pins and enable
    edge (or enable held high), with the held imbalance across the I tank of the given sign. force_hz drives
    both tanks in the wrong relation at that frequency until the bias has settled."""
    lines = [f'.include "{ROOT}/design/{name}.spice"' for name in ("qcell", "qfrontend")]
    lines += ["", "* SUPPLY AND BIAS", f"vdd vdd 0 {vdd}", "iref ibias 0 dc 10u", "",
              "* ENABLE EDGE",
              f"ven en_src 0 pwl(0 0 {ENABLE_S} 0 {ENABLE_S + 200e-12} {vdd})" if edge else f"ven en_src 0 {vdd}",
              "ren en_src en 1k", "", "* TRIM CODE"]
    for bit, level in enumerate(harness.code_pins(code)):
        lines += [f"vt{bit} t{bit}_src 0 {vdd if level else 0}", f"rt{bit} t{bit}_src t{bit} 10k"]
    lines += ["", "* ANTENNA", f"vrf rf_src 0 sin(0 {rf_volts} {rf_hz})" if rf_hz else "vrf rf_src 0 0",
              "rsrc rf_src rf_in 50", "", "* IF LOADS"]
    for pin in ("if_ip", "if_in", "if_qp", "if_qn"):
        lines += [f"c{pin} {pin} 0 10p", f"r{pin} {pin} 0 100k"]
    if imbalance:
        hold = ENABLE_S + IMBALANCE_HOLD_S
        current = IMBALANCE_A * (1 if imbalance > 0 else -1)
        lines += ["", "* HELD 1 MV IMBALANCE ACROSS THE I TANK",
                  f"iimb xfe.tank_in xfe.tank_ip pwl(0 {current} {hold} {current} {hold + 10e-9} 0)"]
    if force_hz:
        begin, end = FORCE_S
        omega = 2 * 3.141592653589793 * force_hz
        lines += ["", "* START FORCED INTO THE WRONG MODE, Q LEADING I",
                  f"venv envelope 0 pwl(0 0 {begin} 0 {begin + FORCE_RAMP_S} 1 {end} 1 {end + FORCE_RAMP_S} 0)",
                  "renv envelope 0 1meg",
                  f"bfi xfe.tank_in xfe.tank_ip i = {FORCE_A} * v(envelope) * sin({omega} * time)",
                  f"bfq xfe.tank_qn xfe.tank_qp i = {FORCE_A} * v(envelope) * cos({omega} * time)"]
    lines += ["", "xfe rf_in if_ip if_in if_qp if_qn en t0 t1 t2 t3 ibias vdd 0 qfrontend",
              f'.include "{ROOT}/design/qwires.spice"']
    return "\n".join(lines)


def lo_record(name, vdd, code, stop, **options):
    data = harness.simulate(name, fixture(vdd, code, **options), stop, ["loi", "loq"], LO_LETS, LO_SAVES)
    return data["time"], data["loi"], data["loq"]


def search(vdd, report=print):
    """Trim search on the I tank, with the single-phase search's runs and windows."""
    def measure(code, stop=harness.SEARCH_STOP_S, window=harness.SEARCH_WINDOW_S, name="search"):
        time, loi, _ = lo_record(f"{name}_code{code}", vdd, code, stop)
        return oscillator.frequency(time, loi, *window)

    return harness.nearest_code(measure, report,
                                lambda code: measure(code, harness.PROBE_STOP_S, harness.PROBE_WINDOW_S, "probe"))


def q_lag_deg(time, loi, loq, start, stop):
    """Q's LO lag behind I's over whole LO periods in the window, and the LO frequency."""
    frequency = oscillator.frequency(time, loi, start, stop)
    return -quadrature.lead_deg(time, loi, loq, frequency, start, stop), frequency


def start_us(time, lo, threshold=0.25):
    return oscillator.start_time(time, lo, threshold, ENABLE_S) * 1e6


def gain_record(vdd):
    """Trim search, then one record from the enable edge with a -50 dBm tone 1 MHz above the trimmed LO."""
    code, search_hz, _ = search(vdd)
    start, stop = RECORD_S
    tone_hz = search_hz + harness.GAIN_OFFSET_HZ
    data = harness.simulate("gain", fixture(vdd, code, rf_hz=tone_hz, rf_volts=harness.GAIN_EMF_V), stop,
                            ["loi", "loq", "ifi", "ifq", "isupply"], [*LO_LETS, *IF_LETS, "isupply = -i(vdd)"],
                            [*LO_SAVES, *IF_SAVES, "i(vdd)"])
    time = data["time"]
    lag, lo_hz = q_lag_deg(time, data["loi"], data["loq"], start, stop)
    if_hz = tone_hz - lo_hz
    # Q's LO lags, so a tone above the LO gives a Q IF that leads the I IF
    paths = quadrature.balance(time, data["ifi"], data["ifq"], if_hz, start, stop, q_lead_deg=90)
    edges = oscillator.crossings(time, data["loi"])
    edges = edges[(edges >= start) & (edges <= stop)]
    return {"code": code, "search_hz": search_hz, "tone_hz": tone_hz, "lo_hz": lo_hz, "if_hz": if_hz,
            "lag_deg": lag, "paths": paths,
            "offset_i": mixer.average(time, data["ifi"], start, stop),
            "offset_q": mixer.average(time, data["ifq"], start, stop),
            "lo_i": oscillator.smallest_peak(time, data["loi"], start, stop),
            "lo_q": oscillator.smallest_peak(time, data["loq"], start, stop),
            "start_i": start_us(time, data["loi"]), "start_q": start_us(time, data["loq"]),
            "idd": supply.cycle_average(time, data["isupply"], edges)}
