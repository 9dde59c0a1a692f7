import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def uneven_times(stop, step, seed=0):
    """Time points from 0 to stop with steps that vary like a transient solver's."""
    rng = np.random.default_rng(seed)
    count = int(3 * stop / step) + 16
    steps = step * np.exp(rng.uniform(np.log(0.1), np.log(1.6), count))

    # short bursts of tiny steps, as around a breakpoint
    for start in rng.integers(0, count - 8, count // 200 + 1):
        steps[start:start + 6] *= 1e-3

    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < stop * (1 - 1e-12)]
    return np.append(times, stop)


def half_sines(peaks, frequency, times, delay=0.0):
    """Alternating half sines of the given peaks, one a half cycle, starting at delay; zero outside."""
    half = 0.5 / frequency
    phase = (times - delay) / half
    index = np.floor(phase).astype(int)
    inside = (index >= 0) & (index < len(peaks))
    values = np.zeros_like(times)
    signs = np.where(index % 2 == 0, 1.0, -1.0)
    amplitude = np.asarray(peaks, dtype=float)[np.clip(index, 0, len(peaks) - 1)]
    values[inside] = (signs * amplitude * np.sin(np.pi * (phase - index)))[inside]
    return values


def centres(count, frequency, delay=0.0):
    return delay + (np.arange(count) + 0.5) * 0.5 / frequency
