import numpy as np
import pytest

from kadlim import MeasureError
from kadlim.rssi import fit_line

LEVELS = np.arange(-70.0, -10.0, 10.0)
SLOPE = 25e-3                           # V/dB
INTERCEPT = -95.0                       # dBV

# deviations with no mean and no trend leave the best-fit line where it was,
# and the 5 is the outlier that sets the conformity
PATTERN = np.array([5.0, -4.0, -3.0, -1.0, 2.0, 1.0]) * 2e-3


def ideal(levels):
    return SLOPE * (levels - INTERCEPT)


def test_exact_line():
    line = fit_line(LEVELS, ideal(LEVELS))
    assert line.slope_mv_per_db == pytest.approx(25.0)
    assert line.intercept_dbv == pytest.approx(-95.0)
    assert line.conformity_db == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("pattern", [PATTERN, PATTERN[::-1], -PATTERN, -PATTERN[::-1]])
def test_outlier_first_and_last(pattern):
    line = fit_line(LEVELS, ideal(LEVELS) + pattern)
    assert line.slope_mv_per_db == pytest.approx(25.0)
    assert line.intercept_dbv == pytest.approx(-95.0)
    assert line.conformity_db == pytest.approx(10e-3 / SLOPE)


def test_single_outlier_moves_the_line():
    # one point 30 mV low at the top of seven levels; residual and slope
    # follow from the leverage of that point
    levels = np.arange(-70.0, 0.0, 10.0)
    rssi = ideal(levels)
    rssi[-1] -= 30e-3
    spread = levels - levels.mean()
    leverage = 1 / levels.size + spread[-1] ** 2 / np.sum(spread**2)
    slope = SLOPE - 30e-3 * spread[-1] / np.sum(spread**2)

    line = fit_line(levels, rssi)
    assert line.slope_mv_per_db == pytest.approx(1e3 * slope)
    assert line.conformity_db == pytest.approx(30e-3 * (1 - leverage) / slope)


@pytest.mark.parametrize("levels, rssi, message", [
    ([-70, -60], [0.6, 0.85], "three needed"),
    ([-70, -60, -50], [0.6, 0.85], "differ in length"),
    ([-70, -60, -50], [0.9, 0.9, 0.9], "does not rise"),
    ([-70, -60, -50], [1.1, 0.85, 0.6], "does not rise"),
    ([-70, -70, -70], [0.6, 0.7, 0.8], "one level"),
])
def test_bad_lines(levels, rssi, message):
    with pytest.raises(MeasureError, match=message):
        fit_line(levels, rssi)
