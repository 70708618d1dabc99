"""Generate the datasheet's PNG plots in doc/ from the run folders that signoff sim leaves."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

# the kadlim package of this checkout
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kadlim import MeasureError
from kadlim.post import RSSI_LEVELS_DBV
from kadlim.rssi import rssi_average
from kadlim.settle import Condition, settle_time
from kadlim.table import read_table
from kadlim.wave import duty_cycle, peak_to_peak

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
IF_PERIOD = 244.379e-9
RSSI_SETTLE = 3e-6
LIMIT_PASSES = 3
LIMIT_WINDOW = (1e-6, 3e-6)             # the limit figures' window
LIMIT_SHOWN = 4                         # IF periods drawn, ending at the window's end
STARTUP_RAMP = 10e-6
STARTUP_SHOWN = 100e-6                  # unless settling takes longer
SWEEP_COLUMNS = ("level_dbv", "rssi_clean_v", "rssi_noise_v")
WIDTH_INCHES = 7.0
DPI = 100


# RUN FOLDERS

def find_run(folders, bench, corner):
    """The one run folder of a bench at a corner among signoff sim output folders."""
    found = [Path(folder) / "spec" / bench / corner for folder in folders]
    found = [run for run in found if run.is_dir()]
    if not found:
        raise MeasureError(f"no run of bench {bench} at {corner} in {', '.join(map(str, folders))}")
    if len(found) > 1:
        raise MeasureError(f"bench {bench} at {corner} was run in more than one folder: "
                           f"{', '.join(map(str, found))}")
    return found[0]


def conditions(run):
    """Corner name with its supply, temperature and passives, from the title line of run.sp."""
    try:
        title = (run / "run.sp").read_text(encoding="ascii", errors="replace").splitlines()[0]
    except (OSError, IndexError):
        raise MeasureError(f"{run}: no run.sp title line") from None
    prefix = "* run at "
    _, _, rest = title[len(prefix):].partition(",")
    if not title.startswith(prefix) or not rest.strip():
        raise MeasureError(f"{run}/run.sp: title line '{title}' does not give the corner")
    return f"{run.name} ({rest.strip()})"


def netlists(run):
    """Extracted and schematic cells of a run, from the comment above each .subckt line."""
    path = run / "cells.spice"
    try:
        lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    except OSError:
        raise MeasureError(f"{path}: cannot be read") from None

    extracted, schematic = [], []
    for above, line in zip(lines, lines[1:]):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1].startswith("sky130_fd_"):
            continue
        drawn = above.startswith("*") and "extracted" in above
        (extracted if drawn else schematic).append(fields[1])
    if not extracted and not schematic:
        raise MeasureError(f"{path}: holds no cell of the project")
    return extracted, schematic


def footnote(runs, bench):
    """Bench, devices and netlists of a set of runs, which must agree."""
    extracted, schematic = netlists(runs[0])
    if any(netlists(run) != (extracted, schematic) for run in runs[1:]):
        raise MeasureError(f"runs of bench {bench} differ in which cells are extracted")
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted (C only)")
    if schematic:
        parts.append("other blocks schematic" if extracted else "all blocks schematic")
    return f"signoff sim, bench {bench}, nominal devices; " + ", ".join(parts)


# MEASUREMENTS

def rssi_levels(run):
    """RSSI at each input level, averaged over whole IF periods after settling."""
    return np.array([rssi_average(run / f"rssi_{step}.dat", IF_PERIOD, RSSI_SETTLE)
                     for step in range(1, len(RSSI_LEVELS_DBV) + 1)])


def read_sweep(path):
    """Model RSSI sweep as arrays keyed by column, sorted by level."""
    try:
        with open(path, newline="", encoding="ascii") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            rows = list(reader)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: {error}") from None

    missing = [column for column in SWEEP_COLUMNS if column not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    try:
        columns = {column: np.array([float(row[column]) for row in rows])
                   for column in SWEEP_COLUMNS}
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: a value is missing or not a number") from None
    if not all(np.isfinite(values).all() for values in columns.values()):
        raise MeasureError(f"{path}: a value is not finite")
    order = np.argsort(columns["level_dbv"])
    return {column: values[order] for column, values in columns.items()}


def limited(run):
    """Last preset run of the limit bench, its swing and duty over the figures' window."""
    table = read_table(run / f"limit_{LIMIT_PASSES}.dat", required=("time", "vdiff"))
    time, vdiff = table["time"], table["vdiff"]
    start, stop = LIMIT_WINDOW
    return {"time": time, "vdiff": vdiff,
            "vpp": peak_to_peak(time, vdiff, start, stop),
            "duty": duty_cycle(time, vdiff, start, stop)}


def startup(run):
    table = read_table(run / "startup.dat", required=("time", "vdiff", "vocm", "vcm", "idd"))
    offset = table["vocm"] - table["vcm"]
    idd = table["idd"]
    checks = [Condition(table["vdiff"], 0.0, 50e-3), Condition(offset, 0.0, 50e-3),
              Condition(idd, idd[-1], 0.05, relative=True)]
    settled = settle_time(table["time"], checks, STARTUP_RAMP)
    return {"time": table["time"], "vdiff": table["vdiff"], "offset": offset, "idd": idd,
            "settled": None if settled is None else STARTUP_RAMP + settled}


# LOADING

def load(folders, sweep_path):
    """Every figure's data, read before any PNG is written."""
    gain_runs = [find_run(folders, "ac", corner) for corner in CORNERS]
    rssi_runs = [find_run(folders, "rssi", corner) for corner in CORNERS]
    limit_run = find_run(folders, "limit", "tt")
    startup_run = find_run(folders, "startup", "tt")

    gain = {}
    for run in gain_runs:
        table = read_table(run / "ac.dat", required=("frequency", "gain"))
        gain[conditions(run)] = (table["frequency"], table["gain"])
    return {
        "gain": (gain, footnote(gain_runs, "ac")),
        "rssi": ({conditions(run): rssi_levels(run) for run in rssi_runs},
                 footnote(rssi_runs, "rssi")),
        "sweep": (read_sweep(sweep_path), sweep_path) if sweep_path.exists() else None,
        "limit": (limited(limit_run), conditions(limit_run), footnote([limit_run], "limit")),
        "startup": (startup(startup_run), conditions(startup_run),
                    footnote([startup_run], "startup")),
    }


# DRAWING

def figure(pyplot, rows=1, height=3.6):
    chart, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_INCHES, height), sharex=True,
                                  squeeze=False)
    return chart, list(axes[:, 0])


def finish(pyplot, chart, note, path):
    chart.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom", wrap=True)
    chart.tight_layout(rect=(0, 0.22 / chart.get_figheight(), 1, 1))
    chart.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
    pyplot.close(chart)
    print(f"wrote {path}")


def draw_gain(pyplot, curves, note, path):
    chart, (axes,) = figure(pyplot)
    for label, (frequency, gain) in curves.items():
        axes.semilogx(frequency, gain, label=label, linewidth=1.2)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Chain gain, input to last stage", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower center")
    finish(pyplot, chart, note, path)


def draw_rssi(pyplot, curves, note, sweep, path):
    chart, (axes,) = figure(pyplot)
    for label, values in curves.items():
        axes.plot(RSSI_LEVELS_DBV, values, marker="o", markersize=3.5, linewidth=1.2,
                  label=label)
    note += f"; each point averaged over whole IF periods after {1e6 * RSSI_SETTLE:.0f} us"
    if sweep is not None:
        sweep, source = sweep
        axes.plot(sweep["level_dbv"], sweep["rssi_clean_v"], color="0.2", linestyle="--",
                  linewidth=1.0, label="model at tt")
        axes.plot(sweep["level_dbv"], sweep["rssi_noise_v"], color="0.2", linestyle=":",
                  linewidth=1.2, label="model at tt, with input noise")
        note += f"; model curves from the Verilog-A model's sweep ({source})"
    axes.set_xlabel("Input level (dBV peak, differential)")
    axes.set_ylabel("RSSI (V)")
    axes.set_title("RSSI against input level at 4.092 MHz", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="upper left")
    finish(pyplot, chart, note, path)


def draw_limited(pyplot, wave, label, note, path):
    start, stop = LIMIT_WINDOW
    shown = wave["time"] >= stop - LIMIT_SHOWN * IF_PERIOD - 1e-12
    chart, (axes,) = figure(pyplot, height=3.2)
    axes.plot(1e6 * wave["time"][shown], 1e3 * wave["vdiff"][shown], linewidth=1.2)
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"Last-stage output, 1 mV peak at 4.092 MHz, {label}", fontsize=10)
    # headroom above the trace for the summary
    reach = 1e3 * np.abs(wave["vdiff"][shown]).max()
    axes.set_ylim(-1.2 * reach, 1.5 * reach)
    summary = (f"{1e3 * wave['vpp']:.0f} mV pp, duty {wave['duty']:.1f}% "
               f"over {1e6 * start:.0f} to {1e6 * stop:.0f} us")
    axes.text(0.99, 0.97, summary, transform=axes.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7", "boxstyle": "round"})
    axes.grid(True, linewidth=0.4, alpha=0.5)
    finish(pyplot, chart, note + f", last of {LIMIT_PASSES} preset runs", path)


def draw_startup(pyplot, wave, label, note, path):
    settled = wave["settled"]
    end = wave["time"][-1]
    if settled is not None:
        end = min(end, max(STARTUP_SHOWN, 2 * settled))
    shown = wave["time"] <= end
    time = 1e6 * wave["time"][shown]
    chart, axes = figure(pyplot, rows=3, height=5.0)
    traces = [(1e3 * wave["vdiff"], "outp - outn (mV)"),
              (1e3 * wave["offset"], "vocm - vcm (mV)"),
              (1e6 * wave["idd"], "idd (uA)")]
    for plot, (values, name) in zip(axes, traces):
        plot.plot(time, values[shown], linewidth=1.0)
        plot.set_ylabel(name, fontsize=8)
        plot.grid(True, linewidth=0.4, alpha=0.5)
        plot.tick_params(labelsize=8)
        if settled is not None:
            plot.axvline(1e6 * settled, color="0.4", linestyle="--", linewidth=0.8)
    axes[-1].set_xlabel("Time (us)", fontsize=9)
    axes[0].set_title(f"Start-up, 10 us supply ramp, 2 mV DC at the input, {label}", fontsize=10)
    if settled is None:
        state = f"not settled within {1e6 * wave['time'][-1]:.0f} us"
    else:
        state = f"settled {1e6 * (settled - STARTUP_RAMP):.1f} us after\nthe ramp (dashed line)"
    axes[0].text(0.99, 0.9, state, transform=axes[0].transAxes, ha="right", va="top", fontsize=8,
                 bbox={"facecolor": "white", "edgecolor": "0.7", "boxstyle": "round"})
    if end < wave["time"][-1]:
        note += f"; first {1e6 * end:.0f} us of {1e6 * wave['time'][-1]:.0f} us"
    finish(pyplot, chart, note, path)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim --out folders")
    parser.add_argument("--sweep", type=Path, default=Path("build/rssi-sweep/sweep.csv"),
                        help="model RSSI sweep, drawn when it exists")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent,
                        help="folder for the PNGs")
    options = parser.parse_args(arguments)

    try:
        data = load(options.runs, options.sweep)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if data["sweep"] is None:
        print(f"no model sweep at {options.sweep}, so rssi.png has the transistor curves alone")

    # matplotlib is imported here alone, because CI runs the tests of this file without it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    options.out.mkdir(parents=True, exist_ok=True)
    draw_gain(pyplot, *data["gain"], options.out / "gain.png")
    draw_rssi(pyplot, *data["rssi"], data["sweep"], options.out / "rssi.png")
    draw_limited(pyplot, *data["limit"], options.out / "limited.png")
    draw_startup(pyplot, *data["startup"], options.out / "startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
