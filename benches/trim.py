#!/usr/bin/env python3
"""Trim bench: the code whose LO lies nearest 433.92 MHz, its distance from it, and the bank's span."""
import harness

# The ends give only the bank's span, so they run as long as the search's probe. Code 15 at ss_1v62_85 is the
# latest to reach its full amplitude (0.43 us), and 0.6 to 0.9 us reads either end within 0.03% of the search
# window at every corner.

try:
    vdd = harness.environment()["vdd"]
    code, frequency, measured = harness.search(vdd)
    # the ends of the bank show that the switches turn on at this corner
    for end in (0, 15):
        if end not in measured:
            measured[end] = harness.lo_frequency(vdd, end, harness.PROBE_STOP_S, harness.PROBE_WINDOW_S, "span")
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"code = {code}")
print(f"f_mhz = {frequency / 1e6:.4f}")
print(f"error_pct = {abs(frequency - harness.TARGET_HZ) / harness.TARGET_HZ * 100:.4f}")
print(f"f_code0_mhz = {measured[0] / 1e6:.4f}")
print(f"f_code15_mhz = {measured[15] / 1e6:.4f}")
print(f"span_pct = {(measured[0] / measured[15] - 1) * 100:.3f}")
