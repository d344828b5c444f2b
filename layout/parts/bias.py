import gdstk

import devices

WIDTH, HEIGHT = 66.0, 42.4
PAD_Y = 41.9
PAD_PITCH = 1.5
FIRST_PAD = 2.0
COLUMN = 0.34
STRAP = 0.26

PORTS = ["disable", "dividertop", "en", "followgate", "ibias", "nbias", "nmostail",
         "offset0", "offset1", "offset2", "offset3", "offset4", "offset5", "offset6",
         "offsetbar0", "offsetbar1", "offsetbar2", "offsetbar3", "offsetbar4", "offsetbar5",
         "pbias", "pmostail", "reference", "replicatop", "sink",
         "trim0", "trim1", "trim2", "trim3", "trim4",
         "trimbar0", "trimbar1", "trimbar2", "trimbar3", "trimbar4", "unit"]

# inverter input and output, each inverter placed under its input pad
INVERTERS = [("en", "disable")] + [(f"offset{k}", f"offsetbar{k}") for k in range(6)] + \
    [("offset6", "sink")] + [(f"trim{k}", f"trimbar{k}") for k in range(5)]

# channel track of each net, counted up from the lowest
TRACKS = {
    "disable": 0, "reference": 0, "trimbar0": 0,
    "dividertop": 1, "en": 1, "trimbar1": 1,
    "pmostail": 2, "trimbar2": 2,
    "ibias": 3, "trimbar3": 3,
    "pbias": 4, "trimbar4": 4,
    "nbias": 5,
    "unit": 6,
    "replicatop": 7,
    "offsetbar0": 8, "offsetbar1": 9, "offsetbar2": 10, "offsetbar3": 11, "offsetbar4": 12, "offsetbar5": 13,
    "sink": 14,
}


def pad_x(net):
    return devices.snap(FIRST_PAD + PAD_PITCH * PORTS.index(net))


def levels(top):
    """gate contact, via landing and two bar heights above a row whose tallest diffusion ends at top"""
    return {name: devices.snap(top + step) for name, step in
            (("contact", 0.575), ("landing", 1.25), ("low", 1.85), ("high", 2.45))}


# Fingers are drawn here rather than by mos_row, which contacts every gate below the diffusion or on
# one bar per device. Any gate extent can be given here, so the mirrors' gates share one bar and vss
# columns can drop past short gates.
def fingers(cell, kind, w, l, x, y, reach, gates=None):
    count = len(reach) - 1
    pitch = l + COLUMN
    length = devices.snap(count * pitch + COLUMN)
    devices.rect(cell, "diff", x, y, x + length, y + w)
    devices.rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)

    licons = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
    licon_bottom = devices.snap(y + (w - licons * 0.34 + 0.17) / 2)
    li_bottom = devices.snap(licon_bottom - 0.08)
    li_top = devices.snap(licon_bottom + licons * 0.34 - 0.17 + 0.08)
    mcons = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-6) + 1)
    mcon_bottom = devices.snap((li_bottom + li_top) / 2 - (mcons * 0.36 - 0.19) / 2)
    mcon_top = devices.snap(mcon_bottom + mcons * 0.36 - 0.19)

    columns = []
    for i, height in enumerate(reach):
        column = devices.snap(x + COLUMN / 2 + i * pitch)
        columns.append(column)
        for j in range(licons):
            bottom = licon_bottom + j * 0.34
            devices.rect(cell, "licon", column - 0.085, bottom, column + 0.085, bottom + 0.17)
        devices.rect(cell, "li", column - 0.085, li_bottom, column + 0.085, li_top)
        for j in range(mcons):
            bottom = mcon_bottom + j * 0.36
            devices.rect(cell, "mcon", column - 0.085, bottom, column + 0.085, bottom + 0.17)
        devices.rect(cell, "met1", column - STRAP / 2, min(mcon_bottom - 0.06, height),
                     column + STRAP / 2, max(mcon_top + 0.06, height))

    centres = []
    for i in range(count):
        centre = devices.snap(x + COLUMN + i * pitch + l / 2)
        centres.append(centre)
        bottom, top = gates[i] if gates else (y - devices.ENDCAP, y + w + devices.ENDCAP)
        devices.rect(cell, "poly", centre - l / 2, bottom, centre + l / 2, top)
    return columns, centres


def gate_contact(cell, x, y):
    devices.rect(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    devices.rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    devices.rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    devices.rect(cell, "li", x - 0.165, y - 0.095, x + 0.165, y + 0.095)
    devices.rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    devices.rect(cell, "met1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)


def stub(cell, x, y0, y1):
    devices.rect(cell, "met1", x - 0.145, min(y0, y1), x + 0.145, max(y0, y1))


def bar(cell, x0, x1, y):
    devices.rect(cell, "met1", x0 - 0.13, y - 0.15, x1 + 0.13, y + 0.15)


def gate_bar(cell, centres, l, y):
    devices.rect(cell, "poly", centres[0] - l / 2, y, centres[-1] + l / 2, y + 0.35)


def riser(cell, x, y0, y1, vias=()):
    devices.rect(cell, "met2", x - STRAP / 2, min(y0, y1), x + STRAP / 2, max(y0, y1))
    for y in vias:
        devices.via(cell, x, y, "met1", "met2")


def dummy(cell, kind, w, l, x, base, rail):
    """one finger with gate, source and drain on rail, its gate contacted below"""
    _, (gate,) = fingers(cell, kind, w, l, x, base, [rail, rail], [(base - 0.75, base + w + 0.13)])
    gate_contact(cell, gate, base - 0.575)
    stub(cell, gate, rail, base - 0.575)


def switch(cell, kind, w, x, base, top, reach):
    """one short finger whose gate is contacted 0.45 left of its diffusion, above the row"""
    columns, _ = fingers(cell, kind, w, 0.15, x, base, reach, [(base - 0.13, top + 0.75)])
    contact = devices.snap(x - 0.45)
    devices.rect(cell, "poly", contact - 0.165, top + 0.4, x + 0.49, top + 0.75)
    gate_contact(cell, contact, top + 0.575)
    return columns, contact


def inverter(library):
    """minimum inverter with its gate contacted at the origin, between the nfet below and the pfet above"""
    cell = library.new_cell("comring_pump_bias_inverter")
    x = -0.17
    fingers(cell, "n", 0.42, 0.15, x, -0.8, [-1.405, -0.59], [(-0.93, -0.38)])
    fingers(cell, "p", 0.84, 0.15, x, 0.4, [1.845, 0.82], [(0.4, 1.37)])
    devices.rect(cell, "poly", x + 0.34, -0.38, x + 0.49, 0.4)
    devices.rect(cell, "poly", x + 0.005, -0.135, x + 0.49, 0.135)
    gate_contact(cell, 0, 0)
    devices.rect(cell, "met1", 0.49 - STRAP / 2, -0.735, 0.49 + STRAP / 2, 1.145)
    devices.via(cell, 0, 0, "met1", "met2")
    devices.via(cell, 0.49, 0.79, "met1", "met2")
    return cell


def draw(library):
    inverter_cell = inverter(library)
    cell = library.new_cell("comring_pump_bias")
    devices.outline(cell, 0, 0, WIDTH, HEIGHT)

    # rings and the rail between the nmos rows
    nring = devices.guard_ring(cell, "p", 1.11, 0.91, 64.89, 17.1)
    pring = devices.guard_ring(cell, "n", 1.11, 18.51, 64.89, 27.2)
    vss_bottom, vss_top = nring.middle[1], nring.middle[3]
    vdd_bottom, vdd_top = pring.middle[1], pring.middle[3]
    vss_middle = 9.2
    devices.rect(cell, "met1", nring.middle[0], vss_middle - 0.25, nring.middle[2], vss_middle + 0.25)

    # lower nmos row: tail and bias mirrors, bias switches
    base, top = 2.0, 6.0
    lower = levels(top)
    gate_span = (base - 0.13, top + 0.75)
    devices.rect(cell, "nsdm", 4.375, base - 0.125, 28.405, top + 0.125)
    for x, w in [(4.5, 4), (12.88, 4), (15.06, 2), (23.44, 2)]:
        dummy(cell, "n", w, 1, x, base, vss_bottom)
    low, high, landing = lower["low"], lower["high"], lower["landing"]
    tail, tail_gates = fingers(cell, "n", 4, 1, 6.68, base, [low, vss_bottom, landing, vss_bottom, low],
                               [gate_span] * 4)
    bias, bias_gates = fingers(cell, "n", 2, 1, 17.24, base, [high, vss_bottom, landing, vss_bottom, high],
                               [gate_span] * 4)
    for gates, level in [(tail_gates, low), (bias_gates, high)]:
        gate_bar(cell, gates, 1, top + 0.4)
        gate_contact(cell, gates[0], lower["contact"])
        stub(cell, gates[0], lower["contact"], level)
    _, biasoff_gate = switch(cell, "n", 0.42, 25.6, base, top, [high, vss_bottom])
    biasswitch, biasswitch_gate = switch(cell, "n", 4, 27.45, base, top, [high, landing])
    bar(cell, tail[0], tail[4], low)
    bar(cell, bias[0], biasswitch[0], high)

    # upper nmos row: amplifier off switch, follower and load
    base, top = 10.3, 14.3
    upper = levels(top)
    gate_span = (base - 0.13, top + 0.75)
    devices.rect(cell, "nsdm", 1.875, base - 0.125, 48.005, top + 0.125)
    for x in (12.5, 39.2):
        dummy(cell, "n", 2, 8, x, base, vss_middle)
    low, high, landing = upper["low"], upper["high"], upper["landing"]
    ampoff, ampoff_gate = switch(cell, "n", 0.42, 2.0, base, top, [high, vss_middle])
    follower, (follower_gate,) = fingers(cell, "n", 4, 1, 10.03, base, [landing, landing], [gate_span])
    load, load_gates = fingers(cell, "n", 2, 8, 21.68, base, [low, vss_middle, high], [gate_span] * 2)
    gate_bar(cell, load_gates, 8, top + 0.4)
    for gate, level in [(follower_gate, high), (26.0, low)]:
        gate_contact(cell, gate, upper["contact"])
        stub(cell, gate, upper["contact"], level)
    bar(cell, load[0], 32.3, low)
    bar(cell, ampoff[0], 40.55, high)

    # pmos row: divider and off switches, tail diode, bias diode with the amplifier tail
    base, top = 20.4, 24.4
    pmos = levels(top)
    pmos["bottom"] = devices.snap(base - 0.575)
    load_bar = devices.snap(base - 1.35)
    gate_span = (base - 0.13, top + 0.75)
    devices.rect(cell, "psdm", 1.875, base - 0.125, 54.725, top + 0.125)
    for x, w, l in [(11.8, 2, 1), (21.54, 2, 1), (26.5, 4, 4), (49.92, 4, 4)]:
        dummy(cell, "p", w, l, x, base, vdd_bottom)
    low, high, landing = pmos["low"], pmos["high"], pmos["landing"]
    divider, _ = switch(cell, "p", 1, 2.0, base, top, [vdd_bottom, landing])
    switches, switch_gates = fingers(cell, "p", 0.42, 0.15, 3.5, base, [high, vdd_bottom, low], [gate_span] * 2)
    gate_bar(cell, switch_gates, 0.15, top + 0.4)
    gate_contact(cell, switches[1], pmos["contact"])
    tail_diode, tail_gates = fingers(cell, "p", 4, 1, 5.5, base,
                                     [vdd_bottom, low, vdd_bottom, low, vdd_bottom], [gate_span] * 4)
    bias_diode, bias_gates = fingers(cell, "p", 2, 1, 14.0, base,
                                     [vdd_bottom, high, vdd_bottom, high, vdd_bottom, low], [gate_span] * 5)
    for gates, level in [(tail_gates, low), (bias_gates, high)]:
        gate_bar(cell, gates, 1, top + 0.4)
        gate_contact(cell, gates[0], pmos["contact"])
        stub(cell, gates[0], pmos["contact"], level)

    # input pair, xampplus outside on the upper bar and xampminus inside on the lower bar
    plus_span, minus_span = (base - 0.13, top + 0.75), (base - 0.75, top + 0.13)
    pair, pair_gates = fingers(cell, "p", 4, 4, 31.7, base, [load_bar, low, landing, low, load_bar],
                               [plus_span, minus_span, minus_span, plus_span])
    gate_bar(cell, pair_gates[0::3], 4, top + 0.4)
    gate_bar(cell, pair_gates[1:3], 4, base - 0.75)
    plus_contact, minus_contact = 32.75, 37.25
    gate_contact(cell, plus_contact, pmos["contact"])
    gate_contact(cell, minus_contact, pmos["bottom"])

    bar(cell, switches[2], tail_diode[3], low)
    bar(cell, switches[0], 20.09, high)
    bar(cell, bias_diode[5], pair[3], low)
    bar(cell, pair[0], pair[4], load_bar)

    # logic row
    gate_y = 29.91
    logic_vss, logic_vdd = devices.snap(gate_y - 1.405), devices.snap(gate_y + 1.845)
    devices.tap_strip(cell, "p", 0.7, logic_vss - 0.205, 65.3, logic_vss + 0.205)
    devices.tap_strip(cell, "n", 0.7, logic_vdd - 0.205, 65.3, logic_vdd + 0.205)
    devices.well(cell, 0.52, gate_y + 0.22, 65.48, logic_vdd)
    outputs = {}
    for net_in, net_out in INVERTERS:
        cell.add(gdstk.Reference(inverter_cell, (pad_x(net_in), gate_y)))
        outputs[net_out] = devices.snap(pad_x(net_in) + 0.49)

    # drops from the channel
    # a drop must keep 0.45 from the pad columns of other nets and stay clear of the inverters,
    # because both run on met2 through the channel
    track_y = {net: devices.snap(32.5 + 0.6 * k) for net, k in TRACKS.items()}
    points = {net: [] for net in TRACKS}

    def drop(net, x, bottom, *vias):
        riser(cell, x, track_y[net], bottom, [track_y[net], *vias, bottom])
        points[net].append(x)

    # the divider switch gate sits on this drop, right above the amplifier off switch gate
    drop("disable", ampoff_gate, upper["contact"], pmos["contact"])
    drop("disable", biasoff_gate, lower["contact"])
    drop("dividertop", divider[1], pmos["landing"])
    drop("en", switches[1], pmos["contact"])
    drop("en", biasswitch_gate, lower["contact"])
    drop("pmostail", 7.0, pmos["low"])
    drop("ibias", biasswitch[1], lower["landing"])
    drop("pbias", 8.6, pmos["high"])
    drop("nbias", 23.75, lower["high"])
    drop("unit", follower[0], upper["landing"])
    drop("replicatop", follower[1], upper["landing"])
    drop("replicatop", minus_contact, pmos["bottom"])
    drop("reference", plus_contact, pmos["contact"])
    for net, x in outputs.items():
        drop(net, x, gate_y + 0.79)

    # risers between rows
    riser(cell, tail[2], pmos["low"], lower["landing"], [pmos["low"], lower["landing"]])
    riser(cell, bias[2], pmos["high"], lower["landing"], [pmos["high"], lower["landing"]])
    riser(cell, 32.3, load_bar, upper["low"], [load_bar, upper["low"]])
    riser(cell, pair[2], pmos["landing"], upper["high"], [pmos["landing"], upper["high"]])

    # pads, straight down where the wire lies under the pad
    straight = {"followgate": upper["high"], "nmostail": lower["low"]}
    straight.update((net_in, gate_y) for net_in, _ in INVERTERS)
    ports = {}
    for net in PORTS:
        x = pad_x(net)
        ports[net] = [devices.pad(cell, x, PAD_Y)]
        bottom = straight.get(net, track_y.get(net))
        vias = [bottom]
        if net in TRACKS:
            vias.append(track_y[net])
            points[net].append(x)
        riser(cell, x, PAD_Y, bottom, vias)

    # channel tracks
    # vias of one net closer than a track pitch share a met2 patch, since their pads leave a notch
    # narrower than the met2 spacing
    for net, xs in points.items():
        y = track_y[net]
        xs = sorted(xs)
        devices.rect(cell, "met1", xs[0] - 0.16, y - 0.16, xs[-1] + 0.16, y + 0.16)
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.6:
                devices.rect(cell, "met2", left, y - 0.16, right, y + 0.16)

    # supplies down the right side
    ports["vdd"] = [devices.pad(cell, x, 41.4, "met2", 2.0) for x in (57.0, 59.5)]
    ports["vss"] = [devices.pad(cell, x, 41.4, "met2", 2.0) for x in (62.0, 64.5)]
    for x0, x1, bottom, rails in [(56.0, 60.5, pring.outer[1], (vdd_bottom, vdd_top, logic_vdd)),
                                  (61.0, 65.5, nring.outer[1], (vss_bottom, vss_middle, vss_top, logic_vss))]:
        devices.rect(cell, "met2", x0, bottom, x1, 41.4)
        for y in rails:
            for k in range(int((x1 - x0 - 0.4) / 0.32)):
                x = x0 + 0.25 + k * 0.32
                devices.rect(cell, "via", x, y - 0.075, x + 0.15, y + 0.075)

    for net, pads in ports.items():
        for x, y, layer in pads:
            devices.label(cell, net, layer, x, y, 0.5, 0.5)
    return cell, ports
