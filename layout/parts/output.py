import gdstk

from devices import (CONTACT, CUTS, TRACK_PITCH, TRACK_WIDTH, Row, Track, guard_ring, label, mos_row, outline, pad,
                     rect, route, snap, via, well)

COLUMN = 0.29
BAR_GAP = 0.35
BAR = 0.33


def cascoded_mirror(name, kind, w, mirror_length, cascode_length, units, nets, gate, cascode):
    """Mirror and cascode fingers in series in one diffusion, two stacks a unit sharing their drain.

    units spells the units in order, e.g. "ABAABA"; nets maps a letter to its (inner, drain) nets, and A's drain
    is the mirror gate. Dummies on the rail close both ends."""
    rail = "vss" if kind == "n" else "vdd"
    cell = gdstk.Cell(name)

    # columns and fingers from left to right
    plan = [rail, ("dummy", mirror_length), rail]
    for letter in units:
        inner, drain = nets[letter]
        plan += [("mirror", mirror_length), inner, ("cascode", cascode_length), drain,
                 ("cascode", cascode_length), inner, ("mirror", mirror_length), rail]
    plan += [("dummy", mirror_length), rail]
    columns, fingers, x = [], [], 0.0
    for item in plan:
        if isinstance(item, str):
            columns.append((snap(x + COLUMN / 2), item))
            x += COLUMN
        else:
            fingers.append((snap(x), snap(x + item[1]), item[0]))
            x += item[1]
    width = snap(x)
    rect(cell, "diff", 0, 0, width, w)
    rect(cell, "nsdm" if kind == "n" else "psdm", -0.125, -0.125, width + 0.125, w + 0.125)
    if kind == "p":
        well(cell, -0.18, -0.86, width + 0.6, w + 0.86)

    # tracks above the row, the rail between the two drains
    order = [nets["B"][1], nets["B"][0], nets["A"][0], rail, nets["A"][1]]
    tracks = {net: Track(snap(w + 0.64 + k * TRACK_PITCH), -0.3, snap(width + 0.7)) for k, net in enumerate(order)}
    gate_tracks = {cascode: Track(-1.14, -0.3, snap(width + 0.3))}
    for track in [*tracks.values(), *gate_tracks.values()]:
        rect(cell, "met2", track.x0, track.y - TRACK_WIDTH / 2, track.x1, track.y + TRACK_WIDTH / 2)

    # source, drain and inner columns
    licon_pitch = CONTACT + CUTS["licon"][1]
    licons = max(1, int((w - 0.12 - CONTACT) / licon_pitch + 1e-6) + 1)
    licon_bottom = snap(w / 2 - (licons * licon_pitch - CUTS["licon"][1]) / 2)
    li_bottom = snap(licon_bottom - 0.08)
    li_top = snap(licon_bottom + licons * licon_pitch - CUTS["licon"][1] + 0.08)
    mcon_pitch = CONTACT + CUTS["mcon"][1]
    mcons = max(1, int((li_top - li_bottom - CONTACT) / mcon_pitch + 1e-6) + 1)
    mcon_bottom = snap((li_bottom + li_top) / 2 - (mcons * mcon_pitch - CUTS["mcon"][1]) / 2)
    for k, (cx, net) in enumerate(columns):
        for j in range(licons):
            y = licon_bottom + j * licon_pitch
            rect(cell, "licon", cx - 0.085, y, cx + 0.085, y + CONTACT)
        rect(cell, "li", cx - 0.085, li_bottom, cx + 0.085, li_top)
        for j in range(mcons):
            y = mcon_bottom + j * mcon_pitch
            rect(cell, "mcon", cx - 0.085, y, cx + 0.085, y + CONTACT)
        bottom = -BAR_GAP - BAR if k in (0, len(columns) - 1) else mcon_bottom - 0.06
        y = tracks[net].y
        rect(cell, "met1", cx - 0.13, bottom, cx + 0.13, y + 0.16)
        rect(cell, "via", cx - 0.075, y - 0.075, cx + 0.075, y + 0.075)

    # mirror gates on a bar above, tied to the A drain at the right end
    low, high = snap(w + BAR_GAP), snap(w + BAR_GAP + BAR)
    mirrors = [(x0, x1) for x0, x1, role in fingers if role == "mirror"]
    for x0, x1 in mirrors:
        rect(cell, "poly", x0, -0.13, x1, high)
        rect(cell, "licon", (x0 + x1) / 2 - 0.085, low + 0.08, (x0 + x1) / 2 + 0.085, low + 0.25)
    rect(cell, "poly", mirrors[0][0] - 0.08, low, mirrors[-1][1] + 0.08, high)
    rect(cell, "npc", mirrors[0][0] - 0.1, low - 0.02, mirrors[-1][1] + 0.1, high + 0.02)
    tie = snap(width + 0.45)
    rect(cell, "li", (mirrors[0][0] + mirrors[0][1]) / 2 - 0.165, low + 0.08, tie + 0.165, low + 0.25)
    rect(cell, "mcon", tie - 0.085, low + 0.08, tie + 0.085, low + 0.25)
    y = tracks[nets["A"][1]].y
    rect(cell, "met1", tie - 0.13, low + 0.02, tie + 0.13, y + 0.16)
    rect(cell, "via", tie - 0.075, y - 0.075, tie + 0.075, y + 0.075)

    # cascode gates on a bar below, each falling to the gate track
    low, high = snap(-BAR_GAP - BAR), -BAR_GAP
    cascodes = [(x0, x1) for x0, x1, role in fingers if role == "cascode"]
    for x0, x1 in cascodes:
        centre = (x0 + x1) / 2
        rect(cell, "poly", x0, low, x1, w + 0.13)
        rect(cell, "licon", centre - 0.085, low + 0.08, centre + 0.085, low + 0.25)
        rect(cell, "mcon", centre - 0.085, low + 0.08, centre + 0.085, low + 0.25)
        rect(cell, "met1", centre - 0.13, -1.3, centre + 0.13, low + 0.31)
        rect(cell, "via", centre - 0.075, -1.215, centre + 0.075, -1.065)
    rect(cell, "poly", cascodes[0][0] - 0.08, low, cascodes[-1][1] + 0.08, high)
    rect(cell, "npc", cascodes[0][0] - 0.1, low - 0.02, cascodes[-1][1] + 0.1, high + 0.02)
    rect(cell, "li", cascodes[0][0], low + 0.08, cascodes[-1][1], low + 0.25)

    # dummies tied to the outer rail columns
    for (x0, x1, role), (cx, _) in zip([f for f in fingers if f[2] == "dummy"], (columns[0], columns[-1])):
        centre = (x0 + x1) / 2
        rect(cell, "poly", x0, low, x1, w + 0.13)
        rect(cell, "poly", centre - 0.135, low, centre + 0.135, high)
        rect(cell, "npc", centre - 0.185, low - 0.02, centre + 0.185, high + 0.02)
        rect(cell, "licon", centre - 0.085, low + 0.08, centre + 0.085, low + 0.25)
        rect(cell, "li", centre - 0.085, low, centre + 0.085, high)
        rect(cell, "mcon", centre - 0.085, low + 0.08, centre + 0.085, low + 0.25)
        rect(cell, "met1", min(cx, centre) - 0.13, low, max(cx, centre) + 0.13, high)

    gates = [(snap((x0 + x1) / 2), role, gate if role == "mirror" else cascode if role == "cascode" else rail)
             for x0, x1, role in fingers]
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Row(cell, (snap(x0), snap(y0), snap(x1), snap(y1)), (0.0, 0.0, width, snap(w)), tracks, gate_tracks,
               columns, gates)


# in the channel every mirror node runs between two quiet nets, and only as far as its own rows
MIRROR_NODES = ("upgate", "downgate", "firstup", "firstdown")
# the switch lines keep a static net between each and its complement, whose coupling would count twice
LEFT_TRUNKS = ["dn", "disable", "dnb", "pmostail", "downgate", "out", "dacmirror", "standingdown", "firstdown", "vdd"]
RIGHT_TRUNKS = ["upgate", "vss", "firstup", "ncascode", "pcascode", "nmostail", "standingup", "dacsum", "offset6",
                "up", "en", "upb"]
TRUNKS = LEFT_TRUNKS + RIGHT_TRUNKS
LEFT_PADS = ["out", "vdd", "vdd", "dacmirror", "standingdown", "pmostail", "dn", "disable", "dnb"]
RIGHT_PADS = ["pcascode", "ncascode", "vss", "vss", "nmostail", "standingup", "dacsum", "offset6", "up", "en", "upb"]
TRUNK = {net: snap((k - (len(TRUNKS) - 1) / 2) * TRACK_PITCH) for k, net in enumerate(TRUNKS)}
RING = 0.41
INNER = snap(max(TRUNK.values()) + 0.58 + RING)
EDGE = snap(INNER + 0.3)
HOP_SPACE = 0.46
GAP = 1.0


def facing(row, side):
    return row.box[2] if side < 0 else row.box[0]


def away(row, side):
    return row.box[0] if side < 0 else row.box[2]


def put(cell, row, side, edge, y):
    """Place row with the side of its box that faces the channel at x = edge."""
    return row.placed(cell, snap(edge - facing(row, side)), snap(y))


def extent(rows, below, above):
    """Inner box of a band's ring, from (row, offset) pairs, relative to the band's origin."""
    return (snap(min(row.box[1] + dy for row, dy in rows) - below),
            snap(max(row.box[3] + dy for row, dy in rows) + above))


def ring_around(cell, kind, side, outer, bottom, top):
    ring = guard_ring(cell, kind, min(outer, side * INNER), bottom, max(outer, side * INNER), top)
    near, far = (ring.middle[2], ring.middle[0]) if side < 0 else (ring.middle[0], ring.middle[2])
    return ring, near, far


def steering_rows(library, kind, nets, cascode=None):
    tail_gate, source, steer, steer_gate, dump, dump_gate = nets
    # pmos tails in fingers of 4, the width of their diode xpmostail in the bias block
    w, rail, order = (4, "vss", "DTTTTD") if kind == "n" else (8, "vdd", "DTTTTTTTTD")
    name = f"comring_pump_output_{source}"
    # up tails 2% shorter, which centres the up and down currents over the control window
    tail_length = 0.98 if "up" in source else 1
    tails = mos_row(name + "_tails", kind, 4, tail_length, {"T": (source, tail_gate, rail)}, order)
    fingers = {"S": (steer, steer_gate, source), "P": (dump, dump_gate, source)}
    order = "DPSSPD"
    if cascode:
        # the standing cascode takes the dummies' places. Its drain, the steered node, is given as the source
        # so that it falls on the middle column of each pair
        fingers["C"] = (*cascode, steer, 1)
        order = "CCPSSPCC"
    switches = mos_row(name + "_switches", kind, w / 2, 0.15, fingers, order)
    library.add(tails.cell, switches.cell)
    return tails, switches


def steering_half(cell, side, kind, y, shift, hop, rows, nets, joins, cascode=None):
    """Tails and their steering pair, the pair nearest the channel, in a ring of their own."""
    tail_gate, source, steer, steer_gate, dump, dump_gate = nets
    tails, switches = rows
    rail = "vss" if kind == "n" else "vdd"

    # placement
    switches = put(cell, switches, side, hop + side * HOP_SPACE, y + shift)
    jog = snap(away(switches, side) + side * 0.5)
    tails = put(cell, tails, side, jog + side * 0.5, y)
    # the ring side that the dump drain crosses keeps room for its via
    low, high = extent(((tails, 0), (switches, 0)), *((0.8, 0.3) if kind == "n" else (0.3, 0.8)))
    ring, near, far = ring_around(cell, "p" if kind == "n" else "n", side, away(tails, side) + side * 0.3, low, high)

    # rails and dummies to the ring, tail rail on to the trunk
    tails.tracks[rail].reach(cell, far)
    tails.gate_tracks[rail].reach(cell, far)
    via(cell, near, tails.tracks[rail].y)
    joins[rail].append(tails.tracks[rail].reach(cell, TRUNK[rail])[1])
    levels = [tails.tracks[rail].y]
    for tracks in (switches.tracks, switches.gate_tracks):
        if rail in tracks:
            tracks[rail].reach(cell, near)
            levels.append(tracks[rail].y)

    # tail drains to the pair
    route(cell, "met1", [tails.tracks[source].reach(cell, jog), switches.tracks[source].reach(cell, jog)])

    # channel wires
    wires = [(tails.gate_tracks[tail_gate], tail_gate), (switches.tracks[steer], steer),
             (switches.gate_tracks[steer_gate], steer_gate), (switches.gate_tracks[dump_gate], dump_gate)]
    if cascode:
        standing, gate = cascode
        wires += [(switches.tracks[standing], standing), (switches.gate_tracks[gate], gate)]
    for track, net in wires:
        joins[net].append(track.reach(cell, TRUNK[net])[1])

    # dump drain, to be carried to its load
    return ring, switches.tracks[dump].reach(cell, hop), levels


def lift(cell, start, y):
    route(cell, "met1", [start, (start[0], y)])
    via(cell, start[0], y)
    return (start[0], y)


def draw(library):
    cell = gdstk.Cell("comring_pump_output_raw")
    joins = {net: [] for net in TRUNKS}
    rings = []

    # rows
    mirror_up = cascoded_mirror("comring_pump_output_mirror_up", "p", 6, 0.25, 0.5, "ABAABA",
                                {"A": ("upinner_in", "upgate"), "B": ("upinner_out", "out")}, "upgate", "pcascode")
    mirror_firstdown = cascoded_mirror("comring_pump_output_mirror_firstdown", "p", 3.75, 0.25, 0.5, "ABBA",
                                       {"A": ("firstdowninner_in", "firstdown"),
                                        "B": ("firstdowninner_out", "downgate")}, "firstdown", "pcascode")
    mirror_down = cascoded_mirror("comring_pump_output_mirror_down", "n", 4, 0.5, 0.5, "ABA",
                                  {"A": ("downinner_in", "downgate"), "B": ("downinner_out", "out")},
                                  "downgate", "ncascode")
    mirror_firstup = cascoded_mirror("comring_pump_output_mirror_firstup", "n", 2, 0.5, 0.5, "ABBA",
                                     {"A": ("firstupinner_in", "firstup"), "B": ("firstupinner_out", "upgate")},
                                     "firstup", "ncascode")
    load_dumpdown_n = mos_row("comring_pump_output_load_dumpdown_n", "p", 3.75, 0.25,
                              {"L": ("dumpdown_n", "dumpdown_n", "vdd")}, "LLLL")
    load_dumpup_n = mos_row("comring_pump_output_load_dumpup_n", "p", 6, 0.25,
                            {"L": ("dumpup_n", "dumpup_n", "vdd")}, "LLLL")
    load_dumpdown_p = mos_row("comring_pump_output_load_dumpdown_p", "n", 2, 0.5,
                              {"L": ("dumpdown_p", "dumpdown_p", "vss")}, "LLLL")
    load_dumpup_p = mos_row("comring_pump_output_load_dumpup_p", "n", 2, 0.5,
                            {"L": ("dumpup_p", "dumpup_p", "vss")}, "LLLL")
    off_p = mos_row("comring_pump_output_off_p", "p", 0.42, 0.5,
                    {"U": ("upgate", "en", "vdd"), "F": ("firstdown", "en", "vdd")}, "UF")
    off_n = mos_row("comring_pump_output_off_n", "n", 0.42, 0.15,
                    {"U": ("downgate", "disable", "vss"), "F": ("firstup", "disable", "vss")}, "UF")
    dac_source = mos_row("comring_pump_output_dac_source", "n", 0.42, 0.5, {"S": ("upgate", "offset6", "dacsum")}, "S")
    dac_mirror = mos_row("comring_pump_output_dac_mirror", "p", 1, 4, {"M": ("downgate", "dacmirror", "vdd")}, "M")
    for row in (mirror_up, mirror_firstdown, mirror_down, mirror_firstup, load_dumpdown_n, load_dumpup_n,
                load_dumpdown_p, load_dumpup_p, off_p, off_n, dac_source, dac_mirror):
        library.add(row.cell)
    steering = {
        "down_n": ("nmostail", "sourcedown_n", "firstdown", "dn", "dumpdown_n", "dnb"),
        "up_n": ("nmostail", "sourceup_n", "upgate", "up", "dumpup_n", "upb"),
        "down_p": ("pmostail", "sourcedown_p", "downgate", "dnb", "dumpdown_p", "dn"),
        "up_p": ("pmostail", "sourceup_p", "firstup", "upb", "dumpup_p", "up"),
    }
    cascodes = {"down_n": ("standingdown", "ncascode"), "up_p": ("standingup", "pcascode")}
    steering_cells = {key: steering_rows(library, key[-1], nets, cascodes.get(key))
                      for key, nets in steering.items()}

    # the rows of a band sit at offsets of whole track pitches (0.6 for one load) so that every track
    # that runs on to the channel passes the rows nearer the channel clear of their own tracks
    shift_a, shift_d = -2 * TRACK_PITCH, 2 * TRACK_PITCH
    low_d, high_d = extent([(row, shift) for row, shift in zip(steering_cells["down_p"], (0, shift_d))], 0.3, 0.8)
    low_c, high_c = extent([(mirror_down, 0), (mirror_firstup, 0), (load_dumpdown_p, TRACK_PITCH),
                            (off_n, 2 * TRACK_PITCH)], 0.8, 0.3)
    low_b, high_b = extent([(mirror_up, 0), (mirror_firstdown, 0), (load_dumpdown_n, 0.6),
                            (load_dumpup_n, 0.84), (off_p, 0.84)], 0.3, 0.8)
    low_a, high_a = extent([(row, shift) for row, shift in zip(steering_cells["down_n"], (0, shift_a))], 0.8, 0.3)
    y_d = 0.0
    y_c = snap(y_d + high_d + 2 * RING + GAP - low_c)
    y_b = snap(y_c + high_c + 2 * RING + GAP - low_b)
    y_a = snap(y_b + high_b + 2 * RING + GAP - low_a)

    # output mirror, up side, and the down steering load
    side = -1
    load = put(cell, load_dumpdown_n, side, -EDGE, y_b + 0.6)
    hop_b_left = snap(away(load, side) - HOP_SPACE)
    mirror = put(cell, mirror_up, side, hop_b_left - HOP_SPACE, y_b)
    ring, near, far = ring_around(cell, "n", side, away(mirror, side) - 0.3, y_b + low_b, y_b + high_b)
    rings.append(ring)
    mirror.tracks["vdd"].reach(cell, far)
    via(cell, near, mirror.tracks["vdd"].y)
    for net, track in (("vdd", mirror.tracks["vdd"]), ("out", mirror.tracks["out"]),
                       ("upgate", mirror.tracks["upgate"]), ("pcascode", mirror.gate_tracks["pcascode"])):
        joins[net].append(track.reach(cell, TRUNK[net])[1])
    load.tracks["vdd"].reach(cell, near)
    load.tracks["dumpdown_n"].reach(cell, hop_b_left)
    start = load.gate_tracks["dumpdown_n"].reach(cell, hop_b_left)
    dumpdown_n = lift(cell, start, snap(y_b + high_b - 0.35))

    # first down mirror, off switches and the up steering load
    side = 1
    off = put(cell, off_p, side, EDGE, y_b + 0.84)
    hop_b_right = -hop_b_left
    load = put(cell, load_dumpup_n, side, hop_b_right + HOP_SPACE, y_b + 0.84)
    mirror = put(cell, mirror_firstdown, side, away(load, side) + 0.5, y_b)
    ring, near, far = ring_around(cell, "n", side, away(mirror, side) + 0.3, y_b + low_b, y_b + high_b)
    rings.append(ring)
    mirror.tracks["vdd"].reach(cell, far)
    via(cell, near, mirror.tracks["vdd"].y)
    for net, track in (("vdd", mirror.tracks["vdd"]), ("downgate", mirror.tracks["downgate"]),
                       ("firstdown", mirror.tracks["firstdown"]), ("pcascode", mirror.gate_tracks["pcascode"]),
                       ("upgate", off.tracks["upgate"]), ("firstdown", off.tracks["firstdown"]),
                       ("en", off.gate_tracks["en"])):
        joins[net].append(track.reach(cell, TRUNK[net])[1])
    off.tracks["vdd"].reach(cell, near)
    load.tracks["vdd"].reach(cell, near)
    load.tracks["dumpup_n"].reach(cell, hop_b_right)
    start = load.gate_tracks["dumpup_n"].reach(cell, hop_b_right)
    dumpup_n = lift(cell, start, snap(y_b + high_b - 0.35))

    # dac mirror output in band d, next to the channel, its tracks clear of the steering rows' tracks
    side = -1
    dac_out = put(cell, dac_mirror, side, -EDGE, y_d + 2.0)
    for net, track in (("downgate", dac_out.tracks["downgate"]), ("dacmirror", dac_out.gate_tracks["dacmirror"])):
        joins[net].append(track.reach(cell, TRUNK[net])[1])

    # output mirror, down side, with its off switches and the down steering load
    off = put(cell, off_n, side, -EDGE, y_c + 2 * TRACK_PITCH)
    hop_c_right = snap(HOP_SPACE - away(off, side))
    hop_c_left = snap(min(away(off, side), away(dac_out, side)) - HOP_SPACE)
    load = put(cell, load_dumpdown_p, side, hop_c_left - HOP_SPACE, y_c + TRACK_PITCH)
    mirror = put(cell, mirror_down, side, away(load, side) - 0.5, y_c)
    ring, near, far = ring_around(cell, "p", side, away(mirror, side) - 0.3, y_c + low_c, y_c + high_c)
    rings.append(ring)
    mirror.tracks["vss"].reach(cell, far)
    via(cell, near, mirror.tracks["vss"].y)
    for net, track in (("vss", mirror.tracks["vss"]), ("out", mirror.tracks["out"]),
                       ("downgate", mirror.tracks["downgate"]), ("ncascode", mirror.gate_tracks["ncascode"]),
                       ("downgate", off.tracks["downgate"]), ("firstup", off.tracks["firstup"]),
                       ("disable", off.gate_tracks["disable"])):
        joins[net].append(track.reach(cell, TRUNK[net])[1])
    off.tracks["vss"].reach(cell, near)
    load.tracks["vss"].reach(cell, near)
    end = load.tracks["dumpdown_p"].reach(cell, hop_c_left)
    start = load.gate_tracks["dumpdown_p"].reach(cell, hop_c_left)
    route(cell, "met1", [start, end])
    dumpdown_p = lift(cell, start, snap(y_c + low_c + 0.35))

    # first up mirror and the up steering load
    side = 1
    load = put(cell, load_dumpup_p, side, hop_c_right + HOP_SPACE, y_c + TRACK_PITCH)
    mirror = put(cell, mirror_firstup, side, away(load, side) + 0.5, y_c)
    ring, near, far = ring_around(cell, "p", side, away(mirror, side) + 0.3, y_c + low_c, y_c + high_c)
    rings.append(ring)
    mirror.tracks["vss"].reach(cell, far)
    via(cell, near, mirror.tracks["vss"].y)
    for net, track in (("vss", mirror.tracks["vss"]), ("upgate", mirror.tracks["upgate"]),
                       ("firstup", mirror.tracks["firstup"]), ("ncascode", mirror.gate_tracks["ncascode"])):
        joins[net].append(track.reach(cell, TRUNK[net])[1])
    load.tracks["vss"].reach(cell, near)
    end = load.tracks["dumpup_p"].reach(cell, hop_c_right)
    start = load.gate_tracks["dumpup_p"].reach(cell, hop_c_right)
    route(cell, "met1", [start, end])
    dumpup_p = lift(cell, start, snap(y_c + low_c + 0.35))

    # dac source in band a beside the up steering pair, its tracks clear of the steering rows' tracks
    dac_in = put(cell, dac_source, 1, EDGE, y_a + 1.02)
    for net, track in (("upgate", dac_in.tracks["upgate"]), ("dacsum", dac_in.tracks["dacsum"]),
                       ("offset6", dac_in.gate_tracks["offset6"])):
        joins[net].append(track.reach(cell, TRUNK[net])[1])

    # steering halves, down on the left and up on the right, each dump drain carried on met2 to its load
    for side, key, y, shift, hop, carried in ((-1, "down_n", y_a, shift_a, hop_b_left, dumpdown_n),
                                              (1, "up_n", y_a, shift_a, hop_b_right, dumpup_n),
                                              (-1, "down_p", y_d, shift_d, hop_c_left, dumpdown_p),
                                              (1, "up_p", y_d, shift_d, hop_c_right, dumpup_p)):
        kind = key[-1]
        ring, landing, levels = steering_half(cell, side, kind, y, shift, hop, steering_cells[key], steering[key],
                                              joins, cascodes.get(key))
        rings.append(ring)
        if key == "down_p":
            rail_x, rail_y = dac_out.tracks["vdd"].reach(cell, ring.middle[2])
            # a rail via of the tails just above would leave a notch
            for level in levels:
                if 0 < abs(level - rail_y) < 0.5:
                    for layer in ("met1", "met2"):
                        rect(cell, layer, rail_x - 0.16, min(rail_y, level), rail_x + 0.16, max(rail_y, level))
        inside = snap(ring.outer[1] + RING + 0.35) if kind == "n" else snap(ring.outer[3] - RING - 0.35)
        via(cell, hop, inside)
        route(cell, "met2", [carried, (hop, inside)])
        route(cell, "met1", [(hop, inside), landing])

    # channel trunks, each climbing to its own level above the rings and across to its pads
    level = snap(max(ring.outer[3] for ring in rings) + 0.7)
    climbing = {side: [net for net in group if net not in MIRROR_NODES]
                for side, group in ((-1, LEFT_TRUNKS), (1, RIGHT_TRUNKS))}
    top = snap(level + (max(len(group) for group in climbing.values()) - 1) * TRACK_PITCH + 2.3)
    pads = {}
    for side, order in ((-1, LEFT_PADS), (1, RIGHT_PADS)):
        group = climbing[side]
        cursor = snap(max(abs(x) for x in TRUNK.values()) + 1.1)
        for net in order:
            size = 2.0 if net in ("vdd", "vss") else 1.0
            pads.setdefault(net, []).append((snap(side * (cursor + size / 2)), snap(top - size / 2), size))
            cursor += size + 0.5
        for k, net in enumerate(group):
            x, y = TRUNK[net], snap(level + k * TRACK_PITCH)
            route(cell, "met1", [(x, min(joins[net])), (x, y)])
            via(cell, x, y)
            reach = max(pads[net], key=lambda spot: abs(spot[0]))[0]
            route(cell, "met2", [(x, y), (reach, y)], TRACK_WIDTH)
            for px, py, size in pads[net]:
                via(cell, px, y)
                route(cell, "met1", [(px, y), (px, py)])
                pad(cell, px, py, "met1", size)
    for net in MIRROR_NODES:
        route(cell, "met1", [(TRUNK[net], min(joins[net])), (TRUNK[net], max(joins[net]))])

    # outline 0.5 beyond the wells, with the pads on the top edge
    (x0, y0), (x1, y1) = cell.bounding_box()
    x0, y0, x1 = snap(x0 - 0.5), snap(y0 - 0.5), snap(x1 + 0.5)
    outline(cell, x0, y0, x1, top)
    block = cell.copy("comring_pump_output", translation=(-x0, -y0))
    library.add(block)
    ports = {}
    for net, spots in pads.items():
        for px, py, size in spots:
            x, y = snap(px - x0), snap(py - y0)
            label(block, net, "met3", x, y, 0.5, 0.5)
            ports.setdefault(net, []).append((x, y, "met3"))
    return block, ports
