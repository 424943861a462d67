# Routes between the clusters of coord_core, and the core's port labels
#
# The transconductor's top edge meets the bias cluster's bottom edge across a channel from
# y = 40 to 43, where each line jogs from one cluster's port to the other's. The bias cluster's
# supply straps are Metal3 along its bottom edge, so its port stubs are reached on Metal4, or on
# Metal2 under the straps, never through a Metal3 via there.

from draw import LayoutError

# channel levels between the transconductor and the bias cluster
RANGE_OFF_Y, RANGE_ON_Y, ICP_Y, ICN_Y, YF_Y, SERVO_Y = 41.0, 41.8, 41.2, 42.2, 41.5, 42.0

# lines along the bottom: the vss link, the vdd rail
VSS_Y, VDD_Y = -0.65, -7.0


def port(core, net, x_range, y_range=(-1e9, 1e9)):
    """The port point of net that a cluster recorded inside the given window."""
    found = [point for point in core.ports.get(net, [])
             if x_range[0] <= point[1] <= x_range[1] and y_range[0] <= point[2] <= y_range[1]]
    if len(found) != 1:
        raise LayoutError(f"{len(found)} port points of {net} in x {x_range}, y {y_range}")
    return found[0]


def draw(core):
    wire, via = core.wire, core.via

    def channel(net, low, high, y, upper=4):
        """From a transconductor port up to y, across, and up to a bias port reached on upper."""
        level, x, _ = port(core, net, (0, 70), (39, 41))
        target = port(core, net, (30, 112), (42.9, 43.3))
        via(x, 40.0, level, low)
        wire(low, (x, 40.0), (x, y), (target[1], y))
        via(target[1], y, low, upper)
        wire(upper, (target[1], y), (target[1], target[2]))
        return target

    # range buffer outputs, cascode gates and the servo input
    channel("xdivider_range_off", 3, 4, RANGE_OFF_Y)
    channel("xdivider_range_on", 2, 4, RANGE_ON_Y)
    channel("icn", 3, 4, ICN_Y)
    level, x, y = port(core, "icp", (0, 70), (39, 41))
    target = port(core, "icp", (30, 112), (42.9, 43.3))
    wire(3, (x, 40.0), (x, ICP_Y))
    via(x, ICP_Y, 3, 4)
    wire(4, (x, ICP_Y), (target[1], ICP_Y), (target[1], target[2]))
    channel("xgm_xservo_yf", 2, 4, YF_Y)

    # servo: Cc's plate straight up on Metal5, under the straps on Metal2
    level, x, y = port(core, "xgm_servo", (0, 70), (30, 40))
    target = port(core, "xgm_servo", (30, 112), (42.9, 43.3))
    core.metal(5, target[1] - 0.2, y, target[1] + 0.2, SERVO_Y + 0.2)
    via(target[1], SERVO_Y, 2, 5)
    wire(2, (target[1], SERVO_Y), (target[1], target[2]))

    # vdd: the transconductor's strap up to the bias cluster's, on Metal4 across the vss strap
    _, x, y = port(core, "vdd", (39, 41), (34, 35))
    strap = port(core, "vdd", (30, 112), (44.0, 44.4))
    via(x, y, 1, 4)
    wire(4, (x, y), (x, strap[2]))
    via(x, strap[2], 3, 4)

    # vss: the bias cluster's strap down to the chain's tie in the rectifier
    _, x, y = port(core, "vss", (97, 99), (20, 30))
    wire(1, (x, 41.6), (x, 42.6), width=0.28)
    via(x, 42.6, 1, 2)
    wire(2, (x, 42.6), (x, 43.3))
    via(x, 43.3, 2, 3)

    # vss: the amplifier replica's tie up to the bias cluster's strap
    _, x, y = port(core, "vss", (87, 89), (42, 43))
    wire(2, (x, y), (x, 43.3))
    via(x, 43.3, 2, 3)

    # vss: Cb's plate down to the bottom link, which joins the two halves of the vss metal
    via(110.0, 21.5, 4, 5)
    wire(4, (110.0, 21.5), (110.0, VSS_Y))
    via(110.0, VSS_Y, 1, 4)

    # vss: the transconductor's bottom strap on to the rectifier and the output cluster
    _, x, y = port(core, "vss", (19, 21), (-1, 0))
    wire(1, (x, VSS_Y), (121.8, VSS_Y), width=0.28)
    via(95.75, VSS_Y, 1, 4)
    wire(4, (95.75, VSS_Y), (95.75, 11.8))
    via(95.75, 11.8, 1, 4)
    output = port(core, "vss", (122, 123), (-6, -4))
    via(121.8, VSS_Y, 1, 2)
    wire(2, (121.8, VSS_Y), (121.8, output[2]), (output[1], output[2]))

    # vdd: the amplifier's PMOS down to the bottom rail and on to the output cluster
    _, x, y = port(core, "vdd", (93, 95), (0, 1))
    via(95.0, y, 1, 2)
    output = port(core, "vdd", (122, 123), (-6.1, -5.3))
    wire(2, (95.0, y), (95.0, VDD_Y), (122.0, VDD_Y), (122.0, output[2]))
    via(122.0, output[2], 2, 3)
    wire(3, (122.0, output[2]), (output[1], output[2]))

    # vdd: the bias cluster's strap across to the top of the output cluster's well strap
    high = port(core, "vdd", (130, 140), (20, 37))
    wire(3, (strap[1], strap[2]), (112.0, strap[2]), (high[1], strap[2]), (high[1], high[2]))

    # d6 and d13 from the rectifier's bottom lines into the output cluster's left edge
    start = port(core, "xrectifier_d6", (119, 120))
    end = port(core, "xrectifier_d6", (122, 123))
    wire(3, (start[1], start[2]), (120.0, start[2]), (120.0, end[2]), (end[1], end[2]))
    start = port(core, "xrectifier_d13", (119, 120))
    end = port(core, "xrectifier_d13", (122, 123))
    wire(4, (start[1], start[2]), (120.8, start[2]), (120.8, end[2]), (end[1], end[2]))

    # port labels of the core
    labels = {
        "rfin": port(core, "rfin", (-5, 5)),
        "vgn": port(core, "vgn", (0, 30), (-2, -1)),
        "icn": port(core, "icn", (0, 70), (39, 41)),
        "icp": port(core, "icp", (0, 70), (39, 41)),
        "iq": port(core, "iq", (100, 112)),
        "iamp": port(core, "iamp", (80, 100)),
        "range": port(core, "range", (30, 32)),
        "isrv": port(core, "isrv", (30, 32)),
        "agnd": port(core, "agnd", (150, 160)),
        "dcout": port(core, "dcout", (150, 160)),
        "vss": port(core, "vss", (19, 21), (-1, 0)),
        "vdd": strap,
    }
    for net, (level, x, y) in labels.items():
        core.label(net, level, x, y)
