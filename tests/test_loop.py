import numpy as np
import pytest

from kadlim import MeasureError
from kadlim.loop import phase_margin

FREQUENCY = np.logspace(1, 9, 801)


def gain(dc, poles, frequency=FREQUENCY):
    value = dc * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def unity(dc, poles):
    low, high = 1.0, 18.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if abs(gain(dc, poles, np.array([10**middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return 10**low


@pytest.mark.parametrize("poles", [(1e3, 1e6), (1e3, 300e3), (1e3, 100e3, 200e3)])
def test_known_margin(poles):
    loop = gain(1e3, poles)
    crossover = unity(1e3, poles)
    expected = 180 - sum(np.degrees(np.arctan(crossover / pole)) for pole in poles)

    margin = phase_margin(FREQUENCY, loop.real, loop.imag)
    assert margin.frequency == pytest.approx(crossover, rel=1e-3)
    assert margin.phase_deg == pytest.approx(expected, abs=0.05)


def test_margin_of_two_poles_is_positive():
    loop = gain(1e3, (1e3, 1e6))
    assert phase_margin(FREQUENCY, loop.real, loop.imag).phase_deg == pytest.approx(51.9, abs=0.05)


def test_margin_past_180_degrees():
    loop = gain(1e3, (1e3, 100e3, 200e3))
    assert phase_margin(FREQUENCY, loop.real, loop.imag).phase_deg < -20


def test_no_crossover():
    loop = gain(0.5, (1e3, 1e6))
    assert phase_margin(FREQUENCY, loop.real, loop.imag) is None


def test_still_above_one_at_the_end():
    loop = gain(1e3, (1e3,))
    with pytest.raises(MeasureError, match="still above 1"):
        phase_margin(FREQUENCY[:400], loop.real[:400], loop.imag[:400])


def test_inverted_loop():
    loop = -gain(1e3, (1e3, 1e6))
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(FREQUENCY, loop.real, loop.imag)
