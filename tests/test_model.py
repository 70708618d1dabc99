import subprocess
from pathlib import Path

import numpy as np
import pytest

from kadlim import MeasureError
from kadlim import fit, model
from kadlim.table import read_table

VT = fit.thermal_voltage(27.0)


def simulate(folder, body):
    """Compile the modules into folder and run a small deck there; returns its log."""
    osdi = model.compile_modules(folder)
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    deck = folder / "test.sp"
    tight = ".option reltol=1e-9 abstol=1e-18 vntol=1e-12\n.control\nset numdgt=12"
    deck.write_text(body.replace(".control", tight, 1).replace("LOADS", loads))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    return run.stdout


# VERILOG-A MODULES AGAINST THEIR EQUATIONS

def test_stage_module_is_tanh_with_its_common_mode(tmp_path):
    simulate(tmp_path, """* stage module
.model stage kadlim_stage_va gain=3 swing=0.25 pole=40e6 offset=1e-3 cm_zero=0.01 cm_follow=0.5 cm_swing=-0.012
vcm vcm 0 0.9
vcommon common vcm 0.004
vdrive drive 0 0
ep inp common drive 0 0.5
en inn common drive 0 -0.5
N1 inp inn vcm vcm outp outn vcm stage
.control
LOADS
set wr_singlescale
set wr_vecnames
dc vdrive -0.3 0.3 0.01
let vod = v(outp) - v(outn)
let voc = 0.5*(v(outp) + v(outn)) - v(vcm)
wrdata stage.dat vod voc
.endc
.end
""")
    table = read_table(tmp_path / "stage.dat", required=("vod", "voc"))
    drive = table[next(iter(table))]
    vod = 0.25 * np.tanh(3 * (drive + 1e-3) / 0.25)
    assert table["vod"] == pytest.approx(vod, abs=1e-9)
    assert table["voc"] == pytest.approx(0.01 + 0.5 * 0.004 - 0.012 * (vod / 0.25) ** 2, abs=1e-9)


def test_rect_module_follows_the_fitted_law(tmp_path):
    simulate(tmp_path, """* rectifier module
.model rect kadlim_rect_va tail=1.45e-6 ratio=1.9 slope=1.85 dibl=0.024
vdd vdd 0 1.8
vref vref 0 0.9
vsum isum 0 1.25
vdrive drive 0 0
ep inp vref drive 0 0.5
en inn vref drive 0 -0.5
N1 inp inn vref isum vdd 0 rect
.control
LOADS
set wr_singlescale
set wr_vecnames
dc vdrive -0.4 0.4 0.02
let ipair = -i(vsum)
wrdata rect.dat ipair
.endc
.end
""")
    table = read_table(tmp_path / "rect.dat", required=("ipair",))
    drive = table[next(iter(table))]
    share = fit.rectifier_share(drive / 2, -drive / 2, 1.25 - 1.8, 1.9, 1.85, 0.024, VT)
    assert table["ipair"] == pytest.approx(1.45e-6 * share, rel=1e-6)


def test_rssi_module_maps_current_through_its_laws(tmp_path):
    simulate(tmp_path, """* rssi module
.model rssi kadlim_rssi_va i_spec=6.4e-6 vt0=0.48 slope=1.7 load_zero=0.015 r_trans=64.7e3 r_square=-2.8e8 pole=537e3 shift=0.32 shift_slope=-0.04 shift_curve=0.01
vdd vdd 0 1.8
isink isum 0 8u
N1 vdd isum rssi 0 rssi
.control
LOADS
set wr_singlescale
set wr_vecnames
dc isink 4u 12u 2u
let vsg = 1.8 - v(isum)
let vrssi = v(rssi)
wrdata rssi.dat vsg vrssi
.endc
.end
""")
    table = read_table(tmp_path / "rssi.dat", required=("vsg", "vrssi"))
    current = table[next(iter(table))]
    assert fit.ekv_current(table["vsg"], 6.4e-6, 0.48, 1.7, VT) == pytest.approx(current, rel=1e-6)
    load = 0.015 + 64.7e3 * current - 2.8e8 * current**2
    expected = load + 0.32 - 0.04 * (load - 0.3) + 0.01 * (load - 0.3) ** 2
    assert table["vrssi"] == pytest.approx(expected, abs=1e-7)


def test_offset_loop_modules_integrate_into_their_correction(tmp_path):
    simulate(tmp_path, """* offset loop modules
.model ota kadlim_ota_va ota_current=46e-9 ota_input=0.1 ota_offset=0 pole=10e6
.model ocl kadlim_ocl_va capacitance=47e-12 feedback=8e-6 feedback_range=0.26 referral=-9.5e3
vcm vcm 0 0.9
vsenp senp vcm 0.05
N1 senp vcm ctrl vcm ota
N2 ctrl corrp vcm vcm ocl
.control
LOADS
set wr_singlescale
set wr_vecnames
tran 1u 200u 0 1u uic
let corr = v(corrp) - v(vcm)
wrdata ocl.dat corr
.endc
.end
""")
    table = read_table(tmp_path / "ocl.dat", required=("time", "corr"))
    ctrl = 46e-9 * np.tanh(0.5) * table["time"] / 47e-12
    expected = -9.5e3 * 8e-6 * 0.26 * np.tanh(ctrl / 0.26)
    assert table["corr"] == pytest.approx(expected, abs=1e-5)


def ota_step(folder, card):
    """The OTA module's output current into a held integrator node after a 20 mV input step."""
    simulate(folder, f"""* ota module
.model ota kadlim_ota_va {card}
vcm vcm 0 0.9
vsenp senp vcm pwl(0 0 1n 20m)
vhold ctrl vcm 0
N1 senp vcm ctrl vcm ota
.control
LOADS
set wr_singlescale
set wr_vecnames
tran 10n 5u 0 10n
let iota = i(vhold)
wrdata ota.dat iota
.endc
.end
""")
    return read_table(folder / "ota.dat", required=("time", "iota"))


def test_ota_module_low_pass_ahead_of_its_tanh(tmp_path):
    # 20 mV step through a 100 kHz pole, offset 5 mV, output into a held integrator node
    table = ota_step(tmp_path, "ota_current=40e-9 ota_input=0.08 ota_offset=5e-3 pole=100e3")
    time = table["time"]
    late = time > 0.1e-6
    sensed = 20e-3 * (1 - np.exp(-time[late] * 2 * np.pi * 100e3))
    expected = 40e-9 * np.tanh((sensed + 5e-3) / 0.08)
    assert table["iota"][late] == pytest.approx(expected, abs=2e-11)


def test_ota_module_mirror_half_lags(tmp_path):
    # 20 mV step into a 10 MHz input pole, kept linear by a wide tanh, 40% through a 200 kHz mirror
    table = ota_step(tmp_path, "ota_current=4e-6 ota_input=2 ota_offset=0 pole=10e6 "
                               "mirror_share=0.4 mirror_pole=200e3")
    late = table["time"] > 0.2e-6
    time = table["time"][late] - 0.5e-9
    fast, slow = 1 / (2 * np.pi * 10e6), 1 / (2 * np.pi * 200e3)
    sensed = 1 - np.exp(-time / fast)
    mirrored = 1 - (slow * np.exp(-time / slow) - fast * np.exp(-time / fast)) / (slow - fast)
    expected = 4e-6 * (20e-3 / 2) * (0.6 * sensed + 0.4 * mirrored)
    assert table["iota"][late] == pytest.approx(expected, abs=2e-11)


# BENCH PLUMBING

def test_half_amplitudes():
    assert model.half_amplitudes([-70.0, -20.0]) == pytest.approx([0.158114e-3, 50e-3], rel=1e-5)


def test_inverter_is_copied_out_of_the_library(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__buf_1 A X\n.ends\n"
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB n\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = model.inverter_netlist(tmp_path).read_text()
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 ")
    assert "buf_1" not in text and text.rstrip().endswith(".ends")


def test_inverter_missing_from_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="cannot be read"):
        model.inverter_netlist(tmp_path)


def test_run_needs_signoff_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model.Run()


@pytest.fixture
def run(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return model.Run()


def test_simulate_reports_a_failed_deck(run):
    with pytest.raises(MeasureError, match="broken"):
        run.simulate("broken", "r1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")


def test_simulate_passes_a_sound_deck(run):
    run.simulate("sound", "v1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert (run.folder / ".spiceinit").read_text().count("ngbehavior=hsa") == 1


def test_chain_deck_needs_its_include(run, monkeypatch, tmp_path):
    benches = tmp_path / "root" / "benches"
    benches.mkdir(parents=True)
    (benches / "rssi.sp").write_text("* title\nxdut a b kadlim_top\n.end\n")
    monkeypatch.setattr(model, "ROOT", tmp_path / "root")
    with pytest.raises(MeasureError, match="no longer includes"):
        model.chain_deck(run, "rssi.sp")


def test_rssi_levels_rejects_a_short_record(run):
    time = np.linspace(0, 4e-6, 401)
    with open(run.folder / "model_1.dat", "w") as table:
        table.write("time rssi\n")
        for t in time:
            table.write(f"{t:.9e} 0.8\n")
    with pytest.raises(MeasureError, match="ends at"):
        model.rssi_levels(run, "model", 1)
