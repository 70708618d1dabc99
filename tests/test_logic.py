import numpy as np
import pytest

from kadlim import MeasureError
from kadlim.logic import (crossing_errors, output_duty_pct, rail_distance_pct, swing_pct,
                          trip_point, worst_skew)
from tables import edges, zero_crossings

PERIOD = 244.379e-9
START, STOP = 1e-6, 4e-6


def tone(duty=0.55, stop=4.5e-6):
    time = np.arange(0, stop + 1e-12, 0.1e-9)
    offset = np.sin(np.pi * (duty - 0.5))
    return time, 0.3 * (offset + np.sin(2 * np.pi * time / PERIOD))


def test_rail_distance():
    time = np.linspace(0, 5e-6, 5001)
    square = np.sign(np.sin(2 * np.pi * time / PERIOD))
    near = 0.9 + 0.9 * square                      # 0 to 1.8 V
    low = 0.95 + 0.85 * square                     # 0.1 V above ground
    high = 0.85 + 0.85 * square                    # 0.1 V under the supply
    short = 0.9 + 0.85 * square                    # 50 mV short of each rail
    assert rail_distance_pct(time, [near, low], 1.8, START, STOP) == pytest.approx(5.556, abs=0.01)
    assert rail_distance_pct(time, [low, near], 1.8, START, STOP) == pytest.approx(5.556, abs=0.01)
    assert rail_distance_pct(time, [short, high], 1.8, START, STOP) == pytest.approx(5.556, abs=0.01)
    assert rail_distance_pct(time, [high, short], 1.8, START, STOP) == pytest.approx(5.556, abs=0.01)
    assert rail_distance_pct(time, [short], 1.8, START, STOP) == pytest.approx(2.778, abs=0.01)
    assert rail_distance_pct(time, [near], 1.8, START, STOP) == pytest.approx(0.0, abs=1e-9)


def test_output_duty_worst():
    time, _ = tone()
    outputs = {}
    for duty in (0.48, 0.51, 0.53):
        wave = tone(duty)[1]
        outputs[duty] = 0.9 + 0.9 * np.tanh(wave / 0.01)
    assert output_duty_pct(time, [outputs[0.48], outputs[0.51]], 1.8, START, STOP) == \
        pytest.approx(48.0, abs=0.02)
    assert output_duty_pct(time, [outputs[0.51], outputs[0.48]], 1.8, START, STOP) == \
        pytest.approx(48.0, abs=0.02)
    assert output_duty_pct(time, [outputs[0.51], outputs[0.53]], 1.8, START, STOP) == \
        pytest.approx(53.0, abs=0.02)
    assert output_duty_pct(time, [outputs[0.53], outputs[0.51]], 1.8, START, STOP) == \
        pytest.approx(53.0, abs=0.02)


def delayed(time, sense, rise_delay, fall_delay, duty=0.55):
    rising, falling = zero_crossings(duty)
    if sense < 0:
        rising, falling = falling, rising
    return edges(time, rising + rise_delay, falling + fall_delay, 0.0, 1.8)


def test_crossing_errors():
    time, vdiff = tone()
    follower = delayed(time, 1, 3e-9, 1e-9)
    rising, falling = crossing_errors(time, vdiff, follower, 1, 1.8, START, STOP, PERIOD)
    assert rising.mean() == pytest.approx(3e-9, abs=0.02e-9)
    assert falling.mean() == pytest.approx(1e-9, abs=0.02e-9)

    # an edge that leads the zero crossing counts as negative
    inverse = delayed(time, -1, -2e-9, 0.5e-9)
    rising, falling = crossing_errors(time, vdiff, inverse, -1, 1.8, START, STOP, PERIOD)
    assert rising.mean() == pytest.approx(-2e-9, abs=0.02e-9)
    assert falling.mean() == pytest.approx(0.5e-9, abs=0.02e-9)


def test_worst_skew_either_order():
    time, vdiff = tone()
    small = (delayed(time, 1, 1e-9, 0.5e-9), 1)
    large = (delayed(time, -1, 0.2e-9, -3e-9), -1)
    errors = {name: crossing_errors(time, vdiff, signal, sense, 1.8, START, STOP, PERIOD)
              for name, (signal, sense) in (("small", small), ("large", large))}
    assert worst_skew([errors["small"], errors["large"]]) == pytest.approx(3e-9, abs=0.02e-9)
    assert worst_skew([errors["large"], errors["small"]]) == pytest.approx(3e-9, abs=0.02e-9)


def test_crossing_wrong_sense():
    # a side that switches against its sense has no edge within a quarter period
    time, vdiff = tone()
    follower = delayed(time, 1, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="quarter period"):
        crossing_errors(time, vdiff, follower, -1, 1.8, START, STOP, PERIOD)


def test_crossing_never_switches():
    time, vdiff = tone()
    with pytest.raises(MeasureError, match="never crosses"):
        crossing_errors(time, vdiff, 0.2 + 0 * time, 1, 1.8, START, STOP, PERIOD)


def test_trip_point():
    sweep = np.linspace(-50e-3, 50e-3, 2001)
    rising = 0.9 + 0.9 * np.tanh((sweep + 3e-3) / 1e-3)
    falling = 0.9 - 0.9 * np.tanh((sweep - 2e-3) / 1e-3)
    assert trip_point(sweep, rising, 1.8) == (pytest.approx(-3e-3, abs=1e-6), 1)
    assert trip_point(sweep, falling, 1.8) == (pytest.approx(2e-3, abs=1e-6), -1)
    assert swing_pct(rising, 1.8, 1) == pytest.approx(100.0, abs=0.01)
    assert swing_pct(falling, 1.8, 1) == pytest.approx(-100.0, abs=0.01)


def test_trip_point_not_single():
    sweep = np.linspace(-50e-3, 50e-3, 2001)
    with pytest.raises(MeasureError, match="0 half-supply crossings"):
        trip_point(sweep, 0.1 + 0 * sweep, 1.8)
    ringing = 0.9 + 0.9 * np.sin(sweep / 5e-3)
    with pytest.raises(MeasureError, match="crossings over the sweep"):
        trip_point(sweep, ringing, 1.8)
