"""Tian probe placement at each cmfb_amp output bar"""

import re
from pathlib import Path

import pytest

from mbagmc import benches, spice

CASE = Path(__file__).parent / "cases" / "flat_section.spice"
TWIN = spice.ROOT / "cells" / "cmfb_twin.spice"


def test_cut_keeps_the_bar_and_adds_the_probe():
    text, point = benches.cut(CASE.read_text(), "xcm1_drive", "cm1", "a")
    print(text)
    assert point == "tian_a"
    assert "XXcm1_XRO xcm1_drive tian_a vss rppd w=2u l=1u" in text
    assert "Vtian_a tian_a cm1 dc 0 ac {tv_a}" in text
    assert "Itian_a 0 tian_a dc 0 ac {ti_a}" in text
    assert len(re.findall(r"(?<!\w)tian_a\b", text)) == 3


def test_cut_finds_a_bar_written_in_either_order():
    text, _ = benches.cut(CASE.read_text(), "xcm2_drive", "cm2", "b")
    assert "XXcm2_XRO xcm2_drive tian_b vss rppd" in text
    assert "Vtian_b tian_b cm2 " in text


def test_cut_refuses_a_missing_or_doubled_bar():
    with pytest.raises(spice.SimulationError):
        benches.cut(CASE.read_text(), "xcm1_s1", "xcm1_s2", "c")
    doubled = CASE.read_text().replace("XXcm1_XRD", "XXcm1_XRX xcm1_drive cm1 vss rppd w=2u l=1u\nXXcm1_XRD")
    with pytest.raises(spice.SimulationError):
        benches.cut(doubled, "xcm1_drive", "cm1", "a")


def test_probes_on_flat_section_and_schematic_biquad(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CASE.read_text() + TWIN.read_text())
    setup = spice.Setup(header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path)
    probes, paths = benches.probed_levels(setup)
    print(probes)
    assert [label for label, _, _ in probes] == ["biquad_1_xcm1", "biquad_1_xcm2", "biquad_2_xcm1", "biquad_2_xcm2"]
    assert probes[0][1:] == ("xdut.xb1.tian_biquad_1_xcm1", "v.xdut.xb1.vtian_biquad_1_xcm1")
    assert probes[2][1:] == ("xdut.xb2.xcm1.tian_biquad_2_xcm1", "v.xdut.xb2.xcm1.vtian_biquad_2_xcm1")
    assert [path.name for path in paths] == ["probed_cells.spice", "biquad_2.spice", "mbagmc.spice"]
    cells = paths[0].read_text()
    biquad_2 = paths[1].read_text()
    assert len(re.findall(r"(?m)^\.subckt cmfb_twin_biquad_2_xcm\d ", cells)) == 2
    assert re.search(r"(?im)^xcm1\s.*\scmfb_twin_biquad_2_xcm1\s*$", biquad_2)
    assert not re.search(r"(?im)\scmfb_(amp|twin)\s*$", biquad_2)


def test_probes_on_schematic_section_in_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    amplifier = CASE.read_text().split(".ends biquad_1\n")[1]
    netlist.write_text((spice.ROOT / "cells" / "biquad_1.spice").read_text() + amplifier + TWIN.read_text())
    setup = spice.Setup(header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path)
    probes, paths = benches.probed_levels(setup)
    print(probes)
    assert probes[0][1:] == ("xdut.xb1.xcm1.tian_biquad_1_xcm1", "v.xdut.xb1.xcm1.vtian_biquad_1_xcm1")
    assert len(probes) == 4
    cells = paths[0].read_text()
    assert re.search(r"(?im)^xcm2\s.*\scmfb_(amp|twin)_biquad_1_xcm2\s*$", cells)
    assert len(re.findall(r"(?m)^\.subckt cmfb_(amp|twin)_", cells)) == 4
