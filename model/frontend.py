"""Equations of the stacked LNA and self-oscillating mixer.

The stages follow *RF Front-End for Autonomous Low Power Wireless Sensor Nodes*, Chapter 2 (the bias-splitting
self-oscillating mixer, ideal conversion 1/pi of the whole RF current to each load, 2/pi differentially) and
Section 3.3 (the LNA stacked under the oscillator), with the common-gate match of its Section 3.1.2 and the
oscillator's fundamental of its Section 3.2. Every parameter comes from a block simulation at the corner.
"""
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
SOURCE_OHM = 50.0
PHASES = 720


class ModelError(ValueError):
    """The parameters do not describe a working front end."""


# BLOCK PARAMETERS
@dataclass
class Match:
    """The core's input two-port between rf_in and rf_lna, as a pi, and the shunt coil.

    lna is the halves' admittance as they sit in the front end; its real part is 1 / R_in.
    """
    series: complex        # C_S between rf_in and rf_lna [S]
    shunt_in: complex      # bottom plate at rf_in [S]
    lna: complex           # both LNA halves' sources and their wiring at rf_lna [S]
    coil: complex          # shunt match coil with its loss [ohm]


@dataclass
class Sweep:
    """The cross-coupled pair, common source, swept in its differential tank voltage.

    current: i1 - i2 at the stack current (drain of the device whose drain is tank_p)
    steering: d(i1 - i2) / d(tail), the share of an RF tail current steered
    source_gain: -d(i1 - i2) / d(v_sa - v_sb) with the tail held, body effect included
    """
    volts: np.ndarray
    current: np.ndarray
    steering: np.ndarray
    source_gain: np.ndarray

    def __post_init__(self):
        self.volts = np.asarray(self.volts, dtype=float)
        order = np.argsort(self.volts)
        self.volts = self.volts[order]
        for name in ("current", "steering", "source_gain"):
            values = np.asarray(getattr(self, name), dtype=float)[order]
            if values.shape != self.volts.shape or not np.all(np.isfinite(values)):
                raise ModelError(f"pair sweep column {name} does not match the sweep")
            setattr(self, name, values)

    def span(self, amplitude):
        if not 0 < amplitude < min(-self.volts[0], self.volts[-1]):
            raise ModelError(f"LO of {amplitude * 1e3:.1f} mV is outside the pair sweep")

    def along(self, column, amplitude):
        """A column of the sweep over one LO cycle of this peak."""
        self.span(amplitude)
        theta = (np.arange(PHASES) + 0.5) * 2 * np.pi / PHASES
        return theta, np.interp(amplitude * np.sin(theta), self.volts, column)

    def transconductance(self):
        """-d(i1 - i2)/dv along the sweep: the pair's gain for an IF voltage on its gates and drains."""
        return -np.gradient(self.current, self.volts)


@dataclass
class Tank:
    """One coil half with what is across it at the LO."""
    inductance: float      # H
    series_ohm: float      # coil loss and strap
    capacitance: float     # everything across the half from the core at its operating point [F]
    trim_siemens: float    # trim bank loss across the half [S]


@dataclass
class IfNetwork:
    """Loads, bypass and sources over the IF band, and the follower.

    ct: what hangs on each centre tap besides its load, for a differential IF: the bypass twice over, the trim
    bank's MIMs, which reach vss through their bias resistors, and the follower's input [S]
    source: R_s with C_diff between sa and sb [ohm]
    follower: if_p - if_n over ct_p - ct_n, with the IF load
    """
    load_ohm: float        # R_A from the core's DC drop
    source_ohm: float      # R_s at DC
    bypass_farad: float    # C_byp, which holds the centre taps near the LO
    hertz: np.ndarray
    ct: np.ndarray
    source: np.ndarray
    follower: np.ndarray

    def at(self, name, frequency):
        """A column of the block runs at this IF, interpolated on a log scale of frequency."""
        column = np.asarray(getattr(self, name))
        where = np.log(frequency)
        scale = np.log(np.asarray(self.hertz, dtype=float))
        if not scale[0] <= where <= scale[-1]:
            raise ModelError(f"IF of {frequency / 1e6:.3f} MHz is outside the block runs")
        return complex(np.interp(where, scale, column.real) + 1j * np.interp(where, scale, column.imag))


# INPUT MATCH
def match_voltages(match, emf=1.0):
    """rf_in and rf_lna for a source EMF behind 50 ohm (nodal equations of the series-C, shunt-L match)."""
    source = 1 / SOURCE_OHM
    lna_side = match.lna + 1 / match.coil
    matrix = np.array([[source + match.shunt_in + match.series, -match.series],
                       [-match.series, match.series + lna_side]], dtype=complex)
    v_in, v_lna = np.linalg.solve(matrix, np.array([source * emf, 0], dtype=complex))
    return v_in, v_lna


def input_resistance(match):
    """R_in of the LNA at rf_lna, the 1 / G_ms of a common-gate stage."""
    return 1 / match.lna.real


def match_q(match):
    """Q of the match from R_in = R_s (1 + Q^2)."""
    return math.sqrt(max(input_resistance(match) / SOURCE_OHM - 1, 0.0))


def rf_current(match, emf=1.0):
    """Peak RF current of both common-gate halves for a source EMF: v_lna / R_in."""
    _, v_lna = match_voltages(match, emf)
    return match.lna.real * v_lna


def s11_db(match):
    """Input reflection into 50 ohm, from the same two-port."""
    v_in, _ = match_voltages(match, 1.0)
    current = (1.0 - v_in) / SOURCE_OHM
    impedance = v_in / current
    return 20 * math.log10(max(abs((impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)), 1e-15))


# COMMUTATION
def commutation(sweep, amplitude):
    """Fundamental of the pair's steering at a sine LO of this peak, against a hard switch's 4/pi."""
    theta, steering = sweep.along(sweep.steering, amplitude)
    return abs(np.mean(steering * np.sin(theta)) * 2) / (4 / math.pi)


def average_gains(sweep, amplitude):
    """The pair's gate-drain and source gains averaged over one LO cycle: its gains for a slow IF signal."""
    _, gate = sweep.along(sweep.transconductance(), amplitude)
    _, source = sweep.along(sweep.source_gain, amplitude)
    return float(np.mean(gate)), float(np.mean(source))


# LO AMPLITUDE
def tank_frequency(tank):
    """Resonance of the half: the coil's series R moves it below 1 / (2 pi sqrt(L C))."""
    square = 1 / (tank.inductance * tank.capacitance) - (tank.series_ohm / tank.inductance) ** 2
    if square <= 0:
        raise ModelError("the tank half has no resonance")
    return math.sqrt(square) / (2 * math.pi)


def parallel_ohm(tank, frequency=None):
    """R_p of one half at the LO: the coil's series loss seen in parallel, with the trim bank's."""
    omega = 2 * math.pi * (frequency or tank_frequency(tank))
    coil = (tank.series_ohm ** 2 + (omega * tank.inductance) ** 2) / tank.series_ohm
    return 1 / (1 / coil + tank.trim_siemens)


def fundamental(sweep, amplitude):
    """Peak of the fundamental of i1 - i2 at a sine LO of this peak."""
    theta, current = sweep.along(sweep.current, amplitude)
    return abs(np.mean(current * np.sin(theta)) * 2)


def lo_amplitude(sweep, tank):
    """Differential LO peak where the tank returns exactly the fundamental that the pair drives into it.

    With a hard switch this is (4/pi) I R_p of a half, the (2/pi) I R_p of the whole tank; the pair's sweep
    supplies the switching factor at that amplitude.
    """
    resistance = parallel_ohm(tank)
    limit = 0.98 * min(-sweep.volts[0], sweep.volts[-1])

    def excess(amplitude):
        return resistance * fundamental(sweep, amplitude) - amplitude

    low = 1e-3
    if excess(low) <= 0:
        raise ModelError("the pair's gain does not start the LO")
    if excess(limit) > 0:
        raise ModelError("the LO would swing beyond the pair sweep")
    return crossing(excess, low, limit, 60)


def crossing(function, low, high, steps):
    """Bisection for the point where function falls through zero, positive at low and not at high."""
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return (low + high) / 2


# IF
def load_impedance(network, frequency):
    """Each load with what else hangs on its centre tap, for a differential IF."""
    return 1 / (1 / network.load_ohm + network.at("ct", frequency))


def if_return(network, gate, source, frequency):
    """1 / bracket of the IF loop: the drains' IF on the opposite gates against the IF across R_s.

    i_d (1 - G Z_A + G_s Z_s / 2) = i_c, with G and G_s the pair's gains averaged over the LO.
    """
    bracket = 1 - gate * load_impedance(network, frequency) + source * network.at("source", frequency) / 2
    return 1 / bracket


@dataclass
class Figures:
    cg_db: float
    lo_mv: float
    commutation_db: float
    return_db: float
    rf_current_ua: float


def drive_current(match, rf_ampere=None):
    """The halves' RF drain current per volt of source EMF.

    rf_ampere is that current as a block run reads it with the drains held. Without it the current is the
    conductive part of the LNA's input admittance times v_lna, which holds for a quasi-static common-gate stage.
    Near the halves' f_T their drain current also carries the channel charge's share (a transcapacitance), which
    only the block run sees.
    """
    return abs(rf_current(match)) if rf_ampere is None else rf_ampere


def conversion_gain(match, path, sources, tank, network, rf_hz, lo_hz, rf_ampere=None):
    """Source EMF to differential IF at the IF pins, as a voltage ratio."""
    # differential IF at the centre taps per ampere of the halves' RF current
    centre = Conversion(path, sources, tank, network, rf_hz, lo_hz).rf(0)
    return drive_current(match, rf_ampere) * abs(centre) * abs(network.at("follower", rf_hz - lo_hz))


def figures(match, sweep, grid, sources, tank, network, stack_ampere, rf_hz, lo_hz, rf_ampere=None):
    amplitude = lo_amplitude(sweep, tank)
    path = periodic(grid, sources, amplitude, stack_ampere, lo_hz)
    gain = conversion_gain(match, path, sources, tank, network, rf_hz, lo_hz, rf_ampere)
    gate, source = average_gains(sweep, amplitude)
    if_hz = rf_hz - lo_hz
    return Figures(cg_db=20 * math.log10(gain), lo_mv=amplitude * 1e3,
                   commutation_db=20 * math.log10(commutation(sweep, amplitude)),
                   return_db=20 * math.log10(abs(if_return(network, gate, source, if_hz))),
                   rf_current_ua=drive_current(match, rf_ampere) * 1e6), path


# IF OFFSET
def if_offset(sweep, network, amplitude, stack_ampere, load_mismatch_ohm, half_mismatch_ampere, pair_offset_volt):
    """Differential DC at the IF pins from the loads', the LNA halves' and the pair's mismatch.

    Each argument may be an array of samples. The pair's offset is the tank voltage at which its halves carry
    equal currents.
    """
    gate, source = average_gains(sweep, amplitude)
    bracket = 1 - gate * network.load_ohm + source * network.source_ohm / 2
    half = stack_ampere / 2
    difference = (gate * np.asarray(load_mismatch_ohm) * half
                  + source * network.source_ohm * np.asarray(half_mismatch_ampere) / 2
                  + gate * np.asarray(pair_offset_volt)) / bracket
    centre = -network.load_ohm * difference - np.asarray(load_mismatch_ohm) * half
    return centre * network.at("follower", network.hertz[0]).real


# NOISE
REFERENCE_KELVIN = 290.0


@dataclass
class Noise:
    """One-sided noise densities at the corner's temperature for the complete estimate.

    lna: sideband n -> part -> (density of i_a + i_b, density of i_a - i_b) of the halves' drain currents at
        |f_RF + n f_LO| with their drains held [A^2/Hz]; part "source" is the 50 ohm source's, at 290 K
    load, tie: one load's and R_s's Norton density, at the IF and away from it [A^2/Hz]
    pair_thermal, pair_flicker: the first pair device's drain noise at each phase of the LO cycle (the phases of
        the pair's path), white and the flicker part at the IF [A^2/Hz]; the second device's is half a cycle on
    follower: the followers' own density at the IF pins [V^2/Hz]
    """
    lna: dict
    load: tuple
    tie: tuple
    pair_thermal: np.ndarray
    pair_flicker: np.ndarray
    follower: float
    temperature: float


def cyclostationary(transfer, modulation, span, flicker=False):
    """Output density of a noise current m(t) w(t), w white with unit density, for transfers at each sideband.

    With sidebands W_j of w, the current at sideband n is sum_k M_k W_(n-k), so the output density is
    sum_j |sum_n T_n M_(n-j)|^2. Flicker has its density near the IF alone, so only W_-1 counts.
    """
    coefficients = harmonics(np.asarray(modulation, dtype=float), span)
    orders = sorted(transfer)
    rows = [-1] if flicker else range(orders[0] - span, orders[-1] + span + 1)
    total = 0.0
    for j in rows:
        total += abs(sum(transfer[n] * coefficients[n - j] for n in orders if abs(n - j) <= span)) ** 2
    return total


def noise_budget(system, noise, tank, network, if_hz):
    """Each part's noise density at the IF pins [V^2/Hz], from one conversion matrix with the signal.

    Every noise current is injected where it flows: the LNA's at the sources at each sideband that its block run
    covers, R_s between them, each pair device across itself following its LO cycle, the loads at the centre taps,
    the coils' and the trim bank's loss across each half, the followers at the pins.
    """
    if noise.pair_thermal.size != noise.pair_flicker.size or noise.pair_thermal.size < 8:
        raise ModelError("the pair's noise does not follow its LO cycle")
    densities = [noise.load, noise.tie, noise.pair_thermal, noise.pair_flicker, [noise.follower]]
    if any(np.any(~np.isfinite(np.asarray(value))) or np.any(np.asarray(value) < 0) for value in densities):
        raise ModelError("a noise density is negative or not finite")
    if not noise.lna or any(n not in system.orders for n in noise.lna) or -1 not in noise.lna or 0 not in noise.lna:
        raise ModelError("the LNA's noise does not cover the RF and IF sidebands")
    thermal = 4 * BOLTZMANN * (noise.temperature + CELSIUS)
    parts = {}

    def add(name, value):
        parts[name] = parts.get(name, 0.0) + value

    # the LNA: the source, the match coil and the halves, at RF sidebands and at the IF
    for n, blocks in noise.lna.items():
        for part, (common, difference) in blocks.items():
            if common < 0 or difference < 0:
                raise ModelError(f"the LNA's {part} density is negative at sideband {n}")
            if part == "LNA halves":
                part = "LNA halves at the IF" if n == -1 else "LNA halves at the RF"
            add(part, common * abs(system.rf(n)) ** 2 + difference * abs(system.rf_difference(n)) ** 2)
    if parts.get("source", 0.0) <= 0:
        raise ModelError("the source's noise does not reach the IF")

    # white parts at every sideband, the IF's own densities at the IF
    for n in system.orders:
        at_if = n == -1
        load = noise.load[0] if at_if else noise.load[1]
        tie = noise.tie[0] if at_if else noise.tie[1]
        coil = thermal * tank.series_ohm / abs(tank.series_ohm + 2j * math.pi * system.frequency[n] * tank.inductance) ** 2
        add("loads", load * (abs(system.load(n)) ** 2 + abs(system.load(n, False)) ** 2))
        add("R_s", tie * abs(system.tie(n)) ** 2)
        for first in (True, False):
            across = abs(system.across_half(n, first)) ** 2
            add("tank coils", coil * across)
            add("trim bank", thermal * tank.trim_siemens * across)

    # the pair, each device's noise following its own half of the LO cycle
    phases = noise.pair_thermal.size
    span = 2 * max(system.orders)
    for first, shift in ((True, 0), (False, phases // 2)):
        transfer = {n: system.device(n, first) for n in system.orders}
        add("pair", cyclostationary(transfer, np.roll(np.sqrt(noise.pair_thermal), -shift), span))
        add("pair", cyclostationary(transfer, np.roll(np.sqrt(noise.pair_flicker), -shift), span, flicker=True))

    follower = abs(network.at("follower", if_hz)) ** 2
    out = {name: value * follower for name, value in parts.items()}
    out["followers"] = noise.follower
    return out


def noise_factor(budget):
    """Double-sideband noise factor: all of the IF noise over the source's, which counts at every sideband."""
    return sum(budget.values()) / budget["source"]


def floor_factor(budget, degeneration):
    """The noise factor that the same signal path would have without the IF return's degeneration (D = 1).

    The signal meets D = 1 + G_s Z_s / 2 through R_s and the loads' noise does not, so their part falls by D^2;
    R_s's and the halves' IF noise reach the pair only through Z_s and vanish. The rest stays. An analysis, not a
    circuit: D is what keeps the pair out of latch.
    """
    if degeneration < 1:
        raise ModelError(f"a degeneration of {degeneration:.3f} is below 1")
    kept = {name: value for name, value in budget.items() if name not in ("R_s", "LNA halves at the IF")}
    kept["loads"] = kept.get("loads", 0.0) / degeneration ** 2
    return sum(kept.values()) / budget["source"]


# COMPRESSION
def lna_fundamental(volts, current, amplitude):
    """Fundamental of the halves' drain current for a sine of this peak at their sources."""
    theta = (np.arange(PHASES) + 0.5) * 2 * np.pi / PHASES
    if not 0 < amplitude < min(-volts[0], volts[-1]):
        raise ModelError(f"RF of {amplitude * 1e3:.1f} mV is outside the LNA sweep")
    drain = np.interp(amplitude * np.cos(theta), volts, current)
    return abs(np.mean(drain * np.cos(theta)) * 2)


def available_dbm(emf):
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHM) / 1e-3)


def emf_for_dbm(dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def lna_large_signal(match, lna_volts, lna_current, emf):
    """Both halves' RF current (fundamental) and their mean current for a source EMF, over their swept sources.

    The halves' large-signal conductance (the fundamental of their drain current over the drive, Section 3.1.4)
    replaces their small-signal one in the match. Their square law also lifts their mean current with the drive,
    which the stack then carries. Both are scaled from the sweep's small-signal conductance to the in-place R_in.
    """
    lna_volts = np.asarray(lna_volts, dtype=float)
    lna_current = np.asarray(lna_current, dtype=float)
    small = -np.gradient(lna_current, lna_volts)[np.argmin(np.abs(lna_volts))] * 2
    rest = 2 * float(np.interp(0.0, lna_volts, lna_current))
    conductance = small
    for _ in range(60):
        trial = Match(match.series, match.shunt_in, match.lna - small + conductance, match.coil)
        _, v_lna = match_voltages(trial, emf)
        drive = max(abs(v_lna), 1e-9)
        updated = 2 * lna_fundamental(lna_volts, lna_current, drive) / drive
        if abs(updated - conductance) < 1e-7 * small:
            break
        conductance = 0.5 * (conductance + updated)
    scale = match.lna.real / small
    theta = (np.arange(PHASES) + 0.5) * 2 * np.pi / PHASES
    mean = 2 * float(np.mean(np.interp(drive * np.cos(theta), lna_volts, lna_current)))
    return scale * conductance * drive, scale * (mean - rest)


def pair_state(grid, amplitude, stack_ampere, tank_offset, source_offset, phases=64):
    """The pair over one LO cycle with a slow IF on it: tank_offset (tank_p - tank_n, on gates and drains through
    the coils) and source_offset (sa - sb, across R_s), the halves holding the stack current.

    Returns the slow part of i1 - i2, the LO fundamental of i1 - i2 and the LO fundamental of the steering
    d(i1 - i2)/d(tail), which commutates the halves' RF current. At each phase the joined sources sit where
    the two devices carry the stack current (the quasi-static cycle of Grid.trajectory).
    """
    theta = (np.arange(phases) + 0.5) * 2 * np.pi / phases
    tank = amplitude * np.sin(theta) + tank_offset
    if np.abs(tank).max() >= min(-grid.tank[0], grid.tank[-1]):
        raise ModelError(f"tank of {np.abs(tank).max() * 1e3:.0f} mV is outside the pair's 2-D sweep")
    first = _rows(_columns(grid, tank), grid.source, grid.source + source_offset / 2)
    second = _rows(_columns(grid, -tank), grid.source, grid.source - source_offset / 2)
    total = first + second
    # the sources fall as the devices carry more: the first row below the stack current brackets the level
    below = total < stack_ampere
    upper = np.argmax(below, axis=0)
    if not np.all(below.any(axis=0)) or np.any(upper == 0):
        raise ModelError("the stack current is outside the pair's 2-D sweep")
    lower = upper - 1
    span = np.arange(phases)
    if not np.all(np.isfinite(total[lower, span])):
        # a source shifted by the offset has left the sweep next to the level
        raise ModelError("the sources leave the pair's 2-D sweep")
    step = total[upper, span] - total[lower, span]
    fraction = (stack_ampere - total[lower, span]) / step
    difference = first - second
    current = difference[lower, span] + fraction * (difference[upper, span] - difference[lower, span])
    steering = (difference[upper, span] - difference[lower, span]) / step
    return (float(np.mean(current)), float(abs(2 * np.mean(current * np.sin(theta)))),
            float(abs(2 * np.mean(steering * np.sin(theta)))))


def _columns(grid, tank):
    """grid.current at each tank voltage, one column per voltage (uniform tank steps)."""
    where = (tank - grid.tank[0]) / (grid.tank[1] - grid.tank[0])
    left = np.clip(np.floor(where).astype(int), 0, grid.tank.size - 2)
    weight = where - left
    return grid.current[:, left] * (1 - weight) + grid.current[:, left + 1] * weight


def _rows(values, axis, points):
    """values (rows on a uniform axis) at the points; rows outside the axis are NaN."""
    where = (points - axis[0]) / (axis[1] - axis[0])
    inside = (where >= 0) & (where <= axis.size - 1)
    low = np.clip(np.floor(where).astype(int), 0, axis.size - 2)
    weight = (where - low)[:, None]
    out = values[low] * (1 - weight) + values[low + 1] * weight
    out[~inside] = np.nan
    return out


def lo_with_offset(grid, tank, stack_ampere, tank_offset, source_offset):
    """LO peak where R_p of a half returns the pair's fundamental, with a slow IF on the pair; 0 if it stops."""
    resistance = parallel_ohm(tank)
    limit = 0.98 * min(-grid.tank[0], grid.tank[-1]) - abs(tank_offset)

    def excess(amplitude):
        return resistance * pair_state(grid, amplitude, stack_ampere, tank_offset, source_offset)[1] - amplitude

    low = 1e-3
    if limit <= low or excess(low) <= 0:
        return 0.0
    try:
        beyond = excess(limit) > 0
    except ModelError:
        # the sources leave the sweep first: the largest LO that it holds, to 0.1%
        inside, outside = low, limit
        while outside - inside > 1e-3 * inside:
            middle = (inside + outside) / 2
            try:
                excess(middle)
                inside = middle
            except ModelError:
                outside = middle
        limit = inside
        beyond = excess(limit) > 0
    if beyond:
        raise ModelError("the LO would swing beyond the pair's 2-D sweep")
    return crossing(excess, low, limit, 18)


def if_loop(grid, tank, network, stack_ampere, points=61):
    """The pair's IF loop in large signal, as a table over its slow current X = i1 - i2.

    The loads turn X into -R_A X between the tank halves and R_s into R_s X / 2 between the sources (the IF
    return). The pair answers with its own slow current at the LO that these offsets leave, so the RF must
    supply X less that answer through the steering's fundamental: X - D(X) = (i_rf / 2) S(X) cos(IF phase).
    The table ends on each side at the largest X that the pair can carry with its LO (found to 0.1% of the
    stack), which is where the IF swing stops. Returns X, X - D(X), S(X) and the LO peak at each X.
    """
    rest = pair_state(grid, lo_with_offset(grid, tank, stack_ampere, 0.0, 0.0), stack_ampere, 0.0, 0.0)[0]

    def state(current):
        tank_offset, source_offset = -network.load_ohm * current, network.source_ohm * current / 2
        try:
            amplitude = lo_with_offset(grid, tank, stack_ampere, tank_offset, source_offset)
            slow, _, steer = pair_state(grid, amplitude, stack_ampere, tank_offset, source_offset)
        except ModelError:
            return None
        return current - (slow - rest), steer, amplitude

    edges = []
    for sign in (1, -1):
        # walk out in steps of 5% of the stack to the first X without a state, then close in on the edge
        low = 0.0
        high = sign * 0.05 * stack_ampere
        while abs(high) <= stack_ampere and state(high) is not None:
            low, high = high, high + sign * 0.05 * stack_ampere
        while abs(high - low) > 1e-3 * stack_ampere:
            middle = (low + high) / 2
            low, high = (middle, high) if state(middle) is not None else (low, middle)
        edges.append(low)
    currents = np.linspace(edges[1], edges[0], points)
    if not currents[0] < 0 < currents[-1]:
        raise ModelError("the pair carries no IF current at this stack")
    rows = [state(current) for current in currents]
    if any(row is None for row in rows):
        raise ModelError("the pair's IF loop has a gap inside its range")
    needed, steering, peaks = (np.array(column) for column in zip(*rows))
    return currents, needed, steering, peaks


def if_response(loop, rf_ampere, phases=64):
    """Fundamental of the slow current X over one IF period for an RF current of this peak.

    At each IF phase X is the first root of X - D(X) = (i_rf / 2) S(X) cos(phase) along the branch that starts at
    X = 0. Where the branch reaches the end of the table first, the pair carries no more: X stays at that end,
    so the IF is clipped. Returns the fundamental and whether it was clipped.
    """
    currents, needed, steering, _ = loop
    middle = int(np.argmin(np.abs(currents)))
    psi = (np.arange(phases) + 0.5) * 2 * np.pi / phases
    values = np.empty(phases)
    clipped = False
    for index, angle in enumerate(psi):
        residual = needed - rf_ampere / 2 * steering * math.cos(angle)
        path = list(range(middle, currents.size)) if math.cos(angle) >= 0 else list(range(middle, -1, -1))
        values[index] = currents[path[-1]]
        for previous, k in zip(path, path[1:]):
            if np.sign(residual[k]) != np.sign(residual[previous]):
                a, b = residual[previous], residual[k]
                values[index] = currents[previous] - a / (b - a) * (currents[k] - currents[previous])
                break
        else:
            clipped = True
    return float(abs(2 * np.mean(values * np.cos(psi)))), clipped


def compression(match, lna_volts, lna_current, grid, tank, network, stack_ampere, powers_dbm):
    """Conversion gain against available input power, less its value at the first power [dB].

    The halves' RF current and their mean current come from the LNA's sweep in the match (lna_large_signal).
    The mean current is the stack that the pair carries; the pair's IF loop (if_loop) is solved in large signal
    at each IF phase with the LO that its slow offsets leave, and the IF clips where the pair carries no more.
    The IF network is taken at DC here (its poles are in the small-signal gain) and the halves' drains are taken
    to stay above saturation. Returns the change at each power up to the first that is 1.5 dB down, and the
    first power at which the IF clipped (None if it did not).
    """
    loops = {}
    out = []
    reference = None
    first_clip = None
    for dbm in powers_dbm:
        emf = emf_for_dbm(dbm)
        rf, lift = lna_large_signal(match, lna_volts, lna_current, emf)
        key = round(lift / stack_ampere / 0.02) * 0.02   # one table for each 2% that the halves lift the stack
        if key not in loops:
            loops[key] = if_loop(grid, tank, network, stack_ampere * (1 + key))
        response, clipped = if_response(loops[key], abs(rf))
        if clipped and first_clip is None:
            first_clip = float(dbm)
        response /= emf
        reference = reference or response
        out.append(20 * math.log10(response / reference))
        if out[-1] <= -1.5:
            break
    return np.array(out), first_clip


def one_db_point(powers_dbm, change_db):
    """Available input power at which the gain has fallen 1 dB."""
    powers_dbm = np.asarray(powers_dbm, dtype=float)
    change_db = np.asarray(change_db, dtype=float)
    below = np.nonzero(change_db <= -1.0)[0]
    if below.size == 0:
        raise ModelError(f"the gain falls only {-change_db.min():.2f} dB up to {powers_dbm[-1]:.0f} dBm")
    index = below[0]
    if index == 0:
        raise ModelError(f"the gain is already 1 dB down at {powers_dbm[0]:.0f} dBm")
    low, high = change_db[index - 1], change_db[index]
    return powers_dbm[index - 1] + (-1.0 - low) / (high - low) * (powers_dbm[index] - powers_dbm[index - 1])


# SWITCHING PAIR AS A TIME-VARYING CONDUCTANCE
@dataclass
class Grid:
    """Each pair device's current over the tank voltage and the joined sources' voltage (a 2-D DC sweep).

    current[i, j] is the current of the device whose drain is tank_p, at source volts[i] and tank voltage
    tank[j]; its partner carries the same at -tank[j].
    """
    source: np.ndarray
    tank: np.ndarray
    current: np.ndarray
    body: np.ndarray       # di/dv_body, the body effect's gain

    def trajectory(self, amplitude, stack_ampere, phases=256):
        """Source voltage, conductances and gate-drain gains of both devices over one LO cycle.

        The LNA halves hold the sum of the two currents at the stack current, which sets the sources at each
        phase. g is -di/dv_source of each device, h is di/dv_tank.
        """
        if amplitude >= min(-self.tank[0], self.tank[-1]):
            raise ModelError(f"LO of {amplitude * 1e3:.1f} mV is outside the pair's 2-D sweep")
        slope_source = np.gradient(self.current, self.source, axis=0)
        slope_tank = np.gradient(self.current, self.tank, axis=1)
        theta = np.arange(phases) * 2 * np.pi / phases
        out = {name: np.empty(phases) for name in ("source", "g1", "g2", "h1", "h2", "k1", "k2")}
        for index, angle in enumerate(theta):
            tank = amplitude * math.sin(angle)
            first = self._column(self.current, tank)
            second = self._column(self.current, -tank)
            total = first + second
            if not total.min() <= stack_ampere <= total.max():
                raise ModelError("the stack current is outside the pair's 2-D sweep")
            order = np.argsort(total)
            level = float(np.interp(stack_ampere, total[order], self.source[order]))
            out["source"][index] = level
            out["g1"][index] = -np.interp(level, self.source, self._column(slope_source, tank))
            out["g2"][index] = -np.interp(level, self.source, self._column(slope_source, -tank))
            out["h1"][index] = np.interp(level, self.source, self._column(slope_tank, tank))
            # the partner sees the tank voltage with its sign swapped
            out["h2"][index] = -np.interp(level, self.source, self._column(slope_tank, -tank))
            out["k1"][index] = out["g1"][index] - np.interp(level, self.source, self._column(self.body, tank))
            out["k2"][index] = out["g2"][index] - np.interp(level, self.source, self._column(self.body, -tank))
        return theta, out

    def _column(self, values, tank):
        return np.array([np.interp(tank, self.tank, row) for row in values])


def harmonics(samples, count):
    """Complex Fourier coefficients c_k of a sampled period, k = -count .. count (samples = sum c_k e^jk theta)."""
    spectrum = np.fft.fft(samples) / len(samples)
    return {k: spectrum[k % len(samples)] for k in range(-count, count + 1)}


@dataclass
class Sources:
    """The pair's source nodes and drains' common mode at the RF."""
    node_farad: float      # sa (and sb) to AC ground besides the pair
    gate_farad: float      # sa to its device's gate, which moves with the tank's common mode
    tie_farad: float       # C_diff
    tie_ohm: float         # R_s
    common_hertz: np.ndarray = None
    common_ohm: np.ndarray = None   # tank common mode per ampere drawn by both drains

    def common(self, frequency):
        scale = np.log(self.common_hertz)
        where = math.log(abs(frequency))
        if not scale[0] <= where <= scale[-1]:
            raise ModelError(f"{frequency / 1e6:.1f} MHz is outside the common-mode run")
        value = np.interp(where, scale, self.common_ohm.real) + 1j * np.interp(where, scale, self.common_ohm.imag)
        return value if frequency >= 0 else value.conjugate()


def half_impedance(tank, frequency):
    """One tank half between its drain and its centre tap: the coil with what is across it."""
    omega = 2 * math.pi * frequency
    coil = tank.series_ohm + 1j * omega * tank.inductance
    return 1 / (1 / coil + 1j * omega * tank.capacitance + tank.trim_siemens)


def centre_impedance(network, frequency):
    """A centre tap to AC ground for a differential signal: the load at the IF, the bypass near the LO."""
    if abs(frequency) <= network.hertz[-1]:
        centre = load_impedance(network, abs(frequency))
        return centre if frequency >= 0 else centre.conjugate()
    return 1 / (1 / network.load_ohm + 2j * math.pi * frequency * network.bypass_farad)


class Conversion:
    """The pair's linear time-varying network at f_RF + n f_LO, n = -sidebands .. sidebands.

    The pair is a time-varying conductance at each source and a time-varying gain from the tank voltage (the
    large-signal pair of Section 3.2, linearised along its LO cycle). Unknowns are sa, sb and the tank's
    differential and common-mode voltages at each sideband. At n = -1, the IF, the drains' IF returns through the
    loads to the opposite gates and R_s carries the IF between the sources; near the LO the tank turns the pair's
    differential current back into gate drive. For the common mode the pair is diode-connected, so the halves' RF
    current lifts tank, gates and sources together. Every row reads: what the network draws equals the drive, so a
    current source enters a row with the coefficient that the pair's own current has there.
    """

    def __init__(self, path, sources, tank, network, rf_hz, lo_hz, sidebands=12):
        span = 2 * sidebands
        g1, g2 = harmonics(path["g1"], span), harmonics(path["g2"], span)
        h1, h2 = harmonics(path["h1"], span), harmonics(path["h2"], span)
        k1, k2 = harmonics(path["k1"], span), harmonics(path["k2"], span)
        self.orders = list(range(-sidebands, sidebands + 1))
        self.frequency = {n: rf_hz + n * lo_hz for n in self.orders}
        self.half = {n: half_impedance(tank, f) for n, f in self.frequency.items()}
        self.centre = {n: centre_impedance(network, f) for n, f in self.frequency.items()}
        self.common = {n: sources.common(f) for n, f in self.frequency.items()}
        count = len(self.orders)
        self.size = 4 * count
        matrix = np.zeros((self.size, self.size), dtype=complex)
        a, b, d, c = self.a, self.b, self.d, self.c

        def device(row, g, h, k, own, n, sign=1.0):
            """Adds sign times the device current at sideband n to a row."""
            for m in self.orders:
                matrix[row, own(m)] -= sign * g[n - m]
                matrix[row, d(m)] += sign * h[n - m]
                matrix[row, c(m)] += sign * k[n - m]

        for n in self.orders:
            omega = 2 * math.pi * self.frequency[n]
            tie = 1 / sources.tie_ohm + 1j * omega * sources.tie_farad
            node = 1j * omega * sources.node_farad
            gate = 1j * omega * sources.gate_farad
            # sources: device current in, less the node's capacitances and the tie, is the LNA's current out
            for row, own, other, g, h, k in ((a(n), a, b, g1, h1, k1), (b(n), b, a, g2, h2, k2)):
                device(row, g, h, k, own, n)
                matrix[row, own(n)] -= node + gate + tie
                matrix[row, c(n)] += gate
                matrix[row, other(n)] += tie
            # tank, differential: v_d = -Z (i1 - i2)
            side = self.half[n] + self.centre[n]
            matrix[d(n), d(n)] += 1
            device(d(n), g1, h1, k1, a, n, side)
            device(d(n), g2, h2, k2, b, n, -side)
            # tank, common mode: v_c = -Z_c (i1 + i2 + the gates' charging current)
            common = self.common[n]
            matrix[c(n), c(n)] += 1 + common * 2 * gate
            matrix[c(n), a(n)] -= common * gate
            matrix[c(n), b(n)] -= common * gate
            device(c(n), g1, h1, k1, a, n, common)
            device(c(n), g2, h2, k2, b, n, common)
        self.matrix = matrix
        # adjoint: the IF at the centre taps per unit of any drive vector is its dot product with this row
        target = np.zeros(self.size, dtype=complex)
        target[d(-1)] = 1
        self.reading = np.linalg.solve(matrix.T, target)

    def a(self, n):
        return self.orders.index(n)

    def b(self, n):
        return len(self.orders) + self.orders.index(n)

    def d(self, n):
        return 2 * len(self.orders) + self.orders.index(n)

    def c(self, n):
        return 3 * len(self.orders) + self.orders.index(n)

    def solve(self, drive):
        return np.linalg.solve(self.matrix, drive)

    # TRANSFERS TO THE IF AT THE CENTRE TAPS, PER AMPERE AT SIDEBAND n
    def rf(self, n):
        """Both LNA halves' current out of the sources, split equally (the signal's own drive)."""
        return 0.5 * (self.reading[self.a(n)] + self.reading[self.b(n)])

    def rf_difference(self, n):
        """The halves' current difference i_a - i_b out of the sources."""
        return 0.5 * (self.reading[self.a(n)] - self.reading[self.b(n)])

    def tie(self, n):
        """A current through R_s from sa to sb."""
        return self.reading[self.a(n)] - self.reading[self.b(n)]

    def device(self, n, first=True):
        """A noise current of one pair device, drain to source, which adds to that device's own current."""
        side = self.half[n] + self.centre[n]
        own, sign = (self.a(n), 1) if first else (self.b(n), -1)
        return -(self.reading[own] + sign * side * self.reading[self.d(n)] + self.common[n] * self.reading[self.c(n)])

    def load(self, n, first=True):
        """A current into one centre tap, as from its load's noise."""
        sign = 1 if first else -1
        return sign * self.centre[n] * self.reading[self.d(n)] + self.common[n] * self.reading[self.c(n)]

    def across_half(self, n, first=True):
        """A current into one drain that returns at its own centre tap, as from the coil's or the trim bank's loss."""
        sign = 1 if first else -1
        return self.half[n] * (sign * self.reading[self.d(n)] + self.reading[self.c(n)] / 2)


def _bilinear(grid, values, source, tank):
    """values on the grid at (source, tank), both uniform steps."""
    i = (source - grid.source[0]) / (grid.source[1] - grid.source[0])
    j = (tank - grid.tank[0]) / (grid.tank[1] - grid.tank[0])
    if not (0 <= i <= grid.source.size - 1 and 0 <= j <= grid.tank.size - 1):
        raise ModelError(f"pair left its 2-D sweep (source {source:.3f} V, tank {tank:.3f} V)")
    i0, j0 = min(int(i), grid.source.size - 2), min(int(j), grid.tank.size - 2)
    di, dj = i - i0, j - j0
    return (values[i0, j0] * (1 - di) * (1 - dj) + values[i0 + 1, j0] * di * (1 - dj)
            + values[i0, j0 + 1] * (1 - di) * dj + values[i0 + 1, j0 + 1] * di * dj)


def periodic(grid, sources, amplitude, stack_ampere, lo_hz, phases=256, cycles=40):
    """The pair's sources over one LO cycle in the periodic steady state, with their capacitance.

    The halves sink half the stack each. Each source node has its own capacitance, C_diff and R_s tie them,
    so the common mode cannot follow the LO's second harmonic at once, as the tail-held sweep assumes.
    Returns the same columns as Grid.trajectory.
    """
    if amplitude >= min(-grid.tank[0], grid.tank[-1]):
        raise ModelError(f"LO of {amplitude * 1e3:.1f} mV is outside the pair's 2-D sweep")
    _, start = grid.trajectory(amplitude, stack_ampere, phases)
    slope_source = np.gradient(grid.current, grid.source, axis=0)
    slope_tank = np.gradient(grid.current, grid.tank, axis=1)
    period = 1 / lo_hz
    step = period / phases
    common = sources.node_farad
    differential = sources.node_farad + 2 * sources.tie_farad
    v_a = v_b = float(start["source"][0])

    def slopes(v_a, v_b, tank):
        i1 = _bilinear(grid, grid.current, v_a, tank)
        i2 = _bilinear(grid, grid.current, v_b, -tank)
        sum_rate = (i1 + i2 - stack_ampere) / common
        difference_rate = (i1 - i2 - 2 * (v_a - v_b) / sources.tie_ohm) / differential
        return (sum_rate + difference_rate) / 2, (sum_rate - difference_rate) / 2

    out = {name: np.empty(phases) for name in ("source", "g1", "g2", "h1", "h2", "k1", "k2")}
    for cycle in range(cycles):
        for index in range(phases):
            time = index * step
            tanks = [amplitude * math.sin(2 * math.pi * (time + fraction * step) / period) for fraction in (0, 0.5, 1)]
            k1 = slopes(v_a, v_b, tanks[0])
            k2 = slopes(v_a + step / 2 * k1[0], v_b + step / 2 * k1[1], tanks[1])
            k3 = slopes(v_a + step / 2 * k2[0], v_b + step / 2 * k2[1], tanks[1])
            k4 = slopes(v_a + step * k3[0], v_b + step * k3[1], tanks[2])
            if cycle == cycles - 1:
                tank = tanks[0]
                out["source"][index] = v_a
                out["g1"][index] = -_bilinear(grid, slope_source, v_a, tank)
                out["g2"][index] = -_bilinear(grid, slope_source, v_b, -tank)
                out["h1"][index] = _bilinear(grid, slope_tank, v_a, tank)
                out["h2"][index] = -_bilinear(grid, slope_tank, v_b, -tank)
                out["k1"][index] = out["g1"][index] - _bilinear(grid, grid.body, v_a, tank)
                out["k2"][index] = out["g2"][index] - _bilinear(grid, grid.body, v_b, -tank)
            v_a += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            v_b += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return out

