import numpy as np
import pytest

from kadlim import MeasureError
from kadlim.settle import Condition, settle_time

TIME = np.linspace(0, 100e-6, 1001)


def ramp(begin, end, until):
    # straight line from begin at 0 to end at until, then flat
    return np.where(TIME < until, begin + (end - begin) * TIME / until, end)


def test_single_condition():
    # 1 V falling to 0 over 40 us enters the 50 mV band at 38 us
    conditions = [Condition(ramp(1.0, 0.0, 40e-6), 0.0, 50e-3)]
    assert settle_time(TIME, conditions, 10e-6) == pytest.approx(28e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_condition_wins(order):
    fast = Condition(ramp(1.0, 0.0, 20e-6), 0.0, 50e-3)                  # in at 19 us
    slow = Condition(ramp(-1.0, 0.0, 60e-6), 0.0, 50e-3)                 # in at 57 us
    assert settle_time(TIME, [fast, slow][::order], 10e-6) == pytest.approx(47e-6)


def test_relative_tolerance():
    # 200 uA falling to 100 uA over 50 us, within 5 uA of the end at 47.5 us
    current = ramp(200e-6, 100e-6, 50e-6)
    conditions = [Condition(current, current[-1], 0.05, relative=True)]
    assert settle_time(TIME, conditions, 10e-6) == pytest.approx(37.5e-6)


def test_last_entry_counts():
    signal = ramp(1.0, 0.0, 40e-6)
    signal[(TIME > 60e-6) & (TIME < 70e-6)] = -0.2

    # back from -0.2 V at 69.9 us to 0 at 70 us, inside the band at 69.975 us
    conditions = [Condition(signal, 0.0, 50e-3)]
    assert settle_time(TIME, conditions, 10e-6) == pytest.approx(59.975e-6)


def test_settled_before_start():
    conditions = [Condition(ramp(1.0, 0.0, 5e-6), 0.0, 50e-3)]
    assert settle_time(TIME, conditions, 10e-6) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_not_settled(order):
    settled = Condition(ramp(1.0, 0.0, 20e-6), 0.0, 50e-3)
    stuck = Condition(ramp(1.0, 0.1, 20e-6), 0.0, 50e-3)
    assert settle_time(TIME, [settled, stuck][::order], 10e-6) is None


def test_start_after_record():
    conditions = [Condition(ramp(1.0, 0.0, 20e-6), 0.0, 50e-3)]
    with pytest.raises(MeasureError, match="before the start"):
        settle_time(TIME, conditions, 200e-6)
