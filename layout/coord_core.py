#!/usr/bin/env python3
# coord_core layout
#
# Every device of the schematic is a kit PCell (made by layout/devices.py inside KLayout). Devices
# stand in one row in the order of PLACEMENT, each with its own tie row, and every terminal rises on
# its own vertical (Metal3, or Metal5 from a MIM plate) to one horizontal Metal4 track a net in the
# channel above the row.

import argparse
import json
import math
import pathlib
import re
import subprocess
import sys

import gdstk
import klayout.db as kdb
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from coord_measure.wiring import wiring_by_net  # noqa: E402
NETLIST = ROOT / "netlist"
TOP = "coord_core"
LEAVES = ("coord_divider", "coord_gm", "coord_rectifier", "coord_ivfilter")
SUPPLIES = ("vdd", "vss")
WATCHED = ("rfin", "gate", "y", "x", "a", "xgm_servo", "xgm_xstage_pgate")
PORTS = ("rfin", "range", "agnd", "dcout", "vdd", "vss", "vgn", "icn", "icp", "isrv", "iq", "iamp")

# device order along each row, by flattened instance name; unlisted devices follow in netlist order
# MOS devices fill the lower row and passives the upper one. The signal path (gate, Y, X, A) runs
# left to right, with each node's devices above one another, and the DC-only parts (bypasses and
# the Y reference) follow at the right. Mirror units alternate about their output device (common
# centroid), and each replica stands beside its copy.
PLACEMENT = [
    r"xdivider\.xinv.*", r"xdivider\.xmpd", r"xdivider\.xmsw",
    r"xgm\.xstage\.xm1n#1", r"xgm\.xstage\.xm2n", r"xgm\.xstage\.xm1n#2",
    r"xgm\.xstage\.xm1p#1", r"xgm\.xstage\.xm2p", r"xgm\.xstage\.xm1p#2",
    r"xgm\.xservo\.xms.*", r"xgm\.xstage\.xm2nr", r"xgm\.xstage\.xm2pr",
    r"xrectifier\.xm10a", r"xrectifier\.xm10c", r"xrectifier\.xm10b", r"xrectifier\.xm10d", r"xrectifier\.xmar",
    r"xrectifier\.xm7", r"xrectifier\.xma", r"xrectifier\.xmb", r"xrectifier\.xm8",
    r"xrectifier\.xm11a", r"xrectifier\.xm11c", r"xrectifier\.xm11b", r"xrectifier\.xm11d",
    r"xrectifier\.xm6a", r"xrectifier\.xm6b", r"xrectifier\.xm12", r"xrectifier\.xm6c", r"xrectifier\.xm6d",
    r"xrectifier\.xm13a", r"xrectifier\.xm13b", r"xrectifier\.xm14", r"xrectifier\.xm13c", r"xrectifier\.xm13d",
    r"xrectifier\.xm15#1", r"xrectifier\.xm16#1", r"xrectifier\.xm16#2", r"xrectifier\.xm15#2",
    r"xgm\.xstage\.xrsn", r"xgm\.xstage\.xrsp", r"xgm\.xstage\.xcgp", r"xgm\.xstage\.xrgp",
    r"xdivider\.xrb", r"xdivider\.xcsw", r"xdivider\.xcs",
    r"xgm\.xstage\.xcc", r"xgm\.xservo\.xrf", r"xgm\.xstage\.xc2",
    r"xrectifier\.xcai", r"xrectifier\.xrai", r"xrectifier\.xrg7", r"xrectifier\.xcc7",
    r"xrectifier\.xrbp", r"xrectifier\.xcc8", r"xrectifier\.xrg8", r"xrectifier\.xcaip",
    r"xfilter\..*",
]

# upper-row devices that start no further left than a lower-row device
ANCHORS = {"xrectifier.xcai": "xrectifier.xm7", "xrectifier.xrbp": "xrectifier.xma"}

# devices drawn as parallel halves on either side of their cascode or partner
SPLIT = {"xgm.xstage.xm1n": 2, "xgm.xstage.xm1p": 2, "xrectifier.xm15": 2, "xrectifier.xm16": 2}

# layers (layer, datatype)
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPMETAL2 = (125, 0), (126, 0), (134, 0)
NWELL, PSD, SUBSTRATE = (31, 0), (14, 0), (40, 0)
METAL4_PIN, METAL4_TEXT = (50, 2), (50, 25)

# drawing rules used by the generator (um)
GRID = 0.005
VIA = 0.19
VIA_PAD = 0.29
AREA_PAD = 0.39
VERTICAL = 0.2
TRACK = 0.38
SIGNAL_TRACK = 0.2
TRACK_PITCH = 0.8
LONG_NET = 120.0
ACCESS_PITCH = 0.6
TILE_GAP = 2.0
MOS_GAP = 1.4
MIN_FINGER = 0.15
MIN_CAPACITOR = 2.5
RESISTOR_SEGMENT = 24.0
TIE_HEIGHT = 0.5
NTAP_HEIGHT = 1.0

# LU.b and the wide-line spacing rules: (layer, wide above, space, space when width and run pass 10 um)
TIE_DISTANCE = 20.0
WIDE_RULES = {
    "Metal1": (METAL1, 0.3, 0.22, 0.6),
    "Metal2": (METAL2, 0.39, 0.24, 0.6),
    "Metal3": (METAL3, 0.39, 0.24, 0.6),
    "Metal4": (METAL4, 0.39, 0.24, 0.6),
    "Metal5": (METAL5, 0.39, 0.24, 0.6),
    "TopMetal2": (TOPMETAL2, 5.0, 5.0, 5.0),
}


class LayoutError(Exception):
    pass


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise LayoutError(f"cannot read the value {text!r}")
    return float(match[1]) * scale.get(match[2].lower(), 1.0)


# netlist

def read_subcircuits(folder):
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                cells[name]["lines"].append(words)
    return cells


def flatten(cells, name, prefix="", mapping=None):
    """Devices of cell name, with nets renamed to the top level's."""
    mapping = mapping or {port: port for port in cells[name]["ports"]}
    devices = []
    for words in cells[name]["lines"]:
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = nets.pop()
        instance = prefix + words[0].lower()
        local = [mapping.get(net, f"{prefix}{net}".replace(".", "_")) for net in nets]
        if model in cells:
            inner = dict(zip(cells[model]["ports"], local))
            devices += flatten(cells, model, instance + ".", inner)
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"):
            devices.append({"name": instance, "model": model, "nets": local, "params": params})
        elif model == "cparasitic":
            raise LayoutError(f"{instance}: an estimated wire load is left in the drawn core")
        else:
            raise LayoutError(f"{instance}: no layout for model {model}")
    return devices


def split(devices):
    """Devices of SPLIT drawn as equal parallel parts, which LVS merges back."""
    parts = []
    for device in devices:
        count = SPLIT.get(device["name"], 1)
        fingers = int(device["params"].get("ng", "1"))
        if count == 1:
            parts.append(device)
            continue
        if fingers % count:
            raise LayoutError(f"{device['name']}: {fingers} fingers do not split into {count}")
        width = value(device["params"]["w"]) * 1e6 / count
        for index in range(count):
            params = dict(device["params"], w=f"{width:g}u", ng=str(fingers // count))
            parts.append(dict(device, name=f"{device['name']}#{index + 1}", params=params))
    return parts


def placed(devices):
    order, left = [], list(devices)
    for pattern in PLACEMENT:
        for device in list(left):
            if re.fullmatch(pattern, device["name"]):
                order.append(device)
                left.remove(device)
    return order + left


# device variants

def variant_of(device):
    params = device["params"]
    model = device["model"]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = int(params.get("ng", "1"))
        width = value(params["w"]) * 1e6
        if width / fingers < MIN_FINGER - 1e-9:
            raise LayoutError(f"{device['name']}: finger width {width / fingers:.3f} um is under {MIN_FINGER} um")
        return model[-4:], {"w": params["w"], "l": params["l"], "ng": str(fingers)}, 1
    if model in ("rppd", "rhigh"):
        length = value(params["l"]) * 1e6
        bends = int(params.get("b", "0"))
        if bends:
            if abs(length / GRID - round(length / GRID)) > 1e-6:
                raise LayoutError(f"{device['name']}: a bent resistor's l of {length:g} um is off the {GRID} um grid")
            if "ps" in params:
                raise LayoutError(f"{device['name']}: bends are drawn at the PCell's own poly space, give no ps")
            return model, {"w": params["w"], "l": params["l"], "b": str(bends)}, 1
        segments = max(1, math.ceil(length / RESISTOR_SEGMENT - 1e-9))
        return model, {"w": params["w"], "l": f"{round(length / segments, 2):.2f}u", "b": "0"}, segments
    return "cmim", {"w": params["w"], "l": params["l"]}, 1


def make_devices(devices, folder):
    variants, names = [], {}
    for device in devices:
        pcell, params, segments = variant_of(device)
        key = json.dumps([pcell, params], sort_keys=True)
        if key not in names:
            names[key] = f"dev_{pcell}_{len(names)}"
            variants.append({"name": names[key], "pcell": pcell, "params": params})
        device.update(cell=names[key], pcell=pcell, segments=segments)
    spec = folder / "devices.json"
    spec.write_text(json.dumps(variants, indent=1))
    library = folder / "devices.gds"
    klayout_path = pathlib.Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
    command = ["klayout", "-zz", "-rd", f"spec={spec}", "-rd", f"out={library}", "-r", str(ROOT / "layout/devices.py")]
    print(f"layout: making {len(variants)} device cells in KLayout", flush=True)
    result = subprocess.run(command, env=dict(__import__("os").environ, KLAYOUT_PATH=str(klayout_path)),
                            capture_output=True, text=True)
    if result.returncode != 0 or not library.is_file():
        raise LayoutError(f"KLayout device cells failed:\n{result.stdout}\n{result.stderr}")
    return {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}


# drawing helpers

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.terminals = []

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(item / GRID) * GRID for item in (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, bottom, top=3):
        """Vias from Metal1 (bottom 1) or Metal2 (bottom 2) up to a pad on Metal3 (top 3) or Metal5 (top 5).
        Pads between are long enough for the minimum area, across on the way to Metal3 and square above."""
        if bottom == 1:
            self.square(VIA1, x, y, VIA)
            if top == 3:
                self.box(METAL2, x - 0.25, y - VIA_PAD / 2, x + 0.25, y + VIA_PAD / 2)
            else:
                self.square(METAL2, x, y, AREA_PAD)
        self.square(VIA2, x, y, VIA)
        if top == 3:
            self.square(METAL3, x, y, VIA_PAD)
            return
        self.square(METAL3, x, y, AREA_PAD)
        self.square(VIA3, x, y, VIA)
        self.square(METAL4, x, y, AREA_PAD)
        self.square(VIA4, x, y, VIA)
        self.square(METAL5, x, y, VIA_PAD)

    def terminal(self, net, x, y, layer, device):
        self.terminals.append({"net": net, "x": x, "y": y, "layer": layer, "device": device})

    def place(self, library, name, x, y):
        self.cell.add(gdstk.Reference(library[name], (x, y)))


def shapes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(found))


def draw_mos(drawing, library, device, x):
    cell = library[device["cell"]]
    drain, gate, source, body = device["nets"]
    # Narrow devices come as a dog-bone, with 0.3 um contact pads on a thinner channel.
    actives = shapes(cell, ACTIV)
    height = max(box[3] for box in actives)
    strips = shapes(cell, METAL1)
    fingers = shapes(cell, GATPOLY)
    width = max(max(box[2] for box in actives), 4 * ACCESS_PITCH + 0.4)
    pmos = device["pcell"] == "pmos"
    drawing.place(library, device["cell"], x, 0)

    # join the gate fingers above the channel and contact them
    # A finger narrower than the drain's via pad pushes the gate contacts up to clear it.
    top = max(height, 0.30)
    left, right = fingers[0][0], fingers[-1][2]
    if right - left < 0.4:
        middle = (left + right) / 2
        left, right = middle - 0.2, middle + 0.2
    drawing.box(GATPOLY, x + left, min(height + 0.10, fingers[0][3]), x + right, top + 0.53)
    contacts = max(1, int((right - left - 0.24 + 0.18) // 0.36))
    start = (left + right) / 2 - (contacts - 1) * 0.18
    for index in range(contacts):
        drawing.square(CONT, x + start + index * 0.36, top + 0.33, 0.16)
    drawing.box(METAL1, x, top + 0.20, x + width, top + 0.46)

    # sources down to a bar below, drains up to a Metal2 bar across the middle
    drain_y = (strips[0][1] + strips[0][3]) / 2
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            drawing.box(METAL1, x + strip[0], -0.55, x + strip[2], strip[1] + 0.01)
        else:
            middle = (strip[0] + strip[2]) / 2
            drawing.box(METAL1, x + middle - 0.16, drain_y - 0.145, x + middle + 0.16, drain_y + 0.145)
            drawing.square(VIA1, x + middle, drain_y, VIA)
    drawing.box(METAL1, x, -0.55, x + width, -0.29)
    drawing.box(METAL2, x, drain_y - 0.10, x + width, drain_y + 0.10)

    # tie row below, substrate for NMOS and the well for PMOS
    tie_top = -0.80
    tie_bottom = tie_top - (NTAP_HEIGHT if pmos else TIE_HEIGHT)
    drawing.box(ACTIV, x, tie_bottom, x + width, tie_top)
    drawing.box(METAL1, x, tie_bottom + 0.05, x + width, tie_top - 0.05)
    for step in numpy.arange(0.2, width - 0.35, 0.36):
        drawing.square(CONT, x + step + 0.08, (tie_top + tie_bottom) / 2, 0.16)
    if not pmos:
        drawing.box(PSD, x - 0.03, tie_bottom - 0.03, x + width + 0.03, tie_top + 0.03)
        drawing.box(SUBSTRATE, x, tie_bottom, x + width, tie_top)
    if pmos:
        drawing.box(NWELL, x - 0.31, tie_bottom - 0.31, x + width + 0.31, height + 0.31)
    elif body != "vss":
        raise LayoutError(f"{device['name']}: NMOS body on {body}, the substrate is vss")

    # one access a terminal, each on its own vertical
    # Drain and gate stand at opposite ends, so that their verticals do not couple.
    accesses = [(drain, drain_y, 2), (source, -0.42, 1), (body, (tie_top + tie_bottom) / 2, 1), (gate, top + 0.33, 1)]
    for index, (net, y, bottom) in enumerate(accesses):
        access_x = x + 0.35 + index * ACCESS_PITCH
        drawing.stack(access_x, y, bottom)
        drawing.terminal(net, access_x, y, METAL3, device["name"])
    return width, top + 0.53


def draw_resistor(drawing, library, device, x):
    cell = library[device["cell"]]
    plus, minus, bulk = device["nets"]
    if bulk != "vss":
        raise LayoutError(f"{device['name']}: resistor body on {bulk}, the substrate is vss")
    # A bent PCell brings both ends out at the bottom when its bends are odd.
    pads = sorted(shapes(cell, METAL1), key=lambda box: (box[1], box[0]))
    if len(pads) != 2:
        raise LayoutError(f"{device['name']}: expected two resistor heads, found {len(pads)}")
    bottom, top = pads
    body = max(box[2] for box in shapes(cell, METAL1))
    if int(device["params"].get("b", "0")):
        drawing.place(library, device["cell"], x, 0)
        for net, pad in zip((plus, minus), pads):
            middle_x, middle_y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
            drawing.stack(x + middle_x, middle_y, 1, top=5)
            drawing.terminal(net, x + middle_x, middle_y, METAL5, device["name"])
        (_, _), (right, height) = cell.bounding_box()
        return right, height
    pitch = body + 1.0
    segments = device["segments"]
    for index in range(segments):
        drawing.place(library, device["cell"], x + index * pitch, 0)

    # join the segments end to end, alternately at the top and the bottom
    for index in range(segments - 1):
        pad = top if index % 2 == 0 else bottom
        drawing.box(METAL1, x + index * pitch + pad[0], pad[1], x + (index + 1) * pitch + pad[2], pad[3])
    last = top if segments % 2 == 1 else bottom
    ends = [(plus, 0, bottom), (minus, (segments - 1) * pitch, last)]
    width = max((segments - 1) * pitch + body, 2 * ACCESS_PITCH + 0.4)

    # bring each end out beside the body when the segment is too narrow for two verticals
    for index, (net, offset, pad) in enumerate(ends):
        access_x = x + 0.35 + index * ACCESS_PITCH if segments == 1 else x + offset + (pad[0] + pad[2]) / 2
        middle = (pad[1] + pad[3]) / 2
        if segments == 1:
            drawing.box(METAL1, x + pad[0], pad[1], access_x + 0.145, pad[3])
        drawing.stack(access_x, middle, 1, top=5)
        drawing.terminal(net, access_x, middle, METAL5, device["name"])
    return width, top[3]


def draw_capacitor(drawing, library, device, x):
    plus, minus = device["nets"]
    width, length = value(device["params"]["w"]) * 1e6, value(device["params"]["l"]) * 1e6
    shift = 1.6
    drawing.place(library, device["cell"], x + shift, 0)

    # bottom plate out to the left and up
    drawing.box(METAL5, x, -0.6, x + shift, length + 0.6)
    drawing.box(METAL5, x, length + 0.6, x + 0.3, length + 1.0)
    drawing.terminal(minus, x + 0.15, length + 1.0, METAL5, device["name"])

    # top plate through TopVia1 to a Metal5 island above the bottom plate
    island = length + 0.6 + 0.8
    if min(width, length) < MIN_CAPACITOR:
        raise LayoutError(f"{device['name']}: {width:g} x {length:g} um is under {MIN_CAPACITOR} um, too narrow for its top plate")
    middle = x + shift + width / 2
    drawing.box(TOPMETAL1, middle - 0.82, length - 1.0, middle + 0.82, island + 0.52 + 0.42)
    drawing.box(METAL5, middle - 0.31, island, middle + 0.31, island + 0.62)
    drawing.square(TOPVIA1, middle, island + 0.31, 0.42)
    drawing.terminal(plus, middle, island + 0.62, METAL5, device["name"])
    return shift + width + 0.6, island + 0.62 + 0.42


# channel routing

def upper_origin(tile, channel_top):
    """Origin of an upper-row tile. A capacitor is flipped so that its plate contacts face the channel."""
    (left, bottom), (right, top) = tile.cell.bounding_box()
    if tile.mirror:
        origin = channel_top + max(terminal["y"] for terminal in tile.terminals)
    else:
        origin = channel_top + 0.5 - bottom
    return round(origin / GRID) * GRID

def route(drawing, terminals, base):
    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal["net"], []).append(terminal)
    missing = [port for port in PORTS if port not in nets]
    if missing:
        raise LayoutError(f"ports with no device: {missing}")

    # assign tracks by the left-edge rule
    # The signal-path nets take the tracks nearest the MOS row, to keep their verticals short, and
    # nets that run most of the row's length (supplies, bias lines) take tracks above all local ones.
    spans = [(min(t["x"] for t in terms) - 0.6, max(t["x"] for t in terms) + 0.6, net) for net, terms in nets.items()]
    classes = [
        [span for span in spans if span[2] in WATCHED],
        [span for span in spans if span[2] not in WATCHED and span[1] - span[0] <= LONG_NET],
        [span for span in spans if span[2] not in WATCHED and span[1] - span[0] > LONG_NET],
    ]
    tracks, assignment = [], {}
    for group in classes:
        floor = len(tracks) if group is classes[2] else 0
        for start, end, net in sorted(group):
            for index in range(floor, len(tracks)):
                if tracks[index] + 1.0 < start:
                    tracks[index] = end
                    assignment[net] = index
                    break
            else:
                tracks.append(end)
                assignment[net] = len(tracks) - 1

    # draw each track, its verticals and its pin
    for start, end, net in spans:
        y = base + assignment[net] * TRACK_PITCH
        half = TRACK / 2 if net in SUPPLIES else SIGNAL_TRACK / 2
        drawing.box(METAL4, start, y - half, end, y + half)
        for terminal in nets[net]:
            via = VIA3 if terminal["layer"] == METAL3 else VIA4
            width = VERTICAL if terminal["layer"] == METAL3 else 0.3
            low, high = sorted((terminal["y"], y + (0.145 if terminal["y"] < y else -0.145)))
            drawing.box(terminal["layer"], terminal["x"] - width / 2, low, terminal["x"] + width / 2, high)
            drawing.square(via, terminal["x"], y, VIA)
        if net in PORTS:
            drawing.box(METAL4_PIN, start, y - half, start + 1.0, y + half)
            drawing.cell.add(gdstk.Label(net, (start + 0.5, y), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))
    return len(tracks)


# own rule figures

def region_of(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def rule_figures(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ, psd, nwell = (region_of(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty() or ties.is_empty():
        raise LayoutError("no N+ area or no substrate tie found in the layout")

    # farthest point of N+ from a tie, sampled on a 0.25 um grid and at every corner
    tie_boxes = numpy.array([[box.left, box.bottom, box.right, box.top] for box in
                             (polygon.bbox() for polygon in ties.decompose_trapezoids_to_region().each())]) * layout.dbu
    points = []
    for polygon in nplus.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        xs = numpy.append(numpy.arange(box.left, box.right, 250), box.right) * layout.dbu
        ys = numpy.append(numpy.arange(box.bottom, box.top, 250), box.top) * layout.dbu
        points += [(px, py) for px in xs for py in ys]
    points = numpy.array(points)
    dx = numpy.maximum(numpy.maximum(tie_boxes[None, :, 0] - points[:, None, 0], 0), points[:, None, 0] - tie_boxes[None, :, 2])
    dy = numpy.maximum(numpy.maximum(tie_boxes[None, :, 1] - points[:, None, 1], 0), points[:, None, 1] - tie_boxes[None, :, 3])
    farthest = float(numpy.max(numpy.min(numpy.hypot(dx, dy), axis=1)))
    print(f"layout: {len(points)} N+ points against {len(tie_boxes)} tie boxes")

    # smallest space beside a wide line, against that line's own rule
    margins = {}
    for name, (layer, wide, space, far_space) in WIDE_RULES.items():
        region = region_of(layout, top, layer)
        if region.is_empty():
            print(f"note: no {name} shapes, so no {name} wide-line figure")
            continue
        wide_parts = region.sized(-int(wide * 500 + 1)).sized(int(wide * 500 + 1)) & region
        if wide_parts.is_empty():
            print(f"note: no {name} line is wider than {wide} um")
            continue
        very_wide = region.sized(-5000).sized(5000) & region
        worst = None
        for polygon in region.each():
            piece = kdb.Region(polygon)
            if (piece & wide_parts).is_empty():
                continue
            rule = far_space if not (piece & very_wide).is_empty() else space
            others = region - piece
            pairs = piece.separation_check(others, int(max(rule, 1.0) * 3000))
            for pair in pairs.each():
                margin = pair.distance() * layout.dbu - rule
                worst = margin if worst is None else min(worst, margin)
        if worst is None:
            print(f"note: every wide {name} line is over 3 um from its neighbours")
            continue
        margins[name] = worst
    return farthest, margins


def measure(gds, extracted):
    if extracted:
        text = pathlib.Path(extracted).read_text()
        header = re.search(rf"^\.subckt\s+{TOP}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if not header or tuple(header[1].split()) != PORTS:
            raise LayoutError(f"{extracted} has no {TOP} with the ports {' '.join(PORTS)}")
        body = text[header.end():text.index(".ends", header.end())]
        devices = len(re.findall(r"^[xX]\S*\s", body, re.MULTILINE))
        print(f"extracted_devices = {devices}", flush=True)

        # sum the extracted wiring capacitance on each signal-path node
        wiring = wiring_by_net(text, TOP)
        for net in WATCHED:
            print(f"wire_{net}_ff = {wiring.get(net, 0.0) * 1e15:.2f}")
    farthest, margins = rule_figures(gds)
    print(f"tie_distance_um = {farthest:.3f}")
    for name, margin in margins.items():
        print(f"{name.lower()}_wide_margin_um = {margin:.3f}")
    if not margins:
        raise LayoutError("no wide line found on any checked layer")
    print(f"wide_margin_um = {min(margins.values()):.3f}")


def render(path, picture):
    script = ROOT / "layout" / "picture.py"
    command = ["klayout", "-zz", "-rd", f"gds={path}", "-rd", f"png={picture}", "-r", str(script)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LayoutError(f"picture failed: {result.stderr}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--picture", help="write a PNG of the layout here")
    parser.add_argument("--netlist", default=str(NETLIST), help="folder of the cell netlists")
    parser.add_argument("--measure", help="only measure this GDS")
    parser.add_argument("--extracted", help="extracted netlist of the same GDS, checked for the core's ports")
    args = parser.parse_args()
    if args.measure:
        measure(pathlib.Path(args.measure), args.extracted)
        return
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # read and order the devices
    devices = placed(split(flatten(read_subcircuits(pathlib.Path(args.netlist)), TOP)))
    print(f"layout: {len(devices)} devices in {TOP}", flush=True)
    library = make_devices(devices, folder)

    # MOS devices in the lower row, passives in the upper row
    drawing = Drawing(TOP)
    tiles, terminals, lower_at = [], [], {}
    lower_x = upper_x = lower_top = 0.0
    for device in devices:
        if device["pcell"] in ("nmos", "pmos"):
            lower_at[device["name"]] = lower_x
            width, height = draw_mos(drawing, library, device, lower_x)
            lower_x = round((lower_x + width + MOS_GAP) / GRID) * GRID
            lower_top = max(lower_top, height)
            continue
        tile = Drawing(f"tile_{len(tiles)}")
        draw = draw_resistor if device["pcell"] in ("rppd", "rhigh") else draw_capacitor
        width, height = draw(tile, library, device, 0.0)
        tile.mirror = device["pcell"] == "cmim"
        if device["name"] in ANCHORS:
            upper_x = max(upper_x, lower_at[ANCHORS[device["name"]]])
        tiles.append((tile, upper_x))
        upper_x = round((upper_x + width + TILE_GAP) / GRID) * GRID
    terminals += drawing.terminals

    # route the channel between the rows
    base = lower_top + 1.5
    count = 0
    for attempt in range(2):
        channel_top = base + max(count, 1) * TRACK_PITCH + 1.0
        placed_terminals = list(terminals)
        for tile, tile_x in tiles:
            origin = upper_origin(tile, channel_top)
            sign = -1 if tile.mirror else 1
            for terminal in tile.terminals:
                placed_terminals.append(dict(terminal, x=tile_x + terminal["x"], y=origin + sign * terminal["y"]))
        if attempt == 0:
            trial = Drawing("trial")
            count = route(trial, placed_terminals, base)
    for tile, tile_x in tiles:
        drawing.cell.add(gdstk.Reference(tile.cell, (tile_x, upper_origin(tile, channel_top)), x_reflection=tile.mirror))
    route(drawing, placed_terminals, base)
    print(f"layout: rows {max(lower_x, upper_x) - TILE_GAP:.1f} um wide, {count} tracks", flush=True)

    # write the GDS with the device cells
    gds = folder / f"{TOP}.gds"
    output = gdstk.Library(unit=1e-6, precision=1e-9)
    output.add(drawing.cell, *drawing.cell.dependencies(True))
    output.write_gds(str(gds))
    print(f"layout: wrote {gds}")

    measure(gds, None)
    if args.picture:
        render(gds, args.picture)
        print(f"layout: wrote {args.picture}")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"layout: {error}")
