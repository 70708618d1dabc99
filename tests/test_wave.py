import numpy as np
import pytest

from kadlim import MeasureError
from kadlim.wave import (balance_residual, crossings, drift_rate, duty_cycle, peak_to_peak,
                         period_average)

PERIOD = 1 / 4.092e6


def tone(amplitude=0.35, offset=0.1, periods=40, points=400):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * time / PERIOD)


def pulses(duty, periods=40, points=400):
    # above zero for the stated fraction of each period, with soft edges
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = 2 * np.pi * (time / PERIOD - 0.1)
    return time, np.tanh(5 * (np.cos(phase) - np.cos(np.pi * duty)))


def test_peak_to_peak_of_tone():
    time, signal = tone()
    assert peak_to_peak(time, signal, 4e-6, 8e-6) == pytest.approx(0.70, abs=1e-4)


def test_peak_to_peak_uses_window():
    time, signal = tone()
    signal[time < 2e-6] *= 3
    assert peak_to_peak(time, signal, 4e-6, 8e-6) == pytest.approx(0.70, abs=1e-4)


def test_crossings_of_tone():
    time, signal = tone(offset=0.0)
    rising, falling = crossings(time, signal, 1e-6, 3e-6)
    assert np.allclose(rising / PERIOD, np.round(rising / PERIOD), atol=1e-6)
    assert np.allclose(falling / PERIOD - 0.5, np.round(falling / PERIOD - 0.5), atol=1e-6)
    assert rising.size == falling.size == 8


def test_duty_cycle_not_half():
    time, signal = pulses(0.30)
    assert duty_cycle(time, signal, 4e-6, 8e-6) == pytest.approx(30.0, abs=0.02)


def test_duty_cycle_swapped_edges():
    time, signal = pulses(0.30)
    assert duty_cycle(time, -signal, 4e-6, 8e-6) == pytest.approx(70.0, abs=0.02)


def test_duty_cycle_needs_two_cycles():
    time, signal = pulses(0.30)
    start = 4e-6
    with pytest.raises(MeasureError, match="two needed"):
        duty_cycle(time, signal, start, start + 1.9 * PERIOD)
    assert duty_cycle(time, signal, start, start + 3.0 * PERIOD) == pytest.approx(30.0, abs=0.02)


def test_duty_cycle_short_record():
    time, signal = pulses(0.30, periods=20)
    with pytest.raises(MeasureError, match="before the window stop"):
        duty_cycle(time, signal, 4e-6, 12e-6)


def test_period_average_of_tone():
    time, signal = tone(amplitude=0.5, offset=0.8)
    assert period_average(time, signal, PERIOD, 3e-6, time[-1]) == pytest.approx(0.8, abs=1e-6)


def test_period_average_ends_at_stop():
    # a ramp tells which span was taken: four periods ending at 5.1 periods
    time = np.linspace(0, 6 * PERIOD, 6001)
    signal = time / PERIOD
    average = period_average(time, signal, PERIOD, 0.3 * PERIOD, 5.1 * PERIOD)
    assert average == pytest.approx(3.1, abs=1e-9)


def test_period_average_needs_a_period():
    time, signal = tone()
    with pytest.raises(MeasureError, match="no whole period"):
        period_average(time, signal, PERIOD, 3e-6, 3e-6 + 0.9 * PERIOD)
    with pytest.raises(MeasureError, match="before the window stop"):
        period_average(time, signal, PERIOD, 3e-6, time[-1] + PERIOD)


# TONE-ON BALANCE

def test_drift_rate_of_ramp_under_ripple():
    time = np.linspace(0, 12e-6, 12001)
    signal = 0.9 + 3.0 * time + 1e-4 * np.sin(2 * np.pi * 8.184e6 * time)
    assert drift_rate(time, signal, PERIOD, 6e-6, 12e-6) == pytest.approx(3.0, rel=0.02)
    assert drift_rate(time, -signal, PERIOD, 6e-6, 12e-6) == pytest.approx(-3.0, rel=0.02)


def test_balance_residual_known_line():
    # duty falls 3% per unit of drift rise; the last run still drifts by +1
    duties = [50.0, 44.0, 52.0]
    rates = [0.0, 2.0, 1.0]
    assert balance_residual(duties, rates) == pytest.approx(3.0)
    assert balance_residual(duties, [0.0, 2.0, -1.0]) == pytest.approx(-3.0)


def test_balance_residual_needs_two_distinct_runs():
    with pytest.raises(MeasureError):
        balance_residual([50.0, 49.0, 50.0], [1.0, 1.0, 0.5])
    with pytest.raises(MeasureError):
        balance_residual([50.0, 49.0], [1.0, 2.0])


@pytest.mark.parametrize("periods", [1, 4])
def test_drift_rate_over_several_periods(periods):
    time = np.arange(0, 12e-6 + 1e-12, 1e-9)
    signal = 0.9 + 2.0 * time + 0.05 * np.sin(2 * np.pi * time / PERIOD)
    assert drift_rate(time, signal, PERIOD, 8e-6, 12e-6, periods) == pytest.approx(2.0, rel=0.01)
    assert drift_rate(time, -signal, PERIOD, 8e-6, 12e-6, periods) == pytest.approx(-2.0, rel=0.01)


def test_drift_rate_needs_room_for_both_ends():
    time = np.arange(0, 12e-6 + 1e-12, 1e-9)
    with pytest.raises(MeasureError, match="too short"):
        drift_rate(time, time, PERIOD, 11.5e-6, 12e-6, 4)
    with pytest.raises(MeasureError, match="at least one"):
        drift_rate(time, time, PERIOD, 8e-6, 12e-6, 0)
