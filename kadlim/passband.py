from dataclasses import dataclass

import numpy as np

from kadlim import MeasureError, sweep_arrays


@dataclass(frozen=True)
class Passband:
    gain_db: float                      # peak of the response
    peak_frequency: float
    low: float | None                   # -3 dB edges, None when the sweep holds no edge
    high: float | None


def _edge(frequency, gain, level, indices):
    # walk away from the peak, which is the first index, and interpolate on a log frequency axis
    indices = iter(indices)
    previous = next(indices)
    for index in indices:
        if gain[index] < level:
            where = np.log10(frequency[[previous, index]])
            fraction = (gain[previous] - level) / (gain[previous] - gain[index])
            return float(10 ** (where[0] + fraction * (where[1] - where[0])))
        previous = index
    return None


def passband(frequency, gain_db, drop_db=3.0):
    frequency, gain = sweep_arrays(frequency, np.asarray(gain_db, dtype=float), 3, "gain")
    if not np.isfinite(gain).all():
        raise MeasureError("gain is not finite")

    peak = int(np.argmax(gain))
    level = gain[peak] - drop_db
    low = _edge(frequency, gain, level, range(peak, -1, -1))
    high = _edge(frequency, gain, level, range(peak, frequency.size))
    return Passband(float(gain[peak]), float(frequency[peak]), low, high)
