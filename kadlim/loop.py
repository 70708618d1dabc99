from dataclasses import dataclass

import numpy as np

from kadlim import MeasureError, sweep_arrays


@dataclass(frozen=True)
class Margin:
    phase_deg: float
    frequency: float                    # unity-gain crossover, Hz


def phase_margin(frequency, real, imag):
    """Phase margin of a loop gain L, positive real at low frequency.

    Returns None when |L| stays below 1 over the whole sweep.
    """
    gain = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    frequency, gain = sweep_arrays(frequency, gain, 2, "loop gain")

    magnitude = np.abs(gain)
    if not np.isfinite(magnitude).all() or (magnitude == 0).any():
        raise MeasureError("loop gain is zero or not finite")

    # an inverted loop would read 180 degrees off and could pass
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive real at the lowest frequency; "
                           "check its sign")

    if magnitude.max() < 1:
        return None
    if magnitude[-1] >= 1:
        raise MeasureError(f"loop gain is still above 1 at {frequency[-1]:g} Hz")

    # FIRST CROSSOVER
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude >= 1
    index = int(np.flatnonzero(above[:-1] & ~above[1:])[0])
    level = np.log10(magnitude[index:index + 2])
    fraction = level[0] / (level[0] - level[1])
    where = np.log10(frequency[index:index + 2])
    crossover = 10 ** (where[0] + fraction * (where[1] - where[0]))
    angle = phase[index] + fraction * (phase[index + 1] - phase[index])
    return Margin(phase_deg=float(180.0 + angle), frequency=float(crossover))
