# Transconductor cluster of coord_core
#
# Signal order runs left to right: Cs and Csw, the Cgp pair, the two halves, the C2 pair. The
# NMOS half (M1n halves about M2n) stands below the flipped PMOS half (M1p halves about M2p), so
# the cascode drains meet at Y in the middle column. Every MIM plate lies over bare field, because
# a plate over routed devices couples to each net below far more than to the substrate. Each split
# capacitor pair puts one bottom plate on either node, and the gaps between the pairs hold the
# TopVia1 drops that join the top plates to the other node.

from draw import NWELL, PSD, TOP_PAD, value

DEVICES = [
    "xdivider.xcs", "xdivider.xcsw", "xdivider.xmsw", "xdivider.xmpd", "xdivider.xrb",
    "xgm.xstage.xm1n#1", "xgm.xstage.xm1n#2", "xgm.xstage.xm2n",
    "xgm.xstage.xrsna", "xgm.xstage.xrsnb", "xgm.xstage.xrsnc", "xgm.xstage.xrsnd",
    "xgm.xstage.xcgpa", "xgm.xstage.xcgpb", "xgm.xstage.xm1p#1", "xgm.xstage.xm1p#2", "xgm.xstage.xm2p",
    "xgm.xstage.xrspa", "xgm.xstage.xrspb", "xgm.xstage.xrspc", "xgm.xstage.xrspd",
    "xgm.xstage.xrgp", "xgm.xstage.xc2b", "xgm.xstage.xcc", "xgm.xservo.xrf",
]

# anchors: M2n's column, the NMOS active's bottom, the PMOS active's top, the drops between the pairs
COLUMN, NROW, PROW = 44.68, 11.0, 22.7
GATE_DROP, PGATE_DROP = (23.7, 13.83), (33.0, 18.06)
Y_DROP, X_DROP = (63.26, 15.3), (63.26, 7.0)

# device positions: name, x, y, quarter turns, flip
MOS = [
    ("xgm.xstage.xm1n#1", COLUMN - 2.94, NROW, 0, False),
    ("xgm.xstage.xm2n", COLUMN, NROW + 1.67, 0, False),      # source bar level with M1n's drains
    ("xgm.xstage.xm1n#2", COLUMN + 1.92, NROW, 0, False),
    ("xgm.xstage.xm1p#1", COLUMN - 4.98, PROW, 0, True),
    ("xgm.xstage.xm2p", COLUMN, PROW - 1.67, 0, True),
    ("xgm.xstage.xm1p#2", COLUMN + 1.92, PROW, 0, True),
]
SWITCHES = [
    ("xdivider.xmsw", 17.6, 6.2, 0, False),
    ("xdivider.xmpd", 14.6, 6.2, 0, False),
]
RESISTORS = [
    ("xgm.xstage.xrsna", COLUMN - 0.79, 9.7, 2, False),
    ("xgm.xstage.xrsnb", COLUMN + 0.51, 9.7, 2, False),
    ("xgm.xstage.xrsnc", COLUMN + 1.81, 9.7, 2, False),
    ("xgm.xstage.xrsnd", COLUMN + 3.11, 9.7, 2, False),
    ("xgm.xstage.xrspa", COLUMN - 0.79, 33.5, 2, False),
    ("xgm.xstage.xrspb", COLUMN + 0.51, 33.5, 2, False),
    ("xgm.xstage.xrspc", COLUMN + 1.81, 33.5, 2, False),
    ("xgm.xstage.xrspd", COLUMN + 3.11, 33.5, 2, False),
    ("xgm.xstage.xrgp", 52.5, 38.55, 2, False),              # M1p's gate end level with its gate bar
    ("xdivider.xrb", 23.8, 1.6, 1, False),
    ("xgm.xservo.xrf", 64.05, 14.4, 2, False),               # in the gap, Y's end at the drop
]
# Cs and Csw stand right-aligned on CSW_RIGHT, so that their trim moves only their left edges
CSW_RIGHT, DIVIDER_GAP = 22.13, 1.8

# MIM lower left corners and top via positions
CAPACITORS = [
    ("xgm.xstage.xcgpb", 25.2, 5.0, (33.0, 15.6)),
    ("xgm.xstage.xcgpa", 25.2, 19.5, (27.0, 20.4)),
    ("xgm.xstage.xc2b", 50.2, 4.6, (60.8, 7.0)),
    ("xgm.xstage.xcc", 53.9, 20.5, (63.26, 21.4)),
]


def draw(core, x0, y0):
    def at(x, y):
        return (x0 + x, y0 + y)

    def wire(level, *points, width=None):
        core.wire(level, *(at(*point) for point in points), width=width)

    def via(x, y, low, high):
        core.via(x0 + x, y0 + y, low, high)

    def tap(device, pad, level, x=None, y=None):
        return core.tap(device, pad, level, None if x is None else x0 + x, None if y is None else y0 + y)

    def strap(*points):
        wire(6, *points, width=TOP_PAD)

    # place the devices
    for name, x, y, turn, flip in MOS:
        core.mos(name, x0 + x, y0 + y, turn, flip, tie=False)
    for name, x, y, turn, flip in SWITCHES:
        core.mos(name, x0 + x, y0 + y, turn, flip, tie=True, tie_metal=0.28)
    for name, x, y, turn, flip in RESISTORS:
        core.resistor(name, x0 + x, y0 + y, turn, flip)
    for name, x, y, (vx, vy) in CAPACITORS:
        core.capacitor(name, x0 + x, y0 + y, via_at=at(vx, vy), over=True)
    csw = value(core.device("xdivider.xcsw")["params"]["w"]) * 1e6
    cs = value(core.device("xdivider.xcs")["params"]["w"]) * 1e6
    cs_right = CSW_RIGHT - csw - DIVIDER_GAP
    core.capacitor("xdivider.xcsw", x0 + CSW_RIGHT - csw, y0 + 5.0, via_at=at(CSW_RIGHT - 0.88, 13.83), over=True)
    core.capacitor("xdivider.xcs", x0 + cs_right - cs, y0 + 9.9, via_at=at(cs_right - 0.88, 13.83), over=True)

    # join the NMOS half: sources to the resistors, drains to M2n's source
    wire(1, (COLUMN - 2.94, NROW - 0.42), (COLUMN + 4.26, NROW - 0.42), width=0.26)
    wire(2, (COLUMN - 2.94, NROW + 1.25), (COLUMN + 4.26, NROW + 1.25))
    for x in (COLUMN + 0.3, COLUMN + 1.0):
        via(x, NROW + 1.25, 1, 2)
    for name in ("xgm.xstage.xrsna", "xgm.xstage.xrsnb", "xgm.xstage.xrsnc", "xgm.xstage.xrsnd"):
        head = core.pad(name, "p")
        core.wire(1, head.center, (head.center[0], y0 + NROW - 0.42), width=0.26)
        foot = core.pad(name, "m")
        core.wire(1, foot.center, (foot.center[0], y0 - 0.62), width=0.26)
    core.ptap(x0 + COLUMN - 1.8, y0 - 0.9, x0 + COLUMN + 4.1, y0 - 0.4, metal=0.28)

    # join the PMOS half: sources to the resistors, drains to M2p's source
    wire(1, (COLUMN - 4.98, PROW + 0.42), (COLUMN + 6.3, PROW + 0.42), width=0.26)
    wire(2, (COLUMN - 4.98, PROW - 1.25), (COLUMN + 6.3, PROW - 1.25))
    for x in (COLUMN + 0.3, COLUMN + 1.0):
        via(x, PROW - 1.25, 1, 2)
    for name in ("xgm.xstage.xrspa", "xgm.xstage.xrspb", "xgm.xstage.xrspc", "xgm.xstage.xrspd"):
        head = core.pad(name, "m")
        core.wire(1, head.center, (head.center[0], y0 + PROW + 0.42), width=0.26)
        top = core.pad(name, "p")
        core.wire(1, top.center, (top.center[0], y0 + 34.55), width=0.26)
    core.metal(1, x0 + 38.2, y0 + 34.41, x0 + COLUMN + 4.1, y0 + 34.69)

    # tie the PMOS well on its left, and join the three wells
    core.ntap(x0 + 38.2, y0 + 19.5, x0 + 38.7, y0 + 22.5, metal=0.28)
    core.box(NWELL, x0 + 37.96, y0 + PROW - 5.98, x0 + COLUMN + 6.61, y0 + PROW + 0.86)
    wire(1, (38.45, 22.4), (38.45, 34.55), width=0.28)
    core.box(PSD, x0 + COLUMN - 0.5, y0 + PROW - 2.8, x0 + COLUMN + 1.82, y0 + PROW - 1.37)

    # gate: Cs, Csw and Cgpa on one TopMetal1 strap, dropped onto Cgpb's plate
    strap((cs_right - 0.88, 13.83), GATE_DROP, (27.0, 13.83), (27.0, 20.4))
    via(*GATE_DROP, 5, 6)
    core.metal(5, x0 + GATE_DROP[0], y0 + GATE_DROP[1] - 0.2, x0 + 25.0, y0 + GATE_DROP[1] + 0.2)

    # gate: Cgpb's plate to both M1n halves, joined under M2n
    via(37.0, NROW + 2.83, 2, 5)
    tap("xgm.xstage.xm1n#1", "g", 2, x=COLUMN - 1.1, y=NROW + 2.83)
    tap("xgm.xstage.xm1n#2", "g", 2, x=COLUMN + 2.2, y=NROW + 2.83)
    wire(2, (37.0, NROW + 2.83), (COLUMN - 1.1, NROW + 2.83), (COLUMN - 1.1, NROW + 2.55),
         (COLUMN + 2.2, NROW + 2.55), (COLUMN + 2.2, NROW + 2.83))

    # gate to Rb; vgn down to the bottom edge
    wire(1, (24.08, 2.53), (24.9, 2.53), (24.9, 4.7), width=0.26)
    via(24.9, 4.7, 1, 5)
    tap("xdivider.xrb", "p", 2)
    wire(2, (24.08, 1.85), (25.5, 1.85), (25.5, -1.5))
    core.port("vgn", 2, x0 + 25.5, y0 - 1.5)

    # pgate: Cgpb's top plate up onto Cgpa's plate
    strap((33.0, 15.6), PGATE_DROP)
    via(*PGATE_DROP, 5, 6)
    core.metal(5, x0 + PGATE_DROP[0] - 0.2, y0 + PGATE_DROP[1], x0 + PGATE_DROP[0] + 0.2, y0 + 19.0)

    # pgate: Cgpa's plate to both M1p halves, joined under M2p, and on to Rgp
    via(37.0, PROW - 2.83, 2, 5)
    tap("xgm.xstage.xm1p#1", "g", 2, x=COLUMN - 1.1)
    tap("xgm.xstage.xm1p#2", "g", 2, x=COLUMN + 2.2)
    wire(2, (37.0, PROW - 2.83), (COLUMN - 1.1, PROW - 2.83), (COLUMN - 1.1, PROW - 2.55),
         (COLUMN + 2.2, PROW - 2.55), (COLUMN + 2.2, PROW - 2.83))
    wire(1, (COLUMN + 6.2, PROW - 2.83), (52.25, PROW - 2.83), width=0.26)

    # Y: cascode drains joined by the column, out to C2b's plate
    wire(3, (COLUMN + 0.66, NROW + 3.17), (COLUMN + 0.66, PROW - 3.67))
    via(COLUMN + 0.66, NROW + 3.17, 2, 3)
    via(COLUMN + 0.66, PROW - 3.67, 2, 3)
    via(COLUMN + 0.66, 15.4, 3, 4)
    wire(4, (COLUMN + 0.66, 15.4), (50.0, 15.4))
    via(50.0, 15.4, 4, 5)

    # Y: C2b's plate to the drop, up the gap to Cc's top plate
    core.metal(5, x0 + 62.0, y0 + Y_DROP[1] - 0.2, x0 + Y_DROP[0], y0 + Y_DROP[1] + 0.2)
    via(*Y_DROP, 1, 6)
    strap(Y_DROP, (Y_DROP[0], 21.4))
    core.port("y", 6, x0 + Y_DROP[0], y0 + Y_DROP[1])

    # Y to Rf, beside the drop
    wire(1, Y_DROP, (63.8, Y_DROP[1]), (63.8, 14.68), width=0.26)

    # X: C2b's top plate out to the drop in the gap
    strap((60.8, 7.0), X_DROP)
    via(*X_DROP, 5, 6)
    core.port("x", 5, x0 + X_DROP[0], y0 + X_DROP[1])

    # servo: Rgp's far end to Cc's plate
    tap("xgm.xstage.xrgp", "p", 5)
    core.metal(5, x0 + 52.05, y0 + 38.63, x0 + 54.2, y0 + 39.03)
    core.metal(5, x0 + 53.8, y0 + 37.5, x0 + 54.2, y0 + 39.03)
    core.port("xgm_servo", 5, x0 + 63.0, y0 + 37.6)

    # yf up the gap and under Cc to the top edge
    tap("xgm.xservo.xrf", "m", 2)
    wire(2, (63.12, 14.68), (62.5, 14.68), (62.5, 40.0))
    core.port("xgm_xservo_yf", 2, x0 + 62.5, y0 + 40.0)

    # cascode gates up to the top edge
    core.metal(1, x0 + COLUMN - 0.4, y0 + NROW + 4.87, x0 + COLUMN, y0 + NROW + 5.13)
    via(COLUMN - 0.05, NROW + 5.0, 1, 3)
    wire(3, (COLUMN - 0.05, NROW + 5.0), (COLUMN - 0.4, NROW + 5.0), width=0.39)
    wire(3, (COLUMN - 0.4, NROW + 5.0), (COLUMN - 0.4, 40.0))
    core.port("icn", 3, x0 + COLUMN - 0.4, y0 + 40.0)
    core.metal(1, x0 + COLUMN + 1.2, y0 + PROW - 6.13, x0 + COLUMN + 1.55, y0 + PROW - 5.87)
    tap("xgm.xstage.xm2p", "g", 3, x=COLUMN + 1.2)
    wire(3, (COLUMN + 1.2, PROW - 6.0), (COLUMN + 1.7, PROW - 6.0), width=0.39)
    wire(3, (COLUMN + 1.7, PROW - 6.0), (COLUMN + 1.7, 40.0))
    core.port("icp", 3, x0 + COLUMN + 1.7, y0 + 40.0)

    # range switch and pull-down straight up to Csw's plate
    tap("xdivider.xmsw", "d", 5)
    tap("xdivider.xmpd", "d", 5)

    # range gates out to the left and up
    gate = tap("xdivider.xmsw", "g", 3, x=17.8)
    core.wire(3, gate, at(17.8, 2.4))
    via(17.8, 2.4, 2, 3)
    wire(2, (17.8, 2.4), (9.6, 2.4), (9.6, 40.0))
    core.port("xdivider_range_on", 2, x0 + 9.6, y0 + 40.0)
    wire(1, (14.8, 6.83), (14.15, 6.83), width=0.26)
    via(14.15, 6.83, 1, 3)
    wire(3, (14.15, 6.83), (14.15, 3.0), (9.1, 3.0), (9.1, 40.0))
    core.port("xdivider_range_off", 3, x0 + 9.1, y0 + 40.0)

    # switch sources to their ties, ties down to the bottom strap
    for name in ("xdivider.xmsw", "xdivider.xmpd"):
        source, tie = core.pad(name, "s").box, core.pad(name, "b").box
        x = (tie[0] + tie[2]) / 2
        core.wire(1, (x, (tie[1] + tie[3]) / 2), (x, (source[1] + source[3]) / 2), width=0.26)
        core.wire(1, (x, (tie[1] + tie[3]) / 2), (x, y0 - 0.6), width=0.26)
    core.metal(1, x0 + 14.0, y0 - 0.79, x0 + COLUMN + 4.1, y0 - 0.51)

    # ports: rfin on Cs's plate, supplies
    core.port("rfin", 5, x0 + cs_right - cs - 0.3, y0 + 13.8)
    core.port("vss", 1, x0 + 20.0, y0 - 0.62)
    core.port("vdd", 1, x0 + 40.0, y0 + 34.55)
