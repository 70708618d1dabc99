import re
import sys
from collections import defaultdict
from pathlib import Path

from kadlim import MeasureError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?[a-z]*$", re.IGNORECASE)
SUPPLIES = ("vdd", "vss", "vlogic")


def value(text):
    match = VALUE.match(text)
    if not match:
        raise MeasureError(f"not a value: {text}")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def subcircuit(text, name=None):
    """Ports and element lines of one .subckt of a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = None
    elements = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and found is None and (name is None or words[1] == name):
            found = (words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends" and found:
            return found[0], found[1], elements
        elif found:
            elements.append(words)
    raise MeasureError(f"no complete subcircuit {name or ''} in the netlist".replace("  ", " "))


def capacitors(elements):
    """(net, net, farads) of every capacitor element."""
    found = []
    for words in elements:
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise MeasureError(f"capacitor without a value: {' '.join(words)}")
            found.append((words[1], words[2], value(words[3])))
    return found


def net_totals(elements):
    """Capacitance on each net, to ground and to every other net."""
    totals = defaultdict(float)
    for first, second, farads in capacitors(elements):
        totals[first] += farads
        if second != first:
            totals[second] += farads
    return totals


def instances(elements):
    """(name, nets, cell) of every subcircuit instance."""
    return [(words[0].lower(), [word for word in words[1:-1] if "=" not in word], words[-1])
            for words in elements if words[0][0].lower() == "x"]


def route_capacitance(top, flat, leaves):
    """Each net's capacitance in the flat extraction less what its cells hold on their own pins.

    top and flat are (ports, elements) of the chain's schematic and of the macro's flat
    extraction; leaves maps a cell name to (ports, elements) of its own extraction.
    """
    flat_totals = net_totals(flat[1])
    leaf_totals = {cell: (ports, net_totals(elements)) for cell, (ports, elements) in leaves.items()}
    inside = defaultdict(float)
    nets = set()
    for name, pins, cell in instances(top[1]):
        if cell not in leaf_totals:
            raise MeasureError(f"no extraction of {cell} for {name}")
        ports, totals = leaf_totals[cell]
        if len(ports) != len(pins):
            raise MeasureError(f"{name} has {len(pins)} pins, {cell} {len(ports)} ports")
        for pin, port in zip(pins, ports):
            inside[pin] += totals.get(port, 0.0)
            nets.add(pin)
    missing = sorted(net for net in nets if net not in flat_totals)
    if missing:
        raise MeasureError(f"nets missing from the flat extraction: {', '.join(missing)}")
    return {net: flat_totals[net] - inside[net] for net in sorted(nets) if net not in SUPPLIES}


def coupling(flat_elements, group, victims):
    """Capacitors from any net that one of the predicates in group accepts onto the victim nets."""
    found = []
    for first, second, farads in capacitors(flat_elements):
        for aggressor, victim in ((first, second), (second, first)):
            if victim in victims and group(aggressor):
                found.append((aggressor, victim, farads))
    return sorted(found, key=lambda item: -item[2])


def last_stage_nets(top_elements, names=("xs6", "xs7"), downstream=("xs5", "xota", "xslice")):
    """A test for the nets of the named stages: their inner nodes, and the pins that only they,
    the stage before them and the blocks after them share, so the common bias lines are left out."""
    users = defaultdict(set)
    for name, nets, _ in instances(top_elements):
        for net in nets:
            users[net].add(name)
    allowed = set(names) | set(downstream)
    pins = {net for net, who in users.items()
            if who & set(names) and who <= allowed and net not in SUPPLIES}
    prefixes = tuple(f"{name}_" for name in names)
    return lambda net: net in pins or net.lower().startswith(prefixes)


def report(top_text, flat_text, leaf_texts):
    top = subcircuit(top_text, "kadlim_top")[1:]
    flat = subcircuit(flat_text, "kadlim_top")[1:]
    leaves = {}
    for text in leaf_texts:
        name, ports, elements = subcircuit(text)
        leaves[name] = (ports, elements)
    estimates = defaultdict(float)
    for first, second, farads in capacitors(top[1]):
        if second not in SUPPLIES:
            raise MeasureError(f"route estimate between {first} and {second} is not to a supply")
        estimates[first] += farads
    routes = route_capacitance(top, flat, leaves)

    rows = ["| Net | Estimate (fF) | Extracted route (fF) | Extracted / estimate |",
            "|---|---:|---:|---:|"]
    worst = 0.0
    for net, farads in routes.items():
        estimate = estimates.get(net, 0.0)
        ratio = farads / estimate if estimate else float("inf")
        if estimate:
            worst = max(worst, ratio)
        shown = f"{ratio:.2f}" if estimate else "no estimate"
        rows.append(f"| {net} | {estimate * 1e15:.1f} | {farads * 1e15:.1f} | {shown} |")
    unestimated = [net for net in estimates if net not in routes]
    if unestimated:
        raise MeasureError(f"estimates on nets that join no cells: {', '.join(unestimated)}")

    victims = {"inp", "inn", "f1p", "f1n"}
    found = coupling(flat[1], last_stage_nets(top[1]), victims)
    lines = ["| From | Onto | Capacitance (aF) |", "|---|---|---:|"]
    lines += [f"| {aggressor} | {victim} | {farads * 1e18:.1f} |" for aggressor, victim, farads in found]
    total = {victim: sum(farads for _, onto, farads in found if onto == victim) for victim in sorted(victims)}
    return rows, worst, lines, total


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) < 3:
        print("usage: python3 -m kadlim.routes TOP_SCHEMATIC FLAT_EXTRACTION LEAF_EXTRACTION...",
              file=sys.stderr)
        return 2
    try:
        texts = [Path(path).read_text() for path in arguments]
        rows, worst, lines, total = report(texts[0], texts[1], texts[2:])
    except FileNotFoundError as error:
        print(f"kadlim.routes: {error.filename}: no such file", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"kadlim.routes: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    print()
    print(f"route_ratio = {worst:.4f}")
    print()
    print("\n".join(lines))
    print()
    for victim, farads in total.items():
        print(f"coupling_{victim}_af = {farads * 1e18:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
