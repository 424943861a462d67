# Own measures of the drawn core: LU.b, the wide-line spaces and the wiring of watched nodes

import pathlib
import subprocess
import sys

import klayout.db as kdb
import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from coord_measure.wiring import coupling, drawn_pairs, wiring_by_net  # noqa: E402
from draw import ACTIV, METALS, NWELL, PSD, LayoutError  # noqa: E402

# wiring budgets of the signal path, fF
SIGNAL = ("gate", "y", "x")
AMPLIFIER = ("xrectifier_ampin", "xrectifier_ampinp", "xrectifier_ampout", "xrectifier_g7", "xrectifier_g8")
TRANSCONDUCTOR = ("xgm_xstage_src_n", "xgm_xstage_src_p", "xgm_xstage_mid_n", "xgm_xstage_mid_p", "xgm_xstage_pgate")
COUPLED = ("xrectifier_ampout", "xrectifier_g7", "xrectifier_g8")
OTHERS = ("rfin", "a", "xgm_servo", "xdivider_bottom", "xrectifier_b")

# LU.b and the wide-line spacing rules: (layer, wide above, space, space when width and run pass 10 um)
TIE_DISTANCE = 20.0
WIDE_RULES = {
    "Metal1": (METALS[1], 0.3, 0.22, 0.6),
    "Metal2": (METALS[2], 0.39, 0.24, 0.6),
    "Metal3": (METALS[3], 0.39, 0.24, 0.6),
    "Metal4": (METALS[4], 0.39, 0.24, 0.6),
    "Metal5": (METALS[5], 0.39, 0.24, 0.6),
    "TopMetal2": ((134, 0), 5.0, 5.0, 5.0),
}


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


def wiring_figures(text, cell):
    """Extracted wiring of the watched nodes. A coupling beside a drawn MIM capacitor between the
    same two nets only adds to that capacitor, whose value is trimmed on the extracted core, so it
    is printed apart and left out of the node's wiring."""
    pairs = drawn_pairs(text, cell)
    wiring = wiring_by_net(text, cell, skip=pairs)
    everything = wiring_by_net(text, cell)
    figures = {}
    for net in SIGNAL + AMPLIFIER + TRANSCONDUCTOR + OTHERS:
        figures[f"wire_{net}_ff"] = wiring.get(net, 0.0) * 1e15
        figures[f"beside_mim_{net}_ff"] = (everything.get(net, 0.0) - wiring.get(net, 0.0)) * 1e15
    figures["wire_amplifier_max_ff"] = max(figures[f"wire_{net}_ff"] for net in AMPLIFIER)
    figures["wire_transconductor_max_ff"] = max(figures[f"wire_{net}_ff"] for net in TRANSCONDUCTOR)
    for net in COUPLED:
        figures[f"couple_x_{net}_ff"] = coupling(text, cell, "x", net) * 1e15
    figures["couple_x_max_ff"] = max(figures[f"couple_x_{net}_ff"] for net in COUPLED)
    return figures


def measure(gds, extracted, cell):
    if extracted:
        text = pathlib.Path(extracted).read_text()
        for name, number in wiring_figures(text, cell).items():
            print(f"{name} = {number:.3f}")
    farthest, margins = rule_figures(gds)
    print(f"tie_distance_um = {farthest:.3f}")
    for name, margin in margins.items():
        print(f"{name.lower()}_wide_margin_um = {margin:.3f}")
    if not margins:
        raise LayoutError("no wide line found on any checked layer")
    print(f"wide_margin_um = {min(margins.values()):.3f}")


def render(path, picture):
    script = pathlib.Path(__file__).resolve().parent / "picture.py"
    command = ["klayout", "-zz", "-rd", f"gds={path}", "-rd", f"png={picture}", "-r", str(script)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LayoutError(f"picture failed: {result.stderr}")
