#!/usr/bin/env python3
# coord_core layout

import argparse
import importlib
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import draw  # noqa: E402
import rules  # noqa: E402
from draw import LayoutError  # noqa: E402

TOP = "coord_core"
PORTS = ("rfin", "range", "agnd", "dcout", "vdd", "vss", "vgn", "icn", "icp", "isrv", "iq", "iamp")

# devices drawn as parallel halves about their cascode or partner
PARTS = {"xgm.xstage.xm1n": 2, "xgm.xstage.xm1p": 2, "xrectifier.xm15": 2, "xrectifier.xm16": 2}

# clusters and the corner of each in the core, um
# The signal path (transconductor, then rectifier) is one row in signal order, drawn in one frame.
# The servo, the cascode bias and the range buffer stand above it, and the mirrors and the output
# filter at its right.
CLUSTERS = {
    "transconductor": (0.0, 0.0),
    "rectifier": (0.0, 0.0),
    "bias": (31.0, 43.0),
    "output": (122.5, -6.0),
}


def devices_of(netlist):
    return draw.split(draw.flatten(draw.read_subcircuits(netlist), TOP), PARTS)


def cluster_module(name):
    return importlib.import_module(name)


def draw_cluster(layout, name, x, y):
    module = cluster_module(name)
    before = set(layout.placed)
    module.draw(layout, x, y)
    drawn = set(layout.placed) - before
    missing = sorted(set(module.DEVICES) - drawn)
    extra = sorted(drawn - set(module.DEVICES))
    if missing or extra:
        raise LayoutError(f"{name}: devices not drawn {missing}, drawn but not its own {extra}")
    return module


def write_cluster(name, netlist, out):
    """One cluster alone at the origin, labelled on a port point of each net that leaves it, with
    its own subcircuit and a configuration for signoff extract."""
    devices = devices_of(netlist)
    out.mkdir(parents=True, exist_ok=True)
    pcells = draw.make_pcells(devices, out)
    layout = draw.Layout(name, devices, pcells)
    module = draw_cluster(layout, name, 0.0, 0.0)
    own = [device for device in devices if device["name"] in module.DEVICES]
    ports = draw.ports_of(devices, set(module.DEVICES), PORTS)
    unported = [net for net in ports if net not in layout.ports]
    if unported:
        raise LayoutError(f"{name}: nets that leave the cluster with no port point: {unported}")
    for net in ports:
        level, x, y = layout.ports[net][0]
        layout.label(net, level, x, y)
    overlaps = layout.overlaps()
    if overlaps:
        raise LayoutError(f"{name}: overlapping devices {overlaps}")
    layout.write(out / f"{name}.gds")
    (out / f"{name}.spice").write_text(draw.subcircuit(name, own, ports))
    (out / f"{name}.toml").write_text(
        f'# written by layout/coord_core.py --cluster {name}\n'
        f'kind = "analog"\nkit = "ihp-sg13g2"\nname = "{name}"\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n'
        '[[corner]]\nname = "fast"\nprocess = "ff"\nvdd = 1.32\ntemp = 85\n'
        f'[library]\ncells = ["{name}"]\nlayout = "{out.relative_to(HERE.parent)}/{{cell}}.gds"\n'
        f'schematic = "{out.relative_to(HERE.parent)}/{{cell}}.spice"\n')
    print(f"layout: wrote {out / name}.gds with {len(own)} devices and ports {' '.join(ports)}")


def write_core(netlist, out):
    devices = devices_of(netlist)
    out.mkdir(parents=True, exist_ok=True)
    pcells = draw.make_pcells(devices, out)
    layout = draw.Layout(TOP, devices, pcells)
    for name, (x, y) in CLUSTERS.items():
        draw_cluster(layout, name, x, y)
    left = layout.unplaced()
    if left:
        raise LayoutError(f"devices in no cluster: {left}")
    overlaps = layout.overlaps()
    if overlaps:
        raise LayoutError(f"overlapping devices {overlaps}")
    cluster_module("joins").draw(layout)
    gds = out / f"{TOP}.gds"
    layout.write(gds)
    print(f"layout: wrote {gds}")
    return gds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(HERE.parent / "build" / "gds"))
    parser.add_argument("--netlist", default=str(HERE.parent / "netlist"), help="folder of the cell netlists")
    parser.add_argument("--cluster", help="draw this cluster alone into build/clusters")
    parser.add_argument("--picture", help="write a PNG of the layout here")
    parser.add_argument("--measure", help="only measure this GDS")
    parser.add_argument("--extracted", help="extracted netlist of the same GDS, for its wiring figures")
    parser.add_argument("--cell", default=TOP, help="cell of the extracted netlist")
    args = parser.parse_args()
    if args.measure:
        rules.measure(pathlib.Path(args.measure), args.extracted, args.cell)
        return
    if args.cluster:
        write_cluster(args.cluster, args.netlist, HERE.parent / "build" / "clusters")
        return
    gds = write_core(args.netlist, pathlib.Path(args.out))
    rules.measure(gds, None, TOP)
    if args.picture:
        rules.render(gds, args.picture)
        print(f"layout: wrote {args.picture}")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"layout: {error}")
