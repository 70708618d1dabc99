import numpy as np

from kadlim import MeasureError

BOLTZMANN_OVER_Q = 8.617333262e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def _arrays(*columns, minimum=5):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    size = arrays[0].shape
    if any(array.ndim != 1 or array.shape != size for array in arrays):
        raise MeasureError("fit columns differ in length")
    if size[0] < minimum:
        raise MeasureError(f"{size[0]} points to fit, {minimum} needed")
    if not all(np.isfinite(array).all() for array in arrays):
        raise MeasureError("fit data are not finite")
    return arrays


def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt on a residual vector; returns the parameters and the last residual."""
    params = np.array(start, dtype=float)
    errors = residual(params)
    cost = errors @ errors
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((errors.size, params.size))
        for k in range(params.size):
            step = 1e-6 * max(abs(params[k]), 1e-6)
            moved = params.copy()
            moved[k] += step
            jacobian[:, k] = (residual(moved) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = params + change
            trial_errors = residual(trial)
            trial_cost = trial_errors @ trial_errors
            if np.isfinite(trial_cost) and trial_cost <= cost:
                params, errors, cost = trial, trial_errors, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return params, errors
        if np.all(np.abs(change) <= 1e-10 * np.maximum(np.abs(params), 1e-12)):
            break
    return params, errors


# GAIN STAGE

def zero_crossing(x, y):
    """x where y crosses zero rising, by linear interpolation."""
    x, y = _arrays(x, y, minimum=2)
    above = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if above.size != 1:
        raise MeasureError(f"{above.size} rising zero crossings, one expected")
    k = above[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def local_slope(x, y, at, half_width, degree=1):
    """Slope at `at` of a polynomial through the points within half_width of it."""
    x, y = _arrays(x, y, minimum=2)
    near = np.abs(x - at) <= half_width
    if near.sum() < degree + 2:
        raise MeasureError(f"fewer than {degree + 2} points within {half_width} of {at}")
    return float(np.polyfit(x[near] - at, y[near], degree)[-2])


def tanh_stage(vin, vout):
    """Gain, limited swing and input offset of vout = swing tanh(gain (vin + offset) / swing).

    The gain is the slope at the zero crossing and the offset is that crossing; only the
    swing is fitted, over the whole sweep.
    """
    vin, vout = _arrays(vin, vout)
    offset = -zero_crossing(vin, vout)
    # a cubic through +/-25 mV takes the slope of a tanh within 0.1% at a 0.25 V swing
    gain = local_slope(vin, vout, -offset, 25e-3, degree=3)
    if not gain > 0:
        raise MeasureError("stage transfer does not rise through zero")
    drive = gain * (vin + offset)

    def residual(params):
        return params[0] * np.tanh(drive / params[0]) - vout

    (swing,), _ = least_squares(residual, [np.max(np.abs(vout))])
    if not swing > 0:
        raise MeasureError("fitted swing is not positive")
    return gain, float(swing), offset


def common_mode_swing(vod, voc, swing):
    """Rest value and full-swing change of voc = cm_zero + cm_swing (vod / swing)^2."""
    vod, voc = _arrays(vod, voc)
    share = (vod / swing) ** 2
    basis = np.column_stack([np.ones_like(share), share])
    (cm_zero, cm_swing), *_ = np.linalg.lstsq(basis, voc, rcond=None)
    return float(cm_zero), float(cm_swing)


def single_pole(frequency, magnitude):
    """The -3 dB frequency of a low-pass response, relative to its first point."""
    frequency, magnitude = _arrays(frequency, magnitude, minimum=3)
    if (np.diff(frequency) <= 0).any():
        raise MeasureError("frequencies are not increasing")
    edge = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < edge)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB")
    k = below[0]
    if k == 0:
        raise MeasureError("response starts below its own edge")
    ratio = (edge - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    return float(np.exp(np.log(frequency[k - 1])
                        + ratio * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def mirror_doublet(frequency, magnitude):
    """Mirror share, mirror pole and input pole of |g0 ((1 - a) + a / (1 + jf/fm)) / (1 + jf/fp)|."""
    frequency, magnitude = _arrays(frequency, magnitude, minimum=8)
    if (np.diff(frequency) <= 0).any():
        raise MeasureError("frequencies are not increasing")
    if (magnitude <= 0).any():
        raise MeasureError("response is not positive")
    shelf = np.nonzero(magnitude < 0.85 * magnitude[0])[0]
    edge = np.nonzero(magnitude < 0.3 * magnitude[0])[0]
    if shelf.size == 0 or edge.size == 0:
        raise MeasureError("response has no mirror step and input edge")

    def response(params):
        gain, share, log_mirror, log_pole = params
        jf = 1j * frequency
        return np.abs(gain * ((1 - share) + share / (1 + jf / np.exp(log_mirror)))
                      / (1 + jf / np.exp(log_pole)))

    def residual(params):
        return np.log(response(params) / magnitude)

    # Fit only up to the input edge, because the OTA's further poles steepen the roll-off there.
    frequency, magnitude = frequency[:edge[0] + 1], magnitude[:edge[0] + 1]
    start = [magnitude[0], 0.5, np.log(frequency[shelf[0]]), np.log(frequency[-1])]
    (gain, share, log_mirror, log_pole), errors = least_squares(residual, start)
    if not 0 < share < 1 or np.max(np.abs(errors)) > 0.1:
        raise MeasureError("response does not fit a mirror doublet and one pole")
    return float(share), float(np.exp(log_mirror)), float(np.exp(log_pole))


# RECTIFIER

def rectifier_share(vp, vn, vdrain, ratio, slope, dibl, vt):
    """Share of the tail in the input pair, as in kadlim_rect.va."""
    thermal = slope * vt
    xp = (vp + dibl * vdrain) / thermal
    xn = (vn + dibl * vdrain) / thermal
    top = np.maximum(xp, xn)
    pair = np.exp(xp - top) + np.exp(xn - top)
    return pair / (pair + ratio * np.exp(-top))


def rectifier_law(vp, vn, vdrain, ipair, vt):
    """Tail, reference ratio, slope factor and drain coefficient of a rectifier.

    vp and vn are the gate voltages from vref, vdrain the isum voltage from vdd, ipair the
    pair's current into isum. Returns the parameters and the largest error in amperes.
    """
    vp, vn, vdrain, ipair = _arrays(vp, vn, vdrain, ipair, minimum=8)
    if not (ipair > 0).all():
        raise MeasureError("rectifier current is not positive")
    scale = np.max(ipair)

    def residual(params):
        tail, ratio, slope, dibl = params
        return (tail * rectifier_share(vp, vn, vdrain, ratio, slope, dibl, vt) - ipair) / scale

    params, errors = least_squares(residual, [1.05 * scale, 2.0, 1.5, 0.02])
    tail, ratio, slope, dibl = params
    if not (tail > 0 and ratio > 0 and slope > 0):
        raise MeasureError("rectifier fit left its range")
    return (float(tail), float(ratio), float(slope), float(dibl)), float(scale * np.max(np.abs(errors)))


# RSSI LOAD

def ekv_current(vsg, i_spec, vt0, slope, vt):
    return i_spec * np.log1p(np.exp((vsg - vt0) / (2 * slope * vt))) ** 2


def diode_law(vsg, current, vt):
    """i_spec, vt0 and slope of the summing diode, fitted on the logarithm of its current."""
    vsg, current = _arrays(vsg, current)
    if not (current > 0).all():
        raise MeasureError("diode current is not positive")

    def residual(params):
        with np.errstate(invalid="ignore", divide="ignore", over="ignore"):
            return np.log(ekv_current(vsg, *params, vt) / current)

    params, errors = least_squares(residual, [2 * np.max(current), np.min(vsg), 1.4])
    if not (params[0] > 0 and params[2] > 0):
        raise MeasureError("diode fit left its range")
    return tuple(float(value) for value in params), float(np.max(np.abs(errors)))


def load_law(current, vload):
    """load_zero, r_trans and r_square of vload = load_zero + r_trans i + r_square i^2."""
    current, vload = _arrays(current, vload, minimum=4)
    basis = np.column_stack([np.ones_like(current), current, current**2])
    (load_zero, r_trans, r_square), *_ = np.linalg.lstsq(basis, vload, rcond=None)
    return float(load_zero), float(r_trans), float(r_square)


def follower_law(vload, vrssi, centre=0.3):
    """shift, shift_slope and shift_curve of
    vrssi = vload + shift + shift_slope (vload - centre) + shift_curve (vload - centre)^2."""
    vload, vrssi = _arrays(vload, vrssi, minimum=4)
    shift_curve, shift_slope, shift = np.polyfit(vload - centre, vrssi - vload, 2)
    return float(shift), float(shift_slope), float(shift_curve)


# OFFSET LOOP

def tanh_limit(x, y):
    """limit, scale and offset of y = limit tanh((x + offset) / scale)."""
    x, y = _arrays(x, y)
    limit = np.max(np.abs(y))
    slope = local_slope(x, y, 0.0, (x.max() - x.min()) / 16)
    if not slope > 0:
        raise MeasureError("transfer does not rise through zero")

    def residual(params):
        return (params[0] * np.tanh((x + params[2]) / params[1]) - y) / limit

    params, _ = least_squares(residual, [limit, limit / slope, 0.0])
    if not (params[0] > 0 and params[1] > 0):
        raise MeasureError("tanh fit left its range")
    return float(params[0]), float(params[1]), float(params[2])
