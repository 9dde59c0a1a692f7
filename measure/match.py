import numpy as np

from . import MeasurementError
from ._trace import number


def impedance(voltage, current):
    """Port impedance voltage / current, with current flowing into the port.

    Note that ngspice reports i(vsource) flowing into the source's positive node, so a port driven by a
    source sees the negative of it.
    """
    voltage = _complex(voltage, "voltage")
    current = _complex(current, "current")
    if voltage.shape != current.shape:
        raise MeasurementError(f"voltage has {voltage.size} points but current has {current.size}")
    if np.any(current == 0):
        raise MeasurementError("current is zero at some point")
    return voltage / current


def reflection_db(frequency, impedance, at, reference=50.0):
    """Reflection coefficient in dB of impedance against a real reference, interpolated at frequency at."""
    try:
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("frequency is not numeric") from None
    impedance = _complex(impedance, "impedance")
    at = number(at, "at", positive=True)
    reference = number(reference, "reference", positive=True)
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise MeasurementError("frequency and impedance must be one-dimensional and of equal length")
    if not np.all(np.isfinite(frequency)):
        raise MeasurementError("frequency contains non-finite values")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must increase")

    slack = 1e-9 * frequency[-1]
    if not frequency[0] - slack <= at <= frequency[-1] + slack:
        raise MeasurementError(f"{at} Hz is outside the data [{frequency[0]}, {frequency[-1]}]")
    if frequency.size == 1:
        value = impedance[0]
    else:
        value = complex(np.interp(at, frequency, impedance.real), np.interp(at, frequency, impedance.imag))
    if value == -reference:
        raise MeasurementError("impedance equals minus the reference, so the reflection is unbounded")
    magnitude = abs((value - reference) / (value + reference))
    if magnitude == 0:
        raise MeasurementError("reflection is exactly zero, so its level in dB is not finite")
    return 20 * np.log10(magnitude)


def _complex(values, name):
    try:
        values = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} contains non-finite values")
    return values
