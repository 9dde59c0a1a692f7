import numpy as np

from . import MeasurementError
from ._trace import clip, fourier_integral, number, trace, whole_periods, window


def _phasors(time, first, second, frequency, start, stop):
    # one window of whole periods ending at stop, shared by both traces so their phases compare
    time, first = trace(time, first, "first trace")
    _, second = trace(time, second, "second trace")
    frequency = number(frequency, "frequency", positive=True)
    start, stop = window(time, start, stop)
    period = 1 / frequency
    begin = max(stop - whole_periods(stop - start, period) * period, start)
    omega = 2 * np.pi * frequency
    result = []
    for value in (first, second):
        segment_time, segment_value = clip(time, value, begin, stop)
        result.append(2 * fourier_integral(segment_time, segment_value, omega) / (stop - begin))
    if not all(abs(component) > 0 for component in result):
        raise MeasurementError(f"no component at {frequency:.6g} Hz in one of the traces")
    return result


def lead_deg(time, reference, other, frequency, start, stop):
    """Phase by which other leads reference at frequency, in degrees within (-180, 180]."""
    first, second = _phasors(time, reference, other, frequency, start, stop)
    angle = float(np.degrees(np.angle(second / first)))
    return 180.0 if angle == -180.0 else angle


def image_rejection_db(ratio, phase_error_deg):
    """Image rejection of an ideal I/Q combiner fed by paths of amplitude ratio and phase error."""
    ratio = number(ratio, "amplitude ratio", positive=True)
    error = np.radians(number(phase_error_deg, "phase error"))
    wanted = 1 + 2 * ratio * np.cos(error) + ratio ** 2
    image = 1 - 2 * ratio * np.cos(error) + ratio ** 2
    if image <= 0:
        raise MeasurementError("paths in exact quadrature and balance leave no image to compare")
    return float(10 * np.log10(wanted / image))


def balance(time, if_i, if_q, frequency, start, stop, q_lead_deg=90.0):
    """Amplitudes, Q's lead, phase error and imbalance of the two IF paths at frequency, and the image
    rejection that they allow. q_lead_deg is the phase by which Q leads in exact quadrature (-90 for a tone
    below the LO)."""
    wanted = number(q_lead_deg, "wanted lead")
    if abs(abs(wanted) - 90) > 1e-9:
        raise MeasurementError(f"the wanted lead must be +90 or -90 degrees, not {wanted}")
    first, second = _phasors(time, if_i, if_q, frequency, start, stop)
    lead = float(np.degrees(np.angle(second / first)))
    error = (lead - wanted + 180) % 360 - 180
    ratio = abs(second) / abs(first)
    return {"amplitude_i": abs(first), "amplitude_q": abs(second), "q_lead_deg": lead,
            "phase_error_deg": error, "imbalance_db": float(20 * np.log10(ratio)),
            "image_rejection_db": image_rejection_db(ratio, error)}
