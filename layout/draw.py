# Drawing toolkit for the coord_core layout

import json
import math
import os
import pathlib
import re
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# layers (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL, SUBSTRATE = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (40, 0)
MIM, TOPVIA1 = (36, 0), (125, 0)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}

# drawing rules (um)
GRID = 0.005
VIA = 0.19
PAD = 0.29
AREA_PAD = 0.39
WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64}
TOP_VIA = 0.42
TOP_PAD = 1.64
MIM_ENCLOSURE = 0.6
TIE_HEIGHT = 0.5
NTAP_HEIGHT = 1.0
TIE_GAP = 0.25
MIN_FINGER = 0.15
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh")


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise LayoutError(f"cannot read the value {text!r}")
    return float(match[1]) * scale.get(match[2].lower(), 1.0)


# netlist

def read_subcircuits(folder):
    cells = {}
    for path in sorted(pathlib.Path(folder).glob("*.spice")):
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
        elif model in MOS_MODELS + RESISTOR_MODELS + ("cap_cmim",):
            devices.append({"name": instance, "model": model, "nets": local, "params": params})
        elif model == "cparasitic":
            raise LayoutError(f"{instance}: an estimated wire load is left in the drawn core")
        else:
            raise LayoutError(f"{instance}: no layout for model {model}")
    return devices


def split(devices, parts):
    """Devices drawn as equal parallel parts (name#1, name#2, ...), which LVS merges back."""
    out = []
    for device in devices:
        count = parts.get(device["name"], 1)
        fingers = int(device["params"].get("ng", "1"))
        if count == 1:
            out.append(device)
            continue
        if fingers % count:
            raise LayoutError(f"{device['name']}: {fingers} fingers do not split into {count}")
        width = value(device["params"]["w"]) * 1e6 / count
        for index in range(count):
            params = dict(device["params"], w=f"{width:g}u", ng=str(fingers // count))
            out.append(dict(device, name=f"{device['name']}#{index + 1}", params=params))
    return out


def spice_name(name):
    return "x" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("x"))


# kit device cells, made by KLayout's PCells

def pcell_of(device):
    params, model = device["params"], device["model"]
    if model in MOS_MODELS:
        fingers = int(params.get("ng", "1"))
        if value(params["w"]) * 1e6 / fingers < MIN_FINGER - 1e-9:
            raise LayoutError(f"{device['name']}: finger narrower than {MIN_FINGER} um")
        return model[-4:], {"w": params["w"], "l": params["l"], "ng": str(fingers)}
    if model in RESISTOR_MODELS:
        bends = int(params.get("b", "0"))
        length = value(params["l"]) * 1e6
        if bends and abs(length / GRID - round(length / GRID)) > 1e-6:
            raise LayoutError(f"{device['name']}: a bent resistor's l of {length:g} um is off the {GRID} um grid")
        return model, {"w": params["w"], "l": params["l"], "b": str(bends)}
    return None


def make_pcells(devices, folder):
    """One kit PCell a MOS or resistor variant, returned as gdstk cells by device name."""
    variants, names, of_device = [], {}, {}
    for device in devices:
        made = pcell_of(device)
        if made is None:
            continue
        key = json.dumps(made, sort_keys=True)
        if key not in names:
            names[key] = f"dev_{made[0]}_{len(names)}"
            variants.append({"name": names[key], "pcell": made[0], "params": made[1]})
        of_device[device["name"]] = names[key]
    folder.mkdir(parents=True, exist_ok=True)
    spec = folder / "devices.json"
    library = folder / "devices.gds"
    if spec.is_file() and library.is_file() and json.loads(spec.read_text()) == variants:
        print(f"layout: reusing {len(variants)} device cells", flush=True)
    else:
        spec.write_text(json.dumps(variants, indent=1))
        klayout_path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
        command = ["klayout", "-zz", "-rd", f"spec={spec}", "-rd", f"out={library}",
                   "-r", str(ROOT / "layout/devices.py")]
        print(f"layout: making {len(variants)} device cells in KLayout", flush=True)
        result = subprocess.run(command, env=dict(os.environ, KLAYOUT_PATH=str(klayout_path)),
                                capture_output=True, text=True)
        if result.returncode != 0 or not library.is_file():
            spec.unlink(missing_ok=True)
            raise LayoutError(f"KLayout device cells failed:\n{result.stdout}\n{result.stderr}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}
    return {name: cells[cell] for name, cell in of_device.items()}


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(found))


# placement transforms: turn in quarter turns counterclockwise, flip mirrors about the x axis first

class Transform:
    def __init__(self, x, y, turn=0, flip=False):
        self.x, self.y, self.turn, self.flip = x, y, turn % 4, flip

    def point(self, px, py):
        if self.flip:
            py = -py
        for _ in range(self.turn):
            px, py = -py, px
        return self.x + px, self.y + py

    def box(self, box):
        (ax, ay), (bx, by) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def reference(self, cell):
        return gdstk.Reference(cell, (self.x, self.y), rotation=self.turn * math.pi / 2, x_reflection=self.flip)


class Pad:
    """A terminal's metal, where routes attach: net, metal level and box in layout coordinates."""

    def __init__(self, net, level, box):
        self.net, self.level, self.box = net, level, box

    @property
    def center(self):
        return ((self.box[0] + self.box[2]) / 2, (self.box[1] + self.box[3]) / 2)

    @property
    def left(self):
        return self.box[0]

    @property
    def right(self):
        return self.box[2]

    @property
    def bottom(self):
        return self.box[1]

    @property
    def top(self):
        return self.box[3]


# the drawing

class Layout:
    def __init__(self, name, devices, pcells):
        self.cell = gdstk.Cell(name)
        self.devices = {device["name"]: device for device in devices}
        self.pcells = pcells
        self.pads = {}
        self.placed = {}
        self.ports = {}
        self.extents = {}
        self.above = set()

    # primitive shapes

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(item) for item in (x0, y0, x1, y1))
        if x0 == x1 or y0 == y1:
            raise LayoutError(f"empty box on {layer} at {x0}, {y0}")
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def metal(self, level, x0, y0, x1, y1):
        self.box(METALS[level], x0, y0, x1, y1)

    def wire(self, level, *points, width=None):
        """Manhattan wire through points, square-ended so that corners close."""
        half = (width or WIDTH[level]) / 2
        if len(points) < 2:
            raise LayoutError("a wire needs two points")
        for (ax, ay), (bx, by) in zip(points, points[1:]):
            if abs(ax - bx) > 1e-6 and abs(ay - by) > 1e-6:
                raise LayoutError(f"{NAMES[level]} wire from {ax}, {ay} to {bx}, {by} is not manhattan")
            self.metal(level, min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half)

    def via(self, x, y, low, high, pads=True):
        """Via stack from metal level low to high at x, y, with landing pads that meet the area rules."""
        if low == high:
            return x, y
        low, high = sorted((low, high))
        for level in range(low, high):
            if level == 5:
                self.square(TOPVIA1, x, y, TOP_VIA)
                self.square(METALS[5], x, y, TOP_VIA + 0.2)
                self.square(METALS[6], x, y, TOP_PAD)
                continue
            self.square(VIAS[level], x, y, VIA)
            if level > 1 or pads:
                self.square(METALS[level], x, y, PAD if level == 1 else AREA_PAD)
            self.square(METALS[level + 1], x, y, AREA_PAD)
        return x, y

    def label(self, net, level, x, y):
        layer = METALS[level]
        self.box((layer[0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=25))

    # ports and pads

    def port(self, net, level, x, y):
        """A point on net's metal where the level above connects."""
        self.ports.setdefault(net, []).append((level, snap(x), snap(y)))

    def pad(self, device, terminal):
        try:
            return self.pads[(device, terminal)]
        except KeyError:
            raise LayoutError(f"no pad {terminal} on {device}") from None

    def tap(self, device, terminal, level, x=None, y=None):
        """Via stack from a pad's own level up to level, at x, y on the pad (its center by default)."""
        pad = self.pad(device, terminal)
        cx, cy = pad.center
        x, y = cx if x is None else x, cy if y is None else y
        if not (pad.box[0] - 1e-6 <= x <= pad.box[2] + 1e-6 and pad.box[1] - 1e-6 <= y <= pad.box[3] + 1e-6):
            raise LayoutError(f"{device}.{terminal}: {x}, {y} is off its pad {pad.box}")
        self.via(x, y, pad.level, level, pads=False)
        return snap(x), snap(y)

    def add_pad(self, name, terminal, net, level, box):
        self.pads[(name, terminal)] = Pad(net, level, tuple(snap(item) for item in box))

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise LayoutError(f"no device {name} in the netlist") from None

    def mark(self, name, box):
        if name in self.placed:
            raise LayoutError(f"{name} is placed twice")
        self.placed[name] = True
        self.extents[name] = tuple(snap(item) for item in box)

    # ties

    def ptap(self, x0, y0, x1, y1, metal=None):
        """Substrate tie strip on vss: P+ active, contacts and Metal1."""
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.box(SUBSTRATE, x0, y0, x1, y1)
        self.contacts(x0, y0, x1, y1, metal)

    def ntap(self, x0, y0, x1, y1, metal=None):
        """Well tie strip: N+ active, contacts and Metal1, inside a well drawn by the caller."""
        self.box(ACTIV, x0, y0, x1, y1)
        self.contacts(x0, y0, x1, y1, metal)

    def contacts(self, x0, y0, x1, y1, metal=None):
        """Contacts along a tie strip under Metal1, the full strip less 0.05 um or a centred line
        metal um wide."""
        if metal and x1 - x0 >= y1 - y0:
            self.metal(1, x0 + 0.05, (y0 + y1 - metal) / 2, x1 - 0.05, (y0 + y1 + metal) / 2)
        elif metal:
            self.metal(1, (x0 + x1 - metal) / 2, y0 + 0.05, (x0 + x1 + metal) / 2, y1 - 0.05)
        else:
            self.metal(1, x0 + 0.05 if x1 - x0 > 0.5 else x0, y0 + 0.05, x1 - 0.05 if x1 - x0 > 0.5 else x1, y1 - 0.05)
        horizontal = x1 - x0 >= y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, int((length - 0.4) // 0.36) + 1)
        start = -(count - 1) * 0.18
        for index in range(count):
            offset = start + index * 0.36
            if horizontal:
                self.square(CONT, (x0 + x1) / 2 + offset, (y0 + y1) / 2, 0.16)
            else:
                self.square(CONT, (x0 + x1) / 2, (y0 + y1) / 2 + offset, 0.16)

    # devices

    def mos(self, name, x, y, turn=0, flip=False, tie=True, tie_metal=None):
        """A MOS PCell with its gate bar above (g, Metal1), source bar below (s, Metal1), drain bar
        across the fingers (d, Metal2) and, with tie, its own tie strip below (b, Metal1).
        x, y is the corner of the channel's active area before the turn. tie_metal narrows the tie's
        Metal1 to a centred line, so that the tie is no wide line."""
        device = self.device(name)
        if device["model"] not in MOS_MODELS:
            raise LayoutError(f"{name} is no MOS")
        drain, gate, source, body = device["nets"]
        pmos = device["model"].endswith("pmos")
        pcell = self.pcells[name]
        wrapped = gdstk.Cell(spice_name(name))
        local = Layout(wrapped.name, [], {})
        local.cell = wrapped
        wrapped.add(gdstk.Reference(pcell, (0, 0)))
        actives = boxes(pcell, ACTIV)
        height = max(box[3] for box in actives)
        width = max(box[2] for box in actives)
        strips = boxes(pcell, METALS[1])
        fingers = boxes(pcell, GATPOLY)

        # join the gate fingers above the channel and contact them
        # A finger narrower than the drain's via pad pushes the gate contacts up to clear it.
        top = max(height, 0.30)
        left, right = fingers[0][0], fingers[-1][2]
        if right - left < 0.4:
            middle = (left + right) / 2
            left, right = middle - 0.2, middle + 0.2
        local.box(GATPOLY, left, min(height + 0.10, fingers[0][3]), right, top + 0.53)
        contacts = max(1, int((right - left - 0.24 + 0.18) // 0.36))
        start = (left + right) / 2 - (contacts - 1) * 0.18
        for index in range(contacts):
            local.square(CONT, start + index * 0.36, top + 0.33, 0.16)
        gate_box = (0, top + 0.20, width, top + 0.46)
        local.metal(1, *gate_box)

        # sources down to a bar below, drains to a Metal2 bar across the middle
        drain_y = (strips[0][1] + strips[0][3]) / 2
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                local.metal(1, strip[0], -0.55, strip[2], strip[1] + 0.01)
            else:
                middle = (strip[0] + strip[2]) / 2
                local.metal(1, middle - 0.16, drain_y - 0.145, middle + 0.16, drain_y + 0.145)
                local.square(VIAS[1], middle, drain_y, VIA)
        source_box = (0, -0.55, width, -0.29)
        drain_box = (0, drain_y - 0.10, width, drain_y + 0.10)
        local.metal(1, *source_box)
        local.metal(2, *drain_box)

        # tie strip below, substrate for NMOS and the well for PMOS
        bottom = -0.55
        tie_box = None
        if tie:
            tie_top = -0.80
            tie_bottom = tie_top - (NTAP_HEIGHT if pmos else TIE_HEIGHT)
            tie_box = (0, tie_bottom, width, tie_top)
            (local.ntap if pmos else local.ptap)(*tie_box, metal=tie_metal)
            bottom = tie_bottom
        if pmos:
            local.box(NWELL, -0.31, bottom - 0.31, width + 0.31, height + 0.31)
        elif body != "vss":
            raise LayoutError(f"{name}: NMOS body on {body}, the substrate is vss")
        self.cell.add(Transform(x, y, turn, flip).reference(wrapped))

        transform = Transform(x, y, turn, flip)
        self.add_pad(name, "g", gate, 1, transform.box(gate_box))
        self.add_pad(name, "s", source, 1, transform.box(source_box))
        self.add_pad(name, "d", drain, 2, transform.box(drain_box))
        if tie_box:
            self.add_pad(name, "b", body, 1, transform.box(tie_box))
        # the outline leaves out the well's margin, since wells on one net may overlap
        outline = (0, bottom, width, top + 0.53)
        self.mark(name, transform.box(outline))
        return transform.box(outline)

    def resistor(self, name, x, y, turn=0, flip=False):
        """A resistor PCell with its two heads as pads p (first net) and m (second net), Metal1."""
        device = self.device(name)
        if device["model"] not in RESISTOR_MODELS:
            raise LayoutError(f"{name} is no resistor")
        plus, minus, bulk = device["nets"]
        if bulk != "vss":
            raise LayoutError(f"{name}: resistor body on {bulk}, the substrate is vss")
        pcell = self.pcells[name]
        heads = sorted(boxes(pcell, METALS[1]), key=lambda box: (box[1], box[0]))
        if len(heads) != 2:
            raise LayoutError(f"{name}: expected two resistor heads, found {len(heads)}")
        transform = Transform(x, y, turn, flip)
        self.cell.add(transform.reference(pcell))
        self.add_pad(name, "p", plus, 1, transform.box(heads[0]))
        self.add_pad(name, "m", minus, 1, transform.box(heads[1]))
        # the outline is the poly body, since segments side by side share their marker layers
        poly = boxes(pcell, GATPOLY)
        outline = (min(box[0] for box in poly), min(box[1] for box in poly),
                   max(box[2] for box in poly), max(box[3] for box in poly))
        self.mark(name, transform.box(outline))
        (x0, y0), (x1, y1) = pcell.bounding_box()
        return transform.box((x0, y0, x1, y1))

    def capacitor(self, name, x, y, via_at=None, over=False):
        """A MIM capacitor drawn here: the first net on the top plate (a TopMetal1 pad on one TopVia1,
        pad top, at via_at or the center) and the second on the Metal5 bottom plate (pad bottom).
        The pad keeps the top plate's own wiring small. x, y is the MIM's lower left corner. With
        over, the capacitor may stand over MOS devices and resistors, which are drawn below Metal5."""
        device = self.device(name)
        if device["model"] != "cap_cmim":
            raise LayoutError(f"{name} is no MIM capacitor")
        top, bottom = device["nets"]
        width, length = (value(device["params"][key]) * 1e6 for key in ("w", "l"))
        self.box(MIM, x, y, x + width, y + length)
        plate = (x - MIM_ENCLOSURE, y - MIM_ENCLOSURE, x + width + MIM_ENCLOSURE, y + length + MIM_ENCLOSURE)
        self.metal(5, *plate)
        vx, vy = via_at if via_at else (x + width / 2, y + length / 2)
        if not (x + 0.82 <= vx <= x + width - 0.82 and y + 0.82 <= vy <= y + length - 0.82):
            raise LayoutError(f"{name}: top via at {vx}, {vy} is not inside the MIM")
        self.square(TOPVIA1, vx, vy, TOP_VIA)
        pad = (vx - TOP_PAD / 2, vy - TOP_PAD / 2, vx + TOP_PAD / 2, vy + TOP_PAD / 2)
        self.metal(6, *pad)
        self.add_pad(name, "top", top, 6, pad)
        self.add_pad(name, "bottom", bottom, 5, plate)
        self.mark(name, plate)
        if over:
            self.above.add(name)
        return plate

    def top_exit(self, name, side, along=None, level=5):
        """Bring a capacitor's top plate out past its bottom plate on side (left, right, bottom, top):
        a TopMetal1 strip from the pad to a TopVia1 on a Metal5 island 0.3 um beyond the plate,
        then down to level. along moves the strip off the pad's center line. Returns the island."""
        pad, plate = self.pad(name, "top"), self.pad(name, "bottom")
        cx, cy = pad.center
        reach = 0.3 + (TOP_VIA + 0.2) / 2
        if side == "left":
            x, y = plate.left - reach, cy if along is None else along
        elif side == "right":
            x, y = plate.right + reach, cy if along is None else along
        elif side == "bottom":
            x, y = cx if along is None else along, plate.bottom - reach
        elif side == "top":
            x, y = cx if along is None else along, plate.top + reach
        else:
            raise LayoutError(f"{name}: no side {side}")
        half = TOP_PAD / 2
        if side in ("left", "right"):
            self.metal(6, min(x, cx) - half, y - half, max(x, cx) + half, y + half)
            if abs(y - cy) > 1e-6:
                self.metal(6, cx - half, min(y, cy) - half, cx + half, max(y, cy) + half)
        else:
            self.metal(6, x - half, min(y, cy) - half, x + half, max(y, cy) + half)
            if abs(x - cx) > 1e-6:
                self.metal(6, min(x, cx) - half, cy - half, max(x, cx) + half, cy + half)
        self.via(x, y, 6, level)
        return snap(x), snap(y)

    # checks and output

    def unplaced(self):
        return sorted(set(self.devices) - set(self.placed))

    def overlaps(self):
        """Pairs of devices whose outlines overlap. Capacitors are checked against each other, and
        against MOS devices and resistors unless they were placed over them."""
        found = []
        names = sorted(self.extents)
        for index, first in enumerate(names):
            a = self.extents[first]
            for second in names[index + 1:]:
                capacitors = [self.devices[name]["model"] == "cap_cmim" for name in (first, second)]
                if capacitors[0] != capacitors[1] and (first in self.above or second in self.above):
                    continue
                b = self.extents[second]
                if a[0] < b[2] - 1e-6 and b[0] < a[2] - 1e-6 and a[1] < b[3] - 1e-6 and b[1] < a[3] - 1e-6:
                    found.append((first, second))
        return found

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(str(path))


def ports_of(devices, inside, top_ports):
    """Nets of the devices named inside that other devices or the top cell's ports also use."""
    nets_in = set()
    nets_out = set(top_ports)
    for device in devices:
        nets = device["nets"][:3] if device["model"] in RESISTOR_MODELS else device["nets"]
        (nets_in if device["name"] in inside else nets_out).update(nets)
    return sorted(nets_in & nets_out | ({"vss"} & nets_in))


def subcircuit(name, devices, ports):
    """SPICE subcircuit of some of the flat devices, for a cluster's own LVS."""
    lines = [f"* {name}: cluster of coord_core, written by layout/coord_core.py --cluster",
             f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        params = " ".join(f"{key}={number}" for key, number in device["params"].items())
        lines.append(f"{spice_name(device['name'])} {' '.join(device['nets'])} {device['model']} {params}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
