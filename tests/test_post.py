import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kadlim.table import read_table
from tables import edges, write_table, zero_crossings

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PERIOD = 244.379e-9
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def post(folder, *arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "kadlim.post", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            match = FIGURE.match(line)
            assert match, f"stray line {line!r}"
            figures[match[1]] = float(match[2])
    return result, figures


def failed(result, figures):
    return result.returncode != 0 and not figures and result.stderr.strip()


# LIMITER OUTPUT

def tone(stop=13e-6, duty=0.55):
    time = np.arange(0, stop + 1e-12, 1e-9)
    offset = np.sin(np.pi * (duty - 0.5))
    return time, 0.3 * (offset + np.sin(2 * np.pi * time / PERIOD))


def test_limit(tmp_path):
    time, vdiff = tone()
    write_table(tmp_path / "limit.dat", time=time, vdiff=vdiff)
    result, figures = post(tmp_path, "limit", "--start", "4e-6", "--stop", "12e-6")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"vpp_mv", "duty_pct"}
    assert figures["vpp_mv"] == pytest.approx(600.0, abs=0.2)
    assert figures["duty_pct"] == pytest.approx(55.0, abs=0.05)


def logic_columns(time, duty, delays=((1e-9, 1e-9), (1e-9, 1e-9)),
                  levels=((0.0, 1.8), (0.0, 1.8)), supply=1.8):
    # inputs switch a given time after the differential zeros, outputs are their inverses
    rising, falling = zero_crossings(duty, stop=time[-1], period=PERIOD)
    (prise, pfall), (nrise, nfall) = delays
    (plow, phigh), (nlow, nhigh) = levels
    ramp = 4e-9
    return {"slicep": edges(time, rising + prise, falling + pfall, 0.0, supply, ramp),
            "slicen": edges(time, falling + nrise, rising + nfall, 0.0, supply, ramp),
            "logicp": edges(time, falling + pfall, rising + prise, plow, phigh, ramp),
            "logicn": edges(time, rising + nfall, falling + nrise, nlow, nhigh, ramp),
            "rail": supply + 0 * time}


def preset_runs(folder, runs, ripple=0.0, shift=0.0, **logic):
    # integrator ramps at each run's drift; the output common mode sits shift above vcm
    for run, (duty, rate) in enumerate(runs, start=1):
        time, vdiff = tone(duty=duty)
        reference = 0.95 - 2e3 * time
        common = reference + shift + 0.05 * np.sin(4 * np.pi * time / PERIOD)
        write_table(folder / f"limit_{run}.dat", time=time, vdiff=vdiff,
                    integrator=2e-3 + rate * time + ripple * np.sin(2 * np.pi * time / PERIOD),
                    vocm=common, vref=reference, **logic_columns(time, duty, **logic))


def test_limit_balance(tmp_path):
    # preset runs: duties 55, 45 and 52 %, integrator drift 0, -2 and +0.5 V/s
    preset_runs(tmp_path, [(0.55, 0.0), (0.45, -2.0), (0.52, 0.5)], shift=0.02)
    result, figures = post(tmp_path, "limit", "--passes", "3", "--start", "4e-6", "--stop", "12e-6",
                           "--drift-start", "6e-6")
    assert result.returncode == 0, result.stderr
    assert figures["duty_pct"] == pytest.approx(52.0, abs=0.05)
    assert figures["integrator_drift_uv_per_us"] == pytest.approx(0.5, rel=0.01)

    # 5 % of duty per V/s, so +0.5 V/s of drift still has to take 2.5 % off
    assert figures["duty_residual_pct"] == pytest.approx(-2.5, abs=0.05)
    assert figures["duty_balance_pct"] == pytest.approx(49.5, abs=0.1)


def test_limit_common_mode(tmp_path):
    # the output common mode 20 mV above a moving vcm, then 35 mV below it
    for shift in (0.02, -0.035):
        preset_runs(tmp_path, [(0.55, 0.0), (0.45, -2.0), (0.52, 0.5)], shift=shift)
        result, figures = post(tmp_path, "limit", "--passes", "3")
        assert result.returncode == 0, result.stderr
        assert figures["cm_shift_mv"] == pytest.approx(1e3 * shift, abs=0.05)


def test_limit_common_mode_missing(tmp_path):
    time, vdiff = tone()
    for run in (1, 2, 3):
        write_table(tmp_path / f"limit_{run}.dat", time=time, vdiff=vdiff,
                    integrator=0 * time, vocm=0.9 + 0 * time)
    result, figures = post(tmp_path, "limit", "--passes", "3")
    assert failed(result, figures)
    assert "no column vref" in result.stderr


# INVERTER PAIR

LOGIC_CASES = [
    # p side late on its falling edge, low 20 mV off ground; n side 50 mV short of the supply
    (dict(delays=((0.0, 6e-9), (1e-9, 1e-9)), levels=((0.02, 1.8), (0.0, 1.75))),
     {"logic_rail_pct": 2.778, "logic_duty_pct": 45.0 - 600 / 244.379,
      "logic_skew_ns": 6.0, "logic_edge_difference_ns": -6.0}),
    # the same with the n side the worse one
    (dict(delays=((1e-9, 1e-9), (3e-9, 0.0)), levels=((0.09, 1.8), (0.0, 1.8))),
     {"logic_rail_pct": 5.0, "logic_duty_pct": 55.0 + 300 / 244.379,
      "logic_skew_ns": 3.0, "logic_edge_difference_ns": 3.0}),
]


@pytest.mark.parametrize("logic, expected", LOGIC_CASES)
def test_limit_logic(tmp_path, logic, expected):
    preset_runs(tmp_path, [(0.55, 0.0), (0.45, -2.0), (0.55, 0.5)], **logic)
    result, figures = post(tmp_path, "limit", "--passes", "3")
    assert result.returncode == 0, result.stderr
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.02), name


def test_limit_logic_missing_column(tmp_path):
    preset_runs(tmp_path, [(0.55, 0.0), (0.45, -2.0), (0.55, 0.5)])
    path = tmp_path / "limit_3.dat"
    table = read_table(path)
    del table["rail"]
    write_table(path, **table)
    result, figures = post(tmp_path, "limit", "--passes", "3")
    assert failed(result, figures)
    assert "no column rail" in result.stderr


def test_limit_logic_truncated(tmp_path):
    # the third run stops short of the window, which the earlier runs cover
    preset_runs(tmp_path, [(0.55, 0.0), (0.45, -2.0), (0.55, 0.5)])
    path = tmp_path / "limit_3.dat"
    table = read_table(path)
    keep = table["time"] <= 2.5e-6
    write_table(path, **{name: values[keep] for name, values in table.items()})
    result, figures = post(tmp_path, "limit", "--passes", "3")
    assert failed(result, figures)
    assert "before the window stop" in result.stderr


def test_limit_logic_never_switches(tmp_path):
    preset_runs(tmp_path, [(0.55, 0.0), (0.45, -2.0), (0.55, 0.5)])
    path = tmp_path / "limit_3.dat"
    table = read_table(path)
    table["slicen"] = 0.3 + 0 * table["time"]
    write_table(path, **table)
    assert failed(*post(tmp_path, "limit", "--passes", "3"))


def test_limit_balance_missing_run(tmp_path):
    preset_runs(tmp_path, [(0.55, 0.0), (0.45, -2.0)])
    assert failed(*post(tmp_path, "limit", "--passes", "3"))


def test_limit_cut_mid_row(tmp_path):
    time, vdiff = tone()
    path = tmp_path / "limit.dat"
    write_table(path, time=time, vdiff=vdiff)
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])
    assert failed(*post(tmp_path, "limit"))


def test_limit_short_record(tmp_path):
    time, vdiff = tone(stop=6e-6)
    write_table(tmp_path / "limit.dat", time=time, vdiff=vdiff)
    result, figures = post(tmp_path, "limit", "--start", "4e-6", "--stop", "12e-6")
    assert failed(result, figures)
    assert "before the window stop" in result.stderr


def test_limit_missing_file(tmp_path):
    result, figures = post(tmp_path, "limit")
    assert failed(result, figures)
    assert "no such file" in result.stderr


def test_run_folder_required(tmp_path):
    assert failed(*post(None, "limit"))
    assert failed(*post(tmp_path / "absent", "limit"))


# PASSBAND

def test_ac(tmp_path):
    frequency = np.logspace(3, 8, 201)
    response = (1j * frequency / 80e3) / (1 + 1j * frequency / 80e3) / (1 + 1j * frequency / 12e6)
    write_table(tmp_path / "ac.dat", frequency=frequency,
                gain=70 + 20 * np.log10(np.abs(response)))
    result, figures = post(tmp_path, "ac", "--frequency", "4.092e6")
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(70.0, abs=0.1)
    assert figures["f_low_khz"] == pytest.approx(80.0, rel=0.02)
    assert figures["f_high_mhz"] == pytest.approx(12.0, rel=0.02)
    assert figures["gain_if_db"] == pytest.approx(69.5, abs=0.1)


def test_ac_dead_chain(tmp_path):
    frequency = np.logspace(3, 8, 201)
    write_table(tmp_path / "ac.dat", frequency=frequency, gain=-150 + 0 * frequency)
    result, figures = post(tmp_path, "ac")
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(-150.0)
    assert "f_low_khz" not in figures and "f_high_mhz" not in figures
    assert "no upper -3 dB edge" in result.stdout


# RSSI

def write_rssi(folder, values):
    time = np.arange(0, 5e-6 + 1e-12, 0.5e-9)
    for step, value in enumerate(values, start=1):
        settling = 0.5 * np.exp(-time / 0.3e-6)
        ripple = 0.02 * np.sin(4 * np.pi * time / PERIOD + 0.3)
        write_table(folder / f"rssi_{step}.dat", time=time, rssi=value + settling + ripple)


def test_rssi(tmp_path):
    levels = np.arange(-70.0, 0.0, 10.0)
    values = 25e-3 * (levels + 95.0)
    values[-1] -= 30e-3
    write_rssi(tmp_path, values)

    spread = levels - levels.mean()
    leverage = 1 / 7 + spread[-1] ** 2 / np.sum(spread**2)
    slope = 25e-3 - 30e-3 * spread[-1] / np.sum(spread**2)

    result, figures = post(tmp_path, "rssi", "--period", "244.379e-9", "--settle", "3e-6")
    assert result.returncode == 0, result.stderr
    for step, value in enumerate(values, start=1):
        assert figures[f"rssi_mv_{step}"] == pytest.approx(1e3 * value, abs=0.01)
    assert figures["slope_mv_per_db"] == pytest.approx(25.0, abs=1e-3)
    assert figures["intercept_dbv"] == pytest.approx(-95.0, abs=0.01)
    assert figures["conformity_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["conformity_ext_db"] == pytest.approx(30e-3 * (1 - leverage) / slope, abs=1e-3)


def test_rssi_missing_level(tmp_path):
    write_rssi(tmp_path, 25e-3 * (np.arange(-70.0, 0.0, 10.0) + 95.0))
    (tmp_path / "rssi_4.dat").unlink()
    result, figures = post(tmp_path, "rssi")
    assert failed(result, figures)
    assert "rssi_4.dat" in result.stderr


# NOISE

def test_noise(tmp_path):
    frequency = np.logspace(5, 8, 31)
    write_table(tmp_path / "noise.dat", frequency=frequency,
                inoise=40e-9 * (frequency / 4.092e6) ** 0.1)
    result, figures = post(tmp_path, "noise", "--frequency", "4.092e6", "--source", "18.2e-9")
    assert result.returncode == 0, result.stderr
    assert figures["vn_total_nv"] == pytest.approx(40.0, abs=1e-3)
    assert figures["vn_nv"] == pytest.approx(np.sqrt(40.0**2 - 18.2**2), abs=1e-3)


def test_noise_below_source(tmp_path):
    frequency = np.logspace(5, 8, 31)
    write_table(tmp_path / "noise.dat", frequency=frequency, inoise=15e-9 + 0 * frequency)
    assert failed(*post(tmp_path, "noise"))


# LOOPS

def two_poles(dc):
    frequency = np.logspace(1, 9, 801)
    loop = dc / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    return frequency, loop


def test_loop(tmp_path):
    frequency, loop = two_poles(1e3)
    write_table(tmp_path / "cmfb.dat", frequency=frequency, lre=loop.real, lim=loop.imag)
    result, figures = post(tmp_path, "loop", "--file", "cmfb.dat")
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(51.9, abs=0.05)
    assert figures["f_cross_khz"] == pytest.approx(786.2, rel=1e-3)


def test_loop_without_crossover(tmp_path):
    frequency, loop = two_poles(0.5)
    write_table(tmp_path / "loop.dat", frequency=frequency, lre=loop.real, lim=loop.imag)
    result, figures = post(tmp_path, "loop", "--file", "loop.dat")
    assert result.returncode == 0, result.stderr
    assert figures == {}
    assert result.stdout.strip() == "note: loop gain stays below 1, no phase margin"


# START-UP

def write_startup(folder, vocm_end):
    time = np.linspace(0, 300e-6, 3001)
    vdiff = np.where(time < 50e-6, 1.0 - time / 50e-6, 0.0)                 # in at 47.5 us
    vocm = np.where(time < 100e-6, 0.9 * time / 100e-6, 0.9) + vocm_end      # in at 94.5 us
    idd = np.where(time < 150e-6, 300e-6 - time, 150e-6)                     # in at 142.5 us
    write_table(folder / "startup.dat", time=time, vdiff=vdiff, vocm=vocm,
                vcm=0.9 + 0 * time, idd=idd)


def test_startup(tmp_path):
    write_startup(tmp_path, 0.0)
    result, figures = post(tmp_path, "startup", "--ramp", "10e-6")
    assert result.returncode == 0, result.stderr
    assert figures == {"settle_us": pytest.approx(132.5, abs=1e-3)}


def test_startup_not_settled(tmp_path):
    write_startup(tmp_path, 0.08)
    result, figures = post(tmp_path, "startup", "--ramp", "10e-6")
    assert result.returncode != 0
    assert figures == {}
    assert result.stdout.strip() == "note: not settled within the record"


# OPERATING POINT

def test_oplog_fallback(tmp_path):
    shutil.copy(CASES / "fallback.log", tmp_path / "run.log")
    result, figures = post(tmp_path, "oplog")
    assert failed(result, figures)
    assert result.stdout == ""


def test_oplog_clean(tmp_path):
    shutil.copy(CASES / "clean.log", tmp_path / "run.log")
    result, _ = post(tmp_path, "oplog")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("content", [None, ""])
def test_oplog_missing_or_empty(tmp_path, content):
    if content is not None:
        (tmp_path / "run.log").write_text(content)
    assert failed(*post(tmp_path, "oplog"))


@pytest.mark.parametrize("log, passes", [("clean.log", True), ("fallback.log", False),
                                         (None, False)])
def test_operating_point_flag(tmp_path, log, passes):
    time, vdiff = tone()
    write_table(tmp_path / "limit.dat", time=time, vdiff=vdiff)
    if log is not None:
        shutil.copy(CASES / log, tmp_path / "run.log")
    result, figures = post(tmp_path, "limit", "--operating-point")
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures["duty_pct"] == pytest.approx(55.0, abs=0.05)
    else:
        assert failed(result, figures)


def test_limit_balance_drift_periods(tmp_path):
    # four-period ends, as the deck takes them, read the same drift as one-period ends
    preset_runs(tmp_path, [(0.55, 0.0), (0.45, -2.0), (0.52, 0.5)], ripple=0.01)
    result, figures = post(tmp_path, "limit", "--passes", "3", "--start", "4e-6", "--stop", "12e-6",
                           "--drift-start", "8e-6", "--drift-periods", "4")
    assert result.returncode == 0, result.stderr
    assert figures["integrator_drift_uv_per_us"] == pytest.approx(0.5, rel=0.01)
    assert figures["duty_residual_pct"] == pytest.approx(-2.5, abs=0.05)


# SLICE TRIP POINTS

def slice_sweep(folder, trip_p=-3e-3, trip_n=2e-3, sense_n=-1, supply=1.8):
    sweep = np.linspace(-50e-3, 50e-3, 2001)
    write_table(folder / "slice.dat", **{"v-sweep": sweep},
                slicep=supply / 2 * (1 + np.tanh((sweep - trip_p) / 1e-3)),
                slicen=supply / 2 * (1 + sense_n * np.tanh((sweep - trip_n) / 1e-3)),
                supply=supply + 0 * sweep)
    shutil.copy(CASES / "clean.log", folder / "run.log")


@pytest.mark.parametrize("trip_p, trip_n, worst", [(-3e-3, 2e-3, -3.0), (-2e-3, 3e-3, 3.0)])
def test_slice(tmp_path, trip_p, trip_n, worst):
    slice_sweep(tmp_path, trip_p, trip_n)
    result, figures = post(tmp_path, "slice", "--operating-point")
    assert result.returncode == 0, result.stderr
    assert figures["trip_p_mv"] == pytest.approx(1e3 * trip_p, abs=0.01)
    assert figures["trip_n_mv"] == pytest.approx(1e3 * trip_n, abs=0.01)
    assert figures["trip_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["swing_pct"] == pytest.approx(100.0, abs=0.01)


def test_slice_wrong_polarity(tmp_path):
    # n side wired like the p side: it still trips, but swings the wrong way
    slice_sweep(tmp_path, sense_n=1)
    result, figures = post(tmp_path, "slice", "--operating-point")
    assert result.returncode == 0, result.stderr
    assert figures["swing_n_pct"] == pytest.approx(-100.0, abs=0.01)
    assert figures["swing_pct"] == pytest.approx(-100.0, abs=0.01)


def test_slice_fallback(tmp_path):
    slice_sweep(tmp_path)
    shutil.copy(CASES / "fallback.log", tmp_path / "run.log")
    assert failed(*post(tmp_path, "slice", "--operating-point"))


def test_slice_missing_column(tmp_path):
    slice_sweep(tmp_path)
    table = read_table(tmp_path / "slice.dat")
    del table["slicen"]
    write_table(tmp_path / "slice.dat", **table)
    result, figures = post(tmp_path, "slice", "--operating-point")
    assert failed(result, figures)
    assert "no column slicen" in result.stderr


def test_slice_cut_mid_row(tmp_path):
    slice_sweep(tmp_path)
    path = tmp_path / "slice.dat"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])
    assert failed(*post(tmp_path, "slice", "--operating-point"))


def test_slice_never_switches(tmp_path):
    slice_sweep(tmp_path, trip_n=80e-3)
    assert failed(*post(tmp_path, "slice", "--operating-point"))
