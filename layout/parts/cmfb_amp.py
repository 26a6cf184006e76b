# cmfb_amp layout

import os
import sys

import pya

# schematic parameters
CMFB_RDEG = 400e3
CMFB_RS = 7200.0
CMFB_WL = 80.0
CMFB_LL = 3.0

# device sizes, um
CMFB_RHIGH_W = 0.5
CMFB_SENSE_L = 400.0                           # XRSP, XRSN
CMFB_SENSE_BENDS = 9
CMFB_TIE_L = 1235.0                            # XRC
CMFB_TIE_BENDS = 31
CMFB_DEGEN_L = CMFB_RDEG / 3240.0              # XRD
CMFB_DEGEN_BENDS = 3
CMFB_PAIR_W = 20.0                             # XM1, XM2
CMFB_PAIR_L = 1.0
CMFB_TAIL_W = 5.0                              # XMT1, XMT2
CMFB_TAIL_L = 2.0
CMFB_LOAD_W = CMFB_WL                          # XMD1, XMD2
CMFB_LOAD_L = CMFB_LL
CMFB_RPPD_W = 2.0
CMFB_TAIL_RES_L = 120.0                        # XRT1, XRT2
CMFB_TAIL_RES_BENDS = 3
CMFB_LOAD_RES_L = (CMFB_RS * 8 - 20) / 260 * 2  # XRD1, XRD2
CMFB_LOAD_RES_BENDS = 9
CMFB_OUT_RES_L = 1.0                           # XRO
CMFB_CAP_SIDE = 36.5                           # XCC
CMFB_TAP_W = 1.0
CMFB_PTAP_L = 10.0

# The kit's models count each bend as 2/1.85 weff + ps of length, with weff
# w - 0.04 um for rhigh and w + 0.006 um for rppd.
CMFB_KAPPA = 1.85
CMFB_BEND_PS = 0.18
CMFB_WEFF_SHIFT = {"rhigh": -0.04, "rppd": 0.006}

# placement, um
CMFB_DEVICE_GAP = 1.0
CMFB_TRACK_PITCH = 0.9
CMFB_TRACK_W = 0.4
CMFB_SUPPLY_TRACK_W = 1.0
CMFB_SIGNAL_W = 0.6
CMFB_SUPPLY_W = 2.0
CMFB_PIN_LENGTH = 2.0
CMFB_PIN_CLEAR = 2.6
CMFB_CAP_GAP = 3.0
CMFB_VBN_OFFSET = 5.6                          # vbn lane over XRC, clear of the vcmfb stub

CMFB_LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal5": (67, 0), "EXTBlock": (111, 0), "TopMetal1": (126, 0),
}


def cmfb_snap(value, grid=0.005):
    return round(value / grid) * grid


class CmfbDrawer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.variants = {}
        self.metal2 = []
        self.channels = []

    def layer(self, name):
        return self.layout.layer(*CMFB_LAYERS[name])

    def box(self, name, box):
        self.cell.shapes(self.layer(name)).insert(box)

    def variant(self, pcell, params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.variants:
            device = self.layout.create_cell(pcell, "SG13_dev", params)
            if device is None:
                raise RuntimeError(f"PCell {pcell} did not load")
            drawn = device.pcell_parameters_by_name()
            for name, value in params.items():
                if str(drawn.get(name)) != str(value):
                    raise RuntimeError(f"{pcell} took {name}={drawn.get(name)}, not {value}")
            self.variants[key] = device
        return self.variants[key]

    def place(self, pcell, params, x, y, mirror=False, orient=None):
        device = self.variant(pcell, params)
        if orient is None:
            orient = pya.DTrans.M0 if mirror else pya.DTrans.R0
        trans = pya.DTrans(orient, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        return device, trans

    def shapes_of(self, device, trans, name):
        boxes = [s.dbox.transformed(trans) for s in device.shapes(self.layer(name)).each() if s.is_box()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def via(self, net, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        device, trans = self.place("via_stack", params, x, y)
        for box in self.shapes_of(device, trans, "Metal2"):
            self.metal2.append((net, box))

    def contact(self, x, y):
        self.place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}, x, y)
        pad = pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("GatPoly", pad)
        self.box("Metal1", pad)

    def lane(self, net, x, y1, y2, width=CMFB_SIGNAL_W):
        box = pya.DBox(x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))
        self.box("Metal2", box)
        self.metal2.append((net, box))

    def check_metal2(self):
        space = 0.21 - 0.001
        for index, (net, box) in enumerate(self.metal2):
            for other, other_box in self.metal2[index + 1:]:
                if net != other and box.enlarged(space, space).overlaps(other_box):
                    raise RuntimeError(f"Metal2 of {net} at {box} meets {other} at {other_box}")


class CmfbChannel:
    """Horizontal Metal1 tracks, one per net, that the Metal2 lanes drop onto."""

    def __init__(self, drawer, top, nets):
        self.drawer = drawer
        self.rows = {}
        y = top
        for net in nets:
            width = CMFB_SUPPLY_TRACK_W if net in ("vdd", "vss") else CMFB_TRACK_W
            self.rows[net] = (y - width / 2, width)
            y -= width + CMFB_TRACK_PITCH - CMFB_TRACK_W
        self.bottom = y
        self.taps = {net: [] for net in nets}
        drawer.channels.append(self)

    def y(self, net):
        return self.rows[net][0]

    def tap(self, net, x, width=CMFB_SIGNAL_W):
        self.taps[net].append((x, width))

    def draw(self):
        for net, taps in self.taps.items():
            if not taps:
                continue
            y, width = self.rows[net]
            left = min(x - w / 2 for x, w in taps)
            right = max(x + w / 2 for x, w in taps)
            self.drawer.box("Metal1", pya.DBox(left, y - width / 2, right, y + width / 2))
            for x, w in taps:
                cuts = 2 if w > CMFB_SIGNAL_W else 1
                self.drawer.via(net, x, y, columns=cuts, rows=cuts)


def cmfb_connect(drawer, channel, net, x, y, width=CMFB_SIGNAL_W, via=True):
    drawer.lane(net, x, y, channel.y(net), width)
    channel.tap(net, x, width)
    if via:
        drawer.via(net, x, y)


def cmfb_leg(pcell, width, length, bends):
    bend = 2 / CMFB_KAPPA * (width + CMFB_WEFF_SHIFT[pcell]) + CMFB_BEND_PS
    return cmfb_snap((length - bends * bend) / (bends + 1))


def cmfb_draw_resistor(drawer, pcell, width, length, bends, left, top, orient=pya.DTrans.R0):
    """Place one resistor PCell by its outline's top left corner.

    Returns the head where the body starts, the head where it ends, and the outline.
    """
    params = {"w": f"{width}u", "l": f"{length:.3f}u", "b": bends}
    device = drawer.variant(pcell, params)
    outline = device.dbbox().transformed(pya.DTrans(orient))
    x, y = left - outline.left, top - outline.top
    device, trans = drawer.place(pcell, params, x, y, orient=orient)
    metal = [s.dbox for s in device.shapes(drawer.layer("Metal1")).each() if s.is_box()]
    metal = sorted({(b.left, b.bottom, b.right, b.top): b for b in metal}.values(), key=lambda b: (b.left, b.bottom))
    return metal[0].transformed(trans), metal[-1].transformed(trans), device.dbbox().transformed(trans)


def cmfb_fill_row(drawer, outlines, layers):
    """Cover a row of abutting resistors with one implant and EXTBlock region.

    Legs of different length leave steps in the outline, so the gaps are bridged
    over the height that every device shares.
    """
    region = pya.Region()
    for box in outlines:
        region.insert(box.to_itype(drawer.layout.dbu))
    shared = pya.DBox(min(b.left for b in outlines), max(b.bottom for b in outlines),
                      max(b.right for b in outlines), min(b.top for b in outlines))
    region.insert(shared.to_itype(drawer.layout.dbu))
    region.merge()
    for name in layers:
        drawer.cell.shapes(drawer.layer(name)).insert(region)


def cmfb_draw_pair(drawer, pcell, finger_w, length, x0, y0, mirror):
    """Draw an ABBA pair (A, B with two fingers, A) and strap it in Metal1.

    Unmirrored, the gates are contacted below the active area and the A drains
    and sources are strapped above it. B's drain strip is left for a Via1 at mid-height.
    """
    def fy(y):
        return y0 + (finger_w - y if mirror else y)

    def box(name, x1, y1, x2, y2):
        drawer.box(name, pya.DBox(x1, min(fy(y1), fy(y2)), x2, max(fy(y1), fy(y2))))

    place_y = y0 + finger_w if mirror else y0
    single = {"w": f"{finger_w}u", "l": f"{length}u", "ng": 1}
    double = {"w": f"{2 * finger_w}u", "l": f"{length}u", "ng": 2}
    strips, gates, actives = [], [], []
    x = x0
    for params in (single, double, single):
        device, trans = drawer.place(pcell, params, x, place_y, mirror)
        strips += sorted({round(b.center().x, 3) for b in drawer.shapes_of(device, trans, "Metal1")})
        gates.append(drawer.shapes_of(device, trans, "GatPoly"))
        actives.append(drawer.shapes_of(device, trans, "Activ")[-1])
        x = actives[-1].right + CMFB_DEVICE_GAP
    source_a1, drain_a1, source_b1, drain_b, source_b2, drain_a2, source_a2 = strips
    gate_a1, gate_b, gate_a2 = gates[0][0], gates[1], gates[2][0]

    # strap B sources
    for strip in (source_b1, source_b2):
        box("Metal1", strip - 0.08, -0.9, strip + 0.08, 0)
    box("Metal1", source_b1 - 0.2, -0.9, source_b2 + 0.2, -0.5)

    # join and contact B gates
    for gate in gate_b:
        box("GatPoly", gate.left, -1.7, gate.right, -0.1)
    box("GatPoly", gate_b[0].left, -1.7, gate_b[1].right, -1.3)
    drawer.contact(drain_b, fy(-1.5))

    # contact and strap A gates
    for gate in (gate_a1, gate_a2):
        box("GatPoly", gate.left, -2.5, gate.right, -0.1)
        drawer.contact(gate.center().x, fy(-2.3))
    box("Metal1", gate_a1.center().x - 0.2, -2.5, gate_a2.center().x + 0.2, -2.1)

    # strap A drains and sources
    for strip in (drain_a1, drain_a2):
        box("Metal1", strip - 0.08, finger_w, strip + 0.08, finger_w + 0.9)
    box("Metal1", drain_a1 - 0.2, finger_w + 0.5, drain_a2 + 0.2, finger_w + 0.9)
    for strip in (source_a1, source_a2):
        box("Metal1", strip - 0.08, finger_w, strip + 0.08, finger_w + 1.9)
    box("Metal1", source_a1 - 0.2, finger_w + 1.5, source_a2 + 0.2, finger_w + 1.9)

    # The three devices get one oxide box, because their own boxes sit closer than TGO.e allows.
    outline = pya.DBox(actives[0].left, y0, actives[2].right, y0 + finger_w)
    box("ThickGateOx", outline.left - 0.62, -0.62, outline.right + 0.62, finger_w + 0.62)

    return {
        "outline": outline,
        "source_a": (source_a1, fy(finger_w + 1.7)),
        "drain_a": (drain_a1, fy(finger_w + 0.7)),
        "source_b": (source_b1, source_b2, fy(-0.7)),
        "drain_b": (drain_b, y0 + finger_w / 2),
        "gate_b": (drain_b, fy(-1.5)),
        "gate_a": fy(-2.3),
        "edge_drain": fy(finger_w + 1.9),
    }


def cmfb_draw_tail(drawer, x, y_top):
    """Draw one tail device with its gate contact above the active area."""
    params = {"w": f"{CMFB_TAIL_W}u", "l": f"{CMFB_TAIL_L}u", "ng": 1}
    device, trans = drawer.place("nmosHV", params, x, y_top - CMFB_TAIL_W)
    left, right = sorted({round(b.center().x, 3) for b in drawer.shapes_of(device, trans, "Metal1")})
    gate = drawer.shapes_of(device, trans, "GatPoly")[0]
    drawer.box("GatPoly", pya.DBox(gate.left, y_top, gate.right, y_top + 1.7))
    drawer.contact(gate.center().x, y_top + 1.5)
    active = drawer.shapes_of(device, trans, "Activ")[-1]
    return {"left": left, "right": right, "gate": (gate.center().x, y_top + 1.5), "active": active}


def draw_cmfb_amp(layout, name, twin=None):
    cell = layout.create_cell(name)
    drawer = CmfbDrawer(layout, cell)

    # draw the rhigh row: sense pair, XRC, then XRD
    rhigh = []

    def rhigh_device(length, bends, orient):
        left = rhigh[-1].right if rhigh else -0.2
        first, last, outline = cmfb_draw_resistor(drawer, "rhigh", CMFB_RHIGH_W,
                                                  cmfb_leg("rhigh", CMFB_RHIGH_W, length, bends),
                                                  bends, left, 0.0, orient)
        rhigh.append(outline)
        return first, last

    # Mirror XRSN about the line between the pair, so both sense heads meet in the middle.
    outp_head, sp_sense_head = rhigh_device(CMFB_SENSE_L, CMFB_SENSE_BENDS, pya.DTrans.M0)
    outn_head, sn_sense_head = rhigh_device(CMFB_SENSE_L, CMFB_SENSE_BENDS, pya.DTrans.R180)
    tie_sense_head, vcm_head = rhigh_device(CMFB_TIE_L, CMFB_TIE_BENDS, pya.DTrans.M0)
    s1_head, s2_head = rhigh_device(CMFB_DEGEN_L, CMFB_DEGEN_BENDS, pya.DTrans.R0)
    cmfb_fill_row(drawer, rhigh, ("pSD", "nSD", "EXTBlock"))
    rhigh_right = max(box.right for box in rhigh)
    rhigh_bottom = min(box.bottom for box in rhigh)

    # strap the sense node above the row
    sense_heads = [sp_sense_head, sn_sense_head, tie_sense_head]
    sense_y = max(head.top for head in sense_heads + [outp_head, outn_head]) + 0.8
    for head in sense_heads:
        drawer.box("Metal1", pya.DBox(head.left, head.top - 0.1, head.right, sense_y + 0.2))
    drawer.box("Metal1", pya.DBox(min(h.left for h in sense_heads), sense_y - 0.2,
                                  max(h.right for h in sense_heads), sense_y + 0.2))
    y_top = sense_y + 0.2 + CMFB_PIN_CLEAR

    # place the coupling cap
    cap_x = rhigh_right + CMFB_CAP_GAP + 0.6
    cap_y = rhigh_bottom + 2.2
    drawer.place("cmim", {"w": f"{CMFB_CAP_SIDE}u", "l": f"{CMFB_CAP_SIDE}u"}, cap_x, cap_y)
    cap_right = cap_x + CMFB_CAP_SIDE + 0.6

    # reach the plates from below, the top plate's Metal5 island clear of the bottom plate
    bottom_plate = (cap_x + 3.0, cap_y - 0.9)
    top_plate = (cap_x + 6.0, cap_y - 1.17)
    drawer.via("s2", *bottom_plate, bottom="Metal2", top="Metal5", columns=2, rows=2)
    drawer.box("Metal5", pya.DBox(bottom_plate[0] - 0.35, bottom_plate[1], bottom_plate[0] + 0.35, cap_y))
    drawer.via("s1", *top_plate, bottom="Metal2", top="TopMetal1", columns=2, rows=2)
    drawer.box("TopMetal1", pya.DBox(top_plate[0] - 0.82, top_plate[1], top_plate[0] + 0.82, cap_y + 1.0))

    # open the channel under the resistors
    track_top = min(rhigh_bottom, top_plate[1] - 0.82) - 0.6
    channel_a = CmfbChannel(drawer, track_top, ["sense", "vcm", "s1", "s2", "vbn", "vss"])

    # drop the sense node, XRD ends and cap plates
    sense_x = (sp_sense_head.center().x + sn_sense_head.center().x) / 2
    drawer.via("sense", sense_x, sense_y)
    cmfb_connect(drawer, channel_a, "sense", sense_x, sense_y, via=False)
    cmfb_connect(drawer, channel_a, "s1", s1_head.center().x, s1_head.center().y)
    cmfb_connect(drawer, channel_a, "s2", s2_head.center().x, s2_head.center().y)
    cmfb_connect(drawer, channel_a, "s2", bottom_plate[0], bottom_plate[1], via=False)
    cmfb_connect(drawer, channel_a, "s1", top_plate[0], top_plate[1], via=False)

    # draw the input pair between the two tails and their ties
    pair_y = channel_a.bottom - 0.6 - 2.7 - CMFB_PAIR_W / 2
    n_top = pair_y + CMFB_PAIR_W / 2
    tap1_x = 6.0
    tail1 = cmfb_draw_tail(drawer, tap1_x + CMFB_TAP_W + 1.5, n_top)
    pair = cmfb_draw_pair(drawer, "nmosHV", CMFB_PAIR_W / 2, CMFB_PAIR_L,
                          tail1["active"].right + CMFB_DEVICE_GAP + 0.5, pair_y, mirror=True)
    tail2 = cmfb_draw_tail(drawer, pair["outline"].right + CMFB_DEVICE_GAP + 0.5, n_top)
    tap2_x = tail2["active"].right + 1.5
    drawer.box("ThickGateOx", pya.DBox(tail1["active"].left - 0.27, pair_y - 0.62,
                                       tail2["active"].right + 0.27, n_top + 0.62))
    for x in (tap1_x, tap2_x):
        drawer.place("ptap1", {"w": f"{CMFB_TAP_W}u", "l": f"{CMFB_PTAP_L}u"}, x, pair_y)
        cmfb_connect(drawer, channel_a, "vss", x + CMFB_TAP_W / 2, pair_y + CMFB_PTAP_L / 2)

    # join the XMT1 drain to the pair's s1 strap
    source_a_x, source_a_y = pair["source_a"]
    tail_mid = n_top - CMFB_TAIL_W / 2
    drawer.box("Metal1", pya.DBox(tail1["right"] - 0.08, source_a_y - 0.2, tail1["right"] + 0.08, tail_mid))
    drawer.box("Metal1", pya.DBox(tail1["right"] - 0.2, source_a_y - 0.2, source_a_x, source_a_y + 0.2))

    # bring the pair and tail terminals up to the channel
    source_b1, source_b2, source_b_y = pair["source_b"]
    cmfb_connect(drawer, channel_a, "s1", tail1["right"], source_a_y)
    cmfb_connect(drawer, channel_a, "sense", source_b1, pair["gate_a"])
    cmfb_connect(drawer, channel_a, "vcm", *pair["gate_b"])
    cmfb_connect(drawer, channel_a, "s2", source_b2, source_b_y)
    for tail in (tail1, tail2):
        cmfb_connect(drawer, channel_a, "vbn", *tail["gate"])
    drawer.via("s2", tail2["left"], tail_mid, rows=2)
    cmfb_connect(drawer, channel_a, "s2", tail2["left"], tail_mid, via=False)

    # open the channel under the pair and take the drains and tail sources down
    channel_b = CmfbChannel(drawer, min(pair["edge_drain"], pair_y) - 0.8,
                            ["drain1", "drive", "t1", "t2", "d1", "vss", "vdd"])
    cmfb_connect(drawer, channel_b, "drain1", *pair["drain_a"])
    drawer.via("drive", *pair["drain_b"], rows=2)
    cmfb_connect(drawer, channel_b, "drive", *pair["drain_b"], via=False)
    drawer.via("t1", tail1["left"], tail_mid, rows=2)
    cmfb_connect(drawer, channel_b, "t1", tail1["left"], tail_mid, via=False)
    drawer.via("t2", tail2["right"], tail_mid, rows=2)
    cmfb_connect(drawer, channel_b, "t2", tail2["right"], tail_mid, via=False)

    # draw XRT1, XRD1 and XRO left of the loads, heads up
    row_top = channel_b.bottom - 0.6
    left_row, right_row = [], []

    def rppd_device(row, length, bends, orient, left=None):
        if row:
            left = row[-1].right
        if bends:
            length = cmfb_leg("rppd", CMFB_RPPD_W, length, bends)
        first, last, outline = cmfb_draw_resistor(drawer, "rppd", CMFB_RPPD_W, length, bends,
                                                  left, row_top, orient)
        row.append(outline)
        return first, last

    vss_t1_head, t1_head = rppd_device(left_row, CMFB_TAIL_RES_L, CMFB_TAIL_RES_BENDS, pya.DTrans.M0, -0.2)
    vdd_d1_head, d1_head = rppd_device(left_row, CMFB_LOAD_RES_L, CMFB_LOAD_RES_BENDS, pya.DTrans.M0)
    vcmfb_head, drive_head = rppd_device(left_row, CMFB_OUT_RES_L, 0, pya.DTrans.R0)

    # draw the load diodes in one well, with a tie on each side
    well_left = left_row[-1].right + 1.5
    ntap1_x = well_left + 0.6
    load_y = row_top - CMFB_LOAD_W / 2 - 2.3
    load = cmfb_draw_pair(drawer, "pmosHV", CMFB_LOAD_W / 2, CMFB_LOAD_L,
                          ntap1_x + CMFB_TAP_W + 1.5, load_y, mirror=False)
    ntap2_x = load["outline"].right + 1.5
    well_right = ntap2_x + CMFB_TAP_W + 0.6
    for x in (ntap1_x, ntap2_x):
        drawer.place("ntap1", {"w": f"{CMFB_TAP_W}u", "l": f"{CMFB_LOAD_W / 2}u"}, x, load_y)
        cmfb_connect(drawer, channel_b, "vdd", x + CMFB_TAP_W / 2, load_y + CMFB_LOAD_W / 4)
    well = pya.DBox(well_left, load_y - 2.9, well_right, load_y + CMFB_LOAD_W / 2 + 2.2)
    drawer.box("NWell", well)
    outline = load["outline"]
    drawer.box("pSD", pya.DBox(outline.left - 0.18, outline.bottom - 0.4, outline.right + 0.18, outline.top + 0.4))

    # draw XRD2 with its heads down and XRT2 right of the loads
    d2_head, vdd_d2_head = rppd_device(right_row, CMFB_LOAD_RES_L, CMFB_LOAD_RES_BENDS, pya.DTrans.R0,
                                       well_right + 1.5)
    t2_head, vss_t2_head = rppd_device(right_row, CMFB_TAIL_RES_L, CMFB_TAIL_RES_BENDS, pya.DTrans.M0)
    for row in (left_row, right_row):
        cmfb_fill_row(drawer, row, ("pSD", "EXTBlock"))
    rppd_right = right_row[-1].right
    rppd_bottom = min(box.bottom for box in left_row + right_row)
    channel_c = CmfbChannel(drawer, min(rppd_bottom, well.bottom - 0.3) - 0.6, ["d2", "vdd"])

    # wire the rppd heads
    cmfb_connect(drawer, channel_b, "vss", vss_t1_head.center().x, vss_t1_head.center().y)
    t1_x = min(max(tail1["left"], t1_head.left + 0.3), t1_head.right - 0.3)
    cmfb_connect(drawer, channel_b, "t1", t1_x, t1_head.center().y)
    cmfb_connect(drawer, channel_b, "vdd", vdd_d1_head.center().x, vdd_d1_head.center().y)
    cmfb_connect(drawer, channel_b, "d1", d1_head.center().x, d1_head.center().y)
    cmfb_connect(drawer, channel_b, "drive", drive_head.left + 0.5, drive_head.center().y)
    cmfb_connect(drawer, channel_c, "d2", d2_head.center().x, d2_head.center().y)
    cmfb_connect(drawer, channel_c, "vdd", vdd_d2_head.center().x, vdd_d2_head.center().y)
    cmfb_connect(drawer, channel_b, "t2", t2_head.center().x, t2_head.center().y)
    cmfb_connect(drawer, channel_b, "vss", vss_t2_head.center().x, vss_t2_head.center().y)

    # wire the loads, each gate to its own drain
    drain_a_x, drain_a_y = load["drain_a"]
    cmfb_connect(drawer, channel_b, "d1", *load["source_a"])
    drawer.via("drain1", drain_a_x, load["gate_a"])
    drawer.lane("drain1", drain_a_x, load["gate_a"], drain_a_y)
    cmfb_connect(drawer, channel_b, "drain1", drain_a_x, drain_a_y)
    drawer.via("drive", *load["gate_b"])
    drawer.via("drive", *load["drain_b"], rows=2)
    cmfb_connect(drawer, channel_b, "drive", *load["gate_b"], via=False)
    cmfb_connect(drawer, channel_c, "d2", load["source_b"][1], load["source_b"][2])

    # the twin's diode and sink, and room for its pins left of vdd
    edge = max(cap_right, rppd_right) + 1.0
    vdd_low = channel_c.y("vdd")
    if twin is not None:
        vdd_low = twin.draw(drawer, channel_a, channel_b, channel_c, pair_y, n_top, vcmfb_head.right - 0.5,
                            (drive_head.left + 0.5, drive_head.center().y), edge)
        edge += twin.room

    # run the port lanes to the top edge
    pins = []

    def port(net, x, y_low, width=CMFB_SIGNAL_W):
        drawer.lane(net, x, y_low, y_top, width)
        pins.append((net, pya.DBox(x - width / 2, y_top - CMFB_PIN_LENGTH, x + width / 2, y_top)))

    for net, head in (("outp", outp_head), ("outn", outn_head)):
        drawer.via(net, head.center().x, head.center().y)
        port(net, head.center().x, head.center().y)
    vcm_x = vcm_head.center().x
    drawer.via("vcm", vcm_x, vcm_head.center().y)
    port("vcm", vcm_x, channel_a.y("vcm"))
    channel_a.tap("vcm", vcm_x)
    vbn_x = tie_sense_head.center().x + CMFB_VBN_OFFSET
    port("vbn", vbn_x, channel_a.y("vbn"))
    channel_a.tap("vbn", vbn_x)
    vcmfb_x = vcmfb_head.right - 0.5
    drawer.via("vcmfb", vcmfb_x, vcmfb_head.center().y)
    port("vcmfb", vcmfb_x, vcmfb_head.center().y)
    vss_x = -0.2 - 1.5 - CMFB_SUPPLY_W / 2
    port("vss", vss_x, channel_b.y("vss"), CMFB_SUPPLY_W)
    channel_a.tap("vss", vss_x, CMFB_SUPPLY_W)
    channel_b.tap("vss", vss_x, CMFB_SUPPLY_W)
    vdd_x = edge + CMFB_SUPPLY_W / 2
    port("vdd", vdd_x, vdd_low, CMFB_SUPPLY_W)
    channel_b.tap("vdd", vdd_x, CMFB_SUPPLY_W)
    channel_c.tap("vdd", vdd_x, CMFB_SUPPLY_W)
    if twin is not None:
        twin.draw_pins(port, y_top)

    # draw the tracks and check the lanes for shorts
    for channel in drawer.channels:
        channel.draw()
    drawer.check_metal2()

    # move the origin to the lower left corner
    shift = pya.DVector(-cell.dbbox().left, -cell.dbbox().bottom)
    cell.transform(pya.DTrans(shift))
    pins = [(net, box.moved(shift)) for net, box in pins]
    return cell, pins


def cmfb_load_kit():
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (root, os.path.join(root, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401


def write_test_gds(draw, name, path):
    """Draw one amplifier alone with its ports labelled on the stubs, and write it to path."""
    cmfb_load_kit()
    layout = pya.Layout()
    layout.dbu = 0.001
    print(f"drawing {name}")
    cell, pins = draw(layout, name)

    # label the ports on the stubs
    label = layout.layer(10, 25)
    for net, box in pins:
        cell.shapes(label).insert(pya.DText(net, box.center().x, box.center().y))

    box = cell.dbbox()
    print(f"cell {box.width():.2f} x {box.height():.2f} um")
    for net, pin in pins:
        print(f"pin {net:6s} top x={pin.center().x:.3f} width={pin.width():.1f}")
    layout.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    write_test_gds(draw_cmfb_amp, "cmfb_amp", sys.argv[1])
