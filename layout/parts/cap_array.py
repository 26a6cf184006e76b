# Trimmed MIM capacitor array

import math
import os
import sys

import pya

# unit sizing, as in cells/cap_array.spice
DENSITY = 1.5e-3
FRINGE = 40e-12
JUNCTION_SHARE = 0.0016

# array pitch and dummy ring
UNIT_GAP = 2.4
BAR_WIDTH = 2.0
BAR_GAP = 2.4
PLATE_MARGIN = 0.6

# central channel, measured from the centre line
CHANNEL_HALF = 10.9
P_BUS = (-9.5, -6.5)
N_BUS = (-5.5, -2.5)
VSS_BUS = (-1.5, 1.5)
STRIP_END = -6.0

# metal lines under the unit columns and horizontal tracks
LINE_WIDTH = 1.5
LINE_OFFSET = 3.0
LINE_PITCH = 4.0
TRACK_WIDTH = 1.0
TRACK_PITCH = 2.0

# top-plate drop in a plate gap: Metal5 island inset from each cap edge,
# kept short so the wide-plate space rule does not apply
ISLAND_INSET = 0.86
ISLAND_BOTTOM = 1.0
ISLAND_SPLIT = 3.0
ISLAND_TOP = 5.0

# trim switches
SWITCH_LENGTH = 0.45
SWITCH_Y = 6.0
FINGER_PITCH = 0.83
SWITCH_SLOTS = {2: -70.0, 1: -84.0, 0: -98.0}

# pins
SIGNAL_PIN = 0.6
SUPPLY_PIN = 2.0
PIN_LENGTH = 2.0
P_PINS = (-30.0, -45.0)
VSS_PIN = -17.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# via size, space and enclosure kept in the lower and upper metal; the wide
# space avoids the stricter rule for arrays of more than three by three
VIAS = {
    "Via1": (0.19, 0.31, 0.05), "Via2": (0.19, 0.31, 0.05),
    "Via3": (0.19, 0.31, 0.05), "Via4": (0.19, 0.31, 0.05),
    "TopVia1": (0.42, 0.42, 0.42),
}

# base group, left half: (column from outside, row) -> (top, bottom)
# A row may hold two runs of top net, and the outer run drops through a
# plate gap. This brings each floating half to 1.7 to 2.0 um from the centre
# line. Nine units a side cannot land on it exactly, because the mirror turns
# every left p/n unit into a right n/p unit.
BASE_UNITS = {
    (1, 0): ("n", "p"), (2, 0): ("n", "vss"), (3, 0): ("n", "p"), (4, 0): ("p", "vss"),
    (0, 1): ("p", "n"), (1, 1): ("p", "n"), (2, 1): ("n", "p"), (3, 1): ("n", "p"), (4, 1): ("n", "p"),
    (1, 2): ("p", "n"), (2, 2): ("p", "vss"), (3, 2): ("n", "p"), (4, 2): ("n", "vss"),
}
BASE_COLUMNS, BASE_ROWS = 5, 3
BASE_DUMMIES = [(0, 0), (0, 2)]

# trim group, left half
TRIM_UNITS = {
    (0, 1): ("n", "bn0"), (0, 2): ("p", "bp0"),
    (1, 0): ("p", "bp2"), (1, 1): ("n", "bn2"), (1, 2): ("p", "bp2"), (1, 3): ("n", "bn2"),
    (2, 0): ("p", "bp2"), (2, 1): ("n", "bn2"), (2, 2): ("p", "bp2"), (2, 3): ("n", "bn2"),
    (3, 0): ("p", "bp1"), (3, 1): ("n", "bn1"), (3, 2): ("p", "bp1"), (3, 3): ("n", "bn1"),
}
TRIM_COLUMNS, TRIM_ROWS = 4, 4
TRIM_DUMMIES = [(0, 0), (0, 3)]

BOTTOM_TRACKS = ["vss", "pn", "t0", "t1", "t2", "bp0", "bn0", "bp1", "bn1", "bp2", "bn2"]
MIDDLE_TRACKS = ["p", "n", "vss"]


def swap_net(net):
    pairs = {"p": "n", "n": "p", "bp0": "bn0", "bn0": "bp0", "bp1": "bn1",
             "bn1": "bp1", "bp2": "bn2", "bn2": "bp2"}
    return pairs.get(net, net)


def report_centroids(label, units, columns, side, row_y, column_left):
    middle = (row_y[0] + row_y[-1] + side) / 2
    halves = {}
    for (column, row), (top, bottom) in units.items():
        x = column_left(column, columns, side) + side / 2
        y = row_y[row] + side / 2 - middle
        halves.setdefault((top, bottom), []).append((x, y))
        halves.setdefault((swap_net(top), swap_net(bottom)), []).append((-x, y))
    for (top, bottom), points in sorted(halves.items()):
        x = round(sum(point[0] for point in points) / len(points), 6) + 0.0
        y = round(sum(point[1] for point in points) / len(points), 6) + 0.0
        print(f"  {label} {top}/{bottom:4s} {len(points):2d} units, centroid dx={x:+.3f} dy={y:+.3f} um")


# The kit's cmim cell centres its via field on the grid, so for some bar lengths its top plate
# ends up to 20 nm past the bar. Run the ring's own plate a little wider, so that no notch
# under the minimum TopMetal1 width is left at the corners.
TM1_SKIRT = 0.05


def snap(value):
    return math.floor(value / 1e-8 + 0.5) * 1e-8


def unit_sides(cfix):
    trim_unit = 0.08 * cfix / (1 - JUNCTION_SHARE)
    base_unit = 0.05 * cfix * (1 - 0.56 * JUNCTION_SHARE / (1 - JUNCTION_SHARE))

    def side(capacitance):
        root = math.sqrt(16 * FRINGE * FRINGE + 4 * DENSITY * capacitance)
        return snap((root - 4 * FRINGE) / (2 * DENSITY))

    finger = snap(0.25e6 * cfix)
    return [round(value * 1e6, 2) for value in (side(base_unit), side(trim_unit), finger)]


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2, mirror=False):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        if mirror:
            self.box(layer, -x1, y1, -x2, y2)

    def vias(self, layer, x1, y1, x2, y2, mirror=False, limit=None):
        size, space, enclosure = VIAS[layer]
        pitch = size + space
        x1, x2 = min(x1, x2) + enclosure, max(x1, x2) - enclosure
        y1, y2 = min(y1, y2) + enclosure, max(y1, y2) - enclosure
        columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        if limit:
            rows = min(rows, limit)
        left = round((x1 + x2 - (columns - 1) * pitch - size) / 2, 3)
        bottom = round((y1 + y2 - (rows - 1) * pitch - size) / 2, 3)
        for column in range(columns):
            for row in range(rows):
                x = round(left + column * pitch, 3)
                y = round(bottom + row * pitch, 3)
                self.box(layer, x, y, x + size, y + size, mirror)

    def device(self, name, params, x, y, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            pcell = self.layout.create_cell(name, "SG13_dev", params)
            drawn = pcell.pcell_parameters_by_name()
            for parameter, value in params.items():
                if str(drawn.get(parameter)) != str(value):
                    raise ValueError(f"{name} drew {parameter}={drawn.get(parameter)}, not {value}")
            self.pcells[key] = pcell
        pcell = self.pcells[key]
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        if mirror:
            self.cell.insert(pya.DCellInstArray(
                pcell.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(-x, y))))
        return pcell


def um(value):
    return f"{value:.2f}u"


def farads(value):
    if isinstance(value, str):
        scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
        return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    return value


def draw_cap_array(layout, name, cfix):
    cfix = farads(cfix)
    base_side, trim_side, finger = unit_sides(cfix)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    box, vias = canvas.box, canvas.vias

    # place columns from the channel outwards
    def column_left(column, columns, side):
        inner = columns - 1 - column
        return -CHANNEL_HALF - inner * (side + UNIT_GAP) - side

    base_outer = column_left(0, BASE_COLUMNS, base_side)
    trim_outer = column_left(0, TRIM_COLUMNS, trim_side)
    ring_left = min(base_outer, trim_outer) - BAR_GAP - BAR_WIDTH
    ring_right = -ring_left

    # stack switches, tracks, trim group, base group
    switch_top = SWITCH_Y + finger + 1.9
    track_y = {net: switch_top + 1.5 + index * TRACK_PITCH for index, net in enumerate(BOTTOM_TRACKS)}
    bar_bottom = switch_top + 2.5
    trim_y = [bar_bottom + BAR_WIDTH + BAR_GAP + row * (trim_side + UNIT_GAP) for row in range(TRIM_ROWS)]
    bar_middle = trim_y[-1] + trim_side + BAR_GAP
    base_y = [bar_middle + BAR_WIDTH + BAR_GAP + row * (base_side + UNIT_GAP) for row in range(BASE_ROWS)]
    bar_top = base_y[-1] + base_side + BAR_GAP
    middle_y = {net: trim_y[-1] + trim_side + 1.4 + index * TRACK_PITCH for index, net in enumerate(MIDDLE_TRACKS)}

    # connections gathered for the horizontal tracks: net -> list of (x1, x2)
    bottom_taps = {net: [] for net in BOTTOM_TRACKS}
    middle_taps = {net: [] for net in MIDDLE_TRACKS}

    # draw units and column lines of one group; every mirrored shape on the
    # right carries the swapped net (n for p, bn1 for bp1)
    def draw_group(units, dummies, columns, rows, side, row_y, track_of, line_floor):
        params = {"w": um(side), "l": um(side)}
        for (column, row) in list(units) + dummies:
            canvas.device("cmim", params, column_left(column, columns, side), row_y[row], mirror=True)

        for column in range(columns):
            nets = sorted({bottom for (c, _), (_, bottom) in units.items() if c == column})
            left = column_left(column, columns, side)
            for index, net in enumerate(nets):
                x1 = left + LINE_OFFSET + index * LINE_PITCH
                x2 = x1 + LINE_WIDTH
                used = [row for (c, row), (_, bottom) in units.items() if c == column and bottom == net]
                top = row_y[max(used)] + side - 1.0
                # reach both this net's track and the mirrored net's track
                floor = min(line_floor(net), row_y[min(used)] + 1.0)
                box("Metal4", x1, floor, x2, top, mirror=True)
                for row in used:
                    vias("Via4", x1, row_y[row] + 2.0, x2, row_y[row] + side - 2.0, mirror=True, limit=20)
                track_of(net, x1, x2)

        # split each row into runs of one top net, from the channel outwards
        for row in range(rows):
            members = sorted((column for (column, r) in units if r == row), reverse=True)
            runs = [[members[0]]]
            for column in members[1:]:
                if units[(column, row)][0] == units[(runs[-1][0], row)][0]:
                    runs[-1].append(column)
                else:
                    runs.append([column])
            y1, y2 = row_y[row], row_y[row] + side

            # land the inner run in the channel
            net = units[(runs[0][0], row)][0]
            box("TopMetal1", column_left(runs[0][-1], columns, side), y1, STRIP_END, y2, mirror=True)
            pad_right = P_BUS[1] if net == "p" else N_BUS[1]
            box("Metal5", P_BUS[0], y1 + 1.0, pad_right, y2 - 1.0, mirror=True)
            vias("TopVia1", P_BUS[0] - 0.2, y1 + 1.0, P_BUS[1] + 0.32, y2 - 1.0, mirror=True, limit=6)
            bus = P_BUS if net == "p" else N_BUS
            vias("Via4", bus[0], y1 + 2.0, bus[1], y2 - 2.0, mirror=True, limit=20)

            # drop every outer run through the gap between its two inner units
            for run in runs[1:]:
                if len(run) < 2:
                    raise ValueError(f"row {row}: outer run {run} needs two units for its gap")
                net = units[(run[0], row)][0]
                box("TopMetal1", column_left(run[-1], columns, side), y1,
                    column_left(run[0], columns, side) + side, y2, mirror=True)
                x1 = column_left(run[1], columns, side) + side + ISLAND_INSET
                x2 = column_left(run[0], columns, side) - ISLAND_INSET
                box("Metal5", x1, y1 + ISLAND_BOTTOM, x2, y1 + ISLAND_TOP, mirror=True)
                middle = (x1 + x2) / 2
                for bottom in (y1 + ISLAND_SPLIT + 0.3, y1 + ISLAND_SPLIT + 1.14):
                    box("TopVia1", middle - 0.21, bottom, middle + 0.21, bottom + 0.42, mirror=True)
                vias("Via4", x1, y1 + ISLAND_BOTTOM, x2, y1 + ISLAND_SPLIT, mirror=True)
                box("Metal4", x1, line_floor(net), x2, y1 + ISLAND_SPLIT, mirror=True)
                track_of(net, x1, x2)

        # merge dummies into the ring
        for (column, row) in dummies:
            left = column_left(column, columns, side)
            box("Metal5", ring_left, row_y[row] - PLATE_MARGIN, left, row_y[row] + side + PLATE_MARGIN, mirror=True)
            box("TopMetal1", ring_left, row_y[row], left + 1.0, row_y[row] + side, mirror=True)

    # tap a line onto a row of tracks, on both halves
    def tap_onto(taps, heights):
        def tap(net, x1, x2):
            taps[net].append((x1, x2))
            taps[swap_net(net)].append((-x2, -x1))
            y = heights[net]
            vias("Via3", x1, y, x2, y + TRACK_WIDTH)
            mirror_y = heights[swap_net(net)]
            vias("Via3", -x2, mirror_y, -x1, mirror_y + TRACK_WIDTH)
        return tap

    bottom_track = tap_onto(bottom_taps, track_y)
    middle_track = tap_onto(middle_taps, middle_y)

    draw_group(TRIM_UNITS, TRIM_DUMMIES, TRIM_COLUMNS, TRIM_ROWS, trim_side, trim_y,
               bottom_track, lambda net: min(track_y[net], track_y[swap_net(net)]))
    draw_group(BASE_UNITS, BASE_DUMMIES, BASE_COLUMNS, BASE_ROWS, base_side, base_y,
               middle_track, lambda net: min(middle_y[net], middle_y[swap_net(net)]))

    # report centroids from the centre line and the group middle
    report_centroids("trim", TRIM_UNITS, TRIM_COLUMNS, trim_side, trim_y, column_left)
    report_centroids("base", BASE_UNITS, BASE_COLUMNS, base_side, base_y, column_left)

    # dummy ring of narrow bars
    for y in (bar_bottom, bar_middle, bar_top):
        canvas.device("cmim", {"w": um(2 * ring_right), "l": um(BAR_WIDTH)}, ring_left, y)
        box("Metal5", ring_left - PLATE_MARGIN, y - PLATE_MARGIN, ring_right + PLATE_MARGIN, y + BAR_WIDTH + PLATE_MARGIN)
        box("TopMetal1", ring_left - TM1_SKIRT, y, ring_right + TM1_SKIRT, y + BAR_WIDTH)
        vias("Via4", VSS_BUS[0], y - PLATE_MARGIN, VSS_BUS[1], y + BAR_WIDTH + PLATE_MARGIN)
    for y1, y2 in ((bar_bottom, bar_middle), (bar_middle, bar_top)):
        bottom = y1 + BAR_WIDTH + BAR_GAP
        canvas.device("cmim", {"w": um(BAR_WIDTH), "l": um(y2 - BAR_GAP - bottom)}, ring_left, bottom, mirror=True)
    box("Metal5", ring_left - PLATE_MARGIN, bar_bottom - PLATE_MARGIN, ring_left + BAR_WIDTH + PLATE_MARGIN,
        bar_top + BAR_WIDTH + PLATE_MARGIN, mirror=True)
    box("TopMetal1", ring_left - TM1_SKIRT, bar_bottom, ring_left + BAR_WIDTH, bar_top + BAR_WIDTH, mirror=True)
    for y in (bar_bottom, bar_middle, bar_top):
        for gap in ((y - BAR_GAP, y), (y + BAR_WIDTH, y + BAR_WIDTH + BAR_GAP)):
            if gap[0] < bar_bottom or gap[1] > bar_top + BAR_WIDTH:
                continue
            vias("TopVia1", ring_left + 0.3, gap[0] + 0.5, ring_left + BAR_WIDTH - 0.3, gap[1] - 0.5, mirror=True)

    # central buses; the right half is the mirror image
    lowest_n = min(trim_y[row] for (_, row), (top, _) in TRIM_UNITS.items() if top == "n")
    box("Metal4", P_BUS[0], track_y["pn"], P_BUS[1], base_y[-1] + base_side - 1.0, mirror=True)
    highest_n = max(base_y[row] for row in range(BASE_ROWS)
                    if BASE_UNITS[(max(c for (c, r) in BASE_UNITS if r == row), row)][0] == "n")
    box("Metal4", N_BUS[0], lowest_n + 1.0, N_BUS[1], highest_n + base_side - 1.0, mirror=True)
    box("Metal4", VSS_BUS[0], track_y["vss"], VSS_BUS[1], bar_top + BAR_WIDTH + PLATE_MARGIN)
    middle_track("p", *P_BUS)
    middle_track("n", *N_BUS)
    middle_taps["vss"].append(VSS_BUS)
    vias("Via3", VSS_BUS[0], middle_y["vss"], VSS_BUS[1], middle_y["vss"] + TRACK_WIDTH)
    bottom_taps["pn"].append(P_BUS)
    vias("Via3", P_BUS[0], track_y["pn"], P_BUS[1], track_y["pn"] + TRACK_WIDTH, mirror=True)
    bottom_taps["vss"].append(VSS_BUS)
    vias("Via3", VSS_BUS[0], track_y["vss"], VSS_BUS[1], track_y["vss"] + TRACK_WIDTH)

    # trim switches under the array
    pins = []
    for bit, x0 in SWITCH_SLOTS.items():
        fingers = 2 ** (bit + 1)
        canvas.device("nmosHV", {"w": um(fingers * finger), "l": um(SWITCH_LENGTH), "ng": fingers},
                      x0, SWITCH_Y, mirror=True)
        width = fingers * FINGER_PITCH + 0.3
        y = SWITCH_Y
        top = y + finger

        # join gates below the fingers
        box("GatPoly", x0 - 1.2, y - 0.62, x0 + width - 0.34, y - 0.18, mirror=True)
        box("Cont", x0 - 0.98, y - 0.48, x0 - 0.82, y - 0.32, mirror=True)
        box("Metal1", x0 - 1.2, y - 0.7, x0 - 0.6, y - 0.1, mirror=True)
        vias("Via1", x0 - 1.2, y - 0.7, x0 - 0.6, y - 0.1, mirror=True)
        gate_x = (x0 - 1.2, x0 - 0.6)
        box("Metal2", gate_x[0], 0.0, gate_x[1], track_y[f"t{bit}"] + TRACK_WIDTH)
        box("Metal2", -gate_x[0], y - 0.7, -gate_x[1], track_y[f"t{bit}"] + TRACK_WIDTH)
        for x in (gate_x, (-gate_x[1], -gate_x[0])):
            bottom_taps[f"t{bit}"].append(x)
            vias("Via2", x[0], track_y[f"t{bit}"], x[1], track_y[f"t{bit}"] + TRACK_WIDTH)
        pins.append((f"t{bit}", pya.DBox(gate_x[0], 0.0, gate_x[1], PIN_LENGTH)))

        # strap sources and drains above the fingers
        for strip in range(fingers + 1):
            left = x0 + 0.07 + strip * FINGER_PITCH
            reach = 0.8 if strip % 2 == 0 else 1.9
            box("Metal1", left, top, left + 0.16, top + reach, mirror=True)
            box("Metal1", left - 0.07, top + reach - 0.3, left + 0.23, top + reach, mirror=True)
            vias("Via1", left - 0.07, top + reach - 0.3, left + 0.23, top + reach, mirror=True)
        source = (top + 0.45, top + 0.85)
        drain = (top + 1.55, top + 1.95)
        source_end = x0 + width + 2.0
        box("Metal2", x0, source[0], source_end, source[1], mirror=True)
        box("Metal2", x0 + FINGER_PITCH, drain[0], x0 + (fingers - 1) * FINGER_PITCH + 0.3, drain[1], mirror=True)

        # take the drain up to its bottom-plate track
        riser = x0 + FINGER_PITCH * fingers / 2 - 0.3
        for net, x in ((f"bp{bit}", (riser, riser + 0.6)), (f"bn{bit}", (-riser - 0.6, -riser))):
            box("Metal2", x[0], drain[0], x[1], track_y[net] + TRACK_WIDTH)
            bottom_taps[net].append(x)
            vias("Via2", x[0], track_y[net], x[1], track_y[net] + TRACK_WIDTH)

        # tie the substrate and take the source to vss
        tap_x = x0 + width + 0.9
        canvas.device("ptap1", {"w": "1u", "l": "1u"}, tap_x, y + 0.5, mirror=True)
        box("Metal1", tap_x + 0.08, y + 0.53, tap_x + 0.92, source[1], mirror=True)
        vias("Via1", tap_x + 0.08, source[0], tap_x + 0.92, source[1], mirror=True)
        vss_x = (source_end - 0.6, source_end)
        box("Metal2", vss_x[0], source[0], vss_x[1], track_y["vss"] + TRACK_WIDTH, mirror=True)
        for x in (vss_x, (-vss_x[1], -vss_x[0])):
            bottom_taps["vss"].append(x)
            vias("Via2", x[0], track_y["vss"], x[1], track_y["vss"] + TRACK_WIDTH)

    # pin stubs
    for x in P_PINS:
        stub = (x - SIGNAL_PIN / 2, x + SIGNAL_PIN / 2)
        box("Metal2", stub[0], 0.0, stub[1], track_y["pn"] + TRACK_WIDTH, mirror=True)
        vias("Via2", stub[0], track_y["pn"], stub[1], track_y["pn"] + TRACK_WIDTH, mirror=True)
        bottom_taps["pn"].append(stub)
        pins.append(("p", pya.DBox(stub[0], 0.0, stub[1], PIN_LENGTH)))
        pins.append(("n", pya.DBox(-stub[1], 0.0, -stub[0], PIN_LENGTH)))
    for x in (VSS_PIN, -VSS_PIN):
        stub = (x - SUPPLY_PIN / 2, x + SUPPLY_PIN / 2)
        box("Metal2", stub[0], 0.0, stub[1], track_y["vss"] + TRACK_WIDTH)
        vias("Via2", stub[0], track_y["vss"], stub[1], track_y["vss"] + TRACK_WIDTH)
        bottom_taps["vss"].append(stub)
        pins.append(("vss", pya.DBox(stub[0], 0.0, stub[1], PIN_LENGTH)))

    # horizontal tracks; the p and n track is split at the centre
    for net, taps in bottom_taps.items():
        y = track_y[net]
        if net == "pn":
            left = [x for x in taps if x[1] < 0]
            box("Metal3", min(x[0] for x in left) - 0.1, y, max(x[1] for x in left) + 0.1, y + TRACK_WIDTH, mirror=True)
        elif taps:
            box("Metal3", min(x[0] for x in taps) - 0.1, y, max(x[1] for x in taps) + 0.1, y + TRACK_WIDTH)
    for net, taps in middle_taps.items():
        y = middle_y[net]
        box("Metal3", min(x[0] for x in taps) - 0.1, y, max(x[1] for x in taps) + 0.1, y + TRACK_WIDTH)

    # move the origin to the lower left corner
    bounds = cell.dbbox()
    shift = pya.DTrans(pya.DVector(-bounds.left, -bounds.bottom))
    cell.transform(shift)
    pins = [(net, shift * pin) for net, pin in pins]
    return cell, pins


def load_kit():
    root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [root, root + "/pycell4klayout-api/source/python"]
    import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)


if __name__ == "__main__":
    load_kit()
    path = sys.argv[1]
    name = sys.argv[2] if len(sys.argv) > 2 else "cap_array"
    cfix = farads(sys.argv[3]) if len(sys.argv) > 3 else 20.97e-12
    layout = pya.Layout()
    layout.dbu = 0.001
    print(f"drawing {name} for cfix={cfix:.4g} F, sides {unit_sides(cfix)} um")
    cell, pins = draw_cap_array(layout, name, cfix)

    # label the stubs
    label = layout.layer(10, 25)
    for net, pin in pins:
        cell.shapes(label).insert(pya.DText(net, pya.DTrans(pya.DVector(pin.center()))))
    size = cell.dbbox()
    print(f"cell {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
    for net, pin in pins:
        print(f"  pin {net:4s} bottom x={pin.center().x:.2f}")
    layout.write(path)
    print(f"wrote {path}")
