"""Every npn13G2 of the channel has its VCE probe"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mbagmc import netlist, spice

LEAVES = ["gm_cell", "cmfb_amp", "cap_array", "trim_driver", "mode_driver", "out_buffer", "bias_core", "dc_servo", "gm_twin", "cmfb_twin", "bw_driver"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
MODELS = KIT / "models"


def leaf_netlist(folder):
    path = folder / "cells.spice"
    path.write_text("\n".join((spice.ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAVES))
    return path


def test_probe_names_follow_hierarchy(tmp_path):
    probes = netlist.npn_probes(leaf_netlist(tmp_path), "xdut")
    names = [name for name, _, _ in probes]
    print(f"{len(names)} npn13G2 probes")
    assert len(names) == len(set(names))
    assert any(name.startswith("xdut.xb1.xgin.") for name in names)
    assert any(name.startswith("xdut.xb2.xgfw.") for name in names)
    assert any(name.startswith("xdut.xbuf.") for name in names)
    assert any(name.startswith("xdut.xbias.") for name in names)


def test_probe_parser_on_a_small_hierarchy(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt pair a b e vss\nXQ1 a b e vss npn13G2 Nx=1\nXQ2 b\n+ a e vss npn13G2\n.ends pair\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt top p q vss\nX1 p q mid vss pair\nX2 mid p 0 vss pair   ; second copy\n.ends top\n")
    probes = netlist.npn_probes(leaf, "xdut", top="top", levels=[top])
    assert probes == [("xdut.x1.xq1", "p", "xdut.mid"), ("xdut.x1.xq2", "q", "xdut.mid"),
                      ("xdut.x2.xq1", "xdut.mid", "0"), ("xdut.x2.xq2", "p", "0")]


def test_probe_parser_refuses_a_wrong_port_count(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt pair a b e vss\nXQ1 a b e vss npn13G2\n.ends pair\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt top p q vss\nX1 p q vss pair\n.ends top\n")
    with pytest.raises(netlist.NetlistError):
        netlist.npn_probes(leaf, "xdut", top="top", levels=[top])


def test_worst_vce_needs_every_probe():
    probes = [("a", "1", "0"), ("b", "2", "0")]
    assert netlist.worst_vce({"vce_0": 1.2, "vce_1": 0.9}, probes) == ("a", 1.2)
    assert netlist.worst_vce({"vce_0": 0.9, "vce_1": 1.2}, probes) == ("b", 1.2)
    with pytest.raises(netlist.NetlistError):
        netlist.worst_vce({"vce_0": 1.2}, probes)


@pytest.mark.skipif(shutil.which("ngspice") is None or not MODELS.exists(), reason="needs ngspice and the kit")
def test_every_npn_in_the_expanded_channel_has_a_probe(tmp_path):
    print("expanding the channel in ngspice")
    cells = leaf_netlist(tmp_path)
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    assert osdi, "the kit has no OSDI devices"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    deck = tmp_path / "expand.sp"
    libs = [f".lib {MODELS}/corner{part}.lib {section}" for part, section in
            (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"))]
    levels = [f'.include "{spice.ROOT / level}"' for level in spice.LEVELS]
    deck.write_text("\n".join(["expand channel", *libs, f'.include "{cells}"', *levels,
                               "XDUT inp inn outp outn trim0 trim1 trim2 servo bw vdd 0 mbagmc",
                               ".control", "listing expand", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    expanded = {}
    for line in done.stdout.lower().splitlines():
        words = re.sub(r"^\s*\d+\s*:\s*", "", line).split()
        if words and words[0].startswith("q."):
            expanded[words[0]] = words[1:4]
    probes = netlist.npn_probes(cells, "xdut")
    assert expanded, "ngspice listed no bipolar device"
    assert len(expanded) == len(probes)
    for name, collector, emitter in probes:
        device = f"q.{name}.qnpn13g2"
        assert device in expanded
        assert expanded[device][0] == collector
        assert expanded[device][2] == emitter
