# biquad_1 layout

import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path += [KIT + "/libs.tech/klayout/python", KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python",
             str(Path(__file__).resolve().parent / "parts")]

# Give the kit's PCell library a private temporary folder before it loads. It writes its
# preprocessed modules there under fixed names and deletes them, so two layouts built at
# once (the planted faults are built side by side) broke each other in the shared /tmp.
tempfile.tempdir = tempfile.mkdtemp(prefix="biquad_1_pcells_")

import pya
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

from cap_array import draw_cap_array
from cmfb_twin import draw_cmfb_twin
from gm_cell import draw_gm_cell
from gm_twin import draw_gm_twin

# floorplan
CELL_GAP = 3.0
STACK_GAP = 2.0
STRIP_GAP = 1.0
CHANNEL_GAP = 2.6
DROP = 1.6

# lanes beside a stack turned on its side, on Metal4
LANE_WIDTH = 0.4
SUPPLY_LANE_WIDTH = 1.0
LANE_SPACE = 0.4
LANE_MARGIN = 0.6
PAD_HEIGHT = 0.9
VIA_SIDE = 0.19
LANE_ORDER = ["n1p", "n1n", "outp", "outn", "inp", "inn", "cm1", "cm2", "vcm", "vbn", "vclamp",
              "t0", "t1", "t2", "ent", "enlb", "vdd", "vss"]
BALANCED = [("n1p", "n1n"), ("outp", "outn"), ("inp", "inn")]

# channel tracks on Metal3, from the strip upwards: (net, width)
TRACKS = [("vss", 1.4), ("vdd", 1.4), ("vbn", 0.5), ("vclamp", 0.5), ("vcm", 0.5), ("inp", 0.5), ("inn", 0.5),
          ("cm1", 0.5), ("cm2", 0.5), ("outp", 0.5), ("outn", 0.5), ("n1p", 0.5), ("n1n", 0.5),
          ("t0", 0.5), ("t1", 0.5), ("t2", 0.5), ("ent", 0.5), ("enlb", 0.5)]
TRACK_SPACE = 0.4
WIDE_TRACK = 1.0
PORTS = ["inp", "inn", "outp", "outn", "vcm", "vbn", "vclamp", "t0", "t1", "t2", "ent", "enlb", "vdd", "vss"]

METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
METAL3_LABEL = (30, 25)

# instances as (name, cell key, port map); the bottom row faces up, and each twin sits
# right of its base cell in the same orientation
SUPPLY = {"vbn": "vbn", "vclamp": "vclamp", "vdd": "vdd", "vss": "vss"}
MODE = {"ent": "ent", "enlb": "enlb"}
GIN = {"inp": "inp", "inn": "inn", "outp": "n1p", "outn": "n1n", "vcmfb": "cm1", **SUPPLY}
GFB = {"inp": "outn", "inn": "outp", "outp": "n1p", "outn": "n1n", "vcmfb": "cm1", **SUPPLY}
GQ = {"inp": "n1n", "inn": "n1p", "outp": "n1p", "outn": "n1n", "vcmfb": "cm1", **SUPPLY}
GFW = {"inp": "n1p", "inn": "n1n", "outp": "outp", "outn": "outn", "vcmfb": "cm2", **SUPPLY}
BOTTOM_ROW = [
    ("xgin", "gm8", GIN),
    ("xgint", "gm8t", {**GIN, **MODE}),
    ("xgfb", "gm8", GFB),
    ("xgfbt", "gm8t", {**GFB, **MODE}),
    ("xgfw", "gm5", GFW),
    ("xgfwt", "gm5t", {**GFW, **MODE}),
]

# the top row faces down in stacks, listed from the channel up; C1 stands upright, and every
# other stack lies on its side with its pins to the right, each twin above its base cell
C1_STACK = [
    ("xc1", "c1", {"p": "n1p", "n": "n1n", "t0": "t0", "t1": "t1", "t2": "t2", "vss": "vss"}),
]
C2_STACK = [
    ("xc2", "c2", {"p": "outp", "n": "outn", "t0": "t0", "t1": "t1", "t2": "t2", "vss": "vss"}),
]
CMFB_STACK = [
    ("xcm2", "cmfb", {"outp": "outp", "outn": "outn", "vcm": "vcm", "vbn": "vbn", "vcmfb": "cm2", "vdd": "vdd", "vss": "vss", **MODE}),
    ("xcm1", "cmfb", {"outp": "n1p", "outn": "n1n", "vcm": "vcm", "vbn": "vbn", "vcmfb": "cm1", "vdd": "vdd", "vss": "vss", **MODE}),
]
GQ_STACK = [
    ("xgq", "gm5", GQ),
    ("xgqt", "gm5t", {**GQ, **MODE}),
]
TOP_ROW = [(C1_STACK, False), (C2_STACK, True), (CMFB_STACK, True), (GQ_STACK, True)]
ARRAYS = ("c1", "c2")

def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(left, bottom, right, top))


def via(cell, bottom, top, x, y, width, rows=2):
    """A via stack as wide as the wire that it lands."""
    columns = max(1, int((width - 0.1) / 0.41))
    stack = cell.layout().create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                                "vn_columns": columns, "vn_rows": rows})
    cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(x, y))))


def cut(cell, layer, x, y):
    half = VIA_SIDE / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def lane_width(net):
    return SUPPLY_LANE_WIDTH if net in ("vdd", "vss") else LANE_WIDTH


def cuts(cell, layer, x, y, width):
    """One cut on a narrow lane, two side by side on a supply lane."""
    for offset in ([0.0] if width < SUPPLY_LANE_WIDTH else [-0.25, 0.25]):
        cut(cell, layer, x + offset, y)


def place(top, cell, x, y, turned):
    """Place a cell with its lower left corner at (x, y), turned by 180 degrees if asked."""
    size = cell.dbbox()
    if turned:
        trans = pya.DTrans(pya.DTrans.R180, pya.DVector(x + size.right, y + size.top))
    else:
        trans = pya.DTrans(pya.DVector(x - size.left, y - size.bottom))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def place_sideways(top, cell, right, y, array):
    """Place a cell on its side with its pin edge at x = right and its lower edge at y."""
    # Arrays have their pins on the lower edge, every other cell on its upper edge.
    rotation = pya.DTrans(pya.DTrans.R90 if array else pya.DTrans.R270)
    size = cell.dbbox().transformed(rotation)
    trans = pya.DTrans(pya.DVector(right - size.right, y - size.bottom)) * rotation
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans, size.height()


def draw_biquad_1(layout):
    print("drawing the cells")
    cells = {"c1": draw_cap_array(layout, "cap_array_c1", 20.01e-12),
             "c2": draw_cap_array(layout, "cap_array_c2", 11.70e-12),
             "gm8": draw_gm_cell(layout, "gm_cell_8", 8, 3390),
             "gm5": draw_gm_cell(layout, "gm_cell_5", 5, 3000),
             "gm8t": draw_gm_twin(layout, "gm_twin_8", 8, 3390),
             "gm5t": draw_gm_twin(layout, "gm_twin_5", 5, 3000),
             "cmfb": draw_cmfb_twin(layout, "cmfb_twin")}
    top = layout.create_cell("biquad_1")

    # place the strip, pins up
    pins = []
    row_top = max(cells[key][0].dbbox().height() for _, key, _ in BOTTOM_ROW)
    x = 0.0
    for name, key, nets in BOTTOM_ROW:
        cell, cell_pins = cells[key]
        trans = place(top, cell, x, row_top - cell.dbbox().height(), False)
        pins += [(nets[net], trans * pin, "up") for net, pin in cell_pins]
        x += cell.dbbox().width() + CELL_GAP
    bottom_width = x - CELL_GAP

    # find the channel tracks
    y = row_top + STRIP_GAP
    tracks = {}
    for net, track_width in TRACKS:
        tracks[net] = (y + track_width / 2, track_width)
        y += track_width + TRACK_SPACE
    channel_bottom = row_top + STRIP_GAP
    channel_top = y - TRACK_SPACE + CHANNEL_GAP

    # place the top row stack by stack, each side stack followed by its lanes
    x = 0.0
    lanes = []
    for stack, sideways in TOP_ROW:
        if not sideways:
            name, key, nets = stack[0]
            cell, cell_pins = cells[key]
            trans = place(top, cell, x, channel_top, key not in ARRAYS)
            pins += [(nets[net], trans * pin, "down") for net, pin in cell_pins]
            x += cell.dbbox().width() + STACK_GAP
            continue
        depth = max(cells[key][0].dbbox().height() for _, key, _ in stack)
        right = x + depth
        y = channel_top
        side_pins = []
        for name, key, nets in stack:
            cell, cell_pins = cells[key]
            trans, height = place_sideways(top, cell, right, y, key in ARRAYS)
            side_pins += [(nets[net], trans * pin) for net, pin in cell_pins]
            y += height + CELL_GAP
        used = sorted({net for net, _ in side_pins}, key=LANE_ORDER.index)
        lane_x = {}
        edge = right + LANE_MARGIN
        for net in used:
            lane_x[net] = edge + lane_width(net) / 2
            edge += lane_width(net) + LANE_SPACE
        reach = {net: max(pin.center().y for pin_net, pin in side_pins if pin_net == net) for net in used}
        # Run each lane of a p/n pair as high as its partner, so both sides carry the same wire.
        for first, second in BALANCED:
            if first in reach and second in reach:
                reach[first] = reach[second] = max(reach[first], reach[second])
        lanes += [(net, lane_x[net], reach[net]) for net in used]
        pins += [(net, pin, lane_x[net]) for net, pin in side_pins]
        x = edge + STACK_GAP
    width = max(bottom_width, x - STACK_GAP)

    # lay the channel tracks
    for net, (centre, track_width) in tracks.items():
        box(top, METAL3, 0, centre - track_width / 2, width, centre + track_width / 2)

    # join every pin to its track
    print(f"joining {len(pins)} pins to {len(tracks)} tracks")
    for net, pin, side in pins:
        centre, track_width = tracks[net]
        x, wide = pin.center().x, pin.width()
        # Land a narrow track with one row of cuts, so pads on neighbouring tracks keep their space.
        rows = 2 if track_width >= WIDE_TRACK else 1
        if side == "up":
            box(top, METAL2, pin.left, pin.top, pin.right, centre + track_width / 2)
            via(top, "Metal2", "Metal3", x, centre, wide, rows)
        elif side == "down":
            # Step down to Metal4 below the cell, so the drops never meet the strip's Metal2 risers.
            end = pin.bottom - DROP
            box(top, METAL2, pin.left, end - 0.4, pin.right, pin.bottom)
            via(top, "Metal2", "Metal4", x, end, wide)
            box(top, METAL3, pin.left, end - 0.4, pin.right, end + 0.4)
            box(top, METAL4, pin.left, centre - track_width / 2, pin.right, end + 0.4)
            via(top, "Metal3", "Metal4", x, centre, wide, rows)
        else:
            # Run a side pin out in Metal2 to its lane and drop onto it through a Metal3 pad.
            lane, half = side, lane_width(net) / 2
            # Start at the cell edge, as the risers do; a twin runs its own Metal2 inside the stub.
            box(top, METAL2, pin.right, pin.bottom, lane + half, pin.top)
            heights = [pin.center().y] if pin.height() < 1.5 else [pin.center().y - 0.5, pin.center().y + 0.5]
            box(top, METAL3, lane - half, heights[0] - PAD_HEIGHT / 2, lane + half, heights[-1] + PAD_HEIGHT / 2)
            for height in heights:
                cuts(top, VIA2, lane, height, 2 * half)
                cuts(top, VIA3, lane, height, 2 * half)

    # drop every lane onto its track
    for net, lane, reach in lanes:
        centre, _ = tracks[net]
        half = lane_width(net) / 2
        box(top, METAL4, lane - half, centre - 0.25, lane + half, reach + 1.0)
        cuts(top, VIA3, lane, centre, 2 * half)

    # label the ports on their tracks
    label = layout.layer(*METAL3_LABEL)
    for net in PORTS:
        centre, _ = tracks[net]
        top.shapes(label).insert(pya.DText(net, pya.DTrans(pya.DVector(width / 2, centre))))

    area = top.dbbox().width() * top.dbbox().height()
    print(f"biquad_1 {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {area:.0f} um2")
    return top


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    draw_biquad_1(layout)
    layout.write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
