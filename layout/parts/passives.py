import gdstk

import devices
from devices import rect, route, snap, via, via_stack

NAME = "comring_pump_passives"

DIVIDER_WIDTH = 0.35
DIVIDER_LENGTH = 50
REPLICA_WIDTH = 0.69
REPLICA_LENGTH = 8.863
WIDTH, HEIGHT = 105.0, 60.0
PAD_BAND = 3.5
RISER_WIDTH = 0.4


def strips(library, cell, name, width, length, count):
    row = devices.res_high_po(f"{NAME}_{name}_strips", width, length, count)
    library.add(row.cell)
    row = row.placed(cell, 0, 0)
    space = devices.RESISTOR_SPACE
    right = snap((count - 1) * (width + space) + width)
    ring = devices.guard_ring(cell, "p", -space, -space, right + space, snap(length + 4.16 + space))

    # one implant over strips and ring, so that no implant gap is left between them
    rect(cell, "psdm", *devices.widened(ring.outer, 0.125))
    heads = [{"bottom": row.ends[f"a{k}"], "top": row.ends[f"b{k}"]} for k in range(count)]
    return heads, ring


def middle(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def join(cell, left, right):
    rect(cell, "met1", left[0], left[1], right[2], left[3])


def landing(cell, head):
    x, y = middle(head)
    via(cell, x, y, "met1", "met2")
    return x, y


def to_ring(cell, head, ring, side):
    if side == "left":
        rect(cell, "met1", ring.middle[0], head[1], head[2], head[3])
    elif side == "right":
        rect(cell, "met1", head[0], head[1], ring.middle[2], head[3])
    else:
        rect(cell, "met1", head[0], ring.middle[1], head[2], head[3])


def divider(library):
    cell = library.new_cell(NAME + "_divider")
    heads, ring = strips(library, cell, "divider", DIVIDER_WIDTH, DIVIDER_LENGTH, 18)
    bottom = [head["bottom"] for head in heads]
    top = [head["top"] for head in heads]

    # position of each series strip, dividertop first
    # the last strip, from reference to vss, sits mid-row to keep the division ratio common centroid
    position = [16, 15, 14, 13, 12, 11, 10, 9, 1, 2, 3, 4, 5, 6, 7, 8]

    # dummies
    for end in (bottom, top):
        to_ring(cell, end[0], ring, "left")
        to_ring(cell, end[17], ring, "right")

    # series joints
    for k in list(range(7)) + list(range(8, 15)):
        ends = top if k % 2 == 0 else bottom
        left, right = sorted((position[k], position[k + 1]))
        join(cell, ends[left], ends[right])
    to_ring(cell, bottom[position[15]], ring, "bottom")

    # jumper between the two halves
    first = landing(cell, bottom[position[8]])
    second = landing(cell, bottom[position[7]])
    route(cell, "met2", [first, second], RISER_WIDTH)

    reference = (top[position[14]][0], top[position[14]][1], top[position[15]][2], top[position[15]][3])
    ends = {"dividertop": landing(cell, bottom[position[0]]), "reference": landing(cell, reference)}
    return cell, ends, ring


def serpentine(library, name, count, first_net, last_net):
    cell = library.new_cell(f"{NAME}_{name}")
    heads, ring = strips(library, cell, name, REPLICA_WIDTH, REPLICA_LENGTH, count + 2)

    # dummies
    for end in ("bottom", "top"):
        to_ring(cell, heads[0][end], ring, "left")
        to_ring(cell, heads[count + 1][end], ring, "right")

    # series joints, from the top of position 1 to the bottom of position count
    for k in range(1, count):
        end = "bottom" if k % 2 == 1 else "top"
        join(cell, heads[k][end], heads[k + 1][end])

    ends = {first_net: landing(cell, heads[1]["top"])}
    if last_net == "vss":
        to_ring(cell, heads[count]["bottom"], ring, "bottom")
    else:
        ends[last_net] = landing(cell, heads[count]["bottom"])
    return cell, ends, ring


def draw(library):
    small = devices.mim_cap(NAME + "_mim_small", 10, 10)
    large = devices.mim_cap(NAME + "_mim_large", 32, 32)
    library.add(small.cell, large.cell)
    divider_cell, divider_ends, divider_ring = divider(library)
    replica_cell, replica_ends, replica_ring = serpentine(library, "replica", 23, "replicatop", "vss")
    drop_cell, drop_ends, drop_ring = serpentine(library, "drop", 15, "vdd", "pcascode_drop")

    cell = library.new_cell(NAME)
    devices.outline(cell, 0, 0, WIDTH, HEIGHT)
    ports = {}

    def place(child, ring, x, y):
        offset = snap(x - ring.outer[0] + 0.125), snap(y - ring.outer[1] + 0.125)
        cell.add(gdstk.Reference(child, offset))
        rails = tuple(snap(value + offset[k % 2]) for k, value in enumerate(ring.middle))
        return offset, rails

    def at(point, offset):
        return snap(point[0] + offset[0]), snap(point[1] + offset[1])

    def port(net, x, y, size=1.0):
        ports.setdefault(net, []).append(devices.pad(cell, x, y, "met2", size))
        devices.label(cell, net, "met3", x, y, size, size)

    def top_plate(net, capacitor):
        x = middle(capacitor.ends["top"])[0]
        rect(cell, "met4", x - 0.5, capacitor.ends["top"][3] - 0.5, x + 0.5, HEIGHT)
        devices.label(cell, net, "met4", x, HEIGHT - 0.5, 1.0, 1.0)
        ports.setdefault(net, []).append((x, snap(HEIGHT - 0.5), "met4"))

    # resistor arrays along the bottom edge, the divider up the left edge
    divider_at, divider_rails = place(divider_cell, divider_ring, 0.5, 0.5)
    replica_at, replica_rails = place(replica_cell, replica_ring, 20.3, 0.5)
    drop_at, drop_rails = place(drop_cell, drop_ring, 66.0, 0.5)

    # capacitors in a row under the pad band
    plate_top = HEIGHT - PAD_BAND
    ampcompensation = small.placed(cell, 20.5, plate_top - 10.2)
    ncascode_hold = large.placed(cell, ampcompensation.box[2] + 1.7, plate_top - 32.2)
    pcascode_hold = large.placed(cell, ncascode_hold.box[2] + 1.7, plate_top - 32.2)
    for capacitor in (ampcompensation, ncascode_hold, pcascode_hold):
        via_stack(cell, *capacitor.ends["bottom"], "met2", "met3")

    # divider
    x, y = at(divider_ends["reference"], divider_at)
    route(cell, "met2", [(x, y), (x, HEIGHT - 0.5)], RISER_WIDTH)
    port("reference", x, HEIGHT - 0.5)
    x, y = at(divider_ends["dividertop"], divider_at)
    route(cell, "met2", [(x, y), (17.7, y), (17.7, HEIGHT - 0.5)], RISER_WIDTH)
    port("dividertop", 17.7, HEIGHT - 0.5)

    # replica
    x, y = at(replica_ends["replicatop"], replica_at)
    route(cell, "met2", [(x, y), (19.3, y), (19.3, HEIGHT - 0.5)], RISER_WIDTH)
    port("replicatop", 19.3, HEIGHT - 0.5)

    # drop
    x, y = at(drop_ends["pcascode_drop"], drop_at)
    route(cell, "met2", [(x, y), (104.0, y), (104.0, HEIGHT - 0.5)], RISER_WIDTH)
    port("pcascode_drop", 104.0, HEIGHT - 0.5)

    # vdd
    x, y = at(drop_ends["vdd"], drop_at)
    strip = pcascode_hold.ends["bottom"]
    column = middle(strip)[0]
    route(cell, "met2", [(x, y), (x, 17.5), (column, 17.5)], RISER_WIDTH)
    rect(cell, "met2", strip[0], 17.3, strip[2], HEIGHT - 1.0)
    rect(cell, "met2", 97.6, HEIGHT - 2.0, strip[2], HEIGHT)
    port("vdd", 98.6, HEIGHT - 1.0, 2.0)
    port("vdd", 101.2, HEIGHT - 1.0, 2.0)

    # vss rings joined along the bottom
    y = divider_rails[1]
    rect(cell, "met1", divider_rails[2], y - 0.145, replica_rails[0], y + 0.145)
    rect(cell, "met1", replica_rails[2], y - 0.145, drop_rails[0], y + 0.145)

    # vss pads, and the bottom plates of the two capacitors on vss
    x, y = 2.0, divider_rails[3]
    via(cell, x, y, "met1", "met2")
    route(cell, "met2", [(x, y), (x, HEIGHT - 1.0)], 0.5)
    port("vss", x, HEIGHT - 1.0, 2.0)

    x, y = middle(ampcompensation.ends["bottom"])[0], replica_rails[3]
    via(cell, x, y, "met1", "met2")
    route(cell, "met2", [(x, y), (x, HEIGHT - 1.0)], 0.5)
    port("vss", x, HEIGHT - 1.0, 2.0)

    x, y = middle(ncascode_hold.ends["bottom"])[0], drop_rails[3]
    via(cell, x, y, "met1", "met2")
    route(cell, "met2", [(x, y), (x, ncascode_hold.ends["bottom"][1] + 0.5)], 0.5)

    # top plates up to their met4 pads
    top_plate("followgate", ampcompensation)
    top_plate("ncascode", ncascode_hold)
    top_plate("pcascode", pcascode_hold)

    return cell, ports
