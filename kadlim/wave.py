import math

import numpy as np

from kadlim import MeasureError


def _check(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal differ in length")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    return time, signal


def _cover(time, start, stop):
    if not stop > start:
        raise MeasureError(f"window stop {stop:g} s is not after its start {start:g} s")

    # allow for the nine digits that wrdata prints
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack:
        raise MeasureError(f"record starts at {time[0]:g} s, after the window start {start:g} s")
    if time[-1] < stop - slack:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the window stop {stop:g} s")


def window(time, signal, start, stop):
    """The samples of signal in [start, stop], after checking that the record covers it."""
    time, signal = _check(time, signal)
    _cover(time, start, stop)
    inside = signal[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two samples in the window")
    return inside


def peak_to_peak(time, signal, start, stop):
    inside = window(time, signal, start, stop)
    return float(inside.max() - inside.min())


def crossings(time, signal, start, stop):
    """Zero crossings in [start, stop] as (rising, falling) time arrays."""
    time, signal = _check(time, signal)
    _cover(time, start, stop)

    # a sample at exactly zero counts as below, so every edge is found once
    above = signal > 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    before, after = signal[edges], signal[edges + 1]
    moments = time[edges] + (time[edges + 1] - time[edges]) * (-before) / (after - before)

    rising = after > 0
    inside = (moments >= start) & (moments <= stop)
    return moments[rising & inside], moments[~rising & inside]


def duty_cycle(time, signal, start, stop):
    """Percent of time above zero over the whole cycles in the window."""
    rising, falling = crossings(time, signal, start, stop)
    cycles = rising.size - 1
    if cycles < 2:
        raise MeasureError(f"{max(cycles, 0)} whole cycles in the window, two needed")

    first, last = rising[0], rising[-1]
    falls = falling[(falling > first) & (falling < last)]
    if falls.size != cycles:
        raise MeasureError("rising and falling crossings do not alternate")
    high = falls.sum() - rising[:-1].sum()
    return float(100.0 * high / (last - first))


def period_average(time, signal, period, start, stop):
    """Mean over the most whole periods that fit in [start, stop], ending at stop."""
    time, signal = _check(time, signal)
    if not period > 0:
        raise MeasureError(f"period {period:g} s is not positive")
    _cover(time, start, stop)

    count = math.floor((stop - start) / period * (1 + 1e-9))
    if count < 1:
        raise MeasureError(f"window of {stop - start:g} s holds no whole period of {period:g} s")
    begin = max(stop - count * period, time[0])
    end = min(stop, time[-1])

    inside = (time > begin) & (time < end)
    span = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, signal)], signal[inside],
                             [np.interp(end, time, signal)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span))
    return float(area / (end - begin))


def drift_rate(time, signal, period, start, stop, periods=1):
    """Slope between averages of `periods` whole periods at the two ends of [start, stop], per second.

    Averaging whole periods drops a periodic ripple from both ends, so the slope is
    free of the bias that a straight-line fit through a ripple would carry.
    """
    if periods < 1:
        raise MeasureError(f"{periods} periods at each end, at least one needed")
    span = periods * period
    if not stop - start > span:
        raise MeasureError(f"window of {stop - start:g} s is too short for two ends of {span:g} s")
    early = period_average(time, signal, period, start, start + span)
    late = period_average(time, signal, period, stop - span, stop)
    return float((late - early) / (stop - start - span))


def balance_residual(duties, rates):
    """Duty change still to come after the last run, from the duty and drift of the first two.

    The offset loop balances when its integrator stops drifting. Two runs at different
    integrator presets give the duty change per unit of drift, and the drift of the last
    run must fall to zero, so the duty moves by -drift times that ratio.
    """
    if len(duties) != len(rates) or len(duties) < 3:
        raise MeasureError("three runs with a duty and a drift each are needed")
    change = rates[1] - rates[0]
    if change == 0:
        raise MeasureError("the first two runs drift equally, so no balance can be found")
    return float(-rates[-1] * (duties[1] - duties[0]) / change)
