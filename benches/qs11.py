#!/usr/bin/env python3
"""Quadrature S11 bench: input reflection at 433.92 MHz into 50 ohm, both LOs at their symmetric equilibrium."""
import harness
import qharness
from measure import match, waveform

try:
    vdd = harness.environment()["vdd"]
    body = qharness.fixture(vdd, harness.MID_CODE, imbalance=0).replace("vrf rf_src 0 0", "vrf rf_src 0 dc 0 ac 1")
    body = body.replace(f"pwl(0 0 {harness.ENABLE_S} 0 {harness.ENABLE_S + 200e-12} {vdd})", f"{vdd}")
    table = harness.run_deck("s11", body, ["op", "ac lin 101 383.92e6 483.92e6", "let iport = -i(vrf)",
                                            "wrdata s11.txt v(rf_in) iport"], "s11.txt")
    data = waveform.read_complex_table(table)
    impedance = match.impedance(data["v(rf_in)"], data["iport"])
    s11 = match.reflection_db(data["frequency"], impedance, harness.TARGET_HZ)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"s11_db = {s11:.3f}")
