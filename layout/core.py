#!/usr/bin/env python3
"""Drawn core of gilt-downmix: the kit's device generators in Magic, placed and wired with klayout.db."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

# SIZES
# One row a schematic device (design/lna.spice, som.spice, trim_bank.spice); w and l in um, MIM sides as drawn
# there. A MIM wider than the generator's 30 um is drawn as equal units of the same total area.
SIZES = {
    "c_s": {"w": 31.6, "l": 31.6, "count": 2},                    # rf_in to rf_lna
    "m0": {"w": 4.0, "l": 2.0, "m": 25},                          # each LNA half, single fingers
    "m_ref": {"w": 4.0, "l": 2.0, "count": 5},                    # mirror reference, separate fingers
    "c_gate": {"w": 30.0, "l": 30.0, "count": 3},                 # vg to vss
    "pair": {"w": 300.0, "l": 0.5, "nf": 30, "device": "nfet_01v8_lvt"},  # M1, M2 each
    "c_diff": {"w": 61.2, "l": 61.2},                             # each anti-parallel half
    "r_unit": {"w": 5.73, "l": 4.7},                              # res_high_po_5p73 unit of R_A, R_B and R_s
    "r_count": {"A": 5, "B": 5, "S": 9},                          # units in series: R_A, R_B, R_s
    "c_byp": {"w": 53.6, "l": 53.6},                              # each anti-parallel half
    "c_tank": {"w": 41.45, "l": 41.45},                           # each coil half
    "trim": [                                                     # bit: MIM side and count a side, switch, R
        {"c": 12.6, "units": 1, "sw_w": 20, "sw_nf": 4, "r": 620},
        {"c": 17.9, "units": 1, "sw_w": 40, "sw_nf": 8, "r": 310},
        {"c": 25.3, "units": 1, "sw_w": 80, "sw_nf": 16, "r": 155},
        {"c": 25.3, "units": 2, "sw_w": 160, "sw_nf": 32, "r": 77},
    ],
    "sw_l": 0.15,
}

# DRAWING CHOICES
PAIR_UNITS = 6            # units of each pair device, in ABBA order, all of one orientation
LNA_ISLANDS = ["aSbSaSbSa", "bSaSbSaSb", "aSbSaSbSaS"]  # left of the centre reference: drains a, b, sources S
LNA_GAP = 0.8             # diffusion to diffusion between islands
# R_A, R_B and R_s units in one row, a dummy at each end. A and B mirror each other about the axis and each of
# A, B and S has its centroid on it, so a linear gradient moves all three alike; no two neighbours are of one
# resistor, and the units of each are at most six apart, so the straps stay short.
R_ORDER = "SBASASBSBSASASBSBAS"
R_PITCH = 7.0             # unit to unit, 0.87 um between the neighbours' rpm (rpm.2 asks 0.84)
MIM_MAX = 30.0            # the generator's largest side
TRIM_SEGMENT = 31.0       # longest body of one trim resistor segment
ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
          "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
          "capm": (89, 44), "psdm": (94, 20), "boundary": (235, 4)}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# cut layer between a metal and the next: size, spacing, enclosure by the lower and by the upper metal
CUTS = {"li": ("mcon", 0.17, 0.2, 0.0, 0.07), "m1": ("via1", 0.15, 0.2, 0.09, 0.09),
        "m2": ("via2", 0.2, 0.25, 0.09, 0.09), "m3": ("via3", 0.2, 0.25, 0.09, 0.09),
        "m4": ("via4", 0.8, 0.9, 0.2, 0.32)}


# DEVICE GENERATION
def mim_units(area):
    count = math.ceil(area / MIM_MAX ** 2 - 1e-9)
    return count, round(math.sqrt(area / count), 2)


def segments(length):
    count = math.ceil(length / TRIM_SEGMENT)
    count += count % 2 == 0  # odd, so the two ends fall on opposite sides
    return count, round(length / count, 2)


def generate(wanted, folder):
    """Each device cell from Magic's generator, one GDS a device."""
    script = []
    for key, (generator, params) in wanted.items():
        words = " ".join(f"{k} {v}" for k, v in params.items())
        script += [f"load {key} -silent", "box 0 0 0 0",
                   f"magic::gencell sky130::{generator} {key}_0 {words}", f"gds write {folder}/{key}.gds"]
    script.append("quit -noprompt")
    tcl = folder / "devices.tcl"
    tcl.write_text("\n".join(script) + "\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
                           str(tcl)], cwd=folder, capture_output=True, text=True, timeout=600)
    missing = [key for key in wanted if not (folder / f"{key}.gds").exists()]
    if done.returncode or missing:
        sys.exit(f"magic failed to generate {missing}: {done.stdout[-2000:]}{done.stderr[-2000:]}")


class Drawing:
    def __init__(self, folder):
        self.folder = folder
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.devices = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    # devices
    def need(self, key, generator, **params):
        """The device cell, generated by Magic on first use."""
        if key not in self.devices:
            generate({key: (generator, params)}, self.folder)
            other = db.Layout()
            other.read(str(self.folder / f"{key}.gds"))
            inst = next(iter(other.cell(key).each_inst()))
            device = other.cell(inst.cell_index)
            target = self.layout.create_cell(device.name)
            target.copy_tree(device)
            self.devices[key] = target
        return key

    def shapes(self, key, name):
        cell = self.devices[key]
        return [s.dbox for s in cell.shapes(self.layer(name)).each() if not s.is_text()]

    def place(self, key, x, y, mirror=False, cell=None):
        """Place a device with its origin at (x, y); mirror flips it left to right."""
        trans = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(1, 0, False, x, y)
        (cell or self.top).insert(db.DCellInstArray(self.devices[key].cell_index(), trans))
        return trans

    # wiring
    def box(self, name, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, lower, x1, y1, x2, y2, cell=None, margin_x=None):
        name, size, space, low, high = CUTS[lower]
        margin = max(low, high)
        mx = margin if margin_x is None else margin_x
        x1, x2, y1, y2 = min(x1, x2) + mx, max(x1, x2) - mx, min(y1, y2) + margin, max(y1, y2) - margin
        pitch = size + space
        nx, ny = int((x2 - x1 - size) / pitch + 1e-6) + 1, int((y2 - y1 - size) / pitch + 1e-6) + 1
        if nx < 1 or ny < 1 or x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            raise ValueError(f"no room for {name} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
        ox, oy = (x1 + x2 - (nx - 1) * pitch - size) / 2, (y1 + y2 - (ny - 1) * pitch - size) / 2
        ox, oy = round(ox / 0.005) * 0.005, round(oy / 0.005) * 0.005
        for i in range(nx):
            for j in range(ny):
                self.box(name, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size, cell)

    def stack(self, lower, upper, x1, y1, x2, y2, cell=None):
        """Metals from lower to upper over the rectangle, with cuts between each pair."""
        first, last = METALS.index(lower), METALS.index(upper)
        for name in METALS[first:last + 1]:
            self.box(name, x1, y1, x2, y2, cell)
        for name in METALS[first:last]:
            self.cuts(name, x1, y1, x2, y2, cell)

    def ptap(self, x1, y1, x2, y2, cell=None, metal=True):
        """Substrate tie: tap with licon, and li reaching metal1 above it when metal is set."""
        self.box("tap", x1, y1, x2, y2, cell)
        self.box("psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13, cell)
        self.box("li", x1, y1, x2, y2 + (0.7 if metal else 0), cell)
        size, space = 0.17, 0.17
        inner = (x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        pitch = size + space
        nx = int((inner[2] - inner[0] - size) / pitch + 1e-6) + 1
        ny = int((inner[3] - inner[1] - size) / pitch + 1e-6) + 1
        ox = round(((inner[0] + inner[2]) - (nx - 1) * pitch - size) / 2 / 0.005) * 0.005
        oy = round(((inner[1] + inner[3]) - (ny - 1) * pitch - size) / 2 / 0.005) * 0.005
        for i in range(nx):
            for j in range(ny):
                self.box("licon", ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size, cell)
        if metal:
            self.box("m1", x1, y2 + 0.2, x2, y2 + 0.7, cell)
            self.cuts("li", x1, y2 + 0.2, x2, y2 + 0.7, cell)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(x, y)))


# PLACED DEVICES
class Mim:
    """One MIM unit placed with its capm's lower-left corner at (x, y); its bottom contact strip is on the right,
    or on the left when mirrored."""

    def __init__(self, d, side, x, y, mirror=False, cell=None):
        key = d.need(f"mim_{side:.2f}".replace(".", "p"), "sky130_fd_pr__cap_mim_m3_1", w=side, l=side)
        self.d, self.key, self.side, self.x, self.y, self.mirror, self.cell = d, key, side, x, y, mirror, cell
        d = self.d
        capm = d.shapes(self.key, "capm")[0]
        ox = self.x - capm.left if not self.mirror else self.x + capm.right
        self.trans = d.place(self.key, ox, self.y - capm.bottom, self.mirror, self.cell)
        self.capm = self.trans * capm
        m3 = d.shapes(self.key, "m3")
        self.m3 = self.trans * m3[0]
        for more in m3[1:]:
            self.m3 += self.trans * more
        m4 = [self.trans * b for b in d.shapes(self.key, "m4")]
        self.top = max((b for b in m4 if b.overlaps(self.capm)), key=lambda b: b.area())


class Mos:
    """One nfet placed with its diffusion centred at (x, y). Strips are the source and drain metal1 columns."""

    def __init__(self, d, w, l, nf, x, y, topc=1, botc=1, cell=None, mirror=False, device="nfet_01v8"):
        self.key = Mos.generate(d, w, l, nf, topc, botc, device)
        self.d, self.x, self.y, self.cell, self.mirror = d, x, y, cell, mirror
        d = self.d
        diff = d.shapes(self.key, "diff")[0]
        probe = (db.DCplxTrans(1, 180, True, 0, 0) if mirror else db.DCplxTrans()) * diff.center()
        self.trans = d.place(self.key, self.x - probe.x, self.y - probe.y, mirror, self.cell)
        self.diff = self.trans * diff
        m1 = [self.trans * b for b in d.shapes(self.key, "m1")]
        self.strips = sorted((b for b in m1 if b.bottom >= self.diff.bottom - 0.01 and b.top <= self.diff.top + 0.01),
                             key=lambda b: b.center().x)
        self.top_pads = sorted((b for b in m1 if b.bottom >= self.diff.top - 1e-6), key=lambda b: b.center().x)
        self.bottom_pads = sorted((b for b in m1 if b.top <= self.diff.bottom + 1e-6), key=lambda b: b.center().x)
        self.xs = [b.center().x for b in self.strips]
        self.ys = (self.strips[0].bottom, self.strips[0].top)
        for x in self.xs:  # wide enough for via1
            d.box("m1", x - 0.145, self.ys[0], x + 0.145, self.ys[1], self.cell)

    @staticmethod
    def generate(d, w, l, nf, topc=1, botc=1, device="nfet_01v8"):
        prefix = device.replace("_01v8", "")
        return d.need(f"{prefix}_{w:g}_{l:g}_{nf}_{topc}{botc}".replace(".", "p"), f"sky130_fd_pr__{device}",
                      w=w, l=l, nf=nf, guard=0, topc=topc, botc=botc)

    @staticmethod
    def width(d, w, l, nf, topc=1, botc=1, device="nfet_01v8"):
        """Diffusion width of a device, generating it on first use."""
        return d.shapes(Mos.generate(d, w, l, nf, topc, botc, device), "diff")[0].width()

    def bus(self, role, y1, y2, x1=None, x2=None):
        """A metal2 bus across the strips from y1 to y2, with via1 on every strip of role 0 (even) or 1 (odd)."""
        d = self.d
        x1 = self.xs[0] - 0.2 if x1 is None else x1
        x2 = self.xs[-1] + 0.2 if x2 is None else x2
        d.box("m2", x1, y1, x2, y2, self.cell)
        for index, x in enumerate(self.xs):
            if index % 2 == role:
                d.cuts("m1", x - 0.145, y1, x + 0.145, y2, self.cell, margin_x=0.065)

    def vias(self, roles, y1, y2):
        """Via1 from metal1 strips to a metal2 bus from y1 to y2, on the strips whose index is in roles."""
        for index, x in enumerate(self.xs):
            if index in roles:
                self.d.cuts("m1", x - 0.145, y1, x + 0.145, y2, self.cell, margin_x=0.065)

    def gate_bar(self, top=True, extend_left=0.0, extend_right=0.0):
        pads = self.top_pads if top else self.bottom_pads
        y1, y2 = pads[0].bottom, pads[0].top
        x1 = pads[0].left - extend_left
        x2 = pads[-1].right + extend_right
        self.d.box("m1", x1, y1, x2, y2, self.cell)
        return db.DBox(x1, y1, x2, y2)


class Res:
    """A poly resistor body of one of the kit's widths (0.35 to 5.73 um), placed with its centre at (x, y)."""

    def __init__(self, d, width, length, x, y, cell=None):
        self.key = Res.generate(d, width, length)
        self.d, self.x, self.y, self.cell = d, x, y, cell
        d = self.d
        poly = d.shapes(self.key, "poly")[0]
        self.trans = d.place(self.key, self.x - poly.center().x, self.y - poly.center().y, False, self.cell)
        pads = sorted((self.trans * b for b in d.shapes(self.key, "m1")), key=lambda b: b.center().y)
        self.bottom, self.top = pads[0], pads[-1]
        self.box = self.trans * self.d.devices[self.key].dbbox()

    @staticmethod
    def generate(d, width, length):
        name = f"{width:.2f}".replace(".", "p")
        return d.need(f"res{name}_{length:g}".replace(".", "p"), f"sky130_fd_pr__res_high_po_{name}",
                      l=length, guard=0)

    @staticmethod
    def height(d, width, length):
        """Outline height of a unit, generating it on first use."""
        return d.devices[Res.generate(d, width, length)].dbbox().height()


# TANK HALF
# The p half, left of the axis; the n half is its mirror image. Row A holds the fixed tank MIM and each bit's
# first MIM, whose top plates sit on the tank node under one metal5 plane. Row B holds each bit's second MIM,
# whose bottom plates share the centre tap's metal3 plane with the tank MIM. The switches sit between the rows,
# and the bias resistors in a block under row B.
CGAP = 3.4      # capm to capm in a row
CHANNEL = (-0.5, 5.5)  # strap from each pair drain up to its tank node, beside the inner edge of a half
M3_RIGHT = 1.66  # a unit's metal3 beyond its capm on the contact side


def tank_half(d, cell, x_inner, y_top):
    trim = SIZES["trim"]
    tank_count, tank_side = mim_units(SIZES["c_tank"]["w"] * SIZES["c_tank"]["l"])
    y_a = y_top - 10.0
    columns = []  # (kind, bit, side) from the inner edge outwards
    for bit, spec in enumerate(trim):
        columns += [("bit", bit, spec["c"])] * spec["units"]
    columns += [("tank", None, tank_side)] * tank_count
    right = x_inner - 1.5 - M3_RIGHT
    placed = []
    for kind, bit, side in columns:
        placed.append((kind, bit, side, right - side))
        right -= side + CGAP
    x_outer = right + CGAP - 0.2 - 1.5
    side_a = max(side for _, _, side, _ in placed)
    y_a_bottom = y_a - side_a - 0.2

    # band between the rows
    y_land = (y_a_bottom - 3.5, y_a_bottom - 1.5)
    t_lines = [(y_land[0] - 2.0 - 1.0 * k - 0.5, y_land[0] - 2.0 - 1.0 * k) for k in range(4)]
    y_switch = t_lines[-1][0] - 1.2 - 2.9
    y_b_land = (y_switch - 2.5 - 1.0 - 2.0, y_switch - 2.5 - 1.0)
    y_b = y_b_land[0] - 1.6
    side_b = max(spec["c"] for spec in trim)
    y_b_bottom = y_b - side_b - 0.2

    # row A
    row_a, row_b = {}, {}
    for kind, bit, side, x in placed:
        row_a.setdefault((kind, bit), []).append(Mim(d, side, x, y_a - side, cell=cell))
        if kind == "bit":
            row_b.setdefault(bit, []).append(Mim(d, side, x, y_b - side, cell=cell))
    tank_units = row_a[("tank", None)]

    # tank node: each top plate reaches up into a metal5 band along the top edge. Via4 stays off the MIM,
    # where it would sit on the top plate's own via3.
    x_tank_left = min(u.capm.left for u in tank_units)
    x_tank_right = max(u.capm.right for u in tank_units)
    band = (x_tank_left - 0.2, y_a + 1.0, x_inner + CHANNEL[1], y_top)
    d.box("m5", *band, cell)
    for units in row_a.values():
        for unit in units:
            d.box("m4", unit.top.left, unit.top.top - 1.0, unit.top.right, y_top - 0.5, cell)
            d.cuts("m4", unit.top.left, y_a + 1.0, unit.top.right, y_top - 0.5, cell)

    # centre tap: metal3 plane under the tank MIM and row B, reaching a tab at the outer corner
    ct_tab = (x_tank_left - 12.0, y_a - 12.0, band[0] - 2.0, y_top)
    d.box("m3", ct_tab[0], y_b_bottom, x_tank_right + M3_RIGHT, y_a + 0.2, cell)
    d.box("m3", ct_tab[0], y_b_bottom, x_inner - 1.5, y_b + 0.2, cell)
    d.stack("m3", "m5", *ct_tab, cell)
    tank_tab = band
    x_outer = min(x_outer, ct_tab[0] - 1.5)

    # switches, landings and gate lines
    lines = []
    for bit, spec in enumerate(trim):
        units_a, units_b = row_a[("bit", bit)], row_b[bit]
        left = min(u.m3.left for u in units_a)
        right = max(u.m3.right for u in units_a)
        centre = (min(u.capm.left for u in units_a) + max(u.capm.right for u in units_a)) / 2
        d.box("m3", left, y_land[0], right, max(u.m3.top for u in units_a), cell)  # bottom plates a<bit>
        switch = Mos(d, spec["sw_w"] / spec["sw_nf"], SIZES["sw_l"], spec["sw_nf"], centre, y_switch, cell=cell)
        xs = switch.xs
        # a<bit> up to its landing, b<bit> down to its landing
        a_x = (xs[-1] - 0.3, xs[-1] + 0.3)
        switch.bus(0, y_switch + 0.4, y_switch + 2.3, x2=xs[-1] + 0.3)
        switch.bus(1, y_switch - 2.3, y_switch - 0.4)
        d.box("m2", a_x[0], y_switch + 0.4, a_x[1], y_land[1], cell)
        d.stack("m2", "m3", a_x[0] - 0.2, y_land[0], a_x[1] + 0.2, y_land[1], cell)
        b_x = (xs[-1] - 0.6, xs[-1] + 0.4)
        d.box("m2", b_x[0], y_b_land[0], b_x[1], y_switch - 0.4, cell)
        d.stack("m2", "m4", b_x[0], y_b_land[0], b_x[1], y_b_land[1], cell)
        bar = (min(u.top.left for u in units_b), y_b + 0.7, max(u.top.right for u in units_b), y_b + 1.5)
        d.box("m4", min(bar[0], b_x[0]), bar[1], max(bar[2], b_x[1]), y_b_land[0] + 0.5, cell)
        for unit in units_b:
            d.box("m4", unit.top.left, unit.top.top - 1.0, unit.top.right, bar[3], cell)
        # gate: both pad rows joined on the left, then up to its trim line
        connector = (xs[0] - 0.145 - 0.2 - 0.3, xs[0] - 0.145 - 0.2)
        top_bar = switch.gate_bar(True, extend_left=switch.top_pads[0].left - connector[0])
        bottom_bar = switch.gate_bar(False, extend_left=switch.bottom_pads[0].left - connector[0])
        d.box("m1", connector[0], bottom_bar.bottom, connector[1], top_bar.top + 0.6, cell)
        riser = (connector[0] - 0.02, connector[1] + 0.02)
        d.box("m2", riser[0], top_bar.top, riser[1], t_lines[bit][1], cell)
        d.cuts("m1", connector[0] - 0.02, top_bar.top + 0.05, connector[1] + 0.02, top_bar.top + 0.6, cell)
        d.cuts("m1", riser[0], t_lines[bit][0], riser[1], t_lines[bit][1], cell)
        for x in (switch.diff.left - 1.0, switch.diff.right + 0.4):  # taps on both sides, for the widest (LU.2)
            d.ptap(x, y_switch + 0.6, x + 0.6, y_switch + 2.4, cell, metal=False)
        # lines to the bias resistors
        a_line = connector[0] - 1.2
        b_line = b_x[1] + 1.2
        d.box("m2", a_line - 0.25, y_switch + 0.4, xs[0], y_switch + 2.3, cell)
        d.box("m2", b_x[0], y_switch - 2.3, b_line + 0.25, y_switch - 0.4, cell)
        lines += [(a_line, spec["r"]), (b_line, spec["r"])]
    for k, (y1, y2) in enumerate(t_lines):
        d.box("m1", x_outer, y1, x_inner, y2, cell)

    # bias resistors, each a serpentine of odd count, all left of their lines
    lines.sort()
    y_channel = y_b_bottom - 1.5
    tracks = [y_channel - 0.6 - 1.3 * i for i in range(len(lines))]
    pitch = 1.2
    x = x_outer + 1.5
    seg_length = max(segments(r)[1] for _, r in lines)
    y_res_bottom = tracks[-1] - 2.5 - (seg_length + 4.2)
    bottoms = []
    for (line, r), y_track in zip(lines, tracks):
        count, length = segments(r)
        parts = [Res(d, 0.35, length, x + pitch * k, y_res_bottom + length / 2 + 2.1, cell) for k in range(count)]
        for k in range(count):
            d.box("m1", parts[k].x - 0.15, parts[k].top.bottom, parts[k].x + 0.15, parts[k].top.top, cell)
        for k in range(count - 1):
            pads = (parts[k].bottom, parts[k + 1].bottom) if k % 2 == 0 else (parts[k].top, parts[k + 1].top)
            d.box("m1", pads[0].left, pads[0].bottom, pads[1].right, pads[0].top, cell)
        start = parts[0]
        if start.x > line - 1.0:
            sys.exit(f"trim resistor for line at {line:.1f} does not fit left of it")
        d.box("m2", line - 0.25, y_track - 0.3, line + 0.25, y_switch + 2.3, cell)
        d.stack("m2", "m3", line - 0.3, y_track - 0.3, line + 0.3, y_track + 0.3, cell)
        d.box("m3", start.x - 0.3, y_track - 0.3, line + 0.3, y_track + 0.3, cell)
        d.stack("m2", "m3", start.x - 0.3, y_track - 0.3, start.x + 0.3, y_track + 0.3, cell)
        d.box("m2", start.x - 0.2, start.top.bottom, start.x + 0.2, y_track + 0.3, cell)
        d.cuts("m1", start.x - 0.15, start.top.bottom, start.x + 0.15, start.top.top, cell, margin_x=0.07)
        bottoms.append(parts[-1])
        x += pitch * count + 1.5
    y_vss = (min(end.bottom.bottom for end in bottoms) - 1.5, min(end.bottom.bottom for end in bottoms) - 0.7)
    for end in bottoms:
        d.box("m1", end.bottom.left, y_vss[0], end.bottom.right, end.bottom.top, cell)
    d.box("m1", x_outer, y_vss[0], x_inner - 1.5, y_vss[1], cell)
    d.ptap(x_outer + 1.0, y_vss[0] - 2.5, x_inner - 2.0, y_vss[0] - 1.9, cell)
    d.box("m1", x_outer + 1.0, y_vss[0] - 1.7, x_inner - 2.0, y_vss[1], cell)

    return {"x_outer": x_outer, "band": band, "ct_plane_height": y_a + 0.2 - y_b_bottom, "y_bottom": y_vss[0] - 2.0, "ct_tab": ct_tab, "tank_tab": tank_tab,
            "t_lines": t_lines, "y_vss": y_vss, "y_b": y_b, "y_b_bottom": y_b_bottom, "y_a": y_a,
            "tank_units": tank_units, "y_a_bottom": y_a_bottom}


# ANTI-PARALLEL PAIR OF MIM HALVES
# Left group: top plates on net N, bottom plates on net P; right group mirrored, top on P, bottom on N. So each
# net carries one half's bottom plate. Top plates reach metal5 tracks in the gaps between rows: P's upper track
# from a spine on the left, N's lower track from a spine on the right. Units of a half stand two a row, or all in
# one row.
GAP_ROWS = 9.0


def anti_parallel_width(area, one_row=False):
    count, side = mim_units(area)
    if not one_row:
        count += count % 2
        side = round(math.sqrt(area / count), 2)
    per_row = count if one_row else 2
    return count, per_row, side, 2 * (per_row * side + (per_row - 1) * CGAP) + 2 * M3_RIGHT + 1.5 + 2 * 7.0


def anti_parallel(d, area, x_centre, y_top, one_row=False):
    count, per_row, side, width = anti_parallel_width(area, one_row)
    rows = count // per_row
    x_left = x_centre - (per_row * side + (per_row - 1) * CGAP + M3_RIGHT + 0.75)
    columns = [(x_left + k * (side + CGAP), False) for k in range(per_row)]
    columns += [(x_centre + M3_RIGHT + 0.75 + k * (side + CGAP), True) for k in range(per_row)]
    units = {"left": [], "right": []}
    tracks = []
    y = y_top - GAP_ROWS
    for row in range(rows):
        for index, (x, mirror) in enumerate(columns):
            unit = Mim(d, side, x, y - side, mirror)
            units["left" if index < per_row else "right"].append((row, unit))
        tracks.append(y)
        y -= side + GAP_ROWS
    y_bottom = y + GAP_ROWS  # capm bottom of the last row
    gaps = [y_top] + [t - side for t in tracks]  # top edge of each gap
    left_edge, right_edge = x_centre - width / 2, x_centre + width / 2
    # bottom planes
    d.box("m3", left_edge + 1.0, y_bottom - 0.2, x_centre - 0.75, y_top - GAP_ROWS + 0.2)
    d.box("m3", x_centre + 0.75, y_bottom - 0.2, right_edge - 1.0, y_top - GAP_ROWS + 0.2)
    # tracks: P in the upper part of each gap, N in the lower part
    p_tracks, n_tracks = [], []
    for k, top in enumerate(gaps):
        p_tracks.append((top - 1.0 - 2.4, top - 1.0))
        n_tracks.append((top - GAP_ROWS + 1.0, top - GAP_ROWS + 1.0 + 2.4))
    for y1, y2 in p_tracks[:rows]:  # a P track above each row and an N track below it; others would reach no plate
        d.box("m5", left_edge, y1, right_edge - 5.0, y2)
    for y1, y2 in n_tracks[1:]:
        d.box("m5", left_edge + 5.0, y1, right_edge, y2)
    d.box("m5", left_edge, n_tracks[-1][0], left_edge + 3.0, p_tracks[0][1])
    d.box("m5", right_edge - 3.0, n_tracks[-1][0], right_edge, p_tracks[0][1])
    # top plates up (right group, to P above) or down (left group, to N below)
    for row, unit in units["right"]:
        y1, y2 = p_tracks[row]
        d.box("m4", unit.top.left, unit.top.top - 1.0, unit.top.right, y2)
        d.cuts("m4", unit.top.left, y1, unit.top.right, y2)
    for row, unit in units["left"]:
        y1, y2 = n_tracks[row + 1]
        d.box("m4", unit.top.left, y1, unit.top.right, unit.top.bottom + 1.0)
        d.cuts("m4", unit.top.left, y1, unit.top.right, y2)
    # spines down to their bottom planes
    y_mid = y_top - GAP_ROWS - side / 2  # middle of the first row, clear of every track
    d.stack("m3", "m5", left_edge + 1.0, y_mid - 6.0, left_edge + 4.6, y_mid + 6.0)
    d.box("m5", left_edge, y_mid - 6.0, left_edge + 4.6, y_mid + 6.0)
    d.stack("m3", "m5", right_edge - 4.6, y_mid - 6.0, right_edge - 1.0, y_mid + 6.0)
    d.box("m5", right_edge - 4.6, y_mid - 6.0, right_edge, y_mid + 6.0)
    return {"left": left_edge, "right": right_edge, "bottom": y_bottom - GAP_ROWS, "top": y_top,
            "plane_top": y_top - GAP_ROWS + 0.2, "plane_bottom": y_bottom - 0.2, "y_mid": y_mid}


def flank(sign, xs):
    """An x range (near, far) from the axis, on the side of sign, in increasing order."""
    return sorted((sign * xs[0], sign * xs[1]))


# RESISTOR ARRAY
# Each resistor's units join in series from left to right (B from right to left, mirroring A), the straps taking
# turns above and below the row on metal2 tracks that metal1 risers reach. Above: vdd outermost, then the A and B
# straps (which never overlap) with sb, then the S straps. Below: S, A, then B with sa. ct_p and ct_n drop on
# metal3 from the first unit of A and of B straight into the bypass planes.
TRACK, TRACK_PITCH = 1.0, 1.4


def resistor_array(d, y_top, x_s, x_vss):
    order = "D" + R_ORDER + "D"
    if {k: order.count(k) for k in "ABS"} != SIZES["r_count"]:
        sys.exit(f"resistor order {R_ORDER} does not give {SIZES['r_count']}")
    xs = [(k - (len(order) - 1) / 2) * R_PITCH for k in range(len(order))]
    top = [(y_top - 0.4 - k * TRACK_PITCH - TRACK, y_top - 0.4 - k * TRACK_PITCH) for k in range(3)]
    tracks = {("top", "vdd"): top[0], ("top", "A"): top[1], ("top", "B"): top[1], ("top", "S"): top[2]}
    unit = SIZES["r_unit"]
    y_r = top[2][0] - 0.5 - Res.height(d, unit["w"], unit["l"]) / 2
    units = [Res(d, unit["w"], unit["l"], x, y_r) for x in xs]
    bottom = [(units[0].box.bottom - 0.5 - k * TRACK_PITCH - TRACK, units[0].box.bottom - 0.5 - k * TRACK_PITCH)
              for k in range(3)]
    tracks.update({("bottom", "S"): bottom[0], ("bottom", "A"): bottom[1], ("bottom", "B"): bottom[2]})

    def riser(k, side, track):
        pad = units[k].top if side == "top" else units[k].bottom
        y1, y2 = tracks[track]
        x = xs[k]
        d.box("m1", x - 0.5, min(pad.center().y, y1), x + 0.5, max(pad.center().y, y2))
        d.cuts("m1", x - 0.5, y1, x + 0.5, y2)

    ends = {}
    for kind in "ABS":
        chain = [k for k, c in enumerate(order) if c == kind][::-1 if kind == "B" else 1]
        for n in range(1, len(chain)):
            side = "top" if n % 2 else "bottom"
            a, b = chain[n - 1], chain[n]
            y1, y2 = tracks[(side, kind)]
            d.box("m2", min(xs[a], xs[b]) - 0.5, y1, max(xs[a], xs[b]) + 0.5, y2)
            riser(a, side, (side, kind))
            riser(b, side, (side, kind))
        ends[kind] = (chain[0], chain[-1])  # odd counts: each starts below (ct_p, ct_n, sa), ends above (vdd, sb)
    # vdd: the last units of A and B
    a_end, b_end = ends["A"][1], ends["B"][1]
    riser(a_end, "top", ("top", "vdd"))
    riser(b_end, "top", ("top", "vdd"))
    y1, y2 = tracks[("top", "vdd")]
    d.box("m2", xs[b_end] - 0.5, y1, xs[a_end] + 0.5, y2)
    d.box("m2", -1.0, y1, 1.0, y_top)
    d.label("m2", "vdd", 0.0, (y1 + y2) / 2)
    # sa below on the B track to the left, sb above on the A and B track to the right, each to its side line
    first, last = ends["S"]
    riser(first, "bottom", ("bottom", "B"))
    y1, y2 = tracks[("bottom", "B")]
    d.box("m2", -x_s[1], y1, xs[first] + 0.5, y2)
    riser(last, "top", ("top", "B"))
    y1, y2 = tracks[("top", "B")]
    d.box("m2", xs[last] - 0.5, y1, x_s[1], y2)
    # ct_p, ct_n: metal3 down from the first units of A and B
    ct = {}
    for kind, net in (("A", "ct_p"), ("B", "ct_n")):
        pad = units[ends[kind][0]].bottom
        d.stack("m1", "m3", pad.left + 0.2, pad.bottom + 0.2, pad.right - 0.2, pad.top - 0.2)
        ct[net] = (pad.left + 0.2, pad.right - 0.2, pad.top - 0.2)
    # dummies: both ends shorted, under the vss side lines and tied to them
    for k, sign in ((0, -1), (len(order) - 1, 1)):
        r = units[k]
        d.box("m1", r.top.left, r.bottom.bottom, r.top.right, r.top.top)
        d.box("m1", min(sign * x_vss[1], r.top.left), y_r - 0.5, max(sign * x_vss[1], r.top.right), y_r + 0.5)
        x1, x2 = flank(sign, x_vss)
        d.cuts("m1", x1, y_r - 0.5, x2, y_r + 0.5)
    return {"bottom": bottom[2][0], "ct": ct, "sa": tracks[("bottom", "B")], "sb": tracks[("top", "B")],
            "y_r": y_r}


def build(folder):
    d = Drawing(folder)
    _, _, _, byp_width = anti_parallel_width(SIZES["c_byp"]["w"] * SIZES["c_byp"]["l"])
    x_centre = byp_width / 2 + 8.0
    half = d.layout.create_cell("tank_half")
    info = tank_half(d, half, -x_centre, 0.0)
    d.top.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans(1, 0, False, 0, 0)))
    d.top.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans(1, 180, True, 0, 0)))
    x_edge = -info["x_outer"]
    # Side lines between the bypass and each drain's channel, on metal2 (the trim lines cross on metal1): the
    # source (sa left, sb right) from R_s down to the pair, and vss from the resistor dummies down to the halves'
    # supply return, which the pair and the LNA tie onto.
    x_s = (x_centre - 7.2, x_centre - 6.2)
    x_vss = (x_centre - 4.7, x_centre - 3.7)
    half_bottom = half.dbbox().bottom

    # LOADS AND SOURCE RESISTOR, THEN THE CENTRE-TAP BYPASS
    res = resistor_array(d, 0.0, x_s, x_vss)
    byp = anti_parallel(d, SIZES["c_byp"]["w"] * SIZES["c_byp"]["l"], 0.0, res["bottom"] - 1.0)
    for net, (x1, x2, y) in res["ct"].items():
        d.box("m3", x1, byp["plane_top"] - 1.0, x2, y)
    for sign in (-1, 1):  # bottom planes to the centre-tap planes of row B
        x1, x2 = sign * (x_centre + 1.6), sign * (x_centre - 9.5)
        d.box("m3", x1, max(info["y_b_bottom"], byp["plane_bottom"]), x2, min(info["y_b"] + 0.2, byp["plane_top"]))
    for sign in (-1, 1):
        x1, x2 = flank(sign, x_vss)
        d.box("m2", x1, res["y_r"] + 0.5, x2, info["y_vss"][0])
        d.cuts("m1", x1, info["y_vss"][0], x2, info["y_vss"][1])
        x1, x2 = flank(sign, (x_vss[0], x_centre + 2.0))  # onto the end of the half's return
        d.box("m1", x1, info["y_vss"][0], x2, info["y_vss"][1])

    # CROSS-COUPLED PAIR
    # Every unit in one orientation, so M1 and M2 have their fingers alike (18 one way, 12 the other). M1's units
    # take their gate contacts above the row and M2's below, so each gate bar stays on its own side. The tank
    # buses keep 1.4 um from the bypass planes (capm.11).
    pair = SIZES["pair"]
    finger = pair["w"] / pair["nf"]
    unit_nf = pair["nf"] // PAIR_UNITS
    order = "ABBA" * (PAIR_UNITS // 2)
    pitch = 6.5
    buses = {"tank_p": (2.7, 4.6), "sa": (0.3, 2.2), "sb": (-2.2, -0.3), "tank_n": (-4.6, -2.7)}
    y_pair = byp["plane_bottom"] - 1.4 - buses["tank_p"][1]
    units = []
    for index, kind in enumerate(order):
        x = (index - (len(order) - 1) / 2) * pitch
        top = kind == "A"
        units.append((kind, Mos(d, finger, pair["l"], unit_nf, x, y_pair, topc=int(top), botc=int(not top),
                               device=pair["device"])))
    span = (units[0][1].xs[0] - 0.3, units[-1][1].xs[-1] + 0.3)
    for name, (y1, y2) in buses.items():
        d.box("m2", span[0], y_pair + y1, span[1], y_pair + y2)
    for name in ("sa", "sb"):  # inner nets that benches probe
        d.label("m2", name, 0.0, y_pair + sum(buses[name]) / 2)
    for kind, mos in units:
        source, drain = ("sa", "tank_p") if kind == "A" else ("sb", "tank_n")
        mos.vias({0, 2, 4}, y_pair + buses[source][0], y_pair + buses[source][1])
        mos.vias({1, 3, 5}, y_pair + buses[drain][0], y_pair + buses[drain][1])
    pads_top = [p for kind, mos in units for p in mos.top_pads]
    pads_bottom = [p for kind, mos in units for p in mos.bottom_pads]
    x_conn = span[1] + 1.5
    d.box("m1", min(p.left for p in pads_top), pads_top[0].bottom, x_conn + 0.5, pads_top[0].top)  # M1 gates
    d.box("m1", -x_conn - 0.5, pads_bottom[0].bottom, max(p.right for p in pads_bottom), pads_bottom[0].top)
    # cross-coupling at the row ends: M2's gates to tank_p on the left, M1's to tank_n on the right
    d.box("m2", -x_conn - 0.5, pads_bottom[0].bottom - 0.3, -x_conn + 0.5, y_pair + buses["tank_p"][1])
    d.box("m2", -x_conn - 0.5, y_pair + buses["tank_p"][0], span[0], y_pair + buses["tank_p"][1])
    d.box("m1", -x_conn - 0.5, pads_bottom[0].bottom - 0.3, -x_conn + 0.5, pads_bottom[0].top)
    d.cuts("m1", -x_conn - 0.5, pads_bottom[0].bottom - 0.3, -x_conn + 0.5, pads_bottom[0].top)
    d.box("m2", x_conn - 0.5, y_pair + buses["tank_n"][0], x_conn + 0.5, pads_top[0].top + 0.3)
    d.box("m2", span[1], y_pair + buses["tank_n"][0], x_conn + 0.5, y_pair + buses["tank_n"][1])
    d.box("m1", x_conn - 0.5, pads_top[0].bottom, x_conn + 0.5, pads_top[0].top + 0.3)
    d.cuts("m1", x_conn - 0.5, pads_top[0].bottom, x_conn + 0.5, pads_top[0].top + 0.3)
    # substrate tie under the row on metal1, out to the vss side lines; the dummies at both ends sit on it
    tie = (y_pair - 8.0, y_pair - 7.4)
    d.ptap(-x_conn - 6.5, tie[0], x_conn + 6.5, tie[1])
    d.box("m1", -x_vss[1], tie[1] + 0.2, x_vss[1], tie[1] + 0.7)
    for sign in (-1, 1):
        x1, x2 = flank(sign, x_vss)
        d.cuts("m1", x1, tie[1] + 0.2, x2, tie[1] + 0.7)
        dummy = Mos(d, finger, pair["l"], unit_nf, sign * (x_conn + 4.5), y_pair, topc=1, botc=0,
                    device=pair["device"])
        d.box("m1", dummy.xs[0] - 0.145, tie[1] + 0.2, dummy.xs[-1] + 0.145, dummy.top_pads[0].top)
    # drains on metal3 out to the channels, then metal4 up to the tank nodes
    for sign, name in ((-1, "tank_p"), (1, "tank_n")):
        y1, y2 = y_pair + buses[name][0], y_pair + buses[name][1]
        channel = sorted((sign * (x_centre - CHANNEL[0]), sign * (x_centre - CHANNEL[1])))
        d.stack("m2", "m3", sign * x_conn - 0.5, y1, sign * x_conn + 0.5, y2)
        d.box("m3", min(channel[0], sign * x_conn), y1, max(channel[1], sign * x_conn), y2)
        d.stack("m3", "m4", channel[0], y1, channel[1], y2)
        d.box("m4", channel[0], y1, channel[1], -0.5)
        d.cuts("m4", channel[0], info["y_a"] + 1.0, channel[1], -0.5)
    # R_s's ends from the side lines into the source buses on metal3
    for sign, name in ((-1, "sa"), (1, "sb")):
        y1, y2 = y_pair + buses[name][0], y_pair + buses[name][1]
        xs = flank(sign, x_s)
        d.box("m2", xs[0], y1, xs[1], res[name][1])
        d.stack("m2", "m3", xs[0], y1, xs[1], y2)
        d.box("m3", min(xs[0], sign * 20.0), y1, max(xs[1], sign * 20.0), y2)

    # LNA HALVES AND MIRROR REFERENCE
    # Islands of single fingers with the five reference fingers between them, one at the centre. Inside an
    # island the drain strips alternate sa and sb; the right side mirrors the left with sa and sb exchanged, so
    # each half gets 25 fingers. Every strip rises above the diffusion to the bus of its net.
    lna = SIZES["m0"]
    swap = {"a": "b", "b": "a", "S": "S"}
    left = [LNA_ISLANDS[0], "r", LNA_ISLANDS[1], "r", LNA_ISLANDS[2]]
    right = ["".join(swap[c] for c in reversed(part)) if part != "r" else "v" for part in reversed(left)]
    nets = {"a": "sa", "b": "sb", "S": "rf_lna", "r": ["ref", "vss"], "v": ["vss", "ref"]}
    parts = [nets[part] if part in "rv" else [nets[c] for c in part] for part in left + ["r"] + right]
    widths = [Mos.width(d, lna["w"], lna["l"], len(part) - 1, topc=0, botc=1) for part in parts]
    x = -(sum(widths) + LNA_GAP * (len(parts) - 1)) / 2
    y_lna = tie[0] - 0.6 - 6.2 - lna["w"] / 2  # the top bus 0.6 under the pair's tie
    devices = []
    for part, width in zip(parts, widths):
        devices.append((part, Mos(d, lna["w"], lna["l"], len(part) - 1, x + width / 2, y_lna, topc=0, botc=1)))
        x += width + LNA_GAP
    count = {net: sum(1 for part, _ in devices for k in range(len(part) - 1) if net in part[k:k + 2])
             for net in ("sa", "sb", "ref")}
    if count != {"sa": SIZES["m0"]["m"], "sb": SIZES["m0"]["m"], "ref": SIZES["m_ref"]["count"]}:
        sys.exit(f"LNA fingers drawn {count}")
    top = max(mos.diff.top for _, mos in devices)
    lna_buses = {name: (top + 0.6 + 1.2 * k, top + 1.4 + 1.2 * k)
                 for k, name in enumerate(("vss", "rf_lna", "sa", "sb", "ref"))}
    x_first, x_last = devices[0][1].xs[0], devices[-1][1].xs[-1]
    for name, (y1, y2) in lna_buses.items():
        d.box("m2", x_first - 0.2, y1, x_last + 0.2, y2)
    for part, mos in devices:
        for index, net in enumerate(part):
            y1, y2 = lna_buses[net]
            d.box("m1", mos.xs[index] - 0.145, mos.ys[0], mos.xs[index] + 0.145, y2)
            mos.vias({index}, y1, y2)
    d.label("m2", "ref", x_first + 2.0, sum(lna_buses["ref"]) / 2)
    pads = [pad for _, mos in devices for pad in mos.bottom_pads]
    bar = db.DBox(pads[0].left - 0.3, pads[0].bottom, pads[-1].right + 0.3, pads[0].top)
    d.box("m1", bar.left, bar.bottom, bar.right, bar.top)
    # substrate tie under the gate bar, on metal1 out to the vss side lines, and on the centre reference's source
    tie_lna = (bar.bottom - 2.4, bar.bottom - 1.8)
    x_tie = (devices[0][1].diff.left - 5.0, devices[-1][1].diff.right + 5.0)
    d.ptap(x_tie[0], tie_lna[0], x_tie[1], tie_lna[1])
    d.box("m1", -x_vss[1], tie_lna[1] + 0.2, x_vss[1], tie_lna[1] + 0.7)
    x_vss_lna = devices[len(devices) // 2][1].xs[1]
    d.box("m2", x_vss_lna - 0.3, tie_lna[1] + 0.2, x_vss_lna + 0.3, lna_buses["vss"][1])
    d.cuts("m1", x_vss_lna - 0.3, tie_lna[1] + 0.2, x_vss_lna + 0.3, tie_lna[1] + 0.7)
    for sign, mos in ((-1, devices[0][1]), (1, devices[-1][1])):
        x1, x2 = flank(sign, x_vss)
        d.cuts("m1", x1, tie_lna[1] + 0.2, x2, tie_lna[1] + 0.7)
        edge = mos.diff.left - 1.6 if sign < 0 else mos.diff.right + 1.6
        dummy_width = Mos.width(d, lna["w"], lna["l"], 2, topc=0, botc=1)
        dummy = Mos(d, lna["w"], lna["l"], 2, edge + sign * dummy_width / 2, y_lna, topc=0, botc=1)
        d.box("m1", dummy.xs[0] - 0.145, tie_lna[1] + 0.2, dummy.xs[-1] + 0.145, dummy.ys[1])
    # sa and sb: metal3 from the pair's source buses through the LNA's down to C_diff
    for sign, name in ((-1, "sa"), (1, "sb")):
        d.stack("m2", "m3", sign * 20.0 - 1.0, y_pair + buses[name][0], sign * 20.0 + 1.0, y_pair + buses[name][1])
        d.stack("m2", "m3", sign * 20.0 - 1.0, lna_buses[name][0], sign * 20.0 + 1.0, lna_buses[name][1])
    # vg from the gate bar's left end and rf_lna from its bus's right end, down to metal3 routes below the LNA
    route = (tie_lna[0] - 2.0, tie_lna[0] - 1.0)
    x_vg = bar.left + 0.6
    d.box("m1", x_vg - 0.3, bar.bottom - 0.6, x_vg + 0.3, bar.top)
    d.cuts("m1", x_vg - 0.3, bar.bottom - 0.6, x_vg + 0.3, bar.top)
    d.box("m2", x_vg - 0.3, route[0], x_vg + 0.3, bar.top)
    d.stack("m2", "m3", x_vg - 0.3, route[0], x_vg + 0.3, route[1])
    y1, y2 = lna_buses["rf_lna"]
    d.stack("m2", "m3", x_last - 0.8, y1, x_last + 0.2, y2)
    d.box("m3", x_last - 0.8, route[0], x_last + 0.2, y2)

    # BOTTOM ROW: C_GATE, C_DIFF AND C_S
    # C_diff stands in one row under the LNA, centred; the gate decoupling left of it and the match capacitor right,
    # all under the tank halves.
    y_band = half_bottom - 0.6  # capm top of the row
    cdiff = anti_parallel(d, SIZES["c_diff"]["w"] * SIZES["c_diff"]["l"], 0.0, y_band + GAP_ROWS, one_row=True)
    for sign in (-1, 1):
        d.box("m3", sign * 20.0 - 1.0, cdiff["plane_top"] - 1.0, sign * 20.0 + 1.0, y_pair + buses["sa"][1])
    x_drop = cdiff["right"] + 2.5  # vg and rf_lna come down beside C_diff
    # series match capacitor: rf_lna on the bottom plane, rf_in on metal5 below the units
    count, side = mim_units(SIZES["c_s"]["w"] * SIZES["c_s"]["l"] * SIZES["c_s"]["count"])
    x0 = x_drop + 4.0
    cs_units = [Mim(d, side, x0 + k * (side + CGAP), y_band - side) for k in range(count)]
    cs_right = max(u.m3.right for u in cs_units)
    cs_bottom = min(u.capm.bottom for u in cs_units)
    d.box("m3", x_drop, cs_bottom - 0.2, cs_right, y_band + 0.2)
    d.box("m3", x_last - 0.8, route[0], x_drop + 1.5, route[1])
    d.box("m3", x_drop, y_band, x_drop + 1.5, route[1])
    y_rf = (cs_bottom - 7.0, cs_bottom - 3.0)
    for unit in cs_units:
        d.box("m4", unit.top.left, y_rf[0], unit.top.right, unit.top.bottom + 1.0)
        d.cuts("m4", unit.top.left, y_rf[0], unit.top.right, y_rf[1])
    d.box("m5", x0, y_rf[0], cs_right, y_rf[1])
    # gate decoupling: vss on the bottom plane, vg from the top plates up to a landing under the tank half
    count, side = SIZES["c_gate"]["count"], SIZES["c_gate"]["w"]
    x0 = -x_drop - 4.0 - M3_RIGHT
    cg_units = [Mim(d, side, x0 - (k + 1) * side - k * CGAP, y_band - side) for k in range(count)]
    cg_left = min(u.m3.left for u in cg_units)
    cg_bottom = min(u.capm.bottom for u in cg_units) - 0.2
    d.box("m3", cg_left, cg_bottom, max(u.m3.right for u in cg_units), y_band + 0.2)
    y_vg = (y_band + 1.0, y_band + 2.4)
    for unit in cg_units:
        d.box("m4", unit.top.left, unit.top.top - 1.0, unit.top.right, y_vg[1])
    d.box("m4", min(u.top.left for u in cg_units), y_vg[0], -x_drop, y_vg[1])
    d.stack("m3", "m4", -x_drop - 1.5, y_vg[0], -x_drop, y_vg[1])
    d.box("m3", -x_drop - 1.5, y_vg[0], -x_drop, route[1])
    d.box("m3", -x_drop - 1.5, route[0], x_vg + 0.3, route[1])

    # SUPPLY RETURN: metal1 and metal2 bus along the bottom edge, to the halves' returns at the outer edges
    y_bottom = min(cdiff["bottom"], y_rf[0], cg_bottom) - 4.0
    vss = (y_bottom, y_bottom + 3.0)
    d.stack("m1", "m2", -x_edge, vss[0], x_edge, vss[1])
    d.stack("m2", "m3", cg_left, vss[0], cg_left + 4.0, vss[1])
    d.box("m3", cg_left, vss[0], cg_left + 4.0, cg_bottom + 1.0)
    for sign in (-1, 1):
        x = sign * (x_edge - 0.5)
        d.box("m2", x - 0.5, vss[0], x + 0.5, info["y_vss"][1])
        d.box("m1", x - 0.5, info["y_vss"][0], x + 0.5, info["y_vss"][1])
        d.cuts("m1", x - 0.5, info["y_vss"][0], x + 0.5, info["y_vss"][1])

    # TRIM LINES ACROSS THE AXIS
    for y1, y2 in info["t_lines"]:
        d.box("m1", -x_centre - 0.5, y1, x_centre + 0.5, y2)

    # PORTS
    mid = lambda a, b: (a + b) / 2
    ct, tank = info["ct_tab"], info["tank_tab"]
    for sign, suffix in ((1, "p"), (-1, "n")):
        d.label("m5", f"ct_{suffix}", sign * mid(ct[0], ct[2]), ct[3] - 1.0)
        d.label("m5", f"tank_{suffix}", sign * info["tank_units"][1].capm.center().x, tank[3] - 1.0)
    for bit, (y1, y2) in enumerate(info["t_lines"]):
        d.label("m1", f"t{bit}", -x_edge + 1.0, mid(y1, y2))
    d.label("m2", "vss", 0.0, mid(*vss))
    d.label("m5", "rf_in", mid(cs_units[0].capm.left, cs_right), mid(*y_rf))
    d.label("m3", "rf_lna", mid(cs_units[0].capm.left, cs_right), mid(cs_bottom, y_band))
    d.label("m3", "vg", -x_drop - 0.75, mid(*route))
    d.box("boundary", -x_edge, y_bottom, x_edge, 0.0)
    return d, info


# COIL STRAPS
def sheet_resistances():
    """Metal sheet and cut resistances in ohms from the kit's Magic technology file."""
    text = (PDK / "libs.tech/magic/sky130A.tech").read_text()
    found = {}
    for metal, number in (("m3", 3), ("m4", 4), ("m5", 5)):
        found[metal] = float(re.search(rf"resist \(allm{number}\)/metal{number}\s+(\d+)", text)[1]) / 1000
    for cut in ("via3", "via4"):
        found[cut] = float(re.search(rf"contact {cut}\s+(\d+)", text)[1]) / 1000
    return found


def strap_resistance(d, info):
    """Series resistance of each coil half's straps, from its pins to the farthest unit of the tank MIM, taken
    as if the whole resonant current ran that far (an upper bound)."""
    sheet = sheet_resistances()
    units = info["tank_units"]
    band = info["band"]
    pin_x = units[1].capm.center().x
    tank = sheet["m5"] * max(abs(pin_x - u.capm.center().x) for u in units) / (band[3] - band[1])
    extension = sheet["m4"] * (band[3] - units[0].top.top) / units[0].top.width() / len(units)
    cuts4 = math.floor((band[3] - 0.5 - band[1] - 0.4) / 1.7) * math.floor((units[0].top.width() - 0.4) / 1.7)
    tank += extension + sheet["via4"] / (cuts4 * len(units))
    tab = info["ct_tab"]
    tab_width, tab_height = tab[2] - tab[0], tab[3] - tab[1]
    stack_cuts = math.floor((tab_width - 0.64) / 1.7) * math.floor((tab_height - 0.64) / 1.7)
    via3_cuts = math.floor((tab_width - 0.18) / 0.45) * math.floor((tab_height - 0.18) / 0.45)
    centre_tap = (sheet["m5"] * tab_height / 2 / tab_width + sheet["via4"] / stack_cuts + sheet["via3"] / via3_cuts
                  + sheet["m3"] * max(abs(u.capm.center().x - (tab[0] + tab[2]) / 2) for u in units)
                  / info["ct_plane_height"])
    return tank, centre_tap


if __name__ == "__main__":
    out = ROOT / "build" / "layout"
    (out / "devices").mkdir(parents=True, exist_ok=True)
    drawing, info = build(out / "devices")
    drawing.layout.write(str(out / "core.gds"))
    print(f"wrote {out / 'core.gds'}")
    box = drawing.top.dbbox()
    print(f"core {box.width():.1f} um by {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")
    tank, centre_tap = strap_resistance(drawing, info)
    print(f"coil straps a half, pins to the farthest tank MIM unit: tank pin {tank * 1e3:.0f} mohm, "
          f"centre-tap pin {centre_tap * 1e3:.0f} mohm, series {(tank + centre_tap) * 1e3:.0f} mohm (budget 500)")
