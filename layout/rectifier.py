# Rectifier cluster of coord_core
#
# It continues the transconductor's frame to the right of the gap. X is C2a's bottom plate, a
# TopMetal1 strap to the tops of Cai and Caip, and one Metal2 line under Cai's plate to the pair's
# sources. The amplifier, the pair and the pair's bias chain share one column between the input
# couplers on the left and the pair couplers on the right: each gate reaches its own plate by a
# straight stack, and the amplifier's output runs under the pair couplers, whose plates it already
# faces through the capacitors. The bias chain continues the column upwards with M8's own well
# tied by its own tap.

from draw import NWELL, TOP_PAD

DEVICES = [
    "xgm.xstage.xc2a",
    "xrectifier.xm7", "xrectifier.xm8", "xrectifier.xma", "xrectifier.xmb", "xrectifier.xmar",
    "xrectifier.xm10a", "xrectifier.xm10b", "xrectifier.xm10c", "xrectifier.xm10d",
    "xrectifier.xm11a", "xrectifier.xm11b", "xrectifier.xm11c", "xrectifier.xm11d",
    "xrectifier.xcai", "xrectifier.xcaip", "xrectifier.xcc7", "xrectifier.xcc8", "xrectifier.xcb",
    "xrectifier.xrai", "xrectifier.xrbp", "xrectifier.xrg7", "xrectifier.xrg8",
]

# drops shared with the transconductor, the amplifier output's drop, the column's bars
Y_DROP, X_DROP, OUT_DROP = (63.26, 15.3), (63.26, 7.0), (97.7, 4.6)
X_BAR, B_BAR, IQ_BAR = 92.13, 92.73, 96.98

# device positions: name, x, y, quarter turns, flip, own tie
MOS = [
    ("xrectifier.xmb", 95.5, 1.5, 1, False, False),
    ("xrectifier.xma", 94.5, 10.6, 1, False, False),
    ("xrectifier.xm7", 92.55, 14.9, 3, False, False),
    ("xrectifier.xm8", 92.55, 17.6, 3, False, True),
    ("xrectifier.xmar", 89.3, 27.0, 0, False, False),
    ("xrectifier.xm11a", 93.15, 25.1, 3, False, True),
    ("xrectifier.xm11b", 93.15, 27.3, 3, False, True),
    ("xrectifier.xm10c", 93.15, 30.0, 3, False, False),
    ("xrectifier.xm10d", 93.15, 32.2, 3, False, False),
    ("xrectifier.xm10a", 93.15, 34.4, 3, False, False),
    ("xrectifier.xm10b", 93.15, 36.6, 3, False, False),
    ("xrectifier.xm11c", 93.15, 39.6, 3, False, True),
    ("xrectifier.xm11d", 93.15, 41.8, 3, False, True),
]
RESISTORS = [
    ("xrectifier.xrai", 90.6, 25.9, 3, True),                # ampin's head below iamp's
    ("xrectifier.xrbp", 91.7, -2.6, 1, False),
    ("xrectifier.xrg7", 107.9, 14.4, 2, False),
    ("xrectifier.xrg8", 103.2, 16.8, 0, False),
]
# MIM lower left corners and top via positions
CAPACITORS = [
    ("xgm.xstage.xc2a", 64.8, 4.6, (65.7, 15.3)),
    ("xrectifier.xcai", 78.8, 11.4, (85.5, 12.3)),
    ("xrectifier.xcaip", 78.8, 0.0, (80.0, 7.0)),
    ("xrectifier.xcc7", 96.8, 5.9, (97.7, 6.8)),
    ("xrectifier.xcc8", 96.2, 16.8, (97.7, 17.7)),
    ("xrectifier.xcb", 106.1, 21.6, (107.0, 32.3)),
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
    for name, x, y, turn, flip, tie in MOS:
        core.mos(name, x0 + x, y0 + y, turn, flip, tie=tie, tie_metal=0.28)
    for name, x, y, turn, flip in RESISTORS:
        core.resistor(name, x0 + x, y0 + y, turn, flip)
    for name, x, y, (vx, vy) in CAPACITORS:
        core.capacitor(name, x0 + x, y0 + y, via_at=at(vx, vy), over=True)

    # X: C2a's plate to the drop, the strap to Cai and Caip, the line to the pair's sources
    via(*X_DROP, 5, 6)
    core.metal(5, x0 + X_DROP[0], y0 + X_DROP[1] - 0.2, x0 + 64.5, y0 + X_DROP[1] + 0.2)
    strap(X_DROP, (85.5, 7.0))
    strap((85.5, 7.0), (85.5, 12.3))
    via(76.6, 16.0, 2, 5)
    wire(2, (76.6, 16.0), (X_BAR, 16.0))
    via(X_BAR, 16.0, 1, 2)
    wire(1, (X_BAR, 13.2), (X_BAR, 17.5), width=0.26)

    # Y: C2a's top plate to the drop
    strap(Y_DROP, (65.7, 15.3))
    core.port("y", 6, x0 + Y_DROP[0], y0 + Y_DROP[1])

    # ampin and ampinp: the amplifier gates straight up, tabs to their plates
    gate = tap("xrectifier.xma", "g", 5)
    core.metal(5, x0 + 90.8, gate[1] - 0.2, gate[0] + 0.2, gate[1] + 0.2)
    via(92.17, 2.16, 1, 5)
    core.metal(5, x0 + 87.2, y0 + 1.96, x0 + 92.37, y0 + 2.36)

    # ampout: both drains out under Cc7 to the drop, up and down to the pair couplers
    drain = core.pad("xrectifier.xma", "d").center
    core.wire(2, drain, at(OUT_DROP[0], drain[1] - y0))
    wire(2, (94.0, 2.16), (OUT_DROP[0], 2.16))
    via(OUT_DROP[0], drain[1] - y0, 2, 3)
    via(OUT_DROP[0], 2.16, 2, 3)
    wire(3, (OUT_DROP[0], 2.16), (OUT_DROP[0], drain[1] - y0))
    via(*OUT_DROP, 3, 6)
    strap(OUT_DROP, (97.7, 17.7))

    # g7 and g8: the pair gates straight up into their coupler plates
    via(96.38, 14.02, 1, 5)
    via(95.88, 16.94, 1, 5)

    # Mb's well tie and source to vdd
    core.ntap(x0 + 92.5, y0 + 0.2, x0 + 95.5, y0 + 0.7, metal=0.28)
    core.box(NWELL, x0 + 92.19, y0 - 0.04, x0 + 96.36, y0 + 3.13)
    wire(1, (95.4, 0.45), (95.92, 0.45), (95.92, 1.6), width=0.26)

    # Ma's source to its own substrate tie
    core.ptap(x0 + 95.5, y0 + 10.4, x0 + 96.0, y0 + 12.1, metal=0.28)
    wire(1, (94.92, 11.26), (95.75, 11.26), width=0.26)

    # rbp: ampout to Mb's drain, ampinp to Caip's plate
    tap("xrectifier.xrbp", "p", 2)
    wire(2, (91.98, -2.35), (94.0, -2.35), (94.0, 1.6))
    tap("xrectifier.xrbp", "m", 5)
    core.metal(5, x0 + 87.0, y0 - 1.87, x0 + 92.18, y0 - 1.47)
    core.metal(5, x0 + 87.0, y0 - 1.87, x0 + 87.4, y0 - 0.3)

    # rai: ampin down to Cai's plate, iamp up to the replica
    tap("xrectifier.xrai", "m", 2)
    wire(2, (90.88, 24.97), (90.88, 23.35))
    via(90.88, 23.35, 2, 5)
    tap("xrectifier.xrai", "p", 2)
    wire(2, (90.88, 25.65), (89.7, 25.65), (89.7, 27.72))
    tap("xrectifier.xmar", "g", 2, x=89.7)
    core.port("iamp", 2, x0 + 89.7, y0 + 27.72)

    # the replica's source to its own tie
    core.ptap(x0 + 87.8, y0 + 26.9, x0 + 88.3, y0 + 27.9, metal=0.28)
    wire(1, (88.05, 27.0), (88.05, 26.58), (89.7, 26.58), width=0.26)
    via(88.05, 27.4, 1, 2)
    wire(2, (88.05, 27.4), (88.05, 42.6))
    core.port("vss", 2, x0 + 88.05, y0 + 42.6)

    # rg7: g7 into Cc7's plate, iq up to the chain
    tap("xrectifier.xrg7", "m", 2)
    wire(2, (106.97, 14.68), (106.97, 14.3), (105.3, 14.3), width=0.39)
    via(105.3, 14.3, 2, 5)
    tap("xrectifier.xrg7", "p", 3)
    wire(3, (107.65, 14.68), (107.65, 33.6), (IQ_BAR, 33.6))
    via(IQ_BAR, 33.6, 1, 3)
    core.port("iq", 3, x0 + 107.65, y0 + 20.0)

    # rg8: g8 into Cc8's plate, vss up to the chain's tie
    tap("xrectifier.xrg8", "m", 3)
    wire(3, (104.13, 16.52), (102.3, 16.52))
    via(102.3, 16.52, 3, 5)
    tap("xrectifier.xrg8", "p", 2)
    wire(2, (103.45, 16.52), (103.45, 28.4))

    # chain: b along the left bars, M8's well tie up to it
    wire(1, (B_BAR, 23.80), (B_BAR, 32.15), width=0.26)
    wire(1, (91.25, 17.45), (91.25, 23.4), (91.85, 23.4), (91.85, 24.0), width=0.26)
    for name in ("xrectifier.xm11a", "xrectifier.xm11b", "xrectifier.xm11c", "xrectifier.xm11d"):
        tie, source = core.pad(name, "b"), core.pad(name, "s")
        core.wire(1, tie.center, source.center, width=0.26)
    core.box(NWELL, x0 + 91.04, y0 + 23.47, x0 + 96.46, y0 + 27.61)
    core.box(NWELL, x0 + 91.04, y0 + 37.97, x0 + 96.46, y0 + 42.11)

    # chain: iq on the right bars, the diodes' drains over to them
    wire(1, (IQ_BAR, 28.30), (IQ_BAR, 36.55), width=0.26)
    wire(2, (95.0, 32.70), (95.0, 36.55))
    wire(2, (95.0, 35.40), (IQ_BAR, 35.40))
    via(IQ_BAR, 35.4, 1, 2)

    # chain: b10 from the lower drains to the upper sources
    wire(2, (95.0, 28.30), (95.0, 31.90), (93.6, 31.90), (93.6, 33.10), (B_BAR, 33.10))
    wire(1, (B_BAR, 32.70), (B_BAR, 36.55), width=0.26)
    tap("xrectifier.xm10a", "s", 2, y=33.1)

    # chain: b11 from M11a and M11b's drains up to M11c and M11d
    wire(2, (94.65, 23.80), (94.65, 27.25))
    via(94.65, 26.6, 2, 3)
    wire(3, (94.65, 26.60), (94.65, 38.90), (B_BAR, 38.90))
    via(B_BAR, 38.9, 1, 3)
    wire(1, (B_BAR, 38.30), (B_BAR, 41.75), width=0.26)

    # chain: the tie strip, and every vss gate and drain on it
    core.ptap(x0 + 97.6, y0 + 23.4, x0 + 98.1, y0 + 41.9, metal=0.28)
    for name, y in (("xrectifier.xm11a", 24.44), ("xrectifier.xm11b", 26.64),
                    ("xrectifier.xm11c", 38.94), ("xrectifier.xm11d", 41.14)):
        wire(1, (96.48, y), (97.85, y), width=0.26)
    wire(2, (94.65, 38.30), (94.65, 41.75))
    wire(2, (94.65, 40.40), (97.85, 40.40))
    via(97.85, 40.4, 1, 2)

    # cb: b from its top plate over to the chain, vss from its plate to the chain's tie
    strap((107.0, 32.3), (107.0, 35.2))
    via(107.0, 35.2, 4, 6)
    wire(4, (107.0, 35.2), (107.0, 31.4), (B_BAR, 31.4))
    via(B_BAR, 31.4, 1, 4)
    wire(2, (97.85, 28.40), (105.8, 28.40))
    via(97.85, 28.4, 1, 2)
    via(105.8, 28.4, 2, 5)

    # d6 and d13 down and out along the bottom
    via(94.3, 14.02, 2, 3)
    wire(3, (94.3, 14.02), (94.3, -4.2), (119.5, -4.2))
    core.port("xrectifier_d6", 3, x0 + 119.5, y0 - 4.2)
    via(94.05, 16.94, 2, 4)
    wire(4, (94.05, 16.94), (94.05, -4.8), (119.5, -4.8))
    core.port("xrectifier_d13", 4, x0 + 119.5, y0 - 4.8)

    # ports of the supplies and of X
    core.port("x", 5, x0 + 70.0, y0 + 4.3)
    core.port("vss", 1, x0 + 97.85, y0 + 27.0)
    core.port("vdd", 1, x0 + 94.0, y0 + 0.45)
