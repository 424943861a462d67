# Rectifier mirrors and output filter

from draw import METALS, NWELL, PSD, Transform, boxes

DEVICES = [
    "xrectifier.xm6a", "xrectifier.xm6b", "xrectifier.xm6c", "xrectifier.xm6d", "xrectifier.xm12",
    "xrectifier.xm13a", "xrectifier.xm13b", "xrectifier.xm13c", "xrectifier.xm13d", "xrectifier.xm14",
    "xrectifier.xm15#1", "xrectifier.xm15#2", "xrectifier.xm16#1", "xrectifier.xm16#2",
    "xfilter.xr3", "xfilter.xr4", "xfilter.xc3",
]

# MOS corners (x, y, turn, flip), all drawn without their own ties
# M6 and M12 stand in one column on a shared well, M12 in the middle. The M15/M16 halves stand
# turned in the next column, with the gap between the M16 drains on the height of the M12 drain.
# M13 and M14 make one row along the bottom.
MOS = {
    "xrectifier.xm6a": (0.31, 2.36, 0, False),
    "xrectifier.xm6b": (0.31, 8.75, 0, False),
    "xrectifier.xm12": (0.31, 15.14, 0, False),
    "xrectifier.xm6c": (0.31, 21.53, 0, False),
    "xrectifier.xm6d": (0.31, 27.92, 0, False),
    "xrectifier.xm15#1": (13.96, 13.65, 3, False),
    "xrectifier.xm16#1": (13.96, 17.33, 3, False),
    "xrectifier.xm16#2": (13.96, 21.01, 3, False),
    "xrectifier.xm15#2": (13.96, 24.69, 3, False),
    "xrectifier.xm13a": (14.0, 2.2, 0, False),
    "xrectifier.xm13b": (17.36, 2.2, 0, False),
    "xrectifier.xm14": (20.72, 2.2, 0, False),
    "xrectifier.xm13c": (24.08, 2.2, 0, False),
    "xrectifier.xm13d": (27.44, 2.2, 0, False),
}
M6_COLUMN = ("xrectifier.xm6a", "xrectifier.xm6b", "xrectifier.xm12", "xrectifier.xm6c", "xrectifier.xm6d")
M15_COLUMN = ("xrectifier.xm15#1", "xrectifier.xm16#1", "xrectifier.xm16#2", "xrectifier.xm15#2")
M13_ROW = ("xrectifier.xm13a", "xrectifier.xm13b", "xrectifier.xm14", "xrectifier.xm13c", "xrectifier.xm13d")

# filter: R4 by its corner, R3 by its outline's left edge, C3 by its MIM corner
R4_AT = (20.2, 17.92)
R3_LEFT = 21.9
C3_AT = (27.5, 8.9)

# node a runs on this height from the M12 drain to the resistor heads
A_Y = 17.64


def place_resistor(core, name, left, head_y):
    """Place a bent resistor by its outline's left edge and the height of its p head, mirrored
    when needed so that p, the node a end, comes out on the left."""
    cell = core.pcells[name]
    heads = sorted(boxes(cell, METALS[1]), key=lambda box: (box[1], box[0]))
    turn, flip = (2, True) if heads[0][0] > heads[1][0] else (0, False)
    shape = Transform(0, 0, turn, flip)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    outline = shape.box((bx0, by0, bx1, by1))
    head = shape.box(heads[0])
    return core.resistor(name, left - outline[0], head_y - (head[1] + head[3]) / 2, turn, flip)


def draw(core, x0, y0):
    def at(x, y):
        return (x0 + x, y0 + y)

    def box(level, ax, ay, bx, by):
        core.metal(level, x0 + ax, y0 + ay, x0 + bx, y0 + by)

    def pad(name, terminal):
        left, bottom, right, top = core.pad(name, terminal).box
        return left - x0, bottom - y0, right - x0, top - y0

    # place the transistors
    for name, (x, y, turn, flip) in MOS.items():
        core.mos(name, x0 + x, y0 + y, turn, flip, tie=False)

    # place the filter
    core.resistor("xfilter.xr4", *at(*R4_AT))
    r3 = place_resistor(core, "xfilter.xr3", x0 + R3_LEFT, y0 + A_Y)
    plate = core.capacitor("xfilter.xc3", *at(*C3_AT))
    right = max(r3[2], plate[2]) - x0

    # share one well under the M6 column, its tie strip and the M15 column
    # The untied devices leave 0.22 um notches between their wells and 0.26 um gaps between the
    # pSD of the turned halves, so the boxes close them.
    top_well = MOS["xrectifier.xm6d"][1] + 5.31
    core.box(NWELL, *at(0.0, 1.5), *at(13.3, top_well))
    core.box(NWELL, *at(13.0, 10.28), *at(19.27, 25.0))
    core.box(PSD, *at(13.66, 10.41), *at(19.26, 24.87))
    core.ntap(*at(12.4, 1.8), *at(12.7, top_well - 0.3))

    # tie the M13 row to the substrate
    # Ties and the joins to them stay at most 0.3 um wide, so the source strips keep the narrow
    # Metal1 space.
    core.ptap(*at(14.0, 1.04), *at(30.5, 1.4))

    # bring vdd and vss to straps along the bottom
    box(3, 0.0, 0.0, 12.85, 0.6)
    box(3, 12.25, 0.0, 12.85, top_well - 0.2)
    box(2, 0.0, 0.9, 30.5, 1.4)
    core.port("vdd", 3, *at(0.1, 0.3))
    core.port("vss", 2, *at(0.1, 1.15))
    core.port("vdd", 3, *at(12.55, top_well - 0.3))
    core.port("vss", 2, *at(30.4, 1.15))

    # join the M6 column sources to the well tie
    for name in M6_COLUMN:
        source = pad(name, "s")
        box(1, source[2] - 0.1, source[1], 12.5, source[3])

    # join the M15 column sources to the well tie
    box(1, 13.41, 10.59, 13.67, 24.69)
    for name in M15_COLUMN:
        y = MOS[name][1] - 1.53
        box(1, 12.6, y - 0.13, 13.5, y + 0.13)

    # drop the well tie to the vdd strap, clear of node a
    for y in (2.5, 5.5, 8.5, 11.5, 14.5, 16.5, 19.0, 22.0, 25.0, 28.0, 31.0):
        core.via(*at(12.55, y), 1, 3)

    # join the M13 row sources to its tie and the tie to the vss strap
    for name in M13_ROW:
        box(1, MOS[name][0], 1.3, MOS[name][0] + 0.26, 1.91)
    for x in (15.0, 18.0, 21.0, 24.0, 27.0, 30.0):
        core.via(*at(x, 1.22), 1, 2)

    # join the M6 gates and drains on a d6 trunk
    for name in M6_COLUMN:
        core.tap(name, "g", 3, x=x0 + 0.7)
        if name != "xrectifier.xm12":
            core.tap(name, "d", 3, x=x0 + 0.7)
    bottom_drain = pad("xrectifier.xm6a", "d")
    top_gate = pad("xrectifier.xm6d", "g")
    core.wire(3, at(0.7, (bottom_drain[1] + bottom_drain[3]) / 2), at(0.7, (top_gate[1] + top_gate[3]) / 2))

    # bring d6 to the left edge at the M12 gate
    gate12 = pad("xrectifier.xm12", "g")
    d6_y = (gate12[1] + gate12[3]) / 2
    core.wire(3, at(0.1, d6_y), at(0.7, d6_y))
    core.port("xrectifier_d6", 3, *at(0.1, d6_y))

    # join the M13 row gates, then each M13 drain up to them
    box(1, 14.0, 7.4, 30.5, 7.66)
    for name in M13_ROW:
        if name == "xrectifier.xm14":
            continue
        x = MOS[name][0] + 1.53
        core.wire(2, at(x, 4.7), at(x, 7.53))
        core.tap(name, "g", 2, x=x0 + x)

    # bring d13 to the left edge
    core.via(*at(14.3, 7.53), 1, 4)
    core.wire(4, at(0.1, 7.53), at(14.3, 7.53))
    core.port("xrectifier_d13", 4, *at(0.1, 7.53))

    # join the M15 and M16 gates, then each M15 drain across to them
    box(1, 19.16, 10.59, 19.42, 24.69)
    for name, y in (("xrectifier.xm15#1", 12.12), ("xrectifier.xm15#2", 23.16)):
        core.wire(2, at(16.46, y), at(19.29, y))
        core.tap(name, "g", 2, x=x0 + 19.29, y=y0 + y)

    # bring the M14 drain up to the M15 column as d15
    core.tap("xrectifier.xm14", "d", 3, x=x0 + 21.0)
    core.wire(3, at(21.0, 4.7), at(21.0, 12.12), at(18.5, 12.12))
    core.via(*at(18.5, 12.12), 2, 3)

    # join the M16 drains and run node a from the M12 drain to R4 and R3
    box(2, 16.36, 17.33, 16.56, 17.95)
    r3_p = core.tap("xfilter.xr3", "p", 2)
    core.tap("xfilter.xr4", "p", 2)
    core.wire(2, at(11.5, A_Y), (r3_p[0], y0 + A_Y))

    # bring dcout from the C3 top plate and R4 to the right edge
    island = core.top_exit("xfilter.xc3", "top", level=4)
    r4_m = core.tap("xfilter.xr4", "m", 4)
    core.wire(4, island, (island[0], r4_m[1]))
    core.wire(4, r4_m, (x0 + right - 0.1, r4_m[1]))
    core.port("dcout", 4, x0 + right - 0.1, r4_m[1])

    # join the R3 agnd head to the C3 bottom plate and bring it to the right edge
    r3_m = core.tap("xfilter.xr3", "m", 5)
    drop = plate[2] - 0.5
    core.wire(5, r3_m, (drop, r3_m[1]), (drop, plate[3]), width=0.4)
    plate_y = (plate[1] + plate[3]) / 2
    core.metal(5, plate[2] - 0.5, plate_y - 0.25, x0 + right, plate_y + 0.25)
    core.port("agnd", 5, x0 + right - 0.1, plate_y)
