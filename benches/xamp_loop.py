#!/usr/bin/env python3
"""Loop gain of the X amplifier's local loop."""

import os
import pathlib
import re
import sys

import numpy as np

from benches.simulate import BenchError, run
from benches.wire_loads import load_lines
from coord_measure import crossing_margins, read_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "xamp_loop.sp"
CASES = ("0", "150u", "-150u", "200u", "-200u")
CORE_CELL = ".subckt coord_core"
BLOCKS = ("coord_gm.spice", "coord_ivfilter.spice")
COUPLING = ("xcc7", "xcc8")
GATE_RETURNS = {"xrg7": ("iq", "g7return"), "xrg8": ("vss", "g8return")}
MARKER = "* wire loads\n"

# extracted core nets and the deck's nodes that stand for them
NODES = {
    "y": "y",
    "x": "x",
    "xrectifier_ampin": "xrectifier.ampin",
    "xrectifier_ampinp": "xrectifier.ampinp",
    "xrectifier_ampout": "ampout",
    "xrectifier_g7": "xrectifier.g7",
    "xrectifier_g8": "xrectifier.g8",
}

def opened_rectifier(netlist):
    """coord_rectifier with the coupling caps on a port of their own and the gate bias returns brought out.
    The drawn core is extracted flat, so the rectifier and the blocks around it come from their own files."""
    match = re.search(r"^\.subckt\s+coord_rectifier\s+([^\n]*)\n(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        sys.exit("coord_rectifier not found in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    lines, moved = [], []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() in GATE_RETURNS:
            old, new = GATE_RETURNS[words[0].lower()]
            if words[1] != old:
                sys.exit(f"{words[0]} does not return to {old}: {line!r}")
            words[1] = new
            moved.append(words[0])
            line = " ".join(words)
        elif words and words[0].lower() in COUPLING:
            if "ampout" not in words[1:3]:
                sys.exit(f"{words[0]} does not connect to ampout: {line!r}")
            words[1:3] = ["ampload" if word == "ampout" else word for word in words[1:3]]
            moved.append(words[0])
            line = " ".join(words)
        lines.append(line)
    expected = sorted(COUPLING + tuple(GATE_RETURNS))
    if sorted(moved) != expected:
        sys.exit(f"expected {expected}, found {sorted(moved)}")
    if not any("ampout" in line.split() for line in lines):
        sys.exit("no device drives ampout")
    ports += ["ampout", "ampload", "g7return", "g8return"]
    return ".subckt coord_rectifier_open " + " ".join(ports) + "\n" + "\n".join(lines) + "\n.ends coord_rectifier_open\n"


def loop_gain(folder, case):
    """Return ratio T from the two injections (Tian), closed loop A / (1 + T)."""
    voltage = read_columns(folder / f"voltage_{case}.dat", 6)
    current = read_columns(folder / f"current_{case}.dat", 6)
    frequency = voltage[:, 0]
    if not np.allclose(frequency, current[:, 0]):
        sys.exit(f"case {case}: the two runs have different frequencies")
    v1, i1 = voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 4] + 1j * voltage[:, 5]
    v2, i2 = current[:, 1] + 1j * current[:, 2], current[:, 4] + 1j * current[:, 5]
    return frequency, -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    if CORE_CELL not in netlist_path.read_text():
        sys.exit(f"{netlist_path} has no {CORE_CELL}")
    blocks = "".join(f".include {ROOT / 'netlist' / name}\n" for name in BLOCKS)
    text = BODY.read_text()
    if MARKER not in text:
        sys.exit(f"{BODY.name} has no '{MARKER.strip()}' line")
    try:
        body = text.replace(MARKER, load_lines(netlist_path.read_text(), NODES)).splitlines()
    except ValueError as error:
        sys.exit(f"xamp_loop: {error}")

    # assemble the deck
    deck = folder / "xamp_loop.sp"
    deck.write_text(
        body[0] + "\n" + header + f"\n.include {netlist_path}\n" + blocks
        + opened_rectifier((ROOT / "netlist" / "coord_rectifier.spice").read_text()) + "\n".join(body[1:]) + "\n"
    )
    print(f"wrote {deck.name}", file=sys.stderr)

    # run it
    try:
        run(folder, deck.name, float(os.environ["SIGNOFF_TEMP"]))
    except BenchError as error:
        sys.exit(f"xamp_loop: {error}")
    print(f"ran {deck.name}", file=sys.stderr)

    # bias of each case, X should stay at its zero-input level
    x_zero = read_columns(folder / "bias_0.dat", 6)[0, 1]
    for case in CASES:
        bias = read_columns(folder / f"bias_{case}.dat", 6)[0]
        label = case.replace("-", "m")
        print(f"x_shift_mv_{label} = {(bias[1] - x_zero) * 1e3:.4g}")
        print(f"g7_v_{label} = {bias[3]:.4g}")
        print(f"g8_v_{label} = {bias[5]:.4g}")

    # margin and peaking of each case
    worst = None
    for case in CASES:
        frequency, gain = loop_gain(folder, case)
        found = crossing_margins(frequency, gain)
        label = case.replace("-", "m")
        peaking = 20 * np.log10(np.max(np.abs(1 / (1 + gain))))
        print(f"peak_gain_{label} = {np.max(np.abs(gain)):.4g}")
        print(f"peaking_db_{label} = {peaking:.4g}")
        if not found:
            print(f"case {case}: |T| stays below 1", file=sys.stderr)
            continue
        margin, crossing = min(found)
        print(f"phase_margin_deg_{label} = {margin:.4g}")
        print(f"crossing_ghz_{label} = {crossing / 1e9:.4g}")
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        sys.exit("no case has a unity crossing")
    print(f"phase_margin_deg = {worst:.4g}")


if __name__ == "__main__":
    main()
