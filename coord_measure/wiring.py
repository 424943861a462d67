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


def capacitors(netlist, cell):
    """Every capacitor element of cell as (first net, second net, farads)."""
    found = []
    for line in cell_body(netlist, cell):
        match = CAPACITOR.match(line)
        if not match:
            continue
        farads = spice_value(match[3])
        if farads < 0:
            raise ValueError(f"negative capacitor: {line.strip()}")
        found.append((match[1], match[2], farads))
    return found


def drawn_pairs(netlist, cell, model="cap_cmim"):
    """Net pairs that a drawn capacitor device of cell joins."""
    pairs = set()
    for line in cell_body(netlist, cell):
        words = line.split()
        if words and words[0][0] in "xX" and model in words:
            nets = words[1:words.index(model)]
            if len(nets) != 2:
                raise ValueError(f"a {model} with {len(nets)} terminals: {line.strip()}")
            pairs.add(frozenset(nets))
    return pairs


def wiring_by_net(netlist, cell, skip=()):
    """Farads of every capacitor element of cell, added to each net that it touches.
    A capacitor between a pair of nets in skip is left out."""
    skip = {frozenset(pair) for pair in skip}
    wiring = {}
    for first, second, farads in capacitors(netlist, cell):
        if frozenset((first, second)) in skip:
            continue
        for net in {first, second}:
            wiring[net] = wiring.get(net, 0.0) + farads
    return wiring


def coupling(netlist, cell, first, second):
    """Farads of the capacitor elements between two nets of cell."""
    return sum(farads for a, b, farads in capacitors(netlist, cell) if {a, b} == {first, second})
