"""Wiring capacitance of the storage nodes in the extracted mr_core."""

import os
import re
import sys

from measure import MeasureError, read_text, worst

CELLS = 12
BUS = "bus"
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def storage_net(k):
    return f"xc{k}_s"


def parse_value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise MeasureError(f"{where}: capacitance {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def spice_lines(text):
    """Logical lines of a SPICE netlist, with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def capacitors(path):
    """(node, node, farads) of every C element in the netlist."""
    found = []
    for number, line in enumerate(spice_lines(read_text(path)), 1):
        fields = line.split()
        if fields[0][0] not in "cC":
            continue
        where = f"{path}: {fields[0]}"
        if len(fields) < 4:
            raise MeasureError(f"{where}: garbled capacitor {line!r}")
        value = fields[3].split("=")[-1]
        found.append((fields[1].lower(), fields[2].lower(), parse_value(value, where)))
    return found


def storage_figures(caps, cells=CELLS):
    """Total wiring capacitance of each storage node and its spread, the largest coupling
    between two storage nodes, and the coupling of each storage node to the bus, in fF."""
    storage = {storage_net(k) for k in range(cells)}
    total = dict.fromkeys(storage, 0.0)
    to_bus = dict.fromkeys(storage, 0.0)
    between = {}
    for a, b, farads in caps:
        for node in {a, b} & storage:
            total[node] += farads
        if a == b:
            continue
        if a in storage and b in storage:
            pair = tuple(sorted((a, b)))
            between[pair] = between.get(pair, 0.0) + farads
        elif BUS in (a, b) and {a, b} & storage:
            to_bus[a if b == BUS else b] += farads
    missing = sorted(node for node, farads in total.items() if farads == 0.0)
    if missing:
        raise MeasureError(f"no wiring capacitance on {', '.join(missing)}")

    # every read gate sits on the bus, so an extraction with coupling shows it
    uncoupled = sorted(node for node, farads in to_bus.items() if farads == 0.0)
    if uncoupled:
        raise MeasureError(f"no coupling to the bus on {', '.join(uncoupled)}: "
                           "netlist without coupling capacitance?")
    femto = {node: farads * 1e15 for node, farads in total.items()}
    bus_femto = [farads * 1e15 for farads in to_bus.values()]
    figures = {
        "storage_min_ff": min(femto.values()),
        "storage_max_ff": worst(femto.values(), "storage capacitance"),
    }
    figures["storage_spread_ff"] = figures["storage_max_ff"] - figures["storage_min_ff"]
    figures["storage_coupling_ff"] = max(between.values()) * 1e15 if between else 0.0
    figures["bus_coupling_ff"] = worst(bus_femto, "bus coupling")
    figures["bus_coupling_spread_ff"] = figures["bus_coupling_ff"] - min(bus_femto)
    return figures, femto


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("storage_caps: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        figures, femto = storage_figures(capacitors(netlist))
    except MeasureError as error:
        print(f"storage_caps: {error}", file=sys.stderr)
        return 1
    for k in range(CELLS):
        print(f"storage_{k}_ff = {femto[storage_net(k)]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
