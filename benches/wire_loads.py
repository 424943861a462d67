"""Wire loads of the drawn core for the benches that simulate its blocks."""

import sys

from coord_measure import wiring_by_net

CORE = "coord_core"


def load_lines(netlist, nodes):
    """cparasitic lines that put the extracted wiring of each core net on its bench node.
    nodes maps the core's net, as the extraction names it, to the bench node."""
    wiring = wiring_by_net(netlist, CORE)
    if not wiring:
        print(f"{CORE} has no capacitor elements: schematic view, no wire loads", file=sys.stderr)
        return "* schematic view, no wire loads\n"
    missing = sorted(set(nodes) - set(wiring))
    if missing:
        raise ValueError(f"no extracted wiring on {missing}")
    lines = ["* wiring of the drawn core, read from the extracted netlist"]
    for net, node in nodes.items():
        femto = wiring[net] * 1e15
        print(f"wire load on {node}: {femto:.2f} fF", file=sys.stderr)
        lines.append(f"xwire_{net} {node} 0 cparasitic c={femto:.3f}f")
    return "\n".join(lines) + "\n"
