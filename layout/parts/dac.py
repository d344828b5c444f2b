import gdstk

import devices
from devices import cut_array, label, pad, rect, route, snap, via

NAME = "comring_pump_dac"

# unit array, one letter a unit (d for the dacbias diode, 0 to 5 for a bit)
# the lower row repeats the upper row turned about the array centre, which makes every bit common centroid
# bit 0 and the thirteenth diode unit have no partner and take the two places beside the centre
UPPER = "d54535452d54535d540145d53545d25453545d"
LOWER = "d54535452d54535d541d45d53545d25453545d"
NETS = {"d": "dacbias", "0": "dacbit0", "1": "dacbit1", "2": "dacbit2", "3": "dacbit3", "4": "dacbit4", "5": "dacbit5"}

UNIT_W = 0.5
UNIT_L = 20.0
END = 0.29
TAB = 10.0
PITCH = 1.25
FIRST = 1.5
COLUMNS = len(UPPER) + 2
LOWER_GATE = 21.74
UPPER_GATE = 25.7

# channel between the rows, tracks from the bottom up
TRACKS = ["dacbias", "dacbit0", "dacbit1", "dacbit2", "dacbit3", "dacbit4", "dacbit5"]
TRACK_BOTTOM = 22.34
TRACK_PITCH = 0.46
CHANNEL_TAP = 22.8
TAP_COLUMN = 20

# switches, each gate under its own pad
GATES = ["offset0", "offsetbar0", "offsetbar1", "offset1", "offset2", "offsetbar2",
         "offsetbar3", "offset3", "offset4", "offsetbar4", "offsetbar5", "offset5", "sink"]
REGIONS = ["dacsum", "dacbit0", "vdd", "dacbit1", "dacsum", "dacbit2", "vdd", "dacbit3", "dacsum",
           "dacbit4", "vdd", "dacbit5", "dacsum"]
SWITCH_X = 9.07
SWITCH_Y = 47.5
SWITCH_W = 0.42
SWITCH_L = 0.5
SWITCH_PITCH = 1.5
DISABLE_X = 3.07
DACBIAS_X = 4.57
DACSUM_X = 7.57
BIT_DROP = 46.5
SUM_BUS = 47.0
VDD_BUS = (48.95, 49.35)
MIRROR_NET_Y = 47.775

# dac mirror
MIRROR_X = 31.87
MIRROR_Y = 47.31
MIRROR_W = 1.0
MIRROR_L = 4.0
MIRROR_HEAD = 48.55

WIDTH = 52.5
TOP = 51.0
RING = (0.91, 0.91, 51.59, 50.0)
WELL_RING = (31.6, 47.04, 50.7, 49.16)
SUPPLY_PADS = [("vss", 1.25), ("vss", 29.0), ("vdd", 32.5), ("vdd", 49.0)]


def column(c):
    return snap(FIRST + c * PITCH)


def track(net):
    return snap(TRACK_BOTTOM + TRACKS.index(net) * TRACK_PITCH)


def unit(library):
    cell = library.new_cell(NAME + "_unit")
    rect(cell, "diff", 0, -END, UNIT_W, UNIT_L + END)
    rect(cell, "nsdm", -0.125, -END - 0.125, UNIT_W + 0.125, UNIT_L + END + 0.125)
    rect(cell, "poly", -0.13, 0, UNIT_W + 0.13, UNIT_L)

    # gate tab halfway along
    rect(cell, "poly", UNIT_W, TAB - 0.165, UNIT_W + 0.41, TAB + 0.165)
    rect(cell, "licon", UNIT_W + 0.19, TAB - 0.085, UNIT_W + 0.36, TAB + 0.085)
    rect(cell, "npc", UNIT_W + 0.09, TAB - 0.185, UNIT_W + 0.46, TAB + 0.185)
    rect(cell, "li", UNIT_W + 0.1, TAB - 0.085, UNIT_W + 0.45, TAB + 0.085)

    # drain below, source above
    for y in (-0.225, UNIT_L + 0.055):
        rect(cell, "licon", 0.165, y, 0.335, y + 0.17)
        rect(cell, "li", 0.08, y, 0.42, y + 0.17)
    rect(cell, "mcon", 0.165, UNIT_L + 0.055, 0.335, UNIT_L + 0.225)
    return cell


def tie_dummy(cell, x, gate, side):
    drain = snap(gate - side * 0.14)
    source = snap(gate + side * (UNIT_L + 0.14))
    rect(cell, "li", x + 0.69, min(drain, source) - 0.085, x + 0.86, max(drain, source) + 0.085)
    for y in (drain, source):
        rect(cell, "li", x + 0.08, y - 0.085, x + 0.86, y + 0.085)


def units(cell, library):
    unit_cell = unit(library)
    for c in range(COLUMNS):
        cell.add(gdstk.Reference(unit_cell, (column(c), UPPER_GATE)))
        cell.add(gdstk.Reference(unit_cell, (column(c), LOWER_GATE), x_reflection=True))
    rect(cell, "nsdm", column(0) - 0.125, LOWER_GATE - UNIT_L - END - 0.125,
         column(COLUMNS - 1) + UNIT_W + 0.125, LOWER_GATE + END + 0.125)
    rect(cell, "nsdm", column(0) - 0.125, UPPER_GATE - END - 0.125,
         column(COLUMNS - 1) + UNIT_W + 0.125, UPPER_GATE + UNIT_L + END + 0.125)

    # dummies at the row ends
    for c in (0, COLUMNS - 1):
        tie_dummy(cell, column(c), UPPER_GATE, 1)
        tie_dummy(cell, column(c), LOWER_GATE, -1)

    # gate lines
    left, right = column(1) + 0.6, column(COLUMNS - 2) + 0.95
    rect(cell, "li", left, UPPER_GATE + TAB - 0.085, right, UPPER_GATE + TAB + 0.085)
    rect(cell, "li", left, LOWER_GATE - TAB - 0.085, right, LOWER_GATE - TAB + 0.085)

    # vss rails
    for y in (LOWER_GATE - UNIT_L - 0.14, UPPER_GATE + UNIT_L + 0.14):
        rect(cell, "met1", RING[0] - 0.35, y - 0.25, RING[2] + 0.35, y + 0.25)


def channel(cell):
    for net in TRACKS:
        y = track(net)
        rect(cell, "met1", column(1) - 0.05, y - 0.13, column(COLUMNS - 2) + 1.07, y + 0.13)

    # upper drains straight down, lower drains out to the gap and up
    for c in range(1, COLUMNS - 1):
        x = column(c)
        y = track(NETS[UPPER[c - 1]])
        rect(cell, "li", x + 0.165, y - 0.145, x + 0.335, UPPER_GATE - 0.055)
        rect(cell, "mcon", x + 0.165, y - 0.085, x + 0.335, y + 0.085)
        y = track(NETS[LOWER[c - 1]])
        rect(cell, "li", x + 0.08, LOWER_GATE + 0.055, x + 0.97, LOWER_GATE + 0.225)
        rect(cell, "li", x + 0.8, LOWER_GATE + 0.055, x + 0.97, y + 0.145)
        rect(cell, "mcon", x + 0.8, y - 0.085, x + 0.97, y + 0.085)

    # the ring alone leaves the middle of the array over 15 um from a tap contact (LU.2), hence a p-tap here
    # its contact is in the one column whose upper drain runs to a track above it and lower drain to one below
    rect(cell, "tap", RING[0] - 0.41, CHANNEL_TAP - 0.205, RING[2] + 0.41, CHANNEL_TAP + 0.205)
    rect(cell, "psdm", RING[0] - 0.535, CHANNEL_TAP - 0.33, RING[2] + 0.535, CHANNEL_TAP + 0.33)
    x = column(TAP_COLUMN)
    cut_array(cell, "licon", x + 0.33, CHANNEL_TAP - 0.085, x + 0.87, CHANNEL_TAP + 0.085)
    rect(cell, "li", x + 0.25, CHANNEL_TAP - 0.085, x + 0.95, CHANNEL_TAP + 0.085)


def riser_place(x):
    # between the stub lanes, clear of the drain mcons
    places = [column(c) + offset for c in range(COLUMNS) for offset in (0.57, 1.19)]
    return snap(min(places, key=lambda place: abs(place - x)))


def region(cell, x0, x1):
    y0, y1 = SWITCH_Y + 0.125, SWITCH_Y + 0.295
    cut_array(cell, "licon", x0 + 0.06, y0, x1 - 0.06, y1)
    rect(cell, "li", x0 - 0.02, y0, x1 + 0.02, y1)


def switch_gate(cell, x):
    half, y = SWITCH_L / 2, SWITCH_Y
    rect(cell, "poly", x - half, y - 0.13, x + half, y + 0.91)
    rect(cell, "licon", x - 0.085, y + 0.66, x + 0.085, y + 0.83)
    rect(cell, "npc", x - 0.185, y + 0.56, x + 0.185, y + 0.93)
    rect(cell, "li", x - 0.17, y + 0.66, x + 0.17, y + 0.83)
    rect(cell, "mcon", x - 0.085, y + 0.66, x + 0.085, y + 0.83)
    rect(cell, "met1", x - 0.145, y + 0.63, x + 0.145, y + 1.22)
    rect(cell, "via", x - 0.075, y + 0.985, x + 0.075, y + 1.135)
    rect(cell, "met2", x - 0.13, y + 0.9, x + 0.13, TOP - 0.5)


def switches(cell):
    y0, y1 = snap(SWITCH_Y + 0.125), snap(SWITCH_Y + 0.295)
    gates = [snap(SWITCH_X + k * SWITCH_PITCH) for k in range(len(GATES))]
    left, right = snap(SWITCH_X - SWITCH_PITCH / 2 - 0.5), snap(gates[-1] + 1.1)
    rect(cell, "diff", left, SWITCH_Y, right, SWITCH_Y + SWITCH_W)
    rect(cell, "diff", DISABLE_X - 1.5, SWITCH_Y, DISABLE_X + 2.0, SWITCH_Y + SWITCH_W)
    rect(cell, "nsdm", DISABLE_X - 1.625, SWITCH_Y - 0.125, right + 0.125, SWITCH_Y + SWITCH_W + 0.125)
    for x in gates + [DISABLE_X]:
        switch_gate(cell, x)

    # xdacbias_off
    region(cell, DISABLE_X - 1.5, DISABLE_X - SWITCH_L / 2)
    rect(cell, "li", RING[0] - 0.29, y0, DISABLE_X - 1.4, y1)
    region(cell, DISABLE_X + SWITCH_L / 2, DISABLE_X + 2.0)
    rect(cell, "mcon", DACBIAS_X - 0.6, y0, DACBIAS_X - 0.43, y1)
    rect(cell, "met1", DACBIAS_X - 0.66, SWITCH_Y + 0.065, DACBIAS_X + 0.16, SWITCH_Y + 0.355)
    via(cell, DACBIAS_X, SWITCH_Y + 0.21)

    # shared regions, the first one at the end of the diffusion
    sums = []
    for k, net in enumerate(REGIONS):
        x = snap(gates[k] - SWITCH_PITCH / 2)
        region(cell, max(left, gates[k] - SWITCH_PITCH + SWITCH_L / 2), gates[k] - SWITCH_L / 2)
        rect(cell, "mcon", x - 0.085, y0, x + 0.085, y1)
        if net == "vdd":
            rect(cell, "met1", x - 0.145, y0 - 0.03, x + 0.145, VDD_BUS[1])
        elif net == "dacsum":
            rect(cell, "met1", x - 0.145, SUM_BUS, x + 0.145, y1 + 0.03)
            via(cell, x, SUM_BUS)
            sums.append(x)
        else:
            riser = riser_place(x)
            rect(cell, "met1", x - 0.145, BIT_DROP, x + 0.145, y1 + 0.03)
            rect(cell, "met1", min(x, riser) - 0.145, BIT_DROP - 0.16, max(x, riser) + 0.145, BIT_DROP + 0.16)
            via(cell, riser, BIT_DROP)
            route(cell, "met2", [(riser, BIT_DROP), (riser, track(net))])
            via(cell, riser, track(net))
    rect(cell, "met2", DACSUM_X - 0.13, SUM_BUS - 0.15, sums[-1] + 0.16, SUM_BUS + 0.15)
    rect(cell, "met2", DACSUM_X - 0.13, SUM_BUS, DACSUM_X + 0.13, TOP - 0.5)
    rect(cell, "met1", gates[1] + SWITCH_PITCH / 2 - 0.145, VDD_BUS[0], WELL_RING[0] - 0.06, VDD_BUS[1])

    # dacmirror
    x, feed = snap(gates[-1] + SWITCH_L / 2), snap(right - 0.22)
    region(cell, x, right)
    rect(cell, "mcon", x + 0.145, y0, x + 0.315, y1)
    rect(cell, "met1", x + 0.085, y0 - 0.03, right - 0.25, y1 + 0.03)
    via(cell, feed, MIRROR_NET_Y)
    return feed


def mirror(cell, feed):
    devices.guard_ring(cell, "n", *WELL_RING)
    y0, y1 = MIRROR_Y, snap(MIRROR_Y + MIRROR_W)
    licons = [(snap(y0 + 0.13), snap(y0 + 0.3)), (snap(y1 - 0.3), snap(y1 - 0.13))]
    head = (MIRROR_HEAD, snap(MIRROR_HEAD + 0.17))

    # dummy, xdacmirror_in, dummy
    x = MIRROR_X
    contacts = []
    for fingers in (1, 1, 1):
        start = x
        contacts.append(snap(x + 0.065))
        x = snap(x + 0.29)
        for finger in range(fingers):
            rect(cell, "poly", x, y0 - 0.13, x + MIRROR_L, head[1] + 0.08)
            cut_array(cell, "licon", x + 0.25, head[0], x + MIRROR_L - 0.25, head[1])
            contacts.append(snap(x + MIRROR_L + 0.055))
            x = snap(x + MIRROR_L + (0.28 if finger < fingers - 1 else 0.29))
        rect(cell, "diff", start, y0, x, y1)
        x = snap(x + 0.27)
    right = snap(x - 0.27)
    rect(cell, "psdm", MIRROR_X - 0.125, y0 - 0.125, right + 0.125, y1 + 0.125)
    rect(cell, "npc", MIRROR_X + 0.19, head[0] - 0.1, right - 0.19, head[1] + 0.1)
    for x in contacts:
        for bottom, top in licons:
            rect(cell, "licon", x, bottom, x + 0.17, top)
        rect(cell, "li", x - 0.08, y0 + 0.05, x + 0.25, y1 - 0.05)

    # dummies to the ring
    ring_left, ring_right = snap(WELL_RING[0] - 0.29), snap(WELL_RING[2] + 0.29)
    rect(cell, "li", ring_left, y0 + 0.05, contacts[0], y0 + 0.4)
    rect(cell, "li", contacts[1] - 0.08, y0 + 0.05, contacts[1] + 0.25, head[1])
    rect(cell, "li", ring_left, head[0], contacts[1] + 0.25, head[1])
    rect(cell, "li", contacts[5] + 0.17, y0 + 0.05, ring_right, y0 + 0.4)
    rect(cell, "li", contacts[4] - 0.08, y0 + 0.05, contacts[4] + 0.25, head[1])
    rect(cell, "li", contacts[4] - 0.08, head[0], ring_right, head[1])

    # gate to the drain, which runs on to the pad
    drain, source = contacts[2], contacts[3]
    rect(cell, "li", drain - 0.08, y0 + 0.05, drain + 0.25, head[1])
    rect(cell, "li", drain - 0.08, head[0], source - 0.25, head[1])
    rect(cell, "mcon", drain, licons[0][0], drain + 0.17, licons[0][1])
    rect(cell, "met1", drain - 0.05, licons[0][0] - 0.06, drain + 0.22, MIRROR_NET_Y + 0.16)
    via(cell, snap(drain + 0.085), MIRROR_NET_Y)
    route(cell, "met2", [(feed, MIRROR_NET_Y), (snap(drain + 0.085), MIRROR_NET_Y)])

    # source to the ring
    rect(cell, "mcon", source, licons[1][0], source + 0.17, licons[1][1])
    rect(cell, "met1", source - 0.06, licons[1][0] - 0.06, source + 0.23, WELL_RING[3] + 0.35)
    rect(cell, "met2", drain + 0.085 - 0.13, MIRROR_NET_Y, drain + 0.085 + 0.13, TOP - 0.5)
    return snap(drain + 0.085)


def draw(library):
    cell = library.new_cell(NAME)
    ring = devices.guard_ring(cell, "p", *RING)
    units(cell, library)
    channel(cell)
    dacmirror = mirror(cell, switches(cell))

    # dacbias from the lower gate line up to its pad
    route(cell, "met2", [(DACBIAS_X, LOWER_GATE - TAB), (DACBIAS_X, TOP - 0.5)])
    via(cell, DACBIAS_X, LOWER_GATE - TAB, "li", "met2")
    via(cell, DACBIAS_X, UPPER_GATE + TAB, "li", "met2")
    via(cell, DACBIAS_X, track("dacbias"))

    # pads
    ports = {}
    signals = [("disable", DISABLE_X), ("dacbias", DACBIAS_X), ("dacsum", DACSUM_X), ("dacmirror", dacmirror)]
    signals += [(net, snap(SWITCH_X + k * SWITCH_PITCH)) for k, net in enumerate(GATES)]
    for net, x in signals:
        ports[net] = [pad(cell, x, TOP - 0.5)]
    for net, x in SUPPLY_PADS:
        ports.setdefault(net, []).append(pad(cell, x, TOP - 1.0, size=2.0))
        rail = ring.middle[3] if net == "vss" else snap(WELL_RING[3] + 0.205)
        cut_array(cell, "via", max(x - 0.8, ring.middle[0]), rail - 0.075, x + 0.8, rail + 0.075)
    for net, pads in ports.items():
        for x, y, layer in pads:
            label(cell, net, layer, x, y, 0.5, 0.5)

    devices.outline(cell, 0, 0, WIDTH, TOP)
    return cell, ports
