# gm_twin layout

import math
import os
import sys

sys.path.append(os.path.dirname(os.path.abspath(__file__)))

import pya

from gm_cell import (GRID, RT_LENGTH, RT_W_UNIT, TAIL_L, TAIL_W_UNIT, draw_gm_cell, mos, snap, um,
                     write_test_gds)

# schematic sizes, cells/gm_twin.spice
SWITCH_L = 0.45
TAIL_SWITCH_W = 2.0     # XSTD, a finger
FOOT_SWITCH_W = 10.0    # XSTS, a finger
LOAD_SWITCH_W = 10.0    # XSLP, XSLN, a finger
LOAD_SWITCH_L = 0.4

# drawing choices
DEVICE_GAP = 1.5
TAP_GAP = 0.8
PIN_X = 12.0            # ent from the left edge, enlb from the right edge
PIN_WIDTH = 0.4
M3_WIDTH = 0.4
# The load switches sit in a band between the load row and the RS column. Its well stays
# 1.86 um below the load row's well, and the RS column 1.5 um below its ties.
SWITCH_DROP = 3.5
BAND = 14.5

TWIN_LAYERS = {"via2": (29, 0), "m3": (30, 0)}


def via2(sheet, x, y):
    x, y = snap(x), snap(y)
    sheet.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    sheet.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sheet.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(sheet, x, y):
    sheet.via1(x, y)
    via2(sheet, x, y)


def route(sheet, points):
    # Draw a Metal3 path through the given corners.
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = M3_WIDTH / 2
        sheet.box("m3", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def switch(sheet, kind, width, length, fingers, x0, y0):
    # Place a short-channel switch and contact its gate bar once, left of the fingers. A
    # contact on each finger would crowd the strips at this length.
    sheet.device(kind, {"w": um(width), "l": um(length), "ng": fingers}, x0, y0)
    pitch = length + 0.38
    x0, y0 = snap(x0), snap(y0)
    strips = [x0 + 0.15 + k * pitch for k in range(fingers + 1)]
    gates = [x0 + 0.34 + length / 2 + k * pitch for k in range(fingers)]
    top = y0 + width / fingers
    contact = x0 - 0.45
    sheet.box("poly", contact - 0.25, top + 0.10, gates[-1] + length / 2, top + 0.70)
    sheet.poly_contact(contact, top + 0.40)
    sheet.via1(contact, top + 0.40)
    return {"strips": strips, "gates": gates, "top": top, "bottom": y0, "contact": contact,
            "right": x0 + fingers * pitch + 0.30}


def strap(sheet, device, drain_y, gate_vias=False):
    # Strap the sources below in Metal1 and take each drain up to a Via1 at drain_y.
    strips, top, bottom = device["strips"], device["top"], device["bottom"]
    sources, drains = strips[0::2], strips[1::2]
    source_y = bottom - 0.7
    for x in sources:
        sheet.vline("m1", x, source_y, bottom + 0.3, 0.3)
    sheet.hline("m1", sources[0] - 0.15, sources[-1] + 0.15, source_y, 0.6)
    for x in drains:
        sheet.vline("m1", x, top - 0.3, drain_y + 0.2, 0.3)
        sheet.via1(x, drain_y)
    if gate_vias:
        for gate in device["gates"]:
            sheet.via1(gate, top + 0.40)
    return source_y, sources, drains


class Twin:
    band = BAND

    def __init__(self):
        self.gate_y = None

    @staticmethod
    def split(units):
        half = units // 2
        return half, units - half

    def tail_active(self, units):
        half, rest = self.split(units)
        return (rest * (SWITCH_L + 0.38) + 0.30 + half * (SWITCH_L + 0.38) + 0.30
                + units * (TAIL_L + 0.38) + 0.60 + 3 * DEVICE_GAP + 2 * 0.7)

    def draw_supply(self, sheet, units, width, active_bottom, head_l, head_p, head_n, vdd_track):
        for key, spec in TWIN_LAYERS.items():
            sheet.layers[key] = sheet.layout.layer(*spec)

        # load switches and three ntap columns in one well
        top = active_bottom - SWITCH_DROP
        bottom = top - LOAD_SWITCH_W
        active = units * (LOAD_SWITCH_L + 0.38) + 0.30
        x = snap(head_l + 2.0)
        taps, devices = [], []
        for k in range(3):
            taps.append(x)
            sheet.device("ntap1", {"w": um(1.0), "l": um(LOAD_SWITCH_W)}, x, bottom)
            x += 1.0 + TAP_GAP
            if k < 2:
                devices.append(switch(sheet, "pmosHV", units * LOAD_SWITCH_W, LOAD_SWITCH_L, units, x, bottom))
                x += active + TAP_GAP
        well = (taps[0] - 0.62, bottom - 0.62, taps[-1] + 1.62, top + 1.0)
        sheet.box("nwell", *well)
        sheet.box("tgo", *well)

        # sources and ties to vdd, drains up to their own bars
        drain_y = top + 1.3
        source_y = bottom - 0.7
        drain_bars = []
        for device in devices:
            _, _, drains = strap(sheet, device, drain_y)
            sheet.hline("m2", drains[0] - 0.3, drains[-1] + 0.3, drain_y, 0.6)
            drain_bars.append(drains)
        for tx in taps:
            sheet.box("m1", tx + 0.08, source_y, tx + 0.92, bottom + 1.0)
        sheet.hline("m1", taps[0] + 0.08, taps[-1] + 0.92, source_y, 0.6)
        track = vdd_track(source_y)
        sheet.jumper(source_y, taps[0] + 0.5, track, via_from=False, width=0.6)

        # enlb gate bar, out to the right
        gate_y = top + 0.40
        gate_end = taps[-1] + 2.0
        sheet.hline("m2", devices[0]["contact"] - 0.2, gate_end + 0.2, gate_y, 0.5)
        via2(sheet, gate_end, gate_y)
        self.enlb = (gate_end, gate_y)

        # tp and tn from the upper RS heads in Metal3
        x_p, y_p = head_p
        x_n, y_n = head_n
        stack(sheet, x_p, y_p)
        route(sheet, [(x_p, y_p), (x_p, drain_y), (drain_bars[0][0], drain_y)])
        via2(sheet, drain_bars[0][0], drain_y)
        tn_x = x_n - 0.8
        sheet.hline("m1", tn_x - 0.17, x_n, y_n, 0.4)
        stack(sheet, tn_x, y_n)
        route(sheet, [(tn_x, y_n), (tn_x, drain_y + 1.0), (drain_bars[1][0], drain_y + 1.0),
                      (drain_bars[1][0], drain_y)])
        via2(sheet, drain_bars[1][0], drain_y)

    def draw_tail(self, sheet, units, tail_left, tail_y, vbn_track):
        half, rest = self.split(units)
        top = tail_y - 2.3
        drain_y = tail_y - 1.0
        gate_y = top + 0.40

        # RTS over RTD at the left of the stripe
        rt_top = tail_y - 1.5
        width_s, width_d = rest * RT_W_UNIT, half * RT_W_UNIT
        rt_l, rt_r = sheet.bar(width_s, RT_LENGTH, tail_left + 0.43, rt_top - width_s)
        sheet.bar(width_d, RT_LENGTH, tail_left + 0.43, rt_top - width_s - 0.3 - width_d)
        rts_y = rt_top - width_s / 2
        rtd_y = rt_top - width_s - 0.3 - width_d / 2
        rt_bottom = rt_top - width_s - 0.3 - width_d

        # XSTS, XSTD, XMTS, XMTD left to right
        x = tail_left + RT_LENGTH + 0.86 + 2.0 + 0.7
        foot = switch(sheet, "nmosHV", rest * FOOT_SWITCH_W, SWITCH_L, rest, x, top - FOOT_SWITCH_W)
        x = foot["right"] + DEVICE_GAP + 0.7
        head = switch(sheet, "nmosHV", half * TAIL_SWITCH_W, SWITCH_L, half, x, top - TAIL_SWITCH_W)
        x = head["right"] + DEVICE_GAP
        rest_tail = mos(sheet, "nmosHV", rest * TAIL_W_UNIT, TAIL_L, rest, x, top - TAIL_W_UNIT)
        x += rest * (TAIL_L + 0.38) + 0.30 + DEVICE_GAP
        half_tail = mos(sheet, "nmosHV", half * TAIL_W_UNIT, TAIL_L, half, x, top - TAIL_W_UNIT)
        x += half * (TAIL_L + 0.38) + 0.30

        foot_y, _, foot_drains = strap(sheet, foot, drain_y)
        head_y, head_sources, head_drains = strap(sheet, head, tail_y)
        us_y, us_sources, tail_drains = strap(sheet, rest_tail, tail_y, gate_vias=True)
        ts_y, ts_sources, td_drains = strap(sheet, half_tail, drain_y, gate_vias=True)

        # ub from the XSTS drains to the right head of RTS
        sheet.hline("m2", rt_r - 0.3, foot_drains[-1] + 0.3, drain_y, 0.6)
        sheet.vline("m1", rt_r, rts_y, drain_y + 0.2, 0.3)
        sheet.via1(rt_r, drain_y)

        # td from the XSTD sources to the XMTD drains
        sheet.hline("m2", td_drains[0] - 0.3, td_drains[-1] + 0.3, drain_y, 0.6)
        td_x = head_sources[len(head_sources) // 2]
        stack(sheet, td_x, head_y)
        route(sheet, [(td_x, head_y), (td_drains[0], head_y), (td_drains[0], drain_y)])
        via2(sheet, td_drains[0], drain_y)

        # us and ts under the row to the left heads of RTS and RTD
        us_x = us_sources[len(us_sources) // 2]
        ts_x = ts_sources[len(ts_sources) // 2]
        low_us, low_ts = us_y - 1.0, us_y - 1.9
        stack(sheet, us_x, us_y)
        route(sheet, [(us_x, us_y), (us_x, low_us), (rt_l, low_us), (rt_l, rts_y)])
        stack(sheet, rt_l, rts_y)
        stack(sheet, ts_x, ts_y)
        route(sheet, [(ts_x, ts_y), (ts_x, low_ts), (rt_l - 1.0, low_ts), (rt_l - 1.0, rtd_y)])
        stack(sheet, rt_l - 1.0, rtd_y)
        sheet.hline("m1", rt_l - 1.17, rt_l, rtd_y, 0.4)

        # vss on the XSTS sources and the right head of RTD
        bottom = min(rt_bottom - 0.4, foot_y - 0.3, low_ts - 0.3) - 0.5
        sheet.hline("m1", rt_r - 0.15, foot["strips"][0], foot_y, 0.6)
        sheet.vline("m1", rt_r, bottom - 0.5, rtd_y, 0.3)

        # ent gate bar, vbn gate bar out to its track
        sheet.hline("m2", foot["contact"] - 0.2, head["contact"] + 0.2, gate_y, 0.5)
        via2(sheet, foot["contact"], gate_y)
        self.ent = (foot["contact"], gate_y)
        gate_end = x + 1.0
        sheet.hline("m2", rest_tail["gates"][0] - 0.3, gate_end, gate_y, 0.5)
        sheet.jumper(gate_y, gate_end, vbn_track(gate_y))
        return head_drains + tail_drains, bottom

    def draw_pins(self, sheet, width):
        # Bring ent and enlb up in Metal3 to short Metal2 stubs at the top edge.
        pins = []
        for net, x, (x_end, y_end) in (("ent", PIN_X, self.ent), ("enlb", width - PIN_X, self.enlb)):
            sheet.vline("m2", x, -1.6, 0.0, PIN_WIDTH)
            via2(sheet, x, -1.2)
            route(sheet, [(x, -1.2), (x, y_end), (x_end, y_end)])
            pins.append((net, x, PIN_WIDTH))
        return pins


def draw_gm_twin(layout, name, units, re):
    return draw_gm_cell(layout, name, units, re, twin=Twin())


if __name__ == "__main__":
    KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
    sys.path += [KIT + "/libs.tech/klayout/python",
                 KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
    import sg13g2_pycell_lib  # noqa: F401

    write_test_gds(draw_gm_twin, "gm_twin")
