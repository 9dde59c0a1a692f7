#!/usr/bin/env python3
"""Print the size of every front-end device from the budgets, using the gm/ID tables."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import TableError, operating_point, width_for  # noqa: E402

F_LO = 433.92e6
OMEGA = 2 * math.pi * F_LO
MIM_F_PER_UM2 = 2e-15
HIGH_PO_OHM_SQ = 325.0
HIGH_PO_HEAD_OHM_UM = 345.8

TYPICAL = "tt_1v80_27"
SLOW_HOT = "ss_1v62_85"

# BUDGETS
STACK_A = 0.5e-3
HALF_A = STACK_A / 2
LNA_INPUT_OHM = 200.0
R_LOAD_OHM = 1.5e3
R_P_OHM = 1.10e3
STARTUP_MARGIN = 2.5
TANK_HALF_F = 1 / (OMEGA ** 2 * 20e-9)
TRIM_STEP = 0.012
TRIM_LOSS_SHARE = 0.04
C_DIFF_F = 15e-12
FOLLOWER_A = 25e-6
VBN_A = 5e-6
REFERENCE_A = 10e-6


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_F_PER_UM2)


def high_po_length(resistance, width):
    head = HIGH_PO_HEAD_OHM_UM / (width + 0.156)
    return (resistance - head) * width / HIGH_PO_OHM_SQ - 0.247


def row(name, text):
    print(f"{name:<28} {text}")


def main():
    # LNA HALVES
    gm_target = 1 / LNA_INPUT_OHM / 2
    for gm_over_id in (8, 9, 10):
        width, point = width_for("nfet_01v8", TYPICAL, 0.5, gm_over_id, HALF_A, vds=0.6, vsb=0.0)
        row(f"lna half gm/ID {gm_over_id}", f"W {width:.1f} um, gm+gmb {(point['gm'] + point['gmbs']) * 1e3:.2f} mS "
            f"(target {gm_target * 1e3:.2f}), vgs {point['vgs']:.3f} V")
    width, point = width_for("nfet_01v8", TYPICAL, 0.5, 9, HALF_A, vds=0.6, vsb=0.0)
    row("bias reference unit", f"W {width * REFERENCE_A / HALF_A:.2f} um for {REFERENCE_A * 1e6:.0f} uA (ratio 25)")

    # CROSS-COUPLED PAIR
    need = STARTUP_MARGIN * 2 / R_P_OHM
    for corner in (SLOW_HOT, TYPICAL):
        for gm_over_id in (14, 16, 18):
            try:
                width, point = width_for("nfet_01v8", corner, 0.5, gm_over_id, HALF_A, vds=0.6, vsb=0.8)
            except TableError as error:
                row(f"pair {corner} gm/ID {gm_over_id}", f"not reached ({error})")
                continue
            row(f"pair {corner} gm/ID {gm_over_id}", f"W {width:.0f} um, gm {point['gm'] * 1e3:.2f} mS "
                f"(start-up wants {need * 1e3:.2f}), cgg {point['cgg'] * 1e15:.0f} fF, gds {point['gds'] * 1e6:.0f} uS")

    # FOLLOWERS AND SINKS
    width, point = width_for("nfet_01v8", TYPICAL, 0.5, 20, FOLLOWER_A, vds=0.9, vsb=0.0)
    row("if follower", f"W {width:.1f} um, gm {point['gm'] * 1e3:.2f} mS, pole with 10 pF "
        f"{point['gm'] / (2 * math.pi * 10e-12) / 1e6:.1f} MHz")
    diode = operating_point("nfet_01v8", TYPICAL, 2.0, 0.8, 2.0, vds=0.8, vsb=0.0)
    row("vbn diode W 2 L 2", f"{diode['id'] * 1e6:.2f} uA at vgs 0.8 V (budget {VBN_A * 1e6:.0f} uA)")
    row("follower sink", f"W {2.0 * FOLLOWER_A / VBN_A:.0f} um L 2 um for {FOLLOWER_A * 1e6:.0f} uA")

    # PASSIVES
    row("R_A, R_B", f"w 2 um, l {high_po_length(R_LOAD_OHM, 2.0):.2f} um for {R_LOAD_OHM:.0f} ohm")
    row("R_s", f"w 2 um, l {high_po_length(2.2 * R_LOAD_OHM, 2.0):.2f} um for {2.2 * R_LOAD_OHM:.0f} ohm")
    row("C_diff half", f"{mim_side(C_DIFF_F / 2):.1f} um square, {C_DIFF_F / 2 * 1e12:.2f} pF "
        f"(2 pi f C_diff {OMEGA * C_DIFF_F * 1e3:.0f} mS)")
    c_bypass = C_DIFF_F * 2.2 * R_LOAD_OHM / (2 * R_LOAD_OHM)
    row("C_byp half", f"{mim_side(c_bypass / 2):.1f} um square, {c_bypass / 2 * 1e12:.2f} pF")
    row("C_S half", f"{mim_side(2.0e-12):.1f} um square, 2.0 pF (Q = 2 match: {1 / (OMEGA * 100) * 1e12:.2f} pF)")
    row("tank half", f"{TANK_HALF_F * 1e12:.2f} pF across 20 nH")

    # TRIM BANK
    unit = 2 * TRIM_STEP * TANK_HALF_F
    for bit in range(4):
        effective = unit * 2 ** bit
        reactance = 1 / (OMEGA * effective)
        loss_limit = R_P_OHM / 2 / (TRIM_LOSS_SHARE * 2 ** bit / 15)
        row(f"trim bit {bit}", f"MIM {mim_side(2 * effective):.1f} um square each, switch under "
            f"{reactance ** 2 / loss_limit:.1f} ohm, bias R {0.2e-6 / (2 * effective) / 1e3:.0f} kohm")


if __name__ == "__main__":
    main()
