from dataclasses import dataclass

import numpy as np

from kadlim import MeasureError


@dataclass(frozen=True)
class Condition:
    signal: np.ndarray
    target: float
    tolerance: float
    relative: bool = False              # tolerance as a fraction of the final value


def _entry(time, condition):
    signal = np.asarray(condition.signal, dtype=float)
    if signal.shape != time.shape:
        raise MeasureError("time and signal differ in length")
    if not np.isfinite(signal).all():
        raise MeasureError("signal is not finite")
    band = condition.tolerance * (abs(signal[-1]) if condition.relative else 1.0)
    if not band > 0:
        raise MeasureError("tolerance band is not positive")

    deviation = signal - condition.target
    outside = np.abs(deviation) >= band
    if outside[-1]:
        return None
    if not outside.any():
        return time[0]

    # interpolate to where the signal enters the band for the last time
    last = int(np.flatnonzero(outside)[-1])
    edge = np.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def settle_time(time, conditions, start):
    """Time after start from which every condition holds to the end of the record.

    Returns None when the last sample still violates a condition.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("fewer than two samples")
    if not conditions:
        raise MeasureError("no settling condition")
    if not start < time[-1]:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the start {start:g} s")

    entries = [_entry(time, condition) for condition in conditions]
    if any(entry is None for entry in entries):
        return None
    return float(max(max(entries) - start, 0.0))
