#!/usr/bin/env python3
"""Gain bench: source EMF to differential IF, with a -50 dBm tone 1 MHz above the trimmed LO."""
import math

import harness
from measure import mixer, oscillator

EMF_V = 2e-3  # -50 dBm available from 50 ohm
OFFSET_HZ = 1e6
# Two whole IF periods after the LO has settled, with room for an IF down to 0.95 MHz. Over the four corners'
# records of a sign-off run, a 4 us window moved the gain by at most 0.007 dB.
RECORD_S = (1.4e-6, 3.5e-6)

try:
    vdd = harness.environment()["vdd"]
    code, search_hz, _ = harness.search(vdd)
    tone_hz = search_hz + OFFSET_HZ
    data = harness.simulate("gain", harness.fixture(vdd, code, rf_hz=tone_hz, rf_volts=EMF_V), RECORD_S[1],
                            ["lo", "ifd"], [harness.LO_LET, "ifd = v(if_p) - v(if_n)"],
                            [*harness.LO_SAVES, "v(if_p)", "v(if_n)"])
    # The IF is read at the tone less the LO measured in this record, never at an assumed 1 MHz.
    lo_hz = oscillator.frequency(data["time"], data["lo"], *RECORD_S)
    if_hz = tone_hz - lo_hz
    amplitude = mixer.tone_amplitude(data["time"], data["ifd"], abs(if_hz), *RECORD_S)
    lo_peak = oscillator.smallest_peak(data["time"], data["lo"], *RECORD_S)
    # the IF's DC level over the same whole IF periods that the DFT reads
    periods = int((RECORD_S[1] - RECORD_S[0]) * abs(if_hz))
    offset = mixer.average(data["time"], data["ifd"], RECORD_S[1] - periods / abs(if_hz), RECORD_S[1])
    early_hz = oscillator.frequency(data["time"], data["lo"], RECORD_S[0], RECORD_S[0] + 1e-6)
    late_hz = oscillator.frequency(data["time"], data["lo"], RECORD_S[1] - 1e-6, RECORD_S[1])
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {code}")
print(f"lo_mhz = {lo_hz / 1e6:.4f}")
print(f"if_mhz = {if_hz / 1e6:.4f}")
print(f"lo_drift_pct = {(late_hz / early_hz - 1) * 100:.4f}")
print(f"lo_mv = {lo_peak * 1e3:.1f}")
print(f"if_offset_mv = {offset * 1e3:.3f}")
print(f"cg_db = {20 * math.log10(amplitude / EMF_V):.3f}")
