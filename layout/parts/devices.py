import dataclasses
import math

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}
PIN = 16
LABEL = 5

METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# cut: size, spacing, enclosure by the metal below, by the metal above
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
# smallest square side that meets the minimum area
AREA_SIDE = {"li": 0.24, "met1": 0.29, "met2": 0.26, "met3": 0.5, "met4": 0.5}

CONTACT = 0.17
DIFF_SPACE = 0.27
GATE_PITCH = 0.48
ENDCAP = 0.13
TRACK_WIDTH = 0.28
TRACK_PITCH = 0.56
COLUMN_WIDTH = 0.26
TAP_WIDTH = 0.41
RESISTOR_SPACE = 0.48


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1, purpose=None):
    number, datatype = LAYERS[layer]
    shape = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number,
                            datatype=datatype if purpose is None else purpose)
    cell.add(shape)
    return shape


def bounds(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def label(cell, net, layer, x, y, width=0.14, height=0.14):
    """Pin shape and text centred at (x, y), which must lie on drawn metal of that layer."""
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, purpose=PIN)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=LABEL))


def cut_array(cell, cut, x0, y0, x1, y1, space=None):
    """As many cuts as fit in the box, centred in it. The box bounds the cuts themselves."""
    size = CUTS[cut][0]
    space = space or CUTS[cut][1]
    columns = int((x1 - x0 + space) / (size + space) + 1e-6)
    rows = int((y1 - y0 + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {cut} in ({x0}, {y0}, {x1}, {y1})")
    left = up((x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2)
    bottom = up((y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def grown(x0, y0, x1, y1, side):
    if x1 - x0 < side:
        middle = (x0 + x1) / 2
        x0, x1 = down(middle - side / 2), up(middle + side / 2)
    if y1 - y0 < side:
        middle = (y0 + y1) / 2
        y0, y1 = down(middle - side / 2), up(middle + side / 2)
    return x0, y0, x1, y1


def via_stack(cell, x0, y0, x1, y1, bottom="li", top="met3"):
    """Metal on every level from bottom to top over the box, joined by full arrays of cuts.

    A metal that would be under its minimum area is grown about the box's centre."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, *grown(x0, y0, x1, y1, AREA_SIDE[metal]))
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        margin = max(CUTS[cut][2:])
        cut_array(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def via(cell, x, y, lower="met1", upper="met2"):
    """One cut of each level from lower to upper centred at (x, y), each metal on a small square pad."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for k, metal in enumerate(levels):
        side = WIDTH[metal]
        if k > 0:
            size, _, _, above = CUTS[CUT_ABOVE[levels[k - 1]]]
            side = max(side, size + 2 * above)
        if k + 1 < len(levels):
            size, _, below, _ = CUTS[CUT_ABOVE[metal]]
            side = max(side, size + 2 * max(below, 0.06))
        side = max(side, AREA_SIDE[metal]) if metal != "li" else side
        rect(cell, metal, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    for metal in levels[:-1]:
        size = CUTS[CUT_ABOVE[metal]][0]
        rect(cell, CUT_ABOVE[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def route(cell, layer, points, width=None):
    """A Manhattan wire through the points; every segment runs width / 2 past its ends, so corners are filled."""
    width = width or max(WIDTH[layer], 0.26 if layer in ("met1", "met2") else 0)
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"the segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def pad(cell, x, y, bottom="met2", size=1.0):
    """A square met3 pad centred at (x, y), stacked down to bottom; returns it as a port pad."""
    half = size / 2
    via_stack(cell, x - half, y - half, x + half, y + half, bottom, "met3")
    return (snap(x), snap(y), "met3")


def well(cell, x0, y0, x1, y1):
    rect(cell, "nwell", x0, y0, x1, y1)


def outline(cell, x0, y0, x1, y1):
    """The cell's boundary on prBoundary (235/4), which sets its bounding box and nothing else."""
    rect(cell, "boundary", x0, y0, x1, y1)


@dataclasses.dataclass
class Track:
    y: float
    x0: float
    x1: float
    width: float = TRACK_WIDTH
    layer: str = "met2"

    def moved(self, dx, dy):
        return Track(snap(self.y + dy), snap(self.x0 + dx), snap(self.x1 + dx), self.width, self.layer)

    def reach(self, cell, x, drop=True):
        """Run the track on to x and, with drop, put a via down to met1 there. Returns (x, y)."""
        route(cell, self.layer, [(min(max(x, self.x0), self.x1), self.y), (x, self.y)], self.width)
        if drop:
            via(cell, x, self.y, "met1", self.layer)
        return (snap(x), self.y)


@dataclasses.dataclass
class Row:
    cell: gdstk.Cell
    box: tuple
    diffusion: tuple
    tracks: dict
    gate_tracks: dict
    columns: list
    gates: list
    column_span: tuple = None
    gate_pads: list = dataclasses.field(default_factory=list)

    def placed(self, parent, x, y):
        """Place the row in parent with its local origin at (x, y), and return it in parent's coordinates."""
        parent.add(gdstk.Reference(self.cell, (snap(x), snap(y))))

        def shifted(box):
            return (snap(box[0] + x), snap(box[1] + y), snap(box[2] + x), snap(box[3] + y))

        return Row(self.cell, shifted(self.box), shifted(self.diffusion),
                   {net: track.moved(x, y) for net, track in self.tracks.items()},
                   {net: track.moved(x, y) for net, track in self.gate_tracks.items()},
                   [(snap(cx + x), net) for cx, net in self.columns],
                   [(snap(gx + x), letter, net) for gx, letter, net in self.gates],
                   self.column_span and (snap(self.column_span[0] + y), snap(self.column_span[1] + y)),
                   [(snap(px + x), snap(py + y), letter, net) for px, py, letter, net in self.gate_pads])


def islands_of(order, devices, rail):
    """Each finger turned to share the column on its left where it can.

    Returns the diffusion islands, each [left net, (letter, gate, right net), ...]."""
    nets = {"D": (rail, rail, rail)} | {letter: tuple(entry[:3]) for letter, entry in devices.items()}
    islands, left = [], None
    for k, letter in enumerate(order):
        drain, gate, source = nets[letter]
        following = {nets[order[k + 1]][0], nets[order[k + 1]][2]} if k + 1 < len(order) else set()
        if left in (source, drain):
            right = drain if left == source else source
        else:
            left = source if drain in following and source not in following else drain
            right = source if left == drain else drain
            islands.append([left])
        islands[-1].append((letter, gate, right))
        left = right
    return islands


def mos_row(name, kind, w, l, devices, order, rail=None, wiring="tracks", bars=None):
    """A row of fingers, each w by l, in the order given by device letters.

    devices maps a letter to its (drain, gate, source) nets, or to (drain, gate, source, length) for a device
    whose length is not l. D is a dummy with every terminal on rail unless devices gives it. Neighbouring
    fingers share a diffusion column where their nets agree, and the diffusion is broken elsewhere. Each column
    rises on met1 to the met2 track of its net above the row, and each gate falls on met1 to the met2 track of
    its net below the row.

    With wiring "columns" no met2 is drawn: the met1 columns cover only their contacts, and each gate ends in a
    met1 pad, all left to the block to wire. bars, only with wiring "columns", maps one or more letters of one
    gate net (such as "A" or "AB") to "below" or "above": their gates are joined by a poly bar on that side,
    contacted up to met1 over each finger. No other finger may lie under a bar unless its own bar is on the
    other side."""
    rail = rail or ("vss" if kind == "n" else "vdd")
    bars = bars or {}
    if bars and wiring != "columns":
        raise ValueError("poly bars need wiring='columns'")
    if any(side not in ("below", "above") for side in bars.values()):
        raise ValueError("a bar lies below or above the row")
    cell = gdstk.Cell(name)
    lengths = {"D": l} | {letter: entry[3] if len(entry) > 3 else l for letter, entry in devices.items()}
    # short gates get wider columns, so that their 0.27 poly heads stay 0.21 apart
    column = max(0.29, snap(GATE_PITCH - min(lengths[letter] for letter in order)))

    # diffusion, gates and columns from left to right
    columns, gates, diffusions = [], [], []
    x = 0.0
    for island in islands_of(order, devices, rail):
        start = x
        columns.append((snap(x + column / 2), island[0]))
        x += column
        for letter, gate, right in island[1:]:
            gates.append((snap(x + lengths[letter] / 2), letter, gate))
            x += lengths[letter]
            columns.append((snap(x + column / 2), right))
            x += column
        diffusions.append((start, x))
        x += DIFF_SPACE
    width = snap(x - DIFF_SPACE)
    for x0, x1 in diffusions:
        rect(cell, "diff", x0, 0, x1, w)

    # source and drain contacts
    pitch = CONTACT + CUTS["licon"][1]
    licons = max(1, int((w - 0.12 - CONTACT) / pitch + 1e-6) + 1)
    licon_bottom = up(w / 2 - (licons * pitch - CUTS["licon"][1]) / 2)
    li_bottom, li_top = snap(licon_bottom - 0.08), snap(licon_bottom + licons * pitch - CUTS["licon"][1] + 0.08)
    mcon_pitch = CONTACT + CUTS["mcon"][1]
    mcons = max(1, int((li_top - li_bottom - CONTACT) / mcon_pitch + 1e-6) + 1)
    mcon_bottom = up((li_bottom + li_top) / 2 - (mcons * mcon_pitch - CUTS["mcon"][1]) / 2)
    for cx, net in columns:
        for j in range(licons):
            y = licon_bottom + j * pitch
            rect(cell, "licon", cx - CONTACT / 2, y, cx + CONTACT / 2, y + CONTACT)
        rect(cell, "li", cx - CONTACT / 2, li_bottom, cx + CONTACT / 2, li_top)
        for j in range(mcons):
            y = mcon_bottom + j * mcon_pitch
            rect(cell, "mcon", cx - CONTACT / 2, y, cx + CONTACT / 2, y + CONTACT)

    # gates, contacted below the diffusion or joined by bars
    group = {letter: key for key in bars for letter in key}
    gate_net = {"D": rail} | {letter: entry[1] for letter, entry in devices.items()}
    for key in bars:
        if len({gate_net[letter] for letter in key}) > 1:
            raise ValueError(f"the letters {key} of one bar have different gate nets")

    def side(letter):
        return bars[group[letter]] if letter in group else "below"

    spans = {}
    for gx, letter, net in gates:
        if letter in group:
            left, right = spans.get(group[letter], (math.inf, -math.inf))
            reach = max(lengths[letter], 0.27) / 2
            spans[group[letter]] = (min(left, gx - reach), max(right, gx + reach))
    for gx, letter, net in gates:
        for key, (left, right) in spans.items():
            if letter not in key and left < gx < right and side(letter) == bars[key]:
                raise ValueError(f"a finger of {letter} at x = {gx} lies under the {bars[key]} bar of {key}")
    # the head contacts sit 0.29 below the diffusion rather than 0.19, so that their li keeps 0.17 from the
    # column li beside a short gate
    gate_pads = []
    for gx, letter, net in gates:
        length = lengths[letter]
        if letter not in group:
            head = max(length, 0.27)
            rect(cell, "poly", gx - length / 2, -0.54, gx + length / 2, w + ENDCAP)
            rect(cell, "poly", gx - head / 2, -0.54, gx + head / 2, -0.21)
            rect(cell, "licon", gx - CONTACT / 2, -0.46, gx + CONTACT / 2, -0.29)
            rect(cell, "li", gx - CONTACT / 2, -0.55, gx + CONTACT / 2, -0.2)
            rect(cell, "mcon", gx - CONTACT / 2, -0.46, gx + CONTACT / 2, -0.29)
            gate_pads.append((gx, -0.375, letter, net))
            if wiring == "columns":
                rect(cell, "met1", gx - COLUMN_WIDTH / 2, -0.54, gx + COLUMN_WIDTH / 2, -0.21)
        elif side(letter) == "below":
            rect(cell, "poly", gx - length / 2, -0.67, gx + length / 2, w + ENDCAP)
        else:
            rect(cell, "poly", gx - length / 2, -ENDCAP, gx + length / 2, snap(w + 0.67))
    for key, (left, right) in spans.items():
        low = -0.67 if bars[key] == "below" else snap(w + 0.34)
        rect(cell, "poly", left, low, right, low + 0.33)
        for gx, letter, net in gates:
            if letter in key:
                rect(cell, "licon", gx - CONTACT / 2, low + 0.08, gx + CONTACT / 2, low + 0.25)
                rect(cell, "li", gx - CONTACT / 2, low - 0.01, gx + CONTACT / 2, low + 0.34)
                rect(cell, "mcon", gx - CONTACT / 2, low + 0.08, gx + CONTACT / 2, low + 0.25)
                rect(cell, "met1", gx - COLUMN_WIDTH / 2, low, gx + COLUMN_WIDTH / 2, low + 0.33)
                gate_pads.append((gx, snap(low + 0.165), letter, net))
    below = "below" in bars.values()
    if below or any(letter not in group for _, letter, _ in gates):
        rect(cell, "npc", -0.1, -0.69 if below else -0.56, width + 0.1, -0.19)
    if "above" in bars.values():
        rect(cell, "npc", -0.1, snap(w + 0.32), width + 0.1, snap(w + 0.69))

    bottom = snap(mcon_bottom - 0.06)
    top = max(snap(bottom + 0.33), snap(mcon_bottom + mcons * mcon_pitch - CUTS["mcon"][1] + 0.06))
    if wiring == "columns":
        for cx, net in columns:
            rect(cell, "met1", cx - COLUMN_WIDTH / 2, bottom, cx + COLUMN_WIDTH / 2, top)
        rect(cell, "nsdm" if kind == "n" else "psdm", -0.125, -0.125, width + 0.125, w + 0.125)
        if kind == "p":
            well(cell, -0.18, -0.9, width + 0.18, w + 0.9)
        return Row(cell, bounds(cell), (0.0, 0.0, width, snap(w)), {}, {}, columns, gates, (bottom, top), gate_pads)

    # met2 tracks
    tracks, gate_tracks = {}, {}
    left, right = -0.3, snap(width + 0.3)
    for k, net in enumerate(dict.fromkeys(net for _, net in columns)):
        tracks[net] = Track(snap(w + 0.64 + k * TRACK_PITCH), left, right)
    for k, net in enumerate(dict.fromkeys(net for _, _, net in gates)):
        gate_tracks[net] = Track(snap(-1.14 - k * TRACK_PITCH), left, right)
    for track in [*tracks.values(), *gate_tracks.values()]:
        rect(cell, "met2", left, track.y - TRACK_WIDTH / 2, right, track.y + TRACK_WIDTH / 2)

    # met1 columns and gate stubs
    half = COLUMN_WIDTH / 2
    for cx, net in columns:
        y = tracks[net].y
        rect(cell, "met1", cx - half, bottom, cx + half, y + 0.16)
        rect(cell, "via", cx - 0.075, y - 0.075, cx + 0.075, y + 0.075)
    for gx, letter, net in gates:
        y = gate_tracks[net].y
        rect(cell, "met1", gx - half, y - 0.16, gx + half, -0.23)
        rect(cell, "via", gx - 0.075, y - 0.075, gx + 0.075, y + 0.075)

    # implant and well
    rect(cell, "nsdm" if kind == "n" else "psdm", -0.125, -0.125, width + 0.125, w + 0.125)
    if kind == "p":
        well(cell, -0.18, -0.7, width + 0.18, w + 0.3)
    return Row(cell, bounds(cell), (0.0, 0.0, width, snap(w)), tracks, gate_tracks, columns, gates, (bottom, top),
               gate_pads)


def tap_contacts(cell, x0, y0, x1, y1):
    if x1 - x0 < y1 - y0:
        middle = (x0 + x1) / 2
        cut_array(cell, "licon", middle - CONTACT / 2, y0 + 0.12, middle + CONTACT / 2, y1 - 0.12)
        rect(cell, "li", middle - CONTACT / 2, y0 + 0.04, middle + CONTACT / 2, y1 - 0.04)
        cut_array(cell, "mcon", middle - CONTACT / 2, y0 + 0.12, middle + CONTACT / 2, y1 - 0.12)
        rect(cell, "met1", middle - 0.145, y0 + 0.06, middle + 0.145, y1 - 0.06)
    else:
        middle = (y0 + y1) / 2
        cut_array(cell, "licon", x0 + 0.12, middle - CONTACT / 2, x1 - 0.12, middle + CONTACT / 2)
        rect(cell, "li", x0 + 0.04, middle - CONTACT / 2, x1 - 0.04, middle + CONTACT / 2)
        cut_array(cell, "mcon", x0 + 0.12, middle - CONTACT / 2, x1 - 0.12, middle + CONTACT / 2)
        rect(cell, "met1", x0 + 0.06, middle - 0.145, x1 - 0.06, middle + 0.145)


def tap_strip(cell, kind, x0, y0, x1, y1):
    """A substrate (p) or well (n) tap filling the box, with met1 along its middle.

    The short side should be TAP_WIDTH."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        well(cell, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    tap_contacts(cell, x0, y0, x1, y1)


def frame(cell, layer, outer, inner):
    rect(cell, layer, outer[0], outer[1], outer[2], inner[1])
    rect(cell, layer, outer[0], inner[3], outer[2], outer[3])
    rect(cell, layer, outer[0], inner[1], inner[0], inner[3])
    rect(cell, layer, inner[2], inner[1], outer[2], inner[3])


def widened(box, by):
    return tuple(snap(value + step) for value, step in zip(box, (-by, -by, by, by)))


@dataclasses.dataclass
class Ring:
    outer: tuple
    middle: tuple


def guard_ring(cell, kind, x0, y0, x1, y1, width=TAP_WIDTH):
    """A tap ring whose inner edge is the box, with li and met1 rings along its middle.

    Kind n also fills the box with nwell. Wires leave the box on met2 over the ring."""
    inner = widened((x0, y0, x1, y1), 0)
    outer = widened(inner, width)
    frame(cell, "tap", outer, inner)
    frame(cell, "psdm" if kind == "p" else "nsdm", widened(outer, 0.125), widened(inner, -0.125))
    if kind == "n":
        well(cell, *widened(outer, 0.18))

    # contacts on each side, clear of the corners
    corner = snap(width + 0.2)
    tap_contacts(cell, outer[0] + corner, outer[1], outer[2] - corner, inner[1])
    tap_contacts(cell, outer[0] + corner, inner[3], outer[2] - corner, outer[3])
    tap_contacts(cell, outer[0], outer[1] + corner, inner[0], outer[3] - corner)
    tap_contacts(cell, inner[2], outer[1] + corner, outer[2], outer[3] - corner)

    middle = tuple(value + step for value, step in zip(inner, (-width / 2, -width / 2, width / 2, width / 2)))
    for metal, half in (("li", CONTACT / 2), ("met1", 0.145)):
        frame(cell, metal, widened(middle, half), widened(middle, -half))
    return Ring(outer, widened(middle, 0))


@dataclasses.dataclass
class Part:
    cell: gdstk.Cell
    box: tuple
    ends: dict

    def placed(self, parent, x, y):
        """Place the part in parent with its local origin at (x, y), and return it in parent's coordinates."""
        parent.add(gdstk.Reference(self.cell, (snap(x), snap(y))))

        def shifted(box):
            return (snap(box[0] + x), snap(box[1] + y), snap(box[2] + x), snap(box[3] + y))

        return Part(self.cell, shifted(self.box), {key: shifted(box) for key, box in self.ends.items()})


def res_high_po(name, width, length, count=1, series=False):
    """count straight high-value poly resistors of width 0.35 or 0.69, side by side, running up from the origin.

    ends holds the met1 head of each body k, "a{k}" at the bottom and "b{k}" at the top. With series the bodies
    are chained by met1 links, alternately at the top and the bottom, from "start" (a0) to "end"."""
    if width not in (0.35, 0.69):
        raise ValueError("res_high_po is drawn for widths 0.35 and 0.69")
    cell = gdstk.Cell(name)
    length = snap(length)
    top = snap(4.16 + length)
    pitch = snap(width + RESISTOR_SPACE)
    slot = snap(width / 2 - 0.095)
    mcon_columns = [(0.09, 0.26)] if width == 0.35 else [(0.08, 0.25), (0.44, 0.61)]
    ends = {}
    for k in range(count):
        x = k * pitch
        rect(cell, "poly", x, 0, x + width, top)
        rect(cell, "polyres", x, 2.08, x + width, 2.08 + length)
        rect(cell, "npc", x - 0.095, -0.095, x + width + 0.095, top + 0.095)
        for base in (0.08, snap(2.08 + length)):
            rect(cell, "licon", x + slot, base, x + slot + 0.19, base + 2.0)
        for end, (y0, y1) in zip("ab", ((0.0, 2.16), (snap(2.0 + length), top))):
            rect(cell, "li", x, y0, x + width, y1)
            for xa, xb in mcon_columns:
                cut_array(cell, "mcon", x + xa, y0 + 0.06, x + xb, y1 - 0.06)
            ends[f"{end}{k}"] = (snap(x + 0.05), snap(y0 + 0.03), snap(x + width - 0.05), snap(y1 - 0.03))
            rect(cell, "met1", *ends[f"{end}{k}"])
    span = snap((count - 1) * pitch + width)
    side = snap(max(0.0, (1.27 - span) / 2))
    rect(cell, "rpm", -side, -0.2, span + side, top + 0.2)
    rect(cell, "psdm", -0.11, -0.11, span + 0.11, top + 0.11)

    if series:
        for k in range(count - 1):
            end = "b" if k % 2 == 0 else "a"
            first, second = ends[f"{end}{k}"], ends[f"{end}{k + 1}"]
            rect(cell, "met1", first[0], first[1], second[2], second[3])
        ends["start"] = ends["a0"]
        ends["end"] = ends[f"{'b' if count % 2 else 'a'}{count - 1}"]
    return Part(cell, bounds(cell), ends)


def mim_cap(name, w, l):
    """sky130_fd_pr__cap_mim_m3_1 of w by l with capm from the origin, its met3 bottom plate and met4 top plate.

    ends holds the met4 top plate ("top") and a 1 um met3 strip beyond the right edge for the bottom plate
    ("bottom")."""
    cell = gdstk.Cell(name)
    rect(cell, "capm", 0, 0, w, l)
    rect(cell, "met3", -0.2, -0.2, w + 1.6, l + 0.2)
    cut_array(cell, "via3", 0.4, 0.4, w - 0.4, l - 0.4)
    rect(cell, "met4", 0.195, 0.195, w - 0.195, l - 0.195)
    ends = {"top": (0.195, 0.195, snap(w - 0.195), snap(l - 0.195)),
            "bottom": (snap(w + 0.6), -0.2, snap(w + 1.6), snap(l + 0.2))}
    return Part(cell, bounds(cell), ends)
