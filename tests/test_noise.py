import numpy as np
import pytest

from kadlim import MeasureError
from kadlim.noise import SOURCE_DENSITY, density_at, remove_source


def test_source_default_matches_resistors():
    boltzmann = 1.380649e-23
    density = np.sqrt(4 * boltzmann * 300.15 * 20e3)
    assert SOURCE_DENSITY == pytest.approx(density, rel=2e-3)


def test_quadrature_removal():
    assert remove_source(5e-9, 3e-9) == pytest.approx(4e-9)
    assert remove_source(40e-9) == pytest.approx(np.sqrt(40.0**2 - 18.2**2) * 1e-9)


@pytest.mark.parametrize("total", [18.2e-9, 10e-9])
def test_total_not_above_source(total):
    with pytest.raises(MeasureError, match="not above"):
        remove_source(total)


def test_log_interpolation():
    # a 1/sqrt(f) density is a straight line on log-log axes
    frequency = np.array([1e6, 1e7, 1e8])
    density = 30e-9 * np.sqrt(1e6 / frequency)
    assert density_at(frequency, density, 4.092e6) == pytest.approx(30e-9 / np.sqrt(4.092))


def test_frequency_outside_sweep():
    with pytest.raises(MeasureError, match="outside the sweep"):
        density_at([1e3, 1e6], [30e-9, 20e-9], 4.092e6)
