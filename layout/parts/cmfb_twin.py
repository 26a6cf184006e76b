# cmfb_twin layout

import os
import sys

sys.path.append(os.path.dirname(os.path.abspath(__file__)))

import pya

from cmfb_amp import (CMFB_LL, CMFB_LOAD_RES_BENDS, CMFB_LOAD_RES_L, CMFB_PAIR_L, CMFB_PAIR_W, CMFB_RPPD_W,
                      CMFB_TAIL_L, CMFB_TAIL_RES_BENDS, CMFB_TAIL_RES_L, CMFB_TAIL_W, CMFB_WL, cmfb_connect,
                      cmfb_draw_resistor, cmfb_leg, draw_cmfb_amp, write_test_gds)
from gm_cell import Sheet, mos, snap, um
from gm_twin import TWIN_LAYERS, route, stack, strap, switch, via2

# schematic sizes, cells/cmfb_twin.spice
SINK_SWITCH_W = 2.0      # XST3
SINK_SWITCH_L = 0.45
DIODE_SWITCH_W = 80.0    # XSD3
DIODE_SWITCH_L = 0.45
DIODE_SWITCH_NG = 8

# drawing choices
DEVICE_GAP = 1.5
TAP_GAP = 0.8
WELL_SPACE = 1.5
LANE_CLEAR = 2.0         # from the vcmfb lane to the sink's first finger
PIN_STEP = 1.5
ROOM = 3.0               # extra width left of the vdd lane for the ent and enlb pins


class CmfbTwin:
    room = ROOM

    def draw(self, drawer, channel_a, channel_b, channel_c, pair_y, n_top, vcmfb_x, drive_lane, edge):
        sheet = Sheet(drawer.layout, drawer.cell)
        for key, spec in TWIN_LAYERS.items():
            sheet.layers[key] = drawer.layout.layer(*spec)
        self.sheet = sheet
        self.drive_y = channel_b.y("drive")
        self.ent_x = edge + 0.3
        self.enlb_x = self.ent_x + PIN_STEP
        vdd_x = edge + ROOM + 1.0
        self.draw_sink(sheet, drawer, channel_a, channel_b, pair_y, n_top, vcmfb_x)
        return self.draw_diode(sheet, drawer, channel_c, drive_lane, vdd_x)

    def draw_sink(self, sheet, drawer, channel_a, channel_b, pair_y, n_top, vcmfb_x):
        # XST3, XM3 (a copy of XM2), XMT3, a tie and XRT3 beside the pair
        gate_y = n_top + 0.40
        drain_y = n_top + 1.30
        x = snap(vcmfb_x + LANE_CLEAR)
        switch_device = switch(sheet, "nmosHV", SINK_SWITCH_W, SINK_SWITCH_L, 1, x, n_top - SINK_SWITCH_W)
        x = switch_device["right"] + DEVICE_GAP
        copy = mos(sheet, "nmosHV", CMFB_PAIR_W, CMFB_PAIR_L, 2, x, n_top - CMFB_PAIR_W / 2)
        copy_right = x + 2 * (CMFB_PAIR_L + 0.38) + 0.30
        x = copy_right + 2.0
        sink = mos(sheet, "nmosHV", CMFB_TAIL_W, CMFB_TAIL_L, 1, x, n_top - CMFB_TAIL_W)
        sink_right = x + CMFB_TAIL_L + 0.38 + 0.30
        tap_x = snap(sink_right + 2.5)
        sheet.device("ptap1", {"w": um(1.0), "l": um(CMFB_PAIR_W / 2)}, tap_x, pair_y)

        # x3 from the switch to the copy's drain, drive down to channel b
        drive_y, _, x3_strips = strap(sheet, switch_device, drain_y)
        s3_y, s3_sources, copy_drains = strap(sheet, copy, drain_y, gate_vias=True)
        sheet.hline("m2", x3_strips[0] - 0.3, copy_drains[0] + 0.3, drain_y, 0.6)
        cmfb_connect(drawer, channel_b, "drive", switch_device["strips"][0], drive_y)

        # s3 from the copy's sources to the sink's drain, t3 up to XRT3
        t3_y, _, t3_strips = strap(sheet, sink, drain_y, gate_vias=True)
        s3_strip = sink["strips"][0]
        sheet.hline("m1", s3_sources[0] - 0.15, s3_strip + 0.15, s3_y, 0.6)
        sheet.vline("m1", s3_strip, s3_y, t3_y, 0.3)

        # vcm and vbn gates up to channel a
        sheet.hline("m2", copy["gates"][0] - 0.3, copy_right + 0.8, gate_y, 0.5)
        cmfb_connect(drawer, channel_a, "vcm", copy_right + 0.5, gate_y, via=False)
        cmfb_connect(drawer, channel_a, "vbn", sink["gates"][0], gate_y, via=False)

        # XRT3 on its side, heads left, the upper one level with the drain bars
        leg = cmfb_leg("rppd", CMFB_RPPD_W, CMFB_TAIL_RES_L, CMFB_TAIL_RES_BENDS)
        first, last, outline = cmfb_draw_resistor(drawer, "rppd", CMFB_RPPD_W, leg, CMFB_TAIL_RES_BENDS,
                                                  tap_x + 1.0 + DEVICE_GAP, drain_y + 0.5, pya.DTrans.R270)
        upper, lower = sorted((first, last), key=lambda head: -head.center().y)
        if upper.center().x > outline.center().x:
            raise RuntimeError("XRT3 heads drawn on the right")
        head_x = upper.center().x
        sheet.hline("m2", t3_strips[0] - 0.3, head_x + 0.3, drain_y, 0.6)
        sheet.vline("m2", head_x, upper.center().y, drain_y, 0.6)
        sheet.via1(head_x, upper.center().y)
        sheet.hline("m1", tap_x + 0.5, lower.center().x, lower.center().y, 0.6)
        cmfb_connect(drawer, channel_b, "vss", tap_x + 0.5, pair_y + 1.0)
        self.sink_right = outline.right

        # ent in Metal3 from the switch gate
        via2(sheet, switch_device["contact"], gate_y)
        self.ent = (switch_device["contact"], gate_y)

    def draw_diode(self, sheet, drawer, channel_c, drive_lane, vdd_x):
        # XMD3 under the drive lane of XRO, then XRD3 and XSD3, all below channel c
        top = channel_c.bottom - 3.0
        drain_y = top + 1.30
        lane_x, lane_y = drive_lane
        diode_x = snap(lane_x - 0.15)
        diode_h = CMFB_WL / 2
        diode = mos(sheet, "pmosHV", CMFB_WL, CMFB_LL, 2, diode_x, top - diode_h)
        diode_right = diode_x + 2 * (CMFB_LL + 0.38) + 0.30
        tap1_x = snap(diode_x - TAP_GAP - 1.0)
        sheet.device("ntap1", {"w": um(1.0), "l": um(diode_h)}, tap1_x, top - diode_h)
        well = (tap1_x - 0.62, top - diode_h - 0.62, diode_right + 0.62, top + 1.0)
        sheet.box("nwell", *well)
        sheet.box("tgo", *well)

        # diode: the outer strips and the gate on drive, the middle strip on d3
        _, _, d3_strips = strap(sheet, diode, drain_y)
        drive_strip = diode["strips"][0]
        sheet.vline("m1", drive_strip, top - 0.3, top + 0.6, 0.3)
        sheet.hline("m1", drive_strip - 0.15, diode["gates"][0], top + 0.40, 0.4)
        stack(sheet, drive_strip, top - 2.0)
        mid_y = (lane_y + self.drive_y) / 2
        via2(sheet, lane_x, mid_y)
        route(sheet, [(lane_x, mid_y), (lane_x, top - 2.0), (drive_strip, top - 2.0)])
        cmfb_connect(drawer, channel_c, "vdd", tap1_x + 0.5, top - 1.0)

        # XRD3 heads up, d3 on its left head and sw3 on its right
        leg = cmfb_leg("rppd", CMFB_RPPD_W, CMFB_LOAD_RES_L, CMFB_LOAD_RES_BENDS)
        first, last, outline = cmfb_draw_resistor(drawer, "rppd", CMFB_RPPD_W, leg, CMFB_LOAD_RES_BENDS,
                                                  well[2] + WELL_SPACE, top + 0.5, pya.DTrans.M0)
        left_head, right_head = sorted((first, last), key=lambda head: head.center().x)
        for head in (left_head, right_head):
            x, y = head.center().x, head.center().y
            sheet.vline("m2", x, y, drain_y, 0.6)
            sheet.via1(x, y)
        sheet.hline("m2", d3_strips[0] - 0.3, left_head.center().x + 0.3, drain_y, 0.6)

        # XSD3 and its ties, sources to vdd
        x = snap(outline.right + WELL_SPACE + 0.62)
        taps = [x]
        x += 1.0 + TAP_GAP
        device = switch(sheet, "pmosHV", DIODE_SWITCH_W, DIODE_SWITCH_L, DIODE_SWITCH_NG, x,
                        top - DIODE_SWITCH_W / DIODE_SWITCH_NG)
        taps.append(snap(device["right"] + TAP_GAP))
        bottom = device["bottom"]
        for tx in taps:
            sheet.device("ntap1", {"w": um(1.0), "l": um(DIODE_SWITCH_W / DIODE_SWITCH_NG)}, tx, bottom)
        well = (taps[0] - 0.62, bottom - 0.62, taps[-1] + 1.62, top + 1.0)
        sheet.box("nwell", *well)
        sheet.box("tgo", *well)
        source_y, _, sw3_strips = strap(sheet, device, drain_y)
        sheet.hline("m2", right_head.center().x - 0.3, sw3_strips[-1] + 0.3, drain_y, 0.6)
        for tx in taps:
            sheet.box("m1", tx + 0.08, source_y, tx + 0.92, bottom + 1.0)
        sheet.hline("m1", taps[0] + 0.08, vdd_x, source_y, 0.6)
        sheet.via1(vdd_x, source_y)

        # enlb in Metal3 from the switch gate
        via2(sheet, device["contact"], top + 0.40)
        self.enlb = (device["contact"], top + 0.40)
        return source_y

    def draw_pins(self, port, y_top):
        # Bring ent and enlb up in Metal3 to short Metal2 stubs at the top edge.
        for net, x, (x_end, y_end) in (("ent", self.ent_x, self.ent), ("enlb", self.enlb_x, self.enlb)):
            port(net, x, y_top - 1.6)
            via2(self.sheet, x, y_top - 1.2)
            route(self.sheet, [(x, y_top - 1.2), (x, y_end), (x_end, y_end)])


def draw_cmfb_twin(layout, name):
    return draw_cmfb_amp(layout, name, twin=CmfbTwin())


if __name__ == "__main__":
    write_test_gds(draw_cmfb_twin, "cmfb_twin", sys.argv[1])
