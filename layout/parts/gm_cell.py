# gm_cell layout

import math
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path += [KIT + "/libs.tech/klayout/python",
             KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # registers SG13_dev

# schematic sizes, defaults of cells/gm_cell.spice
RE_WIDTH = 4.0
RS_OHMS = 7200.0
RS_WIDTH = 8.0
LOAD_W_UNIT = 80.0
LOAD_L = 3.0
TAIL_W_UNIT = 10.0
TAIL_L = 2.0
RT_W_UNIT = 2.0
RT_LENGTH = 60.0
CLAMP_W_UNIT = 5.0
CLAMP_L = 1.0
NPN_EMITTERS = 4
SHEET_OHMS = 260.0
HEAD_OHMS = 20.0
RS_BENDS = 1
POLY_SPACE = 0.18

# drawing choices
CLAMP_DRAINS = ("outp", "outn")   # drain nets of XMCP (left) and XMCN (right), any net with a track on that side
LOADS_PER_GROUP = 5
# Stack rppd bodies 0.3 um apart so that their pSD and EXTBlock merge. At 0.4 um both fail
# their 0.31 um space, and a clean gap would take 0.71 um.
BAR_GAP = 0.3
RS_GAP = 0.3
RS_INSET = 4.7   # room left of the RS heads for the spm, sn and sp drops
UNIT_GAP = 0.30
TAP_GAP = 0.80
CORE_MARGIN = 12.4
NPN_OFFSET = 4.4
RT_GAP = 1.5     # RS bend end to the RT body where RT lies beside the RS column
GRID = 0.005

# channel tracks from the cell edge inwards: (net, centre, width)
LEFT_TRACKS = [("vss", 1.0, 2.0), ("vdd", 3.7, 2.0), ("inn", 6.2, 0.6),
               ("vclamp", 8.7, 0.6), ("outp", 11.2, 0.6)]
RIGHT_TRACKS = [("vss", 1.0, 2.0), ("vdd", 3.7, 2.0), ("inp", 6.2, 0.6),
                ("vbn", 8.7, 0.6), ("outn", 11.2, 0.6)]
STUB_LENGTH = 2.0
TOP_BAND = 3.3

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0)}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return "%.6gu" % snap(value)


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {key: layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        self.cell.shapes(self.layers[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, width):
        y = snap(y)
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        x = snap(x)
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("m1", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
        self.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def poly_contact(self, x, y):
        x, y = snap(x), snap(y)
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("m1", x - 0.18, y - 0.18, x + 0.18, y + 0.18)

    def jumper(self, y, x_from, x_to, via_from=True, width=0.4):
        # Run a Metal1 jumper under the Metal2 tracks, ending on a via at the target.
        self.hline("m1", min(x_from, x_to) - 0.17, max(x_from, x_to) + 0.17, y, width)
        if via_from:
            self.via1(x_from, y)
        self.via1(x_to, y)

    def device(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        drawn = cell.pcell_parameters_by_name()
        for key, value in params.items():
            if str(drawn.get(key)) != str(value):
                raise ValueError("%s parameter %s drawn as %r, asked %r" % (name, key, drawn.get(key), value))
        trans = pya.DCplxTrans(1.0, rotation, False, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def bent(self, width, length, bends, x_left, y_from, upwards):
        # Lay a bent rppd with its stripes along x and both heads on the left, the first
        # stripe next to y_from. Returns the head centres, the first stripe's head first.
        cell = self.layout.create_cell("rppd", "SG13_dev", {"w": um(width), "l": um(length), "b": bends})
        drawn = cell.pcell_parameters_by_name()
        if int(drawn["b"]) != bends or str(drawn["l"]) != um(length):
            raise ValueError("rppd drawn with l=%s b=%s" % (drawn["l"], drawn["b"]))
        trans = pya.DCplxTrans(1.0, 90, True, pya.DVector(0, 0)) if upwards \
            else pya.DCplxTrans(1.0, 270, False, pya.DVector(0, 0))
        trans = pya.DCplxTrans(pya.DVector(snap(x_left), snap(y_from))) * trans
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        pins = pya.Region(cell.begin_shapes_rec(self.layout.layer(8, 2)))
        heads = sorted(((box.center().x, box.center().y) for box in
                        (pin.bbox().to_dtype(self.layout.dbu).transformed(trans) for pin in pins.each())),
                       key=lambda head: abs(head[1] - y_from))
        return heads

    def bar(self, width, length, x_left, y_bottom):
        # Lay an rppd bar along x, body from x_left; heads sit 0.28 um outside each end.
        x_left, length = snap(x_left), snap(length)
        self.device("rppd", {"w": um(width), "l": um(length)}, x_left + length, y_bottom, 90)
        return x_left - 0.28, x_left + length + 0.28


def npn_cell(layout):
    # The kit's PCell, since sg13g2_pr.gds holds the single-emitter npn13G2 only.
    return layout.create_cell("npn13G2", "SG13_dev", {"Nx": NPN_EMITTERS})


# place a MOS and join its gates with a contacted poly bar
def mos(sheet, kind, width, length, fingers, x0, y0):
    sheet.device(kind, {"w": um(width), "l": um(length), "ng": fingers}, x0, y0)
    finger_w = width / fingers
    pitch = length + 0.38
    x0, y0 = snap(x0), snap(y0)
    strips = [x0 + 0.15 + k * pitch for k in range(fingers + 1)]
    gates = [x0 + 0.34 + length / 2 + k * pitch for k in range(fingers)]
    top = y0 + finger_w

    # join gates with a poly bar and contact every finger
    sheet.box("poly", gates[0] - length / 2, top + 0.10, gates[-1] + length / 2, top + 0.70)
    for gate in gates:
        sheet.poly_contact(gate, top + 0.40)
    return {"strips": strips, "gates": gates, "top": top, "bottom": y0}


# strap sources below in Metal1, gates and drains above in Metal2
def strap_nmos(sheet, device, source_bar_to):
    strips, gates, top, bottom = device["strips"], device["gates"], device["top"], device["bottom"]
    sources = strips[0::2]
    drains = strips[1::2]

    # strap sources below the device
    for x in sources:
        sheet.vline("m1", x, bottom - 0.7, bottom + 0.3, 0.3)
    source_y = bottom - 0.7
    sheet.hline("m1", min(sources[0], source_bar_to) - 0.15, max(sources[-1], source_bar_to) + 0.15,
                source_y, 0.6)

    # gate vias onto a Metal2 bar
    for gate in gates:
        sheet.via1(gate, top + 0.40)
    gate_y = top + 0.40

    # drains up to a Metal2 bar above the gate bar
    drain_y = top + 1.30
    for x in drains:
        sheet.vline("m1", x, top - 0.3, drain_y + 0.2, 0.3)
        sheet.via1(x, drain_y)
    return source_y, gate_y, drain_y, drains


def draw_gm_cell(layout, name, units, re, twin=None):
    cell = layout.create_cell(name)
    sheet = Sheet(layout, cell)

    # device sizes from the schematic formulas
    re_length = snap((re - HEAD_OHMS) / SHEET_OHMS * RE_WIDTH)
    rs_straight = (RS_OHMS * 4 / units - HEAD_OHMS) / SHEET_OHMS * RS_WIDTH
    rs_leg = snap((rs_straight - RS_BENDS * (2 / 1.85 * RS_WIDTH + POLY_SPACE)) / (RS_BENDS + 1))
    rs_height = (RS_BENDS + 1) * RS_WIDTH + RS_BENDS * POLY_SPACE
    rt_width = units * RT_W_UNIT
    load_pitch = LOAD_L + 0.38
    load_active = 2 * load_pitch + 0.30
    load_count = 2 * units
    clamp_active = units * (CLAMP_L + 0.38) + 0.30
    tail_active = units * (TAIL_L + 0.38) + 0.30
    tail_finger = TAIL_W_UNIT

    # split the load units into groups between ntap columns
    group_count = math.ceil(load_count / LOADS_PER_GROUP)
    groups = [load_count // group_count + (1 if k < load_count % group_count else 0)
              for k in range(group_count)]
    row_width = sum(g * load_active + (g - 1) * UNIT_GAP for g in groups) \
        + (group_count + 1) * 1.0 + 2 * group_count * TAP_GAP + 1.24

    # widths of the stacked blocks
    # The bent rppd PCell reaches w + 0.2 um past l at its bend end.
    rs_span = RS_INSET + rs_leg + RS_WIDTH + 0.2
    re_span = re_length + 2 * (0.28 + 2.4 + 1.2 + clamp_active + 1.3)
    tail_span = RT_LENGTH + 0.86 + 2.0 + tail_active + 1.3

    # Lay RT beside the RS column where the load row leaves room for it. The tail stripe then
    # holds only the tail nmos.
    rt_beside = max(row_width, re_span) - rs_span >= RT_GAP + RT_LENGTH + 2.5
    if twin is not None:
        rt_beside = False
        tail_span = RT_LENGTH + 0.86 + 2.0 + twin.tail_active(units) + 1.3
    if rt_beside:
        tail_span = tail_active + 2.6
    core = max(row_width, rs_span, re_span, tail_span + 2.0)
    width = 2 * snap(core / 2 + CORE_MARGIN)
    xc = width / 2
    core_left, core_right = CORE_MARGIN, width - CORE_MARGIN

    left = {net: (x, w) for net, x, w in LEFT_TRACKS}
    right = {net: (width - x, w) for net, x, w in RIGHT_TRACKS}
    reach = {}

    def track_x(side, net, y):
        tracks = left if side < 0 else right
        reach[(side, net)] = min(reach.get((side, net), 0.0), y - 0.3)
        return tracks[net][0]

    # vertical plan, top edge at y = 0
    active_top = -TOP_BAND
    active_bottom = active_top - LOAD_W_UNIT / 2
    bus_y = {"outp": active_bottom + 3.6, "outn": active_bottom + 2.6,
             "sp": active_bottom + 1.6, "sn": active_bottom + 0.6}
    rs_top = active_bottom - 1.5 - (twin.band if twin is not None else 0.0)
    rs_bottom = rs_top - (4 * rs_height + 3 * RS_GAP)
    npn_y = rs_bottom - 4.5
    emitter_y = npn_y - 2.2
    tie_y = npn_y - 3.9
    stack_height = 4 * RE_WIDTH + 3 * BAR_GAP
    stack_bottom = tie_y - 0.8 - stack_height
    cross_y = stack_bottom - 0.75
    tail_y = stack_bottom - 1.5

    # load pmos row, units A (outp, sp) and B (outn, sn) alternate
    x = snap(xc - (row_width - 1.24) / 2)
    columns, units_x = [], []
    for size in groups:
        columns.append(x)
        x += 1.0 + TAP_GAP
        for k in range(size):
            units_x.append(x)
            x += load_active + (UNIT_GAP if k < size - 1 else 0.0)
        x += TAP_GAP
    columns.append(x)

    for unit, ux in enumerate(units_x):
        sheet.device("pmosHV", {"w": um(LOAD_W_UNIT), "l": um(LOAD_L), "ng": 2}, ux, active_bottom)
        is_a = unit % 2 == 0
        drain_net, source_net = ("outp", "sp") if is_a else ("outn", "sn")
        for k, net in ((0, source_net), (1, drain_net), (2, source_net)):
            sheet.via1(ux + 0.15 + k * load_pitch, bus_y[net])

    # ntap columns tied to a vdd bus above the gates
    vdd_bus_y = active_top + 1.5
    for cx in columns:
        sheet.device("ntap1", {"w": um(1.0), "l": um(LOAD_W_UNIT / 2)}, cx, active_bottom)
        sheet.box("m1", cx + 0.08, active_top - 1.0, cx + 0.92, vdd_bus_y + 0.5)
        sheet.via1(cx + 0.5, vdd_bus_y)
    sheet.hline("m2", columns[0], columns[-1] + 1.0, vdd_bus_y, 1.0)
    sheet.jumper(vdd_bus_y, columns[0] + 0.5, track_x(-1, "vdd", vdd_bus_y), via_from=False)
    sheet.jumper(vdd_bus_y, columns[-1] + 0.5, track_x(1, "vdd", vdd_bus_y), via_from=False)

    # NWell and thick oxide over the whole row
    well = (columns[0] - 0.62, active_bottom - 0.62, columns[-1] + 1.62, active_top + 1.0)
    sheet.box("nwell", *well)
    sheet.box("tgo", *well)

    # gate bars per group, each gate up to the vcmfb bus
    vcmfb_y = active_top + 2.6
    gates = []
    start = 0
    for size in groups:
        group_gates = [units_x[u] + 0.34 + LOAD_L / 2 + k * load_pitch
                       for u in range(start, start + size) for k in range(2)]
        start += size
        sheet.box("poly", group_gates[0] - LOAD_L / 2, active_top + 0.10,
                  group_gates[-1] + LOAD_L / 2, active_top + 0.70)
        for gx in group_gates:
            sheet.poly_contact(gx, active_top + 0.45)
            sheet.vline("m1", gx, active_top + 0.45, vcmfb_y + 0.2, 0.3)
            sheet.via1(gx, vcmfb_y)
        gates += group_gates
    sheet.hline("m2", gates[0] - 0.3, gates[-1] + 0.3, vcmfb_y, 0.6)

    # load buses over the bottom of the row, outp and outn straight into their tracks
    a_sources = [ux + 0.15 + k * load_pitch for u, ux in enumerate(units_x) if u % 2 == 0 for k in (0, 2)]
    b_sources = [ux + 0.15 + k * load_pitch for u, ux in enumerate(units_x) if u % 2 == 1 for k in (0, 2)]
    a_drains = [ux + 0.15 + load_pitch for u, ux in enumerate(units_x) if u % 2 == 0]
    b_drains = [ux + 0.15 + load_pitch for u, ux in enumerate(units_x) if u % 2 == 1]
    sheet.hline("m2", track_x(-1, "outp", bus_y["outp"]), a_drains[-1] + 0.3, bus_y["outp"], 0.6)
    sheet.hline("m2", b_drains[0] - 0.3, track_x(1, "outn", bus_y["outn"]), bus_y["outn"], 0.6)

    # stack the RS halves A B B A, the lower two mirrored from the upper two
    rs_left = snap(xc - core / 2 + RS_INSET)
    rs_axis = rs_bottom + 2 * rs_height + 1.5 * RS_GAP
    near, far = rs_axis + RS_GAP / 2, rs_axis + RS_GAP / 2 + rs_height + RS_GAP
    rsp_a = sheet.bent(RS_WIDTH, rs_leg, RS_BENDS, rs_left, far, True)
    rsn_a = sheet.bent(RS_WIDTH, rs_leg, RS_BENDS, rs_left, near, True)
    rsn_b = sheet.bent(RS_WIDTH, rs_leg, RS_BENDS, rs_left, 2 * rs_axis - near, False)
    rsp_b = sheet.bent(RS_WIDTH, rs_leg, RS_BENDS, rs_left, 2 * rs_axis - far, False)
    head_l = min(x for x, _ in rsp_a + rsn_a + rsn_b + rsp_b)

    # take vdd on the outer heads of the upper halves, or the twin's load switches
    if twin is None:
        for x, y in (rsp_a[-1], rsn_a[-1]):
            sheet.jumper(y, x, track_x(-1, "vdd", y), via_from=False)
    else:
        twin.draw_supply(sheet, units, width, active_bottom, head_l, rsp_a[-1], rsn_a[-1],
                         lambda y: track_x(-1, "vdd", y))

    # join the inner heads, snm across the axis and spm around the RSN halves
    sheet.vline("m1", head_l, rsn_b[0][1], rsn_a[0][1], 0.3)
    drop_spm = head_l - 2.0
    for x, y in (rsp_a[0], rsp_b[0]):
        sheet.hline("m1", drop_spm - 0.17, x, y, 0.6)
        sheet.via1(drop_spm, y)
    sheet.vline("m2", drop_spm, rsp_b[0][1] - 0.3, rsp_a[0][1] + 0.3, 0.6)

    # drop the outer heads of the lower halves to the sp and sn buses
    drop_sn = drop_spm - 1.2
    drop_sp = drop_sn - 1.2
    y_sn = rsn_b[-1][1]
    y_sp = rsp_b[-1][1]
    sheet.hline("m1", drop_sp - 0.17, head_l, y_sp, 0.6)
    sheet.hline("m1", drop_sn - 0.17, head_l, y_sn, 0.6)
    sheet.via1(drop_sp, y_sp)
    sheet.via1(drop_sn, y_sn)
    sn_start = min(drop_sn, b_sources[0]) - 0.3
    if sn_start < drop_sp + 0.6:
        raise RuntimeError("the sn bus runs into the sp drop")
    sheet.hline("m2", min(drop_sp, a_sources[0]) - 0.3, a_sources[-1] + 0.3, bus_y["sp"], 0.6)
    sheet.hline("m2", sn_start, b_sources[-1] + 0.3, bus_y["sn"], 0.6)
    sheet.vline("m2", drop_sp, y_sp, bus_y["sp"] + 0.3, 0.6)
    sheet.vline("m2", drop_sn, y_sn, bus_y["sn"] + 0.3, 0.6)

    # npn pair side by side, QN (collector outp) on the left, each mirrored so that
    # its emitter row runs outwards from the centre tie
    npn = npn_cell(layout)
    npn_reach = 0.3 + 1.85 * (NPN_EMITTERS - 1)   # past the outer emitter's Metal1
    for side, (collector, base) in ((-1, ("outp", "inn")), (1, ("outn", "inp"))):
        qx = xc + side * NPN_OFFSET
        flip = pya.DTrans.M90 if side < 0 else pya.DTrans.R0
        cell.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(flip, pya.DVector(qx, npn_y))))
        edge = qx + side * (npn_reach + 0.3)
        for net, dy in ((collector, 1.24), (base, -1.14)):
            target = track_x(side, net, npn_y + dy)
            sheet.hline("m1", edge, target + side * 0.17, npn_y + dy, 0.4)
            sheet.via1(target, npn_y + dy)

    # RT beside the RS column, its vss head down to the npn tie
    if rt_beside:
        rt_l, rt_r = sheet.bar(rt_width, RT_LENGTH, core_left + rs_span + RT_GAP, rs_bottom)
        rt_y = rs_bottom + rt_width / 2
        sheet.hline("m1", min(xc, rt_l) - 0.42, max(xc, rt_l) + 0.15, rt_y, 0.6)
        tie_top = rt_y + 0.3
    else:
        tie_top = npn_y

    # substrate tie between the npn pair
    sheet.device("ptap1", {"w": um(1.0), "l": um(5.0)}, xc - 0.5, npn_y - 2.5)
    sheet.box("m1", xc - 0.42, tie_y, xc + 0.42, tie_top)

    # RE stack: dummy, REN, REP, dummy
    stack = []
    for k in range(4):
        y_bottom = stack_bottom + (3 - k) * (RE_WIDTH + BAR_GAP)
        stack.append((y_bottom + RE_WIDTH / 2,) + sheet.bar(RE_WIDTH, re_length, snap(xc - re_length / 2), y_bottom))
    re_l, re_r = stack[0][1], stack[0][2]
    y_dummy_top, y_ren, y_rep, y_dummy_bottom = (s[0] for s in stack)
    emit_l, emit_r = re_l - 1.2, re_r + 1.2
    tail_l, tail_r = re_l - 2.4, re_r + 2.4

    # top dummy and the centre tie on a vss line, out to both vss tracks
    sheet.hline("m1", re_l - 0.15, re_r + 0.15, tie_y, 0.5)
    for hx in (re_l, re_r):
        sheet.vline("m1", hx, y_dummy_top, tie_y, 0.3)
    sheet.jumper(tie_y, re_l, track_x(-1, "vss", tie_y), via_from=False, width=0.5)
    sheet.jumper(tie_y, re_r, track_x(1, "vss", tie_y), via_from=False, width=0.5)

    # emitters to the outer heads of REN and REP
    for side, qx, drop, y_bar, hx in ((-1, xc - NPN_OFFSET, emit_l, y_ren, re_l),
                                      (1, xc + NPN_OFFSET, emit_r, y_rep, re_r)):
        sheet.vline("m2", qx, emitter_y - 0.3, npn_y, 0.6)
        sheet.hline("m2", qx, drop, emitter_y, 0.6)
        sheet.vline("m2", drop, y_bar, emitter_y + 0.3, 0.6)
        sheet.hline("m1", hx, drop + side * 0.17, y_bar, 0.6)
        sheet.via1(drop, y_bar)

    # tail ends of REN and REP, and the bottom dummy, down to the tail bus
    tail_taps = []
    for hx, column, y_bar in ((re_r, tail_r, y_ren), (re_l, tail_l, y_rep)):
        sheet.hline("m1", hx, column, y_bar, 0.6)
        sheet.vline("m1", column, tail_y, y_bar + 0.3, 0.6)
        tail_taps.append(column)
    for hx in (re_l, re_r):
        sheet.vline("m1", hx, tail_y, y_dummy_bottom, 0.3)
        tail_taps.append(hx)

    # clamps beside the stack, sources on the tail columns
    clamp_y = y_rep - 1.0
    outers = []
    for side, column, drain_net in ((-1, tail_l, CLAMP_DRAINS[0]), (1, tail_r, CLAMP_DRAINS[1])):
        x0 = column - 1.2 - clamp_active if side < 0 else column + 1.2
        device = mos(sheet, "nmosHV", units * CLAMP_W_UNIT, CLAMP_L, units, x0, clamp_y)
        source_y, gate_y, drain_y, drains = strap_nmos(sheet, device, column)
        outer = x0 - 1.0 if side < 0 else x0 + clamp_active + 1.0
        inner_gate = device["gates"][0] if side > 0 else device["gates"][-1]
        inner_drain = drains[0] if side > 0 else drains[-1]
        sheet.hline("m2", inner_gate - side * 0.3, outer, gate_y, 0.5)
        sheet.hline("m2", inner_drain - side * 0.3, outer, drain_y, 0.5)
        sheet.jumper(drain_y, outer, track_x(side, drain_net, drain_y))
        sheet.vline("m2", outer, cross_y - 0.2, gate_y, 0.4)
        if side < 0:
            sheet.jumper(gate_y, outer, track_x(side, "vclamp", gate_y))
        outers.append(outer)

        # substrate tie under the clamp
        tie_top = source_y - 0.3 - 0.6
        sheet.device("ptap1", {"w": um(clamp_active), "l": um(1.0)}, x0, tie_top - 1.0)
        sheet.jumper(tie_top - 0.5, x0 + (0.5 if side < 0 else clamp_active - 0.5),
                     track_x(side, "vss", tie_top - 0.5), via_from=False)

    # vclamp has a left track only, so the right gate crosses under the stack
    sheet.hline("m2", outers[0] - 0.2, outers[1] + 0.2, cross_y, 0.4)

    # tail nmos, with RT beside it unless RT lies beside the RS column
    tail_left = xc - tail_span / 2
    if twin is not None:
        drains, bottom = twin.draw_tail(sheet, units, tail_left, tail_y, lambda y: track_x(1, "vbn", y))
    else:
        tail_y0 = tail_y - tail_finger - 1.3
        if rt_beside:
            tail_x0 = xc - tail_active / 2
            device = mos(sheet, "nmosHV", units * TAIL_W_UNIT, TAIL_L, units, tail_x0, tail_y0)
            source_y, gate_y, drain_y, drains = strap_nmos(sheet, device, rt_r)

            # take ts up the core's right side in Metal2 to RT
            sheet.via1(rt_r, source_y)
            sheet.vline("m2", rt_r, source_y - 0.2, rt_y + 0.2, 0.6)
            sheet.via1(rt_r, rt_y)
            bottom = source_y - 0.8
        else:
            rt_top = tail_y - 1.5
            rt_l, rt_r = sheet.bar(rt_width, RT_LENGTH, tail_left + 0.43, rt_top - rt_width)
            tail_x0 = tail_left + RT_LENGTH + 0.86 + 2.0
            device = mos(sheet, "nmosHV", units * TAIL_W_UNIT, TAIL_L, units, tail_x0, tail_y0)
            source_y, gate_y, drain_y, drains = strap_nmos(sheet, device, rt_r)
            sheet.vline("m1", rt_r, min(source_y, rt_top - rt_width / 2) - 0.3,
                        max(source_y, rt_top - rt_width / 2) + 0.3, 0.3)
            bottom = min(rt_top - rt_width, source_y - 0.3) - 0.5
        gate_end = tail_x0 + tail_active + 1.0
        sheet.hline("m2", device["gates"][0] - 0.3, gate_end, gate_y, 0.5)
        sheet.jumper(gate_y, gate_end, track_x(1, "vbn", gate_y))

    sheet.hline("m2", min(tail_l, drains[0]) - 0.3, max(tail_r, drains[-1]) + 0.3, tail_y, 0.6)

    # Land a tail tap on Metal1 of a tail drain where the two would crowd, to keep Via1 spacing.
    for tx in tail_taps:
        near = [dx for dx in drains if abs(dx - tx) < 0.8]
        if near:
            sheet.hline("m1", tx, near[0], tail_y, 0.34)
        else:
            sheet.via1(tx, tail_y)

    # bottom substrate tie, RT's vss end and both vss tracks
    sheet.device("ptap1", {"w": um(tail_span), "l": um(1.0)}, tail_left, bottom - 1.0)
    if twin is None and not rt_beside:
        sheet.vline("m1", rt_l, bottom - 0.5, rt_top - rt_width / 2, 0.3)
    sheet.jumper(bottom - 0.5, tail_left + 0.5, track_x(-1, "vss", bottom - 0.5), via_from=False)
    sheet.jumper(bottom - 0.5, tail_left + tail_span - 0.5, track_x(1, "vss", bottom - 0.5), via_from=False)

    # channel tracks from their lowest tap up to the top edge
    pins = []
    for side, tracks in ((-1, left), (1, right)):
        for net, (tx, tw) in tracks.items():
            if (side, net) not in reach:
                continue
            sheet.vline("m2", tx, reach[(side, net)], 0.0, tw)
            pins.append((net, tx, tw))
    sheet.vline("m2", xc, vcmfb_y - 0.3, 0.0, 0.6)
    pins.append(("vcmfb", xc, 0.6))
    if twin is not None:
        pins += twin.draw_pins(sheet, width)

    # move the bounding box to the origin
    box = cell.dbbox()
    shift = pya.DVector(-box.left, -box.bottom)
    cell.transform(pya.DTrans(shift))
    top = -box.bottom
    if abs(box.top) > 1e-6:
        raise RuntimeError("a shape rises %.3f um above the pin ends" % box.top)
    pin_boxes = [(net, pya.DBox(x - w / 2 + shift.x, top - STUB_LENGTH, x + w / 2 + shift.x, top))
                 for net, x, w in sorted(pins, key=lambda pin: pin[1])]
    return cell, pin_boxes


def write_test_gds(draw, default_name):
    """Draw one cell alone from the command line, with its pins labelled, and write it."""
    import argparse

    parser = argparse.ArgumentParser(description=f"write a test GDS of {default_name}")
    parser.add_argument("gds")
    parser.add_argument("--units", type=int, default=8)
    parser.add_argument("--re", type=float, default=3390.0)
    parser.add_argument("--name", default=default_name)
    args = parser.parse_args()

    layout = pya.Layout()
    layout.dbu = 0.001
    cell, pins = draw(layout, args.name, args.units, args.re)
    label = layout.layer(10, 25)
    for net, box in pins:
        cell.shapes(label).insert(pya.DText(net, pya.DTrans(box.center() - pya.DPoint(0, 0))))
    layout.write(args.gds)
    size = cell.dbbox()
    print("%s: units=%d re=%g, %.2f x %.2f um" % (args.name, args.units, args.re, size.width(), size.height()))
    for net, box in pins:
        print("  %-7s x=%.2f w=%.1f" % (net, box.center().x, box.width()))


if __name__ == "__main__":
    write_test_gds(draw_gm_cell, "gm_cell")
