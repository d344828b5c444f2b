import gdstk

import devices
from devices import cut_array, rect, snap

NAME = "comring_pump_unit_array"

# One letter a w=2 l=2 finger, row 0 at the bottom. Every net is point symmetric about
# the middle except leg0 (0) and dacbias (C), which have one finger each and share the
# middle island, so each centroid is 1.15 um off the middle.
PATTERN = [
    "4F3B44B3F4",
    "34FB12BF43",
    "442U0CU244",
    "34FB21BF43",
    "4F3B44B3F4",
]
DRAINS = {
    "U": "unit", "F": "dropfeed", "C": "dacbias", "B": "legbase",
    "0": "leg0", "1": "leg1", "2": "leg2", "3": "leg3", "4": "leg4",
}
SWITCHES = [
    ("legbase", "disable"),
    ("leg0", "trimbar0"),
    ("leg1", "trimbar1"),
    ("leg2", "trimbar2"),
    ("leg3", "trimbar3"),
    ("leg4", "trimbar4"),
]

ISLAND = 4.87
ISLAND_PITCH = 5.2
ROW_PITCH = 4.2
TRACK_PITCH = 0.4
SWITCH_PITCH = 2.0
DRAIN_LEFT, SOURCE, DRAIN_RIGHT = 0.145, 2.435, 4.725


def via1(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def contact_column(cell, x, height):
    cut_array(cell, "licon", x - 0.085, 0.04, x + 0.085, height - 0.04)
    rect(cell, "li", x - 0.085, -0.015, x + 0.085, height + 0.015)
    cut_array(cell, "mcon", x - 0.085, 0.1, x + 0.085, height - 0.1)


def pair(library):
    cell = library.new_cell(NAME + "_pair")
    rect(cell, "diff", 0, 0, ISLAND, 2)

    # Well and implant are drawn in the cell because Magic reads each cell on its own.
    # The psdm meets the next island's, to leave no implant gap under 0.38.
    rect(cell, "psdm", -0.165, -0.125, ISLAND + 0.165, 2.125)
    devices.well(cell, -0.18, -0.18, ISLAND + 0.18, 2.18)

    # gates run down to the row's poly bar
    rect(cell, "poly", 0.29, -0.75, 2.29, 2.13)
    rect(cell, "poly", 2.58, -0.75, 4.58, 2.13)

    # drains rise to the tracks, the shared source falls to the rail
    for x in (DRAIN_LEFT, SOURCE, DRAIN_RIGHT):
        contact_column(cell, x, 2)
    for x in (DRAIN_LEFT, DRAIN_RIGHT):
        rect(cell, "met1", x - 0.13, -0.03, x + 0.13, 2.29)
    rect(cell, "met1", SOURCE - 0.13, -1.4, SOURCE + 0.13, 1.865)
    return cell


def dummy(library):
    cell = library.new_cell(NAME + "_dummy")
    rect(cell, "diff", 0, 0, ISLAND, 2)
    rect(cell, "psdm", -0.165, -0.125, ISLAND + 0.165, 2.125)
    devices.well(cell, -0.18, -0.18, ISLAND + 0.18, 2.18)

    # gates contacted above, because the poly bar of the row passes below
    for x in (0.29, 2.58):
        rect(cell, "poly", x, -0.13, x + 2, 2.49)
        rect(cell, "licon", x + 0.915, 2.24, x + 1.085, 2.41)
    rect(cell, "npc", 1.105, 2.14, 3.765, 2.51)

    # every terminal on vdd
    for x in (DRAIN_LEFT, SOURCE, DRAIN_RIGHT):
        contact_column(cell, x, 2)
        rect(cell, "li", x - 0.085, 1.9, x + 0.085, 2.49)
        rect(cell, "met1", x - 0.13, -1.4, x + 0.13, 1.865)
    rect(cell, "li", 0.06, 2.16, 4.81, 2.49)
    return cell


def switch(library):
    cell = library.new_cell(NAME + "_switch")
    rect(cell, "diff", 0, 0, 0.73, 1)
    rect(cell, "psdm", -0.125, -0.125, 0.855, 1.125)
    devices.well(cell, -0.18, -0.18, 0.91, 1.18)
    for x in (0.145, 0.585):
        contact_column(cell, x, 1)

    # gate up to met2
    rect(cell, "poly", 0.29, -0.13, 0.44, 1.55)
    rect(cell, "poly", 0.2, 1.22, 0.53, 1.55)
    rect(cell, "licon", 0.28, 1.3, 0.45, 1.47)
    rect(cell, "npc", 0.18, 1.2, 0.55, 1.57)
    rect(cell, "li", 0.245, 1.22, 0.485, 1.55)
    rect(cell, "mcon", 0.28, 1.3, 0.45, 1.47)
    rect(cell, "met1", 0.235, 1.24, 0.495, 1.85)
    via1(cell, 0.365, 1.675)
    rect(cell, "met2", 0.235, 1.515, 0.495, 1.835)
    return cell


def draw(library):
    pair_cell = pair(library)
    dummy_cell = dummy(library)
    switch_cell = switch(library)
    cell = library.new_cell(NAME)
    ports = {}

    # floorplan
    trunk = {"unit": 3.4, "dropfeed": 4.9, "dacbias": 6.4}
    for k, (leg, _) in enumerate(SWITCHES):
        trunk[leg] = snap(6.8 + k * TRACK_PITCH)
    columns = len(PATTERN[0]) // 2 + 2
    array_left, array_bottom = 9.3, 2.13
    array_right = snap(array_left + (columns - 1) * ISLAND_PITCH + ISLAND)
    top_row = snap(array_bottom + 6 * ROW_PITCH)
    line_bottom = snap(top_row + 2.8)
    switch_left, switch_bottom = 12.0, snap(top_row + 5.6)
    ring_inner = (1.09, snap(array_bottom - 1.04), snap(array_right + 0.53), snap(switch_bottom + 2.0))
    width = snap(ring_inner[2] + 1.09)
    top = snap(ring_inner[3] + 1.1)

    # islands, with a dummy row above and below and a dummy island at each row end
    for row in range(7):
        y = snap(array_bottom + row * ROW_PITCH)
        for column in range(columns):
            active = 0 < row < 6 and 0 < column < columns - 1
            x = snap(array_left + column * ISLAND_PITCH)
            cell.add(gdstk.Reference(pair_cell if active else dummy_cell, (x, y)))

        # n-tap and vdd rail under every row, the lowest being the ring itself
        if row > 0:
            devices.tap_strip(cell, "n", array_left - 0.25, y - 1.45, ring_inner[2], y - 1.04)
            rect(cell, "li", ring_inner[2] - 0.1, y - 1.33, ring_inner[2] + 0.2, y - 1.16)
        rect(cell, "met1", array_left - 0.2, y - 1.445, ring_inner[2] + 0.1, y - 1.045)

    # poly bars carry unit to the gates of each active row
    for row in range(1, 6):
        y = snap(array_bottom + row * ROW_PITCH)
        x = trunk["unit"]
        last_gate = snap(array_left + (columns - 2) * ISLAND_PITCH + 4.58)
        rect(cell, "poly", x - 0.185, y - 0.75, last_gate, y - 0.35)
        rect(cell, "licon", x - 0.085, y - 0.635, x + 0.085, y - 0.465)
        rect(cell, "npc", x - 0.185, y - 0.735, x + 0.185, y - 0.365)
        rect(cell, "li", x - 0.085, y - 0.75, x + 0.085, y - 0.35)
        rect(cell, "mcon", x - 0.085, y - 0.635, x + 0.085, y - 0.465)
    lowest = {"unit": snap(array_bottom + ROW_PITCH - 0.75)}

    # drain tracks run over the islands to the trunks on the left
    for row, fingers in enumerate(PATTERN):
        y = snap(array_bottom + (row + 1) * ROW_PITCH)
        letters = sorted(set(fingers), key="UFCB01234".index)
        for k, letter in enumerate(letters):
            net = DRAINS[letter]
            track = snap(y + 0.13 + k * TRACK_PITCH)
            drains = []
            for i, finger in enumerate(fingers):
                if finger == letter:
                    island = array_left + (i // 2 + 1) * ISLAND_PITCH
                    drains.append(snap(island + (DRAIN_LEFT if i % 2 == 0 else DRAIN_RIGHT)))
            for x in drains + [trunk[net]]:
                via1(cell, x, track)
            rect(cell, "met2", trunk[net] - 0.16, track - 0.13, max(drains) + 0.16, track + 0.13)
            lowest[net] = min(lowest.get(net, track), track)

    # trim switches, each leg brought on its own met2 line
    tail = snap(line_bottom + len(SWITCHES) * TRACK_PITCH)
    for k, (leg, gate) in enumerate(SWITCHES):
        x = snap(switch_left + k * SWITCH_PITCH)
        cell.add(gdstk.Reference(switch_cell, (x, switch_bottom)))
        line = snap(line_bottom + k * TRACK_PITCH)
        rect(cell, "met1", trunk[leg] - 0.13, lowest[leg] - 0.16, trunk[leg] + 0.13, line + 0.16)
        via1(cell, trunk[leg], line)
        rect(cell, "met2", trunk[leg] - 0.16, line - 0.13, x + 0.305, line + 0.13)
        via1(cell, x + 0.145, line)
        rect(cell, "met1", x + 0.015, line - 0.16, x + 0.275, switch_bottom + 0.83)

        via1(cell, x + 0.585, tail)
        rect(cell, "met1", x + 0.455, tail - 0.16, x + 0.715, switch_bottom + 0.83)

        riser = snap(x + 0.365)
        rect(cell, "met2", riser - 0.13, switch_bottom + 1.54, riser + 0.13, top - 0.5)
        ports[gate] = [devices.pad(cell, riser, top - 0.5)]

    # nmostail
    x = snap(switch_left + len(SWITCHES) * SWITCH_PITCH + 0.365)
    rect(cell, "met2", switch_left + 0.425, tail - 0.13, x + 0.13, tail + 0.13)
    rect(cell, "met2", x - 0.13, tail - 0.13, x + 0.13, top - 0.5)
    ports["nmostail"] = [devices.pad(cell, x, top - 0.5)]

    # unit, dropfeed and dacbias
    riser = snap(switch_bottom + 1.0)
    for net in ("unit", "dropfeed", "dacbias"):
        x = trunk[net]
        rect(cell, "met1", x - 0.13, lowest[net] - 0.16, x + 0.13, riser + 0.16)
        via1(cell, x, riser)
        rect(cell, "met2", x - 0.13, riser - 0.16, x + 0.13, top - 0.5)
        ports[net] = [devices.pad(cell, x, top - 0.5)]

    # n-tap ring and vdd
    devices.guard_ring(cell, "n", *ring_inner)
    ports["vdd"] = [devices.pad(cell, x, top - 1.0, "met1", 2.0) for x in (1.5, width - 1.0)]

    # port labels
    for net, pads in ports.items():
        for x, y, layer in pads:
            devices.label(cell, net, layer, x, y, 0.5, 0.5)

    # outline, which keeps the wells 0.5 um inside the block
    devices.outline(cell, 0, 0, width, top)
    return cell, ports
