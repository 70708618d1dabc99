import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kadlim import MeasureError
from kadlim.log import check_operating_point
from kadlim.logic import (crossing_errors, output_duty_pct, rail_distance_pct, supply_level,
                          swing_pct, trip_point, worst_skew)
from kadlim.loop import phase_margin
from kadlim.noise import SOURCE_DENSITY, density_at, remove_source
from kadlim.passband import passband
from kadlim.rssi import fit_line, rssi_average
from kadlim.settle import Condition, settle_time
from kadlim.table import read_table
from kadlim.wave import balance_residual, drift_rate, duty_cycle, peak_to_peak, period_average

LOGIC_COLUMNS = ("slicep", "slicen", "logicp", "logicn", "rail")
RSSI_LEVELS_DBV = [-70.0 + 10.0 * step for step in range(7)]    # 0.316 mV to 316 mV peak


class Unsettled(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder.name} does not exist")
    return folder


# MEASUREMENTS

def limit(options):
    if options.passes is None:
        table = read_table(run_folder() / "limit.dat", required=("time", "vdiff"))
        time, vdiff = table["time"], table["vdiff"]
        return [("vpp_mv", 1e3 * peak_to_peak(time, vdiff, options.start, options.stop)),
                ("duty_pct", duty_cycle(time, vdiff, options.start, options.stop))], []

    # integrator preset runs, the last one nearest the tone-on balance (V/s reads as uV/us)
    if options.passes < 3:
        raise MeasureError("the balance needs at least three runs")
    duties, rates = [], []
    for run in range(1, options.passes + 1):
        columns = ("time", "vdiff", "integrator", "vocm", "vref")
        if run == options.passes:
            columns += LOGIC_COLUMNS
        table = read_table(run_folder() / f"limit_{run}.dat", required=columns)
        time, vdiff = table["time"], table["vdiff"]
        duties.append(duty_cycle(time, vdiff, options.start, options.stop))
        rates.append(drift_rate(time, table["integrator"], options.period, options.drift_start,
                                options.stop, options.drift_periods))
    swing = peak_to_peak(time, vdiff, options.start, options.stop)
    shift = period_average(time, table["vocm"] - table["vref"], options.period,
                           options.start, options.stop)
    residual = balance_residual(duties, rates)
    return [("vpp_mv", 1e3 * swing), ("duty_pct", duties[-1]),
            ("duty_residual_pct", residual), ("duty_balance_pct", duties[-1] + residual),
            ("integrator_drift_uv_per_us", rates[-1]), ("cm_shift_mv", 1e3 * shift)
            ] + logic_figures(table, options), []


def logic_figures(table, options):
    time, vdiff = table["time"], table["vdiff"]
    start, stop = options.start, options.stop
    supply = supply_level(time, table["rail"], start, stop)
    outputs = [table["logicp"], table["logicn"]]

    # the p input follows outp and the n input outn
    inputs = [(table["slicep"], 1), (table["slicen"], -1)]
    errors = [crossing_errors(time, vdiff, signal, sense, supply, start, stop, options.period)
              for signal, sense in inputs]
    differences = [float(rising.mean() - falling.mean()) for rising, falling in errors]
    return [("logic_rail_pct", rail_distance_pct(time, outputs, supply, start, stop)),
            ("logic_duty_pct", output_duty_pct(time, outputs, supply, start, stop)),
            ("logic_skew_ns", 1e9 * worst_skew(errors)),
            ("logic_edge_difference_ns", 1e9 * max(differences, key=abs))]


def slice_trip(options):
    table = read_table(run_folder() / "slice.dat", required=("slicep", "slicen", "supply"))
    names = list(table)
    sweep = table[names[0]]
    supply = float(table["supply"].mean())
    if not supply > 0:
        raise MeasureError(f"logic supply {supply:g} V is not positive")

    # the p side rises with the differential input and the n side falls
    figures, trips, swings = [], [], []
    for side, sense in (("p", 1), ("n", -1)):
        trip, _ = trip_point(sweep, table[f"slice{side}"], supply)
        swing = swing_pct(table[f"slice{side}"], supply, sense)
        figures += [(f"trip_{side}_mv", 1e3 * trip), (f"swing_{side}_pct", swing)]
        trips.append(1e3 * trip)
        swings.append(swing)
    figures += [("trip_mv", max(trips, key=abs)), ("swing_pct", min(swings))]
    return figures, []


def ac(options):
    table = read_table(run_folder() / "ac.dat", required=("frequency", "gain"))
    frequency, gain = table["frequency"], table["gain"]
    band = passband(frequency, gain)
    figures = [("gain_db", band.gain_db),
               ("gain_if_db", float(np.interp(np.log10(options.frequency),
                                              np.log10(frequency), gain)))]
    notes = []
    if band.low is None:
        notes.append("note: no lower -3 dB edge within the sweep")
    else:
        figures.append(("f_low_khz", 1e-3 * band.low))
    if band.high is None:
        notes.append("note: no upper -3 dB edge within the sweep")
    else:
        figures.append(("f_high_mhz", 1e-6 * band.high))
    return figures, notes


def rssi(options):
    folder = run_folder()
    values = [rssi_average(folder / f"rssi_{step}.dat", options.period, options.settle)
              for step in range(1, len(RSSI_LEVELS_DBV) + 1)]

    line = fit_line(RSSI_LEVELS_DBV[:6], values[:6])
    extended = fit_line(RSSI_LEVELS_DBV, values)
    figures = [(f"rssi_mv_{step}", 1e3 * value) for step, value in enumerate(values, start=1)]
    figures += [("conformity_db", line.conformity_db),
                ("conformity_ext_db", extended.conformity_db),
                ("slope_mv_per_db", line.slope_mv_per_db),
                ("intercept_dbv", line.intercept_dbv)]
    return figures, []


def noise(options):
    table = read_table(run_folder() / "noise.dat", required=("frequency", "inoise"))
    total = density_at(table["frequency"], table["inoise"], options.frequency)
    own = remove_source(total, options.source)
    return [("vn_nv", 1e9 * own), ("vn_total_nv", 1e9 * total)], []


def loop(options):
    table = read_table(run_folder() / options.file, required=("frequency", "lre", "lim"))
    margin = phase_margin(table["frequency"], table["lre"], table["lim"])
    if margin is None:
        return [], ["note: loop gain stays below 1, no phase margin"]
    return [("pm_deg", margin.phase_deg), ("f_cross_khz", 1e-3 * margin.frequency)], []


def startup(options):
    names = ("time", "vdiff", "vocm", "vcm", "idd")
    table = read_table(run_folder() / "startup.dat", required=names)
    idd = table["idd"]
    conditions = [Condition(table["vdiff"], 0.0, 50e-3),
                  Condition(table["vocm"] - table["vcm"], 0.0, 50e-3),
                  Condition(idd, idd[-1], 0.05, relative=True)]
    settled = settle_time(table["time"], conditions, options.ramp)
    if settled is None:
        raise Unsettled("note: not settled within the record")
    return [("settle_us", 1e6 * settled)], []


def check_run_log():
    path = run_folder() / "run.log"
    try:
        with path.open(encoding="utf-8", errors="replace") as log:
            first = log.readline()
            if not first:
                raise MeasureError("run.log is empty")
            log.seek(0)
            check_operating_point(log)
    except FileNotFoundError:
        raise MeasureError("run.log: no such file") from None
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None


def oplog(options):
    check_run_log()
    return [], []


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(prog="python3 -m kadlim.post",
                                  description="Print the figures of one Kadlim testbench run.")
    commands = top.add_subparsers(dest="command", required=True)
    checked = argparse.ArgumentParser(add_help=False)
    checked.add_argument("--operating-point", action="store_true",
                         help="fail when run.log shows the transient operating-point fallback")

    command = commands.add_parser("limit", help="swing and duty cycle of the last stage",
                                  parents=[checked])
    command.add_argument("--start", type=float, default=1e-6, help="window start, s")
    command.add_argument("--stop", type=float, default=3e-6, help="window stop, s")
    command.add_argument("--drift-start", type=float, default=1e-6,
                         help="start of the integrator drift, s")
    command.add_argument("--drift-periods", type=int, default=4,
                         help="IF periods averaged at each end of the drift")
    command.add_argument("--period", type=float, default=244.379e-9, help="IF period, s")
    command.add_argument("--passes", type=int, help="read limit_1.dat to limit_N.dat, "
                         "runs at stepped integrator presets")
    command.set_defaults(measure=limit)

    command = commands.add_parser("ac", help="gain and -3 dB passband of the chain",
                                  parents=[checked])
    command.add_argument("--frequency", type=float, default=4.092e6, help="IF, Hz")
    command.set_defaults(measure=ac)

    command = commands.add_parser("slice", help="trip points of the slice comparators",
                                  parents=[checked])
    command.set_defaults(measure=slice_trip)

    command = commands.add_parser("rssi", help="RSSI line over seven input levels",
                                  parents=[checked])
    command.add_argument("--period", type=float, default=244.379e-9, help="IF period, s")
    command.add_argument("--settle", type=float, default=3e-6, help="averaging start, s")
    command.set_defaults(measure=rssi)

    command = commands.add_parser("noise", help="input-referred noise density",
                                  parents=[checked])
    command.add_argument("--frequency", type=float, default=4.092e6, help="Hz")
    command.add_argument("--source", type=float, default=SOURCE_DENSITY,
                         help="source resistor density, V/rtHz")
    command.set_defaults(measure=noise)

    command = commands.add_parser("loop", help="phase margin of a loop gain",
                                  parents=[checked])
    command.add_argument("--file", default="loop.dat", help="table in the run folder")
    command.set_defaults(measure=loop)

    command = commands.add_parser("startup", help="settling after the supply ramp",
                                  parents=[checked])
    command.add_argument("--ramp", type=float, default=10e-6, help="ramp end, s")
    command.set_defaults(measure=startup)

    command = commands.add_parser("oplog", help="reject a transient operating point")
    command.set_defaults(measure=oplog)
    return top


def main(arguments=None):
    options = parser().parse_args(arguments)
    try:
        if getattr(options, "operating_point", False):
            check_run_log()
        figures, notes = options.measure(options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except Unsettled as note:
        print(note)
        print(f"kadlim.post {options.command}: not settled within the record", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"kadlim.post {options.command}: {error}", file=sys.stderr)
        return 1

    for line in notes:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
