import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kadlim import MeasureError
from tables import write_table

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 244.379e-9

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# RSSI LEVELS

def rssi_run(folder, levels, stop=6e-6):
    time = np.arange(0, stop + 1e-12, 1e-9)
    for step, level in enumerate(levels, start=1):
        # ripple at twice the IF, as a full-wave rectifier leaves it, plus a start-up step
        rssi = level + 0.02 * np.sin(4 * np.pi * time / PERIOD) + 0.3 * (time < 1e-6)
        write_table(folder / f"rssi_{step}.dat", time=time, rssi=rssi)
    return folder


def test_rssi_levels(tmp_path):
    levels = [0.70, 0.74, 0.73, 0.81, 0.86, 0.85, 0.95]
    values = plots.rssi_levels(rssi_run(tmp_path, levels))
    assert values == pytest.approx(levels, abs=1e-5)


def test_rssi_levels_missing_level(tmp_path):
    rssi_run(tmp_path, [0.7] * 7)
    (tmp_path / "rssi_7.dat").unlink()
    with pytest.raises(MeasureError, match="rssi_7.dat: no such file"):
        plots.rssi_levels(tmp_path)


def test_rssi_levels_truncated(tmp_path):
    rssi_run(tmp_path, [0.7] * 7, stop=2.5e-6)
    with pytest.raises(MeasureError):
        plots.rssi_levels(tmp_path)


# MODEL SWEEP

def test_sweep_sorted(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("level_dbv,rssi_clean_v,rssi_noise_v\n-20,0.9,0.91\n-90,0.6,0.7\n-50,0.8,0.8\n")
    sweep = plots.read_sweep(path)
    assert list(sweep["level_dbv"]) == [-90, -50, -20]
    assert list(sweep["rssi_clean_v"]) == [0.6, 0.8, 0.9]
    assert list(sweep["rssi_noise_v"]) == [0.7, 0.8, 0.91]


@pytest.mark.parametrize("text, message", [
    ("level_dbv,rssi_clean_v\n-20,0.9\n-30,0.8\n", "no column rssi_noise_v"),
    ("level_dbv,rssi_clean_v,rssi_noise_v\n-20,0.9,x\n-30,0.8,0.8\n", "not a number"),
    ("level_dbv,rssi_clean_v,rssi_noise_v\n-20,0.9,0.9\n-30,0.8\n", "missing"),
    ("level_dbv,rssi_clean_v,rssi_noise_v\n-20,0.9,0.9\n", "fewer than two rows"),
])
def test_sweep_garbled(tmp_path, text, message):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plots.read_sweep(path)


# RUN FOLDERS

def test_find_run(tmp_path):
    corners, typical = tmp_path / "corners", tmp_path / "typical"
    (corners / "spec" / "ac" / "tt").mkdir(parents=True)
    (typical / "spec" / "limit" / "tt").mkdir(parents=True)
    assert plots.find_run([corners, typical], "limit", "tt") == typical / "spec" / "limit" / "tt"
    with pytest.raises(MeasureError, match="no run of bench ac at ss_hot"):
        plots.find_run([corners, typical], "ac", "ss_hot")
    (typical / "spec" / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="more than one folder"):
        plots.find_run([corners, typical], "ac", "tt")


def test_netlists(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench ac\n"
        "* kadlim_stage, extracted by Magic\n.subckt kadlim_stage a b\n.ends\n"
        "* sky130_fd_sc_hd__inv_1\n.subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n"
        "* kadlim_bias\n.subckt kadlim_bias a b\n* extracted from nothing, a body comment\n.ends\n")
    assert plots.netlists(tmp_path) == (["kadlim_stage"], ["kadlim_bias"])
