import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kadlim import MeasureError
from kadlim import fit
from kadlim.log import check_operating_point
from kadlim.noise import density_at
from kadlim.post import RSSI_LEVELS_DBV
from kadlim.rssi import fit_line, rssi_average
from kadlim.table import read_table

ROOT = Path(__file__).resolve().parent.parent
MODULES = ("kadlim_stage", "kadlim_rect", "kadlim_ota", "kadlim_ocl", "kadlim_rssi")
INVERTER = "sky130_fd_sc_hd__inv_1"

IF_HZ = 4.092e6
PERIOD = 1 / IF_HZ
SETTLE = 3e-6
RECORD = 6e-6
SUMMING_CURRENT = 8e-6          # mid-range isum, where the rectifiers' drain voltage is taken
STAGE_REACH = 0.3               # widest differential input of a stage rectifier, V
INPUT_REACH = 0.35              # of the input rectifier, with the 316 mV level
SUM_REACH = 0.2                 # of the summing-node voltage about its mid-range value, V
NOISE_STEP = 5e-9               # sample time of the seeded noise source, above the chain's band

# same as signoff's own runs, so that nf devices carry nf times one finger
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class Run:
    """One corner's run folder, with signoff's header and cell netlist."""

    def __init__(self):
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise MeasureError("SIGNOFF_DIR is not a folder")
        self.folder = Path(folder)
        self.header = self._file("SIGNOFF_HEADER")
        self.netlist = self._file("SIGNOFF_NETLIST")
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
        self.vt = fit.thermal_voltage(self.temp)

    @staticmethod
    def _file(name):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise MeasureError(f"{name} does not name a file")
        return Path(path)

    def start(self, name, body, params=None, includes=(), folder=None):
        """Write a deck and start ngspice on it; finish() waits and checks its log."""
        folder = folder or self.folder
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        lines = [f"* Kadlim model bench: {name}", f".include {self.header}"]
        lines += [f".include {path}" for path in includes]
        lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n" + body)
        log = folder / f"{name}.log"
        with log.open("w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                       stdout=output, stderr=subprocess.STDOUT)
        return name, process, log

    @staticmethod
    def finish(handle):
        name, process, log = handle
        status = process.wait()
        text = log.read_text(errors="replace")
        if status != 0:
            raise MeasureError(f"{name}: ngspice exited {status}")
        failure = re.search(r"^(Error|Fatal|.*simulation\(s\) aborted|.*no simulations run"
                            r"|.*is not available).*$",
                            text, re.MULTILINE | re.IGNORECASE)
        if failure:
            raise MeasureError(f"{name}: {failure.group(0).strip()}")
        check_operating_point(text)

    def simulate(self, name, body, params=None, includes=()):
        self.finish(self.start(name, body, params, includes))

    def block(self, name, params=None):
        body = (ROOT / "model" / "decks" / f"{name}.sp").read_text()
        self.simulate(name, body, params, includes=[self.netlist])

    def table(self, name, required=()):
        return read_table(self.folder / name, required=required)


def inverter_netlist(folder):
    """The kit's inverter cell, copied out of its library into the run folder."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" \
        / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError:
        raise MeasureError(f"{library.name}: cannot be read") from None
    match = re.search(rf"^\.subckt {INVERTER} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"{INVERTER} is not in {library.name}")
    path = folder / f"{INVERTER}.spice"
    path.write_text(match.group(0) + "\n")
    return path


def compile_modules(folder):
    paths = []
    for module in MODULES:
        target = folder / f"{module}.osdi"
        status = subprocess.run(["openvaf", str(ROOT / "model" / f"{module}.va"), "-o", str(target)],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if status.returncode != 0 or not target.is_file():
            raise MeasureError(f"openvaf failed on {module}.va: {status.stdout.strip()[-300:]}")
        paths.append(target)
    return paths


# BLOCK RUNS AND PARAMETERS

def summing_load(run):
    run.block("rssi_dc", {"vdd": run.vdd})
    dc = run.table("rssi_dc.dat", required=("vsg", "vload", "vrssi"))
    current = dc[next(iter(dc))]
    (i_spec, vt0, slope), diode_error = fit.diode_law(dc["vsg"], current, run.vt)
    load_zero, r_trans, r_square = fit.load_law(current, dc["vload"])
    shift, shift_slope, shift_curve = fit.follower_law(dc["vload"], dc["vrssi"])
    ac = run.table("rssi_ac.dat", required=("gain",))
    pole = fit.single_pole(ac["frequency"], ac["gain"])
    vsum = run.vdd - float(np.interp(SUMMING_CURRENT, current, dc["vsg"]))
    params = dict(i_spec=i_spec, vt0=vt0, slope=slope, load_zero=load_zero, r_trans=r_trans,
                  r_square=r_square, pole=pole, shift=shift, shift_slope=shift_slope,
                  shift_curve=shift_curve)
    figures = [("rssi_diode_error_pct", 100 * (math.exp(diode_error) - 1)),
               ("rssi_pole_khz", 1e-3 * pole)]
    return params, vsum, figures


def stage(run):
    run.block("stage_dc", {"vdd": run.vdd})
    dc = run.table("stage_dc.dat", required=("vod1", "voc1", "vod2", "voc2", "vfold", "vref"))
    wide = run.table("stage_wide.dat", required=("vod1", "voc1", "vod2", "voc2"))
    drive = dc[next(iter(dc))]

    # the second stage's transfer from the first one's output, as stages 2 to 7 see it
    order = np.argsort(np.concatenate([dc["vod1"], wide["vod1"]]))
    vin, vout, voc = (np.concatenate([dc[name], wide[name]])[order] for name in ("vod1", "vod2", "voc2"))
    keep = np.concatenate([[True], np.diff(vin) > 0])
    gain, swing, offset = fit.tanh_stage(vin[keep], vout[keep])
    cm_zero, cm_swing = fit.common_mode_swing(vout[keep], voc[keep], swing)

    # output common mode of the first stage, whose input sits at vcm
    rest = fit.zero_crossing(drive, dc["vod1"])
    cm_first = float(np.interp(rest, drive, dc["voc1"]))
    rest_second = fit.zero_crossing(drive, dc["vod2"])
    input_cm = float(np.interp(rest_second, drive, dc["voc1"]))
    cm_second = float(np.interp(rest_second, drive, dc["voc2"]))
    cm_follow = (cm_second - cm_first) / input_cm if abs(input_cm) > 1e-4 else 0.0
    cm_zero -= cm_follow * input_cm
    vfold = float(np.interp(rest, drive, dc["vfold"]))
    vcm = float(np.interp(rest, drive, dc["vref"]))

    inject = run.table("stage_inject.dat", required=("vod1",))
    current = inject[next(iter(inject))]
    transresistance = fit.local_slope(2 * current, inject["vod1"], 0.0, 0.2e-6)
    referral = transresistance / gain

    run.block("stage_ac", {"vdd": run.vdd})
    ac = run.table("stage_ac.dat", required=("gain",))
    pole = fit.single_pole(ac["frequency"], ac["gain"])

    params = dict(gain=gain, swing=swing, pole=pole, offset=offset, cm_zero=cm_zero,
                  cm_follow=cm_follow, cm_swing=cm_swing)
    figures = [("stage_gain", gain), ("stage_swing_mv", 1e3 * swing),
               ("stage_pole_mhz", 1e-6 * pole), ("stage_offset_mv", 1e3 * offset),
               ("stage_cm_mv", 1e3 * cm_zero), ("stage_cm_follow", cm_follow),
               ("stage_cm_swing_mv", 1e3 * cm_swing)]
    return params, figures, dict(vfold=vfold, vcm=vcm, referral=referral)


def rectifiers(run, vsum):
    run.block("rect_dc", {"vdd": run.vdd, "vsum": vsum})
    columns = ("ipair", "ipairinput", "vref")
    drive = run.table("rect_drive.dat", required=columns)
    common = run.table("rect_common.dat", required=columns)
    summing = run.table("rect_sum.dat", required=columns)
    swept = [table[next(iter(table))] for table in (drive, common, summing)]
    held = np.abs(swept[2] - vsum) <= SUM_REACH
    summing = {name: values[held] for name, values in summing.items()}
    swept[2] = swept[2][held]

    cards, figures, errors = {}, [], []
    for card, column, reach in (("rect", "ipair", STAGE_REACH), ("rect_input", "ipairinput", INPUT_REACH)):
        near = np.abs(swept[0]) <= reach
        vp = np.concatenate([swept[0][near] / 2, swept[1], np.zeros_like(swept[2])])
        vn = np.concatenate([-swept[0][near] / 2, swept[1], np.zeros_like(swept[2])])
        vdrain = np.concatenate([np.full(near.sum(), vsum), np.full_like(swept[1], vsum),
                                 swept[2]]) - run.vdd
        current = np.concatenate([drive[column][near], common[column], summing[column]])
        (tail, ratio, slope, dibl), error = fit.rectifier_law(vp, vn, vdrain, current, run.vt)
        cards[card] = dict(tail=tail, ratio=ratio, slope=slope, dibl=dibl)
        errors.append(error)
        figures += [(f"{card}_tail_ua", 1e6 * tail), (f"{card}_ratio", ratio),
                    (f"{card}_slope", slope), (f"{card}_error_na", 1e9 * error)]
    figures.append(("rect_law_error_na", 1e9 * max(errors)))
    return cards, figures


def offset_loop(run, vfold, referral):
    run.block("ocl", {"vdd": run.vdd, "vfold": vfold})
    ota = run.table("ocl_ota.dat", required=("iota",))
    ota_current, ota_input, ota_offset = fit.tanh_limit(ota[next(iter(ota))], ota["iota"])
    feedback = run.table("ocl_feedback.dat", required=("sink",))
    limit, scale, _ = fit.tanh_limit(feedback[next(iter(feedback))], feedback["sink"])
    ac = run.table("ocl_ac.dat", required=("susceptance",))
    capacitance = float(np.median(ac["susceptance"] / (2 * math.pi * ac["frequency"])))
    response = run.table("ocl_gm.dat", required=("gm",))
    mirror_share, mirror_pole, pole = fit.mirror_doublet(response["frequency"], response["gm"])
    ota = dict(ota_current=ota_current, ota_input=ota_input, ota_offset=ota_offset, pole=pole,
               mirror_share=mirror_share, mirror_pole=mirror_pole)
    ocl = dict(capacitance=capacitance, feedback=limit / scale, feedback_range=scale,
               referral=referral)
    figures = [("ocl_ota_na", 1e9 * ota_current), ("ocl_ota_pole_khz", 1e-3 * pole),
               ("ocl_mirror_share", mirror_share), ("ocl_mirror_pole_khz", 1e-3 * mirror_pole),
               ("ocl_capacitance_pf", 1e12 * capacitance),
               ("ocl_feedback_us", 1e6 * limit / scale), ("ocl_referral_mv_per_ua", 1e-3 * referral)]
    return ota, ocl, figures


def chain_cells(run):
    """The files a whole-chain deck includes: this run's cells, kadlim_top and the load inverter."""
    return [run.netlist, ROOT / "spice" / "kadlim_top.spice", inverter_netlist(run.folder)]


def chain_deck(run, bench):
    """A chain testbench of benches/, on the cells of this run."""
    text = (ROOT / "benches" / bench).read_text()
    include = ".include ../spice/kadlim_top.spice"
    if include not in text:
        raise MeasureError(f"{bench} no longer includes kadlim_top as expected")
    cells = "\n".join(f".include {path}" for path in chain_cells(run))
    return text.split("\n", 1)[1].replace(include, cells)


def input_noise(run):
    run.simulate("chain_noise", chain_deck(run, "noise.sp"))
    table = run.table("noise.dat", required=("frequency", "inoise"))
    return density_at(table["frequency"], table["inoise"], IF_HZ)


def rssi_levels(run, prefix, count):
    return np.array([rssi_average(run.folder / f"{prefix}_{step}.dat", PERIOD, SETTLE, RECORD)
                     for step in range(1, count + 1)])


def start_chain(run, halves):
    """The transistor chain, one process a level, each in its own folder."""
    body = (ROOT / "model" / "decks" / "chain_rssi.sp").read_text()
    cells = chain_cells(run)
    return [run.start(f"chain_rssi_{step}", body, {"vdd": run.vdd, "half": half}, cells,
                      run.folder / f"chain_{step}")
            for step, half in enumerate(halves, start=1)]


def finish_chain(run, handles):
    values = []
    for step, handle in enumerate(handles, start=1):
        run.finish(handle)
        values.append(rssi_average(run.folder / f"chain_{step}" / "chain_rssi.dat",
                                   PERIOD, SETTLE, RECORD))
    return np.array(values)


def stop(handles):
    for _, process, _ in handles:
        if process.poll() is None:
            process.terminate()
            process.wait()


# MODEL RUNS

def model_cards(stage_params, rect_cards, ota_params, ocl_params, rssi_params):
    cards = [("stage", "kadlim_stage_va", stage_params), ("rect", "kadlim_rect_va", rect_cards["rect"]),
             ("rect_input", "kadlim_rect_va", rect_cards["rect_input"]),
             ("ota", "kadlim_ota_va", ota_params), ("ocl", "kadlim_ocl_va", ocl_params),
             ("rssi", "kadlim_rssi_va", rssi_params)]
    lines = []
    for name, module, params in cards:
        values = " ".join(f"{key}={value:.9g}" for key, value in params.items())
        lines.append(f".model {name} {module} {values}")
    return "\n".join(lines) + "\n"


def model_deck(run, osdi, cards, vcm, halves, record, sigma, prefix):
    """The model chain at the given half amplitudes, through the bench's 10 kOhm sources."""
    (run.folder / "model_cards.spice").write_text(cards)
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    levels = " ".join(f"{half:.6g}" for half in halves)
    return f"""* Tight tolerances, because the model is compared with the transistors to a fraction of a millivolt.
.option reltol=1e-5 vntol=1e-9 abstol=1e-15

* SUPPLY AND REFERENCE
vdd vdd 0 {{vdd}}
vvcm vcm 0 dc {vcm:.9g}
xdut vdd 0 inp inn outp outn rssi vcm kadlim_model

* SOURCE
* The seeded noise source carries the chain's whole input-referred density on one side.
vsp sp vcm dc 0 sin(0 0.158m {IF_HZ:g} 0 0 0)
vsn sn vcm dc 0 sin(0 0.158m {IF_HZ:g} 0 0 180)
vnoise spnoise sp dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma:.9g} 0)
rsp spnoise inp 10k
rsn sn inn 10k

.include {ROOT / "model" / "kadlim_model.spice"}
.include {run.folder / "model_cards.spice"}

.control
{loads}
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
set dat = .dat
save v(rssi)
let level = 0
foreach half {levels}
  let level = level + 1
  set step = $&level
  alter @vsp[sin] = [ 0 $half {IF_HZ:g} 0 0 0 ]
  alter @vsn[sin] = [ 0 $half {IF_HZ:g} 0 0 180 ]
  tran 1n {record:g} 0 1n
  linearize v(rssi)
  let rssi = v(rssi)
  wrdata {prefix}_$step$dat rssi
  setplot const
end
.endc
.end
"""


def characterise(run):
    rssi_params, vsum, figures = summing_load(run)
    stage_params, stage_figures, found = stage(run)
    rect_cards, rect_figures = rectifiers(run, vsum)
    ota_params, ocl_params, ocl_figures = offset_loop(run, found["vfold"], found["referral"])
    cards = model_cards(stage_params, rect_cards, ota_params, ocl_params, rssi_params)
    figures += stage_figures + rect_figures + ocl_figures
    return cards, found["vcm"], figures


def half_amplitudes(levels_dbv):
    return [0.5 * 10 ** (level / 20) for level in levels_dbv]


# COMMANDS

def bench(run):
    levels = RSSI_LEVELS_DBV[:6]
    # The chain runs take longest, so they start first and the block runs go on beside them.
    handles = start_chain(run, half_amplitudes(levels))
    try:
        osdi = compile_modules(run.folder)
        cards, vcm, figures = characterise(run)
        run.simulate("model_rssi", model_deck(run, osdi, cards, vcm, half_amplitudes(levels),
                                              RECORD, 0.0, "model"))
        model = rssi_levels(run, "model", len(levels))
        chain = finish_chain(run, handles)
    finally:
        stop(handles)

    line = fit_line(levels, chain)
    error = np.abs(model - chain) / (1e-3 * line.slope_mv_per_db)
    model_line = fit_line(levels, model)

    figures += [(f"chain_rssi_mv_{step}", 1e3 * value) for step, value in enumerate(chain, 1)]
    figures += [(f"model_rssi_mv_{step}", 1e3 * value) for step, value in enumerate(model, 1)]
    figures += [("chain_slope_mv_per_db", line.slope_mv_per_db),
                ("model_slope_mv_per_db", model_line.slope_mv_per_db),
                ("model_conformity_db", model_line.conformity_db),
                ("rssi_err_db", float(np.max(error)))]
    return figures


def sweep(run, options):
    osdi = compile_modules(run.folder)
    cards, vcm, figures = characterise(run)
    density = input_noise(run)
    sigma = density / math.sqrt(2 * NOISE_STEP)

    levels = np.arange(options.top, options.bottom - 1e-9, -options.step)
    halves = half_amplitudes(levels)
    results = {}
    for label, noise in (("clean", 0.0), ("noise", sigma)):
        run.simulate(f"model_sweep_{label}",
                     model_deck(run, osdi, cards, vcm, halves, options.record, noise, label))
        results[label] = rssi_levels(run, label, len(levels))

    top = levels >= -70.0 - 1e-9
    line = fit_line(levels[top], results["clean"][top])
    lift = (results["noise"] - results["clean"]) / (1e-3 * line.slope_mv_per_db)
    lifted = np.nonzero(lift >= 1.0)[0]
    if not lifted.size:
        raise MeasureError(f"noise lifts the RSSI by less than 1 dB down to {levels[-1]:g} dBV")
    k = lifted[0]
    if k == 0:
        raise MeasureError(f"noise lifts the RSSI by 1 dB already at {levels[0]:g} dBV")
    floor = float(levels[k - 1] + (1.0 - lift[k - 1]) * (levels[k] - levels[k - 1])
                  / (lift[k] - lift[k - 1]))

    with open(run.folder / "sweep.csv", "w") as table:
        table.write("level_dbv,rssi_clean_v,rssi_noise_v,lift_db\n")
        for row in zip(levels, results["clean"], results["noise"], lift):
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")

    figures += [("noise_total_nv", 1e9 * density), ("noise_sigma_uv", 1e6 * sigma),
                ("sweep_slope_mv_per_db", line.slope_mv_per_db),
                ("sweep_intercept_dbv", line.intercept_dbv)]
    figures.append(("noise_floor_dbv", floor))
    return figures


def parser():
    top = argparse.ArgumentParser(prog="python3 -m kadlim.model",
                                  description="Build the Verilog-A model of Kadlim from block runs "
                                              "at this corner and run it.")
    commands = top.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="model against transistors at the RSSI bench's levels")
    command = commands.add_parser("sweep", help="model RSSI from the top level down past the noise floor")
    command.add_argument("--top", type=float, default=-20.0, help="first level, dBV peak")
    command.add_argument("--bottom", type=float, default=-110.0, help="last level, dBV peak")
    command.add_argument("--step", type=float, default=2.5, help="dB")
    command.add_argument("--record", type=float, default=30e-6, help="record of each level, s")
    return top


def main(arguments=None):
    options = parser().parse_args(arguments)
    try:
        run = Run()
        figures = bench(run) if options.command == "bench" else sweep(run, options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"kadlim.model {options.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
