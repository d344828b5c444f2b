import gdstk

import devices
from devices import guard_ring, label, mos_row, pad, rect, route, snap, widened

GAP = 0.3
LINE_PITCH = 0.75
LINE_WIDTH = 0.32
MARGIN = 0.5

BIAS = ("standingbias", "standingbias", "vss")
SINK = ("standingsink", "standingbias", "vss")
DOWN = ("standingdown", "standingbias", "vss")

# rows from the bottom of each ring up
NMOS_ROWS = [
    ("triple_low", 1.25, 8, {"A": BIAS, "B": SINK}, "DAABBD"),
    ("triple_middle", 1.25, 8, {"C": DOWN}, "DCCCCD"),
    ("triple_high", 1.25, 8, {"A": BIAS, "B": SINK}, "DBBAAD"),
    ("drop", 1, 2, {"A": ("dropfeed", "dropfeed", "vss"), "B": ("pcascode", "dropfeed", "vss")}, "DAABBBBAAD"),
    ("cascode", 4, 1, {"A": ("standingsink", "ncascode", "standing"),
                       "X": ("ncascode_drop", "ncascode", "vss", 5),
                       "R": ("ncascode", "ncascode", "ncascode_drop", 0.5)}, "AAXRR"),
    ("bias_off", 0.42, 0.5, {"A": ("standingbias", "disable", "vss")}, "A"),
]
PMOS_ROWS = [
    ("cascode", 4, 1, {"A": ("standingdiode", "pcascode", "standing"),
                       "F": ("ncascode", "pbias", "vdd")}, "AAAAFF"),
    ("feed", 2.4, 1, {"F": ("standingbias", "pbias", "vdd")}, "F"),
    ("off", 0.42, 0.5, {"A": ("standing", "en", "vdd")}, "A"),
]

# channel between the two rings, left to right, each port on every other line under its pad
LINES = ["disable", "standingsink", "standingdown", None, "dropfeed", "standingbias", "ncascode", "standing",
         "pcascode", None, "pbias", None, "en", "standingdiode", "standingup", None, "pcascode_drop"]
PORTS = LINES[::2]


def mirror_row(library):
    """Diode and up fingers of the standing pmos mirror, interdigitated, the up fingers 2.515 wide."""
    w, l, extra = 2.5, 2, 0.015
    row = mos_row("comring_pump_standing_mirror", "p", w, l,
                  {"A": ("standingdiode", "standing", "vdd"), "B": ("upsource", "standing", "standingup"),
                   "C": ("vdd", "standing", "standingdiode")}, "DAABBBBCCD")
    library.add(row.cell)

    # draw the up fingers 15 nm wider on a diffusion of their own, because xstanding_up is 0.5% wider than
    # the diode on purpose and a step inside a shared 0.29 column would cut the 0.25 overhang beside a gate.
    # the source named upsource is what breaks the row there
    up = [x for x, net in row.columns if net in ("standingup", "upsource")]
    left, right = min(up) - 0.145, max(up) + 0.145
    rect(row.cell, "diff", left, w, right, w + extra)
    rect(row.cell, "psdm", left - 0.125, w, right + 0.125, w + extra + 0.125)
    for x, letter, _ in row.gates:
        if letter == "B":
            rect(row.cell, "poly", x - l / 2, w, x + l / 2, w + extra + devices.ENDCAP)
    return row


def replica_row(library):
    """xpcascode_replica, two fingers of 30 sharing the pcascode drain."""
    row = mos_row("comring_pump_standing_replica", "p", 30, 0.5,
                  {"A": ("pcascode_drop", "pcascode", "pcascode")}, "AA")
    library.add(row.cell)
    return row


def stack(cell, rows, x, y, spaces=None):
    placed = []
    for k, row in enumerate(rows):
        row = row.placed(cell, x - row.box[0], y - row.box[1])
        placed.append(row)
        y = row.box[3] + GAP + (spaces or {}).get(k, 0)
    return placed


def draw(library):
    cell = library.new_cell("comring_pump_standing")
    nmos = []
    for name, w, l, nets, order in NMOS_ROWS:
        row = mos_row(f"comring_pump_standing_n{name}", "n", w, l, nets, order)
        library.add(row.cell)
        nmos.append(row)
    pmos = [mirror_row(library)]
    for name, w, l, nets, order in PMOS_ROWS:
        row = mos_row(f"comring_pump_standing_p{name}", "p", w, l, nets, order)
        library.add(row.cell)
        pmos.append(row)
    replica = replica_row(library)

    # nmos ring on the left
    inside = MARGIN + devices.TAP_WIDTH + GAP
    triple = stack(cell, nmos[:3], inside, inside)
    strip = snap(triple[-1].box[3] + 0.2)
    # the cascode rows keep room for two more tracks, so that the tracks of the rows above stay interleaved
    # in the channel
    room = {1: 2 * devices.TRACK_PITCH}
    nmos = triple + stack(cell, nmos[3:], inside, strip + devices.TAP_WIDTH + 0.2, room)
    extent = (min(r.box[0] for r in nmos), nmos[0].box[1], max(r.box[2] for r in nmos), nmos[-1].box[3])
    nmos_ring = guard_ring(cell, "p", *widened(extent, GAP))

    # a tap strip across the ring keeps every nmos within 15 um of a tap (LU.2)
    x0, x1 = nmos_ring.outer[0] + devices.TAP_WIDTH, nmos_ring.outer[2] - devices.TAP_WIDTH
    devices.tap_strip(cell, "p", x0, strip, x1, strip + devices.TAP_WIDTH)
    middle = strip + devices.TAP_WIDTH / 2
    for side, end in ((nmos_ring.middle[0], x0 + 0.1), (nmos_ring.middle[2], x1 - 0.1)):
        rect(cell, "li", side, middle - 0.085, end, middle + 0.085)
        rect(cell, "met1", side, middle - 0.145, end, middle + 0.145)

    # channel
    first = nmos_ring.outer[2] + 0.6
    lines = {net: snap(first + k * LINE_PITCH) for k, net in enumerate(LINES) if net}

    # pmos ring, the rows between the replica's tracks
    left = snap(lines[LINES[-1]] + 0.6 + devices.TAP_WIDTH + GAP)
    right = snap(left + max(r.box[2] - r.box[0] for r in pmos) + GAP)
    replica = replica.placed(cell, right - replica.box[0], inside + 0.18 - replica.box[1])
    pmos = stack(cell, pmos, left, replica.gate_tracks["pcascode"].y + 0.3, room)
    if pmos[-1].box[3] > replica.tracks["pcascode_drop"].y - 0.3:
        raise ValueError("the pmos rows reach the replica's tracks")
    pmos_ring = guard_ring(cell, "n", *widened((left, replica.box[1], replica.box[2], replica.box[3]), GAP))

    # rails and dummies to the rings
    for rows, ring, rail in ((nmos, nmos_ring, "vss"), (pmos + [replica], pmos_ring, "vdd")):
        for row in rows:
            for tracks in (row.tracks, row.gate_tracks):
                if rail in tracks:
                    tracks[rail].reach(cell, ring.middle[0])
    pmos[0].tracks["upsource"].reach(cell, pmos_ring.middle[0])

    # every other track into the channel
    points = {net: [] for net in lines}
    for row in nmos + pmos + [replica]:
        for tracks in (row.tracks, row.gate_tracks):
            for net, track in tracks.items():
                if net in points:
                    points[net].append(track.reach(cell, lines[net])[1])

    # pads
    ports = {}
    pad_top = snap(max(nmos_ring.outer[3], pmos_ring.outer[3]) + 2.5)
    for net in PORTS:
        points[net].append(pad_top - 0.5)
        ports[net] = [pad(cell, lines[net], pad_top - 0.5, "met1")]
    for net, x in lines.items():
        route(cell, "met1", [(x, min(points[net])), (x, max(points[net]))], LINE_WIDTH)

    # supplies straight up from the rings
    supplies = (("vss", nmos_ring, nmos_ring.outer[0] + 2.0), ("vdd", pmos_ring, pmos_ring.outer[2] - 4.6))
    for net, ring, x0 in supplies:
        ports[net] = []
        for x in (x0, x0 + 2.6):
            rect(cell, "met1", x - 0.5, ring.middle[3], x + 0.5, pad_top - 1.0)
            ports[net].append(pad(cell, x, pad_top - 1.0, "met1", 2.0))

    for net, pads in ports.items():
        for x, y, layer in pads:
            label(cell, net, layer, x, y, 0.5, 0.5)
    devices.outline(cell, 0, 0, snap(pmos_ring.outer[2] + 0.18 + MARGIN), pad_top)
    return cell, ports
