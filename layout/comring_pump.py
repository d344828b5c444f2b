"""usage: python3 layout/comring_pump.py GDS

Draws the complementary pump with its bias and offset dac as the cell comring_pump.
"""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent / "parts"))
import bias
import dac
import devices
import output
import passives
import standing
import unit_array

PORTS = ("ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4 offset3 offset2 "
         "offset1 offset0 en out vdd vss").split()
SUPPLIES = ("vdd", "vss")

# each switch line between two static nets, because its complement's coupling would count twice,
# and the standing and dac nodes away from the switch lines
LEADING = ("up en upb pcascode dn disable dnb ncascode out standingup nmostail standingdown pmostail dacsum "
           "pbias dacmirror").split()

# block rows, left to right; the upper row is mirrored so that its pads face the channel
LOWER = [passives, unit_array, bias]
UPPER = [output, standing, dac]
BLOCK_SPACE = 3.0

# channel between the rows: a half for each row, supplies next to their blocks
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.9
SUPPLY_WIDTH = 2.0
STUB_WIDTH = 0.4
SUPPLY_STUB_WIDTH = 1.0
LINK_PITCH = 0.9


def place_row(top, blocks, mirrored, y_edge):
    """Places the drawn blocks side by side with their pad edge on y_edge, and returns every pad by net."""
    pads = {}
    x = 0.0
    for cell, ports in blocks:
        x0, y0, x1, y1 = devices.bounds(cell)
        if mirrored:
            origin = (x - x0, y_edge + y1)
            top.add(gdstk.Reference(cell, origin, x_reflection=True))
            moved = lambda px, py: (origin[0] + px, origin[1] - py)
        else:
            origin = (x - x0, y_edge - y1)
            top.add(gdstk.Reference(cell, origin))
            moved = lambda px, py: (origin[0] + px, origin[1] + py)
        for net, places in ports.items():
            for px, py, layer in places:
                pads.setdefault(net, []).append((*moved(px, py), layer))
        x += x1 - x0 + BLOCK_SPACE
    return pads, x - BLOCK_SPACE


def track_heights(pads, start, step):
    """Supplies first, then the leading nets, the other ports and the rest by name, one track each."""
    heights = {}
    offset = 0.0
    for net in SUPPLIES:
        if net in pads:
            heights[net] = start + step * (offset + SUPPLY_WIDTH / 2)
            offset += SUPPLY_WIDTH + TRACK_PITCH - TRACK_WIDTH
    signals = sorted((net for net in pads if net not in SUPPLIES),
                     key=lambda net: (LEADING.index(net) if net in LEADING else len(LEADING),
                                      PORTS.index(net) if net in PORTS else len(PORTS), net))
    for net in signals:
        heights[net] = start + step * (offset + TRACK_WIDTH / 2)
        offset += TRACK_PITCH
    return heights, offset


def stub(top, net, x, y_pad, y_track, layer):
    width = SUPPLY_STUB_WIDTH if net in SUPPLIES else STUB_WIDTH
    if layer == "met4":
        devices.via(top, x, y_pad, "met3", "met4")
    devices.route(top, "met3", [(x, y_pad), (x, y_track)], width)
    devices.via(top, x, y_track, "met3", "met4")


def draw(library):
    top = gdstk.Cell("comring_pump")
    library.add(top)

    lower_pads, lower_width = place_row(top, [module.draw(library) for module in LOWER], False, 0.0)
    lower_tracks, lower_height = track_heights(lower_pads, 1.0, 1.0)
    channel = lower_height + 2.0
    upper_blocks = [module.draw(library) for module in UPPER]
    upper_probe = {net: None for _, ports in upper_blocks for net in ports}
    upper_tracks, upper_height = track_heights(upper_probe, 0.0, -1.0)
    channel += upper_height + 1.0
    upper_tracks = {net: channel + y for net, y in upper_tracks.items()}
    upper_pads, upper_width = place_row(top, upper_blocks, True, channel)

    # stubs from every pad to its net's track
    for pads, tracks in ((lower_pads, lower_tracks), (upper_pads, upper_tracks)):
        for net, places in pads.items():
            for x, y, layer in places:
                stub(top, net, x, y, tracks[net], layer)

    # links between the halves beyond the right end of both rows
    right = max(lower_width, upper_width) + 2.0
    both = [net for net in lower_tracks if net in upper_tracks]
    x = right
    for net in both:
        width = SUPPLY_STUB_WIDTH if net in SUPPLIES else STUB_WIDTH
        x += width / 2
        stub(top, net, x, lower_tracks[net], upper_tracks[net], "met3")
        devices.via(top, x, lower_tracks[net], "met3", "met4")
        x += width / 2 + LINK_PITCH - STUB_WIDTH
    link_end = x

    # tracks from the left edge, where the ports are labelled, to their last stub or link
    left = -2.0
    for pads, tracks in ((lower_pads, lower_tracks), (upper_pads, upper_tracks)):
        for net, y in tracks.items():
            xs = [x for x, _, _ in pads.get(net, [])]
            end = link_end if net in both else max(xs)
            start = left if net in PORTS else min(xs)
            width = SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH
            devices.route(top, "met4", [(start, y), (end, y)], width)

    for net in PORTS:
        y = lower_tracks.get(net, upper_tracks.get(net))
        devices.label(top, net, "met4", left + 0.3, y, 0.3, 0.3)
    return top


if __name__ == "__main__":
    library = gdstk.Library("comring_pump")
    draw(library)
    library.write_gds(sys.argv[1])
