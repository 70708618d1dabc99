import numpy as np

from kadlim import MeasureError
from kadlim.wave import _check, crossings, duty_cycle, window


def supply_level(time, rail, start, stop):
    level = float(window(time, rail, start, stop).mean())
    if not level > 0:
        raise MeasureError(f"logic supply {level:g} V is not positive")
    return level


def rail_distance_pct(time, outputs, supply, start, stop):
    """Largest distance of any output's minimum from 0 or maximum from the supply, % of supply."""
    worst = 0.0
    for signal in outputs:
        inside = window(time, signal, start, stop)
        worst = max(worst, inside.min(), supply - inside.max())
    return float(100.0 * worst / supply)


def output_duty_pct(time, outputs, supply, start, stop):
    """The high time above half the supply farthest from 50%, over the outputs."""
    duties = [duty_cycle(time, np.asarray(signal, dtype=float) - supply / 2, start, stop)
              for signal in outputs]
    return max(duties, key=lambda duty: abs(duty - 50.0))


def crossing_errors(time, vdiff, signal, sense, supply, start, stop, period):
    """Half-supply crossings of signal minus the matching zero crossings of vdiff, s.

    sense is +1 where signal rises with vdiff and -1 where it falls. Returns the
    errors of the signal's rising and falling edges. Every zero crossing of vdiff
    needs a crossing of the signal within a quarter period.
    """
    signal = np.asarray(signal, dtype=float)
    up, down = crossings(time, vdiff, start, stop)
    if sense < 0:
        up, down = down, up
    time = np.asarray(time, dtype=float)
    rise, fall = crossings(time, signal - supply / 2, time[0], time[-1])

    errors = []
    for references, edges in ((up, rise), (down, fall)):
        if references.size < 2:
            raise MeasureError("fewer than two differential zero crossings in the window")
        if edges.size == 0:
            raise MeasureError("the logic input never crosses half the supply")
        nearest = edges[np.abs(edges[None, :] - references[:, None]).argmin(axis=1)]
        error = nearest - references
        if (np.abs(error) > period / 4).any():
            raise MeasureError("a zero crossing has no logic input edge within a quarter period")
        errors.append(error)
    return errors[0], errors[1]


def worst_skew(errors):
    """Largest crossing-time error over the (rising, falling) errors of every input, s."""
    return max(float(np.abs(error).max()) for pair in errors for error in pair)


def trip_point(sweep, signal, supply):
    """Sweep value where signal crosses half the supply, and +1 or -1 for its direction.

    Exactly one crossing is allowed, so a side that never switches or that rings over
    the sweep fails.
    """
    sweep, signal = _check(sweep, signal)
    level = np.asarray(signal, dtype=float) - supply / 2
    above = level > 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    if edges.size != 1:
        raise MeasureError(f"{edges.size} half-supply crossings over the sweep, one needed")
    k = edges[0]
    moment = sweep[k] + (sweep[k + 1] - sweep[k]) * (-level[k]) / (level[k + 1] - level[k])
    return float(moment), (1 if level[k + 1] > 0 else -1)


def swing_pct(signal, supply, sense):
    """Output change from the sweep's first to its last point, along sense, % of supply."""
    signal = np.asarray(signal, dtype=float)
    if signal.size < 2:
        raise MeasureError("fewer than two samples")
    return float(100.0 * sense * (signal[-1] - signal[0]) / supply)
