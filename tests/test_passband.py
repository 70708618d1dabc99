import numpy as np
import pytest

from kadlim import MeasureError
from kadlim.passband import passband


def band(low, high, gain_db=60.0):
    # first-order high-pass at low, first-order low-pass at high
    frequency = np.logspace(1, 10, 721)
    response = (1j * frequency / low) / (1 + 1j * frequency / low) / (1 + 1j * frequency / high)
    return frequency, gain_db + 20 * np.log10(np.abs(response))


def test_edges_of_known_band():
    frequency, gain = band(10e3, 100e6)
    result = passband(frequency, gain)
    assert result.gain_db == pytest.approx(60.0, abs=0.01)
    assert result.low == pytest.approx(10e3, rel=0.01)
    assert result.high == pytest.approx(100e6, rel=0.01)


def test_edges_are_not_swapped():
    frequency, gain = band(2e3, 20e6)
    result = passband(frequency, gain)
    assert result.low < result.peak_frequency < result.high
    assert result.low == pytest.approx(2e3, rel=0.01)
    assert result.high == pytest.approx(20e6, rel=0.01)


def test_edge_outside_sweep():
    frequency, gain = band(1, 10e6)
    result = passband(frequency, gain)
    assert result.low is None
    assert result.high == pytest.approx(10e6, rel=0.01)


def test_dead_chain_has_no_band():
    frequency = np.logspace(3, 8, 101)
    gain = -150 - 20 * np.log10(frequency / 1e3)
    result = passband(frequency, gain)
    assert result.gain_db == pytest.approx(-150)
    assert result.low is None


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        passband([1, 2, 2], [0, 1, 2])
    with pytest.raises(MeasureError):
        passband([1, 2, 3], [0, np.nan, 2])


@pytest.mark.parametrize("first, second", [(61.0, 60.0), (60.0, 61.0)])
def test_peak_is_the_higher_bump_in_either_order(first, second):
    frequency = np.logspace(3, 8, 501)
    position = np.log10(frequency)
    gain = (first * np.exp(-((position - 5.0) / 0.3) ** 2)
            + second * np.exp(-((position - 6.5) / 0.3) ** 2))
    result = passband(frequency, gain)
    assert result.gain_db == pytest.approx(gain.max())
    assert result.peak_frequency == pytest.approx(1e5 if first > second else 10**6.5, rel=0.05)
