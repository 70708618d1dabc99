import numpy as np
import pytest

from kadlim import MeasureError
from kadlim import fit

VT = fit.thermal_voltage(27.0)


def test_thermal_voltage():
    assert fit.thermal_voltage(27.0) == pytest.approx(25.87e-3, rel=1e-3)
    assert fit.thermal_voltage(-40.0) == pytest.approx(20.09e-3, rel=1e-3)


def test_least_squares_line():
    x = np.linspace(0, 1, 11)
    params, errors = fit.least_squares(lambda p: p[0] * x + p[1] - (3 * x - 2), [1.0, 1.0])
    assert params == pytest.approx([3.0, -2.0], abs=1e-6)
    assert np.max(np.abs(errors)) < 1e-6


# GAIN STAGE

def test_tanh_stage_known_answer():
    vin = np.linspace(-0.3, 0.3, 301)
    vout = 0.25 * np.tanh(3.0 * (vin + 2e-3) / 0.25)
    gain, swing, offset = fit.tanh_stage(vin, vout)
    assert gain == pytest.approx(3.0, rel=1e-3)
    assert swing == pytest.approx(0.25, rel=1e-2)
    assert offset == pytest.approx(2e-3, abs=1e-5)


def test_tanh_stage_rejects_a_falling_transfer():
    vin = np.linspace(-0.3, 0.3, 301)
    with pytest.raises(MeasureError, match="rising zero crossings"):
        fit.tanh_stage(vin, -0.25 * np.tanh(3.0 * vin / 0.25))


def test_zero_crossing_needs_exactly_one():
    x = np.linspace(-1, 1, 21)
    assert fit.zero_crossing(x, x - 0.25) == pytest.approx(0.25)
    with pytest.raises(MeasureError, match="0 rising"):
        fit.zero_crossing(x, x + 5)
    with pytest.raises(MeasureError, match="3 rising"):
        fit.zero_crossing(x, np.sin(3 * np.pi * x))


def test_common_mode_swing_known_answer():
    vod = np.linspace(-0.25, 0.25, 51)
    voc = 0.014 - 0.015 * (vod / 0.25) ** 2
    assert fit.common_mode_swing(vod, voc, 0.25) == pytest.approx((0.014, -0.015))


@pytest.mark.parametrize("pole", [3e6, 36e6])
def test_single_pole_known_answer(pole):
    frequency = np.logspace(4, 9, 201)
    magnitude = 3.0 / np.sqrt(1 + (frequency / pole) ** 2)
    assert fit.single_pole(frequency, magnitude) == pytest.approx(pole, rel=5e-3)


def test_single_pole_needs_the_edge():
    frequency = np.logspace(4, 6, 21)
    with pytest.raises(MeasureError, match="never falls"):
        fit.single_pole(frequency, np.full(21, 3.0))


@pytest.mark.parametrize("share, mirror, pole", [(0.5, 6e3, 2e6), (0.4, 20e3, 600e3)])
def test_mirror_doublet_known_answer(share, mirror, pole):
    frequency = np.logspace(3, 8, 101)
    jf = 1j * frequency
    magnitude = np.abs(3e-7 * ((1 - share) + share / (1 + jf / mirror)) / (1 + jf / pole))
    found = fit.mirror_doublet(frequency, magnitude)
    assert found == pytest.approx((share, mirror, pole), rel=1e-3)


def test_mirror_doublet_needs_both_edges():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(MeasureError, match="no mirror step"):
        fit.mirror_doublet(frequency, 3e-7 / np.sqrt(1 + (frequency / 1e9) ** 2))
    with pytest.raises(MeasureError, match="not positive"):
        fit.mirror_doublet(frequency, np.zeros_like(frequency))


# RECTIFIER

def rectifier_sweeps(tail, ratio, slope, dibl, unequal=1.0):
    drive = np.linspace(-0.3, 0.3, 61)
    common = np.linspace(-0.01, 0.03, 21)
    drain = np.linspace(-0.75, -0.35, 9)
    vp = np.concatenate([drive / 2, common, np.zeros_like(drain)])
    vn = np.concatenate([-drive / 2, common, np.zeros_like(drain)])
    vdrain = np.concatenate([np.full_like(drive, -0.55), np.full_like(common, -0.55), drain])
    xp = np.exp((vp + dibl * vdrain) / (slope * VT))
    xn = unequal * np.exp((vn + dibl * vdrain) / (slope * VT))
    return vp, vn, vdrain, tail * (xp + xn) / (xp + xn + ratio)


def test_rectifier_law_known_answer():
    vp, vn, vdrain, current = rectifier_sweeps(1.45e-6, 1.9, 1.85, 0.024)
    params, error = fit.rectifier_law(vp, vn, vdrain, current, VT)
    assert params == pytest.approx((1.45e-6, 1.9, 1.85, 0.024), rel=1e-3)
    assert error < 1e-11


def test_rectifier_law_misses_a_lopsided_pair():
    vp, vn, vdrain, current = rectifier_sweeps(1.45e-6, 1.9, 1.85, 0.024, unequal=2.0)
    _, error = fit.rectifier_law(vp, vn, vdrain, current, VT)
    assert error > 30e-9


def test_rectifier_share_is_even_and_bounded():
    v = np.linspace(-0.5, 0.5, 11)
    share = fit.rectifier_share(v / 2, -v / 2, -0.5, 1.9, 1.85, 0.024, VT)
    assert share == pytest.approx(share[::-1])
    assert share[5] == pytest.approx(2 * np.exp(-0.012 / (1.85 * VT))
                                     / (2 * np.exp(-0.012 / (1.85 * VT)) + 1.9))
    assert np.all((share > 0) & (share < 1))
    assert fit.rectifier_share(np.array([40.0]), np.array([-40.0]), 0.0, 2, 1.5, 0, VT) == \
        pytest.approx(1.0)


@pytest.mark.parametrize("spoil, message", [
    (lambda current: np.where(np.arange(current.size) == 7, np.nan, current), "not finite"),
    (lambda current: -current, "not positive"),
    (lambda current: current[:-1], "differ in length"),
])
def test_rectifier_law_rejects_bad_data(spoil, message):
    vp, vn, vdrain, current = rectifier_sweeps(1.45e-6, 1.9, 1.85, 0.024)
    with pytest.raises(MeasureError, match=message):
        fit.rectifier_law(vp, vn, vdrain, spoil(current), VT)


# RSSI LOAD

def test_diode_law_known_answer():
    vsg = np.linspace(0.45, 0.6, 31)
    current = fit.ekv_current(vsg, 6.4e-6, 0.48, 1.7, VT)
    params, error = fit.diode_law(vsg, current, VT)
    assert params == pytest.approx((6.4e-6, 0.48, 1.7), rel=1e-3)
    assert error < 1e-6


def test_load_and_follower_laws_known_answer():
    current = np.linspace(4e-6, 13e-6, 37)
    vload = 0.015 + 64.7e3 * current - 2.8e8 * current**2
    assert fit.load_law(current, vload) == pytest.approx((0.015, 64.7e3, -2.8e8), rel=1e-6)
    vrssi = vload + 0.32 - 0.04 * (vload - 0.3) + 0.01 * (vload - 0.3) ** 2
    assert fit.follower_law(vload, vrssi) == pytest.approx((0.32, -0.04, 0.01), rel=1e-6)


# OFFSET LOOP

def test_tanh_limit_known_answer():
    x = np.linspace(-0.3, 0.3, 121)
    y = 46e-9 * np.tanh((x + 4e-3) / 0.12)
    assert fit.tanh_limit(x, y) == pytest.approx((46e-9, 0.12, 4e-3), rel=1e-4)


def test_tanh_limit_rejects_a_falling_transfer():
    x = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(MeasureError, match="does not rise"):
        fit.tanh_limit(x, -46e-9 * np.tanh(x / 0.12))
