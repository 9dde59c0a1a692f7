#!/usr/bin/env python3
"""Supply bench: average supply current over whole LO periods from 2 us to 3 us, mid-scale trim, test mode off."""
import harness
from measure import oscillator, supply

STOP_S = harness.ENABLE_S + 3e-6
FROM_S = harness.ENABLE_S + 2e-6

try:
    vdd = harness.environment()["vdd"]
    data = harness.simulate("idd", harness.fixture(vdd, harness.MID_CODE), STOP_S, ["lo", "isupply"],
                            [harness.LO_LET, "isupply = -i(vdd)"], [*harness.LO_SAVES, "i(vdd)"])
    edges = oscillator.crossings(data["time"], data["lo"])
    edges = edges[edges >= FROM_S]
    current = supply.cycle_average(data["time"], data["isupply"], edges)
except (harness.SimulationError, harness.MeasurementError) as error:
    harness.fail(error)

print(f"idd_ma = {current * 1e3:.4f}")
