"""Datasheet reductions against hand-worked cases"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


# least, typical and greatest

def test_reduce_single_value_per_corner():
    found = datasheet.reduce_row([("tt", 1.02), ("slow_cold", 0.97), ("fast_hot", 0.99)])
    assert found["least"] == ("slow_cold", 0.97)
    assert found["greatest"] == ("tt", 1.02)
    assert found["typical"] == (1.02, 1.02)


def test_reduce_samples_give_typical_range():
    entries = [("tt sample 1", 1.03), ("tt sample 2", 0.97), ("fast_hot sample 1", 0.99), ("slow_cold sample 4", 0.95)]
    found = datasheet.reduce_row(entries)
    assert found["typical"] == (0.97, 1.03)
    assert found["least"] == ("slow_cold sample 4", 0.95)


def test_reduce_statistic_where():
    found = datasheet.reduce_row([("tt, sigma of 30 samples", 10.5), ("fast_hot, sigma of 30 samples", 12.5)])
    assert found["typical"] == (10.5, 10.5)
    assert found["greatest"][1] == 12.5


def test_reduce_without_typical_corner():
    assert datasheet.reduce_row([("slow_cold", 1.0)])["typical"] is None


def test_reduce_refuses_empty_row():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.reduce_row([])


# trim quantisation

def test_half_step_takes_larger_neighbour():
    cutoffs = {0: 1.18, 1: 1.09, 2: 1.02, 3: 0.96}
    assert datasheet.half_step(cutoffs, 2) == pytest.approx(0.035)


def test_half_step_at_end_of_range():
    cutoffs = {0: 0.97, 1: 0.90, 2: 0.84}
    assert datasheet.half_step(cutoffs, 0) == pytest.approx(0.035)


def test_half_step_needs_held_code():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.half_step({0: 1.0, 1: 0.9}, 5)


# limits and values

def test_limit_text():
    assert datasheet.limit_text({"min": 0.95, "max": 1.05, "unit": "MHz"}) == "0.95 to 1.05 MHz"
    assert datasheet.limit_text({"min": -0.5, "max": 0.5, "unit": "dB"}) == "±0.5 dB"
    assert datasheet.limit_text({"max": 40, "unit": "uVrms", "stretch": True}) == "at most 40 µVrms (stretch)"
    assert datasheet.limit_text({"min": 55, "unit": "deg"}) == "at least 55°"
    assert datasheet.limit_text({"stretch": True}) == "none (reported)"


def test_read_values_refuses_blank(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncutoff,tt,,MHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_spice_value_with_parameters():
    names = {"units": 8.0, "rw": 4e-6, "re": 3390.0}
    assert datasheet.spice_value("{units*10u}", names) == pytest.approx(80e-6)
    assert datasheet.spice_value("{(re-20)/260*rw}", names) == pytest.approx(3370 / 260 * 4e-6)
    assert datasheet.spice_value("20.97p", names) == pytest.approx(20.97e-12)


# servo mode beside the default mode

def test_servo_span_gives_both_ends_in_either_order():
    corners = ["tt", "slow_cold", "fast_hot"]
    values = {"a": [("tt", 42.0, "", ""), ("slow_cold", 37.7, "", ""), ("fast_hot", 45.4, "", "")],
              "b": [("fast_hot", 45.4, "", ""), ("tt", 42.0, "", ""), ("slow_cold", 37.7, "", "")]}
    for name in ("a", "b"):
        text = datasheet.span_text(values, name, corners)
        print(text)
        assert text.startswith("37.7 (slow_cold) to 45.4 (fast_hot)")
    assert datasheet.span_text(values, None, corners) == "none"


def test_servo_span_needs_its_row():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.span_text({}, "servo_noise_10k", ["tt"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.span_text({"a": [("crossing", 1.0, "", "")]}, "a", ["tt"])


# 2 MHz mode beside the 1 MHz mode

def test_wide_pairs_name_configured_rows():
    rows = {spec["name"] for spec in datasheet.load_config(ROOT / "signoff/mbagmc.toml")["spec"]}
    for _, narrow, wide, _ in datasheet.WIDE_PAIRS:
        assert narrow in rows
        assert wide in rows
