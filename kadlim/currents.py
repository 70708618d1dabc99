import re
import sys
from pathlib import Path

from kadlim import MeasureError
from kadlim.log import check_operating_point

STAGES = [f"stage{number}_ua" for number in range(1, 8)]
BLOCKS = [
    ("Gain stage (kadlim_stage), extracted", STAGES),
    ("Bias (kadlim_bias), without iref", ["bias_ua"]),
    ("Reference current iref", ["iref_ua"]),
    ("RSSI (kadlim_rssi), with the rectifiers' isum", ["rssi_ua"]),
    ("Offset-loop OTA (kadlim_ota)", ["ota_ua"]),
    ("Offset-loop integrator and feedback pair (kadlim_ocl)", ["ocl_ua"]),
    ("Demodulator interface (kadlim_slice), from vlogic", ["slice_ua"]),
    ("Input rectifier (kadlim_rect_input), vdd side", ["rect_input_ua"]),
]
NAMES = [name for _, names in BLOCKS for name in names] + ["supply_ua", "supply_v"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TOLERANCE_UA = 0.01          # blocks against the bench supply, a few solver tolerances


def read_figures(log):
    """The bench's "name = value" lines; every name in NAMES must appear exactly once."""
    check_operating_point(log)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in NAMES:
            continue
        if match[1] in figures:
            raise MeasureError(f"{match[1]} is printed twice")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{match[1]}: not a number: {match[2]}") from None
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise MeasureError(f"missing from the log: {', '.join(missing)}")
    for name, value in figures.items():
        if name != "supply_v" and not value >= 0:
            raise MeasureError(f"{name} is {value}, not a supply draw")
    return figures


def table(figures):
    """Markdown rows of current and power by block, checked against the bench's supply."""
    volts = figures["supply_v"]
    total = sum(figures[name] for name in NAMES[:-2])
    if abs(total - figures["supply_ua"]) > TOLERANCE_UA:
        raise MeasureError(f"blocks sum to {total:.3f} uA, the supply draws "
                           f"{figures['supply_ua']:.3f} uA")

    rows = ["| Block | Current (uA) | Power (uW) |", "|---|---:|---:|"]
    for label, names in BLOCKS:
        current = sum(figures[name] for name in names)
        if len(names) > 1:
            low = min(figures[name] for name in names)
            high = max(figures[name] for name in names)
            label = f"{label}, all {len(names)} ({low:.3f} to {high:.3f} uA each)"
        rows.append(f"| {label} | {current:.3f} | {current * volts:.2f} |")
    rows.append(f"| Sum of blocks | {total:.3f} | {total * volts:.2f} |")
    rows.append(f"| Bench supply i(vdd) | {figures['supply_ua']:.3f} | "
                f"{figures['supply_ua'] * volts:.2f} |")
    return rows


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m kadlim.currents RUN_LOG", file=sys.stderr)
        return 2
    try:
        log = Path(arguments[0]).read_text(encoding="utf-8", errors="replace")
        rows = table(read_figures(log))
    except FileNotFoundError:
        print(f"kadlim.currents: {arguments[0]}: no such file", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"kadlim.currents: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
