# Bias cluster of coord_core

from draw import TOP_PAD

DEVICES = [
    "xdivider.xinv1n", "xdivider.xinv1p", "xdivider.xinv2n", "xdivider.xinv2p",
    "xgm.xstage.xm2nr", "xgm.xstage.xrcn", "xgm.xstage.xcbn",
    "xgm.xstage.xm2pr", "xgm.xstage.xrcp", "xgm.xstage.xcbp",
    "xgm.xservo.xrref1", "xgm.xservo.xrref2",
    "xgm.xservo.xms0", "xgm.xservo.xms1", "xgm.xservo.xms3",
    "xgm.xservo.xms4", "xgm.xservo.xms5", "xgm.xservo.xms6",
]

# supply straps along the bottom edge (Metal3 centre lines) and the cluster's width
VSS_Y, VDD_Y, STRAP = 0.3, 1.2, 0.6
WIDTH = 79.9

# device positions: name, x, y, quarter turns, flip
# Gate bars of one row share a height, so that neighbours join on Metal1. A turn of 2 with flip
# mirrors a resistor left to right: Rcn then turns its cas_n head toward M2nr, and the two
# reference halves turn their yref heads toward each other.
MOS = [
    ("xdivider.xinv1n", 0.5, 6.0, 0, False),
    ("xdivider.xinv1p", 2.3, 5.5, 0, False),
    ("xdivider.xinv2p", 3.4, 4.5, 0, False),
    ("xdivider.xinv2n", 5.7, 5.5, 0, False),
    ("xgm.xstage.xm2nr", 7.4, 4.0, 0, False),
    ("xgm.xstage.xm2pr", 9.3, 4.0, 0, False),
    ("xgm.xservo.xms5", 21.6, 4.0, 0, False),
    ("xgm.xservo.xms3", 25.4, 4.0, 0, False),
    ("xgm.xservo.xms4", 28.9, 4.0, 0, False),
    ("xgm.xservo.xms6", 32.7, 4.0, 0, False),
    ("xgm.xservo.xms0", 25.4, 7.5, 0, False),
    ("xgm.xservo.xms1", 28.9, 7.5, 0, False),
]
RESISTORS = [
    ("xgm.xstage.xrcp", 11.6, 3.5, 0, False),
    ("xgm.xstage.xrcn", 20.3, 3.5, 2, True),
    ("xgm.xservo.xrref1", 57.12, 3.5, 2, True),
    ("xgm.xservo.xrref2", 79.68, 3.5, 2, True),
]
# MIM lower left corners and top via positions; Cbp over the servo, Cbn over the Y reference
CAPACITORS = [
    ("xgm.xstage.xcbp", 25.7, 3.6, (26.9, 10.5)),
    ("xgm.xstage.xcbn", 53.5, 3.6, (54.7, 28.2)),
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

    def port(net, level, x, y):
        core.port(net, level, *at(x, y))

    def to_strap(x, y_from, net):
        """Metal1 drop from a tie or supply head to its strap, with a stack up to the strap."""
        strap_y = VSS_Y if net == "vss" else VDD_Y
        wire(1, (x, y_from), (x, strap_y))
        via(x, strap_y, 1, 3)

    def bridge(device, x):
        """Source bar to the device's own tie over Metal2, returning the tie's centre line.
        A Metal1 join would make the source strip part of the wide tie, and the strip's 0.2 um
        to the gate bar would then fall under the 0.22 um wide-line space."""
        source_y = core.pad(device, "s").center[1] - y0
        tie_y = core.pad(device, "b").center[1] - y0
        tap(device, "s", 2, x=x)
        wire(2, (x, source_y), (x, tie_y))
        via(x, tie_y, 1, 2)
        return tie_y

    def exit_plate(name, x, y):
        """TopMetal1 strip from a capacitor's top pad to x, y beyond its plate, and down to Metal4.
        The island stands 0.64 um off the plate, since a plate is a wide line with 0.6 um space."""
        cx, cy = core.pad(name, "top").center
        half = TOP_PAD / 2
        core.metal(6, min(cx, x0 + x) - half, min(cy, y0 + y) - half,
                   max(cx, x0 + x) + half, max(cy, y0 + y) + half)
        via(x, y, 6, 4)

    # place the devices
    for name, x, y, turn, flip in MOS:
        core.mos(name, x0 + x, y0 + y, turn, flip, tie=True)
    for name, x, y, turn, flip in RESISTORS:
        core.resistor(name, x0 + x, y0 + y, turn, flip)
    for name, x, y, (vx, vy) in CAPACITORS:
        core.capacitor(name, x0 + x, y0 + y, via_at=at(vx, vy), over=True)

    # lay the supply straps
    wire(3, (0.0 + STRAP / 2, VSS_Y), (WIDTH - STRAP / 2, VSS_Y), width=STRAP)
    wire(3, (0.0 + STRAP / 2, VDD_Y), (WIDTH - STRAP / 2, VDD_Y), width=STRAP)
    port("vss", 3, 40.0, VSS_Y)
    port("vdd", 3, 40.0, VDD_Y)

    # join the range buffer's gates
    wire(1, (1.31, 6.83), (2.3, 6.83))
    wire(1, (4.1, 6.83), (5.8, 6.83))

    # bring range to the left edge
    tap("xdivider.xinv1n", "g", 2, x=0.75)
    wire(2, (0.75, 6.83), (0.1, 6.83))
    port("range", 2, 0.1, 6.83)

    # join the first inverter's drains and feed the second inverter
    wire(2, (1.2, 6.25), (1.8, 6.25), (1.8, 6.0), (2.4, 6.0))
    wire(2, (3.0, 6.0), (3.85, 6.0), (3.85, 6.83))
    tap("xdivider.xinv2p", "g", 2, x=3.85)

    # drop range_off to the bottom edge
    via(1.8, 6.12, 2, 4)
    wire(4, (1.8, 6.12), (1.8, 0.1))
    port("xdivider_range_off", 4, 1.8, 0.1)

    # join the second inverter's drains and drop range_on
    wire(2, (4.11, 5.5), (5.1, 5.5), (5.1, 6.0), (5.8, 6.0))
    via(5.1, 5.75, 2, 4)
    wire(4, (5.1, 5.75), (5.1, 0.1))
    port("xdivider_range_on", 4, 5.1, 0.1)

    # tie the range buffer to the straps
    to_strap(0.7, bridge("xdivider.xinv1n", 0.7), "vss")
    to_strap(2.5, bridge("xdivider.xinv1p", 2.5), "vdd")
    to_strap(3.93, bridge("xdivider.xinv2p", 3.93), "vdd")
    to_strap(5.9, bridge("xdivider.xinv2n", 5.9), "vss")

    # close the M2nr diode and drop icn from Cbn's top exit
    wire(2, (8.07, 4.15), (8.07, 4.63), width=0.39)
    tap("xgm.xstage.xm2nr", "g", 2, x=8.07)
    via(8.07, 4.15, 2, 4)
    exit_plate("xgm.xstage.xcbn", 54.7, 30.95)
    wire(4, (54.7, 30.95), (8.07, 30.95), (8.07, 0.1))
    port("icn", 4, 8.07, 0.1)

    # run cas_n below M2pr to Rcn
    tap("xgm.xstage.xm2nr", "s", 2, x=7.55)
    wire(2, (7.55, 3.58), (7.55, 2.45), (16.65, 2.45), (16.65, 3.22))
    via(16.65, 3.22, 1, 2)
    to_strap(7.9, 2.95, "vss")

    # close the M2pr diode and drop icp from Cbp's left exit
    wire(2, (9.97, 4.15), (9.97, 4.63), width=0.39)
    tap("xgm.xstage.xm2pr", "g", 2, x=9.97)
    via(9.97, 4.15, 2, 4)
    exit_plate("xgm.xstage.xcbp", 24.15, 10.5)
    wire(4, (24.15, 10.5), (9.97, 10.5), (9.97, 0.1))
    port("icp", 4, 9.97, 0.1)

    # join cas_p to Rcp on Metal1
    wire(1, (10.0, 3.58), (11.3, 3.58), (11.3, 3.21), (11.85, 3.21))
    to_strap(9.5, 2.95, "vdd")

    # tie the cascode resistors to the straps
    to_strap(15.25, 3.22, "vdd")
    to_strap(20.05, 3.22, "vss")

    # join the servo diode drains and close the Ms5 diode
    wire(2, (24.2, 4.5), (25.5, 4.5))
    wire(2, (22.1, 4.5), (22.1, 5.33))
    tap("xgm.xservo.xms5", "g", 2, x=22.1)

    # hop the diode over the pair's gates to Ms6
    tap("xgm.xservo.xms5", "g", 3, x=23.3)
    wire(3, (23.3, 5.33), (23.3, 5.9), (33.8, 5.9), (33.8, 5.33))
    tap("xgm.xservo.xms6", "g", 3, x=33.8)

    # drop yf to the bottom edge
    tap("xgm.xservo.xms3", "g", 4, x=26.3)
    wire(4, (26.3, 5.33), (26.3, 0.1))
    port("xgm_xservo_yf", 4, 26.3, 0.1)

    # join the servo output drains and drop them to the bottom edge
    wire(2, (31.5, 4.5), (32.8, 4.5))
    wire(2, (32.14, 4.5), (32.14, 0.1))
    port("xgm_servo", 2, 32.14, 0.1)

    # join the pair's sources and bring the tail down from Ms1
    wire(1, (28.0, 3.58), (29.0, 3.58))
    wire(2, (29.0, 7.75), (28.49, 7.75), (28.49, 3.58))
    via(28.49, 3.58, 1, 2)

    # join the isrv mirror's gates and close the Ms0 diode
    wire(1, (28.0, 8.33), (29.0, 8.33))
    wire(2, (25.9, 7.75), (25.9, 8.33))
    tap("xgm.xservo.xms0", "g", 2, x=25.9)

    # bring isrv to the left edge
    wire(2, (25.9, 8.33), (0.1, 8.33))
    port("isrv", 2, 0.1, 8.33)

    # tie the mirror's sources and drop its ties to vss on Metal4
    wire(1, (28.0, 6.45), (29.0, 6.45))
    bridge("xgm.xservo.xms0", 25.6)
    bridge("xgm.xservo.xms1", 31.4)
    tap("xgm.xservo.xms1", "b", 4, x=31.4)
    wire(4, (31.4, 6.45), (31.4, VSS_Y))
    via(31.4, VSS_Y, 3, 4)

    # tie the servo row to the straps
    to_strap(21.9, bridge("xgm.xservo.xms5", 21.9), "vdd")
    to_strap(25.8, 2.95, "vss")
    to_strap(29.3, 2.95, "vss")
    to_strap(34.9, bridge("xgm.xservo.xms6", 34.9), "vdd")

    # join the reference heads and run yref to Ms4's gate
    wire(1, (56.87, 3.2), (58.35, 3.2))
    via(57.6, 3.2, 1, 3)
    wire(3, (57.6, 3.2), (57.6, 2.1), (30.3, 2.1), (30.3, 5.33))
    tap("xgm.xservo.xms4", "g", 3, x=30.3)

    # tie the reference ends to the straps
    to_strap(37.15, 3.22, "vdd")
    to_strap(79.43, 3.22, "vss")

    # drop the bottom plates to their straps on Metal5
    wire(5, (45.0, 3.2), (45.0, VDD_Y), width=1.0)
    via(45.0, VDD_Y, 3, 5)
    wire(5, (70.0, 3.2), (70.0, VSS_Y + 0.2), width=1.0)
    via(70.0, VSS_Y, 3, 5)
