import math

import numpy as np

from kadlim import MeasureError, sweep_arrays

SOURCE_DENSITY = 18.2e-9                # two 10 kOhm source resistors at 27 C, V/rtHz


def density_at(frequency, density, target):
    """Noise density at the target frequency, interpolated on log-log axes."""
    frequency, density = sweep_arrays(frequency, np.asarray(density, dtype=float), 2, "noise")
    if not (density > 0).all():
        raise MeasureError("noise sweep holds a density that is not positive")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep "
                           f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return float(10 ** np.interp(math.log10(target), np.log10(frequency), np.log10(density)))


def remove_source(total, source=SOURCE_DENSITY):
    """Amplifier's own input noise with the source noise removed in quadrature."""
    if not source >= 0:
        raise MeasureError(f"source density {source:g} is negative")
    if not total > source:
        raise MeasureError(f"total density {total:g} V/rtHz is not above "
                           f"the source density {source:g} V/rtHz")
    return math.sqrt(total**2 - source**2)
