import numpy as np


class MeasureError(Exception):
    """Raised when a result cannot give a trustworthy figure."""


def sweep_arrays(frequency, values, minimum, what):
    """Frequency and values of a sweep as arrays, checked for shape and a rising frequency."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise MeasureError(f"frequency and {what} differ in length")
    if frequency.size < minimum:
        raise MeasureError(f"fewer than {minimum} {what} points")
    if not (frequency > 0).all() or (np.diff(frequency) <= 0).any():
        raise MeasureError("frequencies are not positive and increasing")
    return frequency, values
