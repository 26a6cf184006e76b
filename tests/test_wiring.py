"""Wiring capacitance of the drawn section for the model"""

import pytest

from mbagmc import model, spice
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_numbers_with_scale_suffixes():
    assert spice.number("2.2128e-14") == pytest.approx(2.2128e-14)
    assert spice.number("40f") == pytest.approx(40e-15)
    assert spice.number("1meg") == pytest.approx(1e6)
    assert spice.number("2pF") == pytest.approx(2e-12)
    with pytest.raises(spice.SimulationError):
        spice.number("f40")


def test_section_wiring_splits_ground_and_across():
    wiring = model.section_wiring(CASES / "wired_section.spice")
    print(wiring)
    # n1p: 300 + 20 fF, n1n: 250 + 30 fF, so 300 fF a side on average
    assert wiring["wire1"] == pytest.approx(300e-15)
    assert wiring["across1"] == pytest.approx(100e-15)
    assert wiring["wire2"] == pytest.approx(110e-15)
    assert wiring["across2"] == pytest.approx(50e-15)


def test_schematic_section_has_no_wiring(tmp_path):
    assert model.section_wiring(spice.ROOT / "cells" / "biquad_1.spice") == {}
    empty = tmp_path / "cells.spice"
    empty.write_text(".subckt gm_cell a b\n.ends gm_cell\n")
    with pytest.raises(spice.SimulationError):
        model.section_wiring(empty)
