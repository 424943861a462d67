"""Wiring capacitance of an extracted cell, summed by net."""

import re

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
CAPACITOR = re.compile(r"^[cC]\S*\s+(\S+)\s+(\S+)\s+(\S+)")


def spice_value(text):
    """A SPICE number with an optional scale suffix, such as 1.5f or 2e-15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk])?", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def cell_body(netlist, cell):
    """Lines of one subcircuit, with continuation lines joined."""
    header = re.search(rf"^\.subckt\s+{cell}\b[^\n]*$", netlist, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    end = re.search(r"^\.ends\b", netlist[header.end():], re.MULTILINE | re.IGNORECASE)
    if not end:
        raise ValueError(f"subcircuit {cell} has no .ends")
    lines = []
    for raw in netlist[header.end():header.end() + end.start()].splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def wiring_by_net(netlist, cell):
    """Farads of every capacitor element of cell, added to each net that it touches."""
    wiring = {}
    for line in cell_body(netlist, cell):
        match = CAPACITOR.match(line)
        if not match:
            continue
        farads = spice_value(match[3])
        if farads < 0:
            raise ValueError(f"negative capacitor: {line.strip()}")
        for net in {match[1], match[2]}:
            wiring[net] = wiring.get(net, 0.0) + farads
    return wiring
