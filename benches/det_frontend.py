#!/usr/bin/env python3
"""Detector trip on the whole front end: the LO from the tank, its amplitude set by a bench load that eases off."""
import harness
from measure import detector

CODE = harness.MID_CODE
VREF_PK = 1.15
VREF_THR = 1.176

# The LO starts unloaded, then the load brings it down below the trip and holds it there while the gates
# settle, and eases off so that the LO rises at about 30 mV/us, near the det bench's 32 mV/us. The load's
# conductance is worked out from the unloaded amplitude and R_p of the coils, so the amplitude only follows
# its target roughly, and the trip reads the tank's own peak at each strobe.
UNLOADED = 0.327
R_P = 1.1e3
LOAD_S = 1e-6
HOLD_S = 2.1e-6
STOP_S = 6.1e-6
TARGET_HOLD = 0.16
TARGET_STOP = 0.25
WINDOW_S = detector.WINDOW_S
RATE_SPAN_S = 0.5e-6


def test_pins(vdd):
    """det_en rises with the enable, as the sequencer raises it with bias_en; strobe and references as in det."""
    start, rise = harness.ENABLE_S, harness.ENABLE_S + 200e-12
    return ["* TEST MODE ON",
            f"vdet det_src 0 pwl(0 0 {start} 0 {rise} {vdd})", "rdet det_src det_en 1k",
            "* 50 MHz from 50 ohm into a kit buffer, as in the det bench",
            f"vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)", "rclk clk_src clk_pin 50",
            "cclk clk_pin 0 0.1p", "xclkbuf clk_pin 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2",
            f"vpk vref_pk_src 0 {VREF_PK}", "rpk vref_pk_src vref_pk 1k", "cpk vref_pk 0 10p",
            f"vthr vref_thr_src 0 {VREF_THR}", "rthr vref_thr_src vref_thr 1k", "cthr vref_thr 0 10p"]


def amplitude_load():
    # Purely differential, so the tank's common mode is left as the circuit makes it.
    target = (f"vtarget target 0 pwl(0 {UNLOADED} {LOAD_S} {UNLOADED} {LOAD_S + 0.1e-6} {TARGET_HOLD} "
              f"{HOLD_S} {TARGET_HOLD} {STOP_S} {TARGET_STOP})")
    load = (f"bload xfe.tank_p xfe.tank_n i = v(xfe.tank_p, xfe.tank_n) * "
            f"max({1 / R_P:.6g} * ({UNLOADED} / v(target) - 1), 0)")
    return "\n".join(["* AMPLITUDE LOAD", target, load])


try:
    vdd = harness.environment()["vdd"]
    body = harness.fixture(vdd, CODE, test_pins=test_pins(vdd)) + "\n" + amplitude_load()
    data = harness.simulate("det_frontend", body, STOP_S, ["v(cmp_clk)", "v(flag)", "lo", "cm"],
                            [harness.LO_LET, "cm = (v(xfe.tank_p) + v(xfe.tank_n)) / 2"],
                            [*harness.LO_SAVES, "v(cmp_clk)", "v(flag)"])
    time, lo, common = data["time"], data["lo"], data["cm"]

    # The unloaded LO trips the flag at once, so only the strobes from the end of the hold count.
    ramp = time >= HOLD_S
    strobe, flag = data["v(cmp_clk)"][ramp], data["v(flag)"][ramp]
    edges, decisions = detector.strobe_decisions(time[ramp], strobe, flag, vdd)
    if decisions[0]:
        raise harness.MeasurementError("the flag reads 1 at the end of the hold, so the hold is not below the trip")
    trip = detector.trip_amplitude(time[ramp], strobe, flag, lo[ramp], vdd)
    edge = edges[decisions.argmax()]
    # 2f ripple of the common mode at the trip and with the LO unloaded, just before the load comes on
    ripple = detector.peak_amplitude(time, common, edge - WINDOW_S, edge)
    ripple_unloaded = detector.peak_amplitude(time, common, LOAD_S - WINDOW_S, LOAD_S)
    before = detector.peak_amplitude(time, lo, edge - RATE_SPAN_S - WINDOW_S, edge - RATE_SPAN_S)
    after = detector.peak_amplitude(time, lo, edge + RATE_SPAN_S - WINDOW_S, edge + RATE_SPAN_S)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {CODE}")
print(f"trip_mv = {trip * 1e3:.2f}")
print(f"trip_us = {edge * 1e6:.3f}")
print(f"rise_mv_per_us = {(after - before) / (2 * RATE_SPAN_S) * 1e-3:.1f}")
print(f"cm_ripple_mv = {ripple * 1e3:.2f}")
print(f"cm_ripple_unloaded_mv = {ripple_unloaded * 1e3:.2f}")
