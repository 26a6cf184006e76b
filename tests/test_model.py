"""Model bench measurements against known answers"""

import math
import re

import numpy
import pytest

from mbagmc import measure, model, spice


def pair_current(voltage, tail, degeneration, temp=27.0):
    """Tanh pair behind degeneration, solved by bisection on v_x."""
    vt = model.thermal_voltage(temp)
    low = numpy.full_like(voltage, -1.0)
    high = numpy.full_like(voltage, 1.0)
    for _ in range(80):
        middle = 0.5 * (low + high)
        residual = middle + 2 * degeneration * 0.5 * tail * numpy.tanh(middle / (2 * vt)) - voltage
        low = numpy.where(residual < 0, middle, low)
        high = numpy.where(residual < 0, high, middle)
    return 0.5 * tail * numpy.tanh(0.5 * (low + high) / (2 * vt))


SWEEP = numpy.round(numpy.arange(-200, 201) * 1e-3, 9)


# degeneration from G and I_T

def test_degeneration_recovers_known_resistor():
    vt = model.thermal_voltage(27.0)
    transconductance = 1 / (2 * 3390 + 4 * vt / 84e-6)
    assert model.degeneration(transconductance, 84e-6, 27.0) == pytest.approx(3390, rel=1e-9)


def test_degeneration_follows_temperature():
    transconductance = 1 / (2 * 3000 + 4 * model.thermal_voltage(-40.0) / 52e-6)
    assert model.degeneration(transconductance, 52e-6, -40.0) == pytest.approx(3000, rel=1e-9)
    assert model.degeneration(transconductance, 52e-6, 85.0) < 3000


def test_degeneration_matches_swept_pair():
    current = pair_current(SWEEP, 84e-6, 3390)
    transconductance = model.slope_at_zero(SWEEP, current)
    assert model.degeneration(transconductance, 84e-6, 27.0) == pytest.approx(3390, rel=1e-4)


def test_degeneration_refuses_impossible_input():
    bare = 84e-6 / (4 * model.thermal_voltage(27.0))
    for transconductance, tail in ((1.2 * bare, 84e-6), (0.0, 84e-6), (125e-6, -84e-6), (math.nan, 84e-6)):
        with pytest.raises(measure.MeasureError):
            model.degeneration(transconductance, tail, 27.0)


# slope about zero

def test_slope_of_a_line():
    assert model.slope_at_zero(SWEEP, 125e-6 * SWEEP + 3e-6) == pytest.approx(125e-6, rel=1e-9)
    assert model.slope_at_zero(SWEEP, -125e-6 * SWEEP) == pytest.approx(-125e-6, rel=1e-9)


def test_slope_needs_zero_inside():
    with pytest.raises(measure.MeasureError):
        model.slope_at_zero(SWEEP[210:], SWEEP[210:])
    with pytest.raises(measure.MeasureError):
        model.slope_at_zero(SWEEP[::-1], SWEEP)


# HD3 of a swept transfer

def test_hd3_of_a_cubic():
    linear, cubic, peak = 1e-4, -0.3e-4, 0.1
    expected = 20 * math.log10(abs(cubic) * peak ** 2 / 4 / (linear + 3 * cubic * peak ** 2 / 4))
    current = linear * SWEEP + cubic * SWEEP ** 3 + 2e-6 * SWEEP ** 2
    assert model.hd3_dbc(SWEEP, current, peak) == pytest.approx(expected, abs=1e-6)


def test_hd3_grows_12_db_per_doubling():
    current = 1e-4 * SWEEP - 1e-6 * SWEEP ** 3
    assert model.hd3_dbc(SWEEP, current, 0.1) - model.hd3_dbc(SWEEP, current, 0.05) == pytest.approx(12.04, abs=0.01)


def test_hd3_of_bare_tanh_matches_fft():
    phase = 2 * math.pi * numpy.arange(4096) / 4096
    spectrum = numpy.fft.rfft(numpy.tanh(0.1 * 125e-6 / 42e-6 * numpy.cos(phase)))
    expected = 20 * math.log10(abs(spectrum[3]) / abs(spectrum[1]))
    current = 42e-6 * numpy.tanh(SWEEP * 125e-6 / 42e-6)
    assert model.hd3_dbc(SWEEP, current, 0.1) == pytest.approx(expected, abs=0.01)


def test_hd3_of_degenerated_pair_lies_far_below_bare_tanh():
    current = pair_current(SWEEP, 84e-6, 3390)
    assert model.hd3_dbc(SWEEP, current, 0.1) < -55


def test_hd3_refuses_short_or_garbled_sweep():
    with pytest.raises(measure.MeasureError):
        model.hd3_dbc(SWEEP[100:300], SWEEP[100:300], 0.2)
    with pytest.raises(measure.MeasureError):
        model.hd3_dbc(SWEEP[::-1], SWEEP, 0.1)
    with pytest.raises(measure.MeasureError):
        model.hd3_dbc(SWEEP, numpy.full_like(SWEEP, numpy.nan), 0.1)
    with pytest.raises(measure.MeasureError):
        model.hd3_dbc(SWEEP, numpy.zeros_like(SWEEP), 0.1)


# two-tone IM3

TIME = numpy.linspace(0, 100e-6, 50001)


def two_tone(first, second, lower, upper):
    tones = first * numpy.sin(2 * math.pi * 200e3 * TIME) + second * numpy.sin(2 * math.pi * 250e3 * TIME + 0.3)
    products = lower * numpy.sin(2 * math.pi * 150e3 * TIME + 1.1) + upper * numpy.cos(2 * math.pi * 300e3 * TIME)
    return tones + products


def test_im3_of_known_products():
    signal = two_tone(0.05, 0.05, 0.05e-3, 0.025e-3)
    assert model.im3_dbc(TIME, signal, 200e3, 250e3, 60e-6, 100e-6) == pytest.approx(-60.0, abs=0.01)


def test_im3_takes_worse_product_in_either_order():
    low_first = model.im3_dbc(TIME, two_tone(0.05, 0.05, 0.05e-3, 0.005e-3), 200e3, 250e3, 60e-6, 100e-6)
    high_first = model.im3_dbc(TIME, two_tone(0.05, 0.05, 0.005e-3, 0.05e-3), 200e3, 250e3, 60e-6, 100e-6)
    assert low_first == pytest.approx(-60.0, abs=0.01)
    assert high_first == pytest.approx(-60.0, abs=0.01)


def test_im3_is_against_weaker_tone():
    weaker_second = model.im3_dbc(TIME, two_tone(0.1, 0.05, 0.05e-3, 0.0), 200e3, 250e3, 60e-6, 100e-6)
    weaker_first = model.im3_dbc(TIME, two_tone(0.05, 0.1, 0.05e-3, 0.0), 200e3, 250e3, 60e-6, 100e-6)
    assert weaker_second == pytest.approx(-60.0, abs=0.01)
    assert weaker_first == pytest.approx(-60.0, abs=0.01)


def test_im3_refuses_missing_tone_or_bad_pair():
    with pytest.raises(measure.MeasureError):
        model.im3_dbc(TIME, two_tone(0.05, 0.0, 1e-5, 1e-5), 200e3, 250e3, 60e-6, 100e-6)
    with pytest.raises(measure.MeasureError):
        model.im3_dbc(TIME, two_tone(0.05, 0.05, 1e-5, 1e-5), 250e3, 200e3, 60e-6, 100e-6)
    with pytest.raises(measure.MeasureError):
        model.im3_dbc(TIME[::-1], two_tone(0.05, 0.05, 1e-5, 1e-5), 200e3, 250e3, 60e-6, 100e-6)


# compression of a swept transfer

WIDE = numpy.round(numpy.arange(-500, 501) * 1e-3, 9)


def test_compression_of_a_cubic_matches_closed_form():
    # i = v - a v^3 gives a fundamental of v (1 - 3 a v^2 / 4)
    cubic = 1.0
    current = WIDE - cubic * WIDE ** 3
    expected = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / (3 * cubic))
    assert model.compression_peak(WIDE, current) == pytest.approx(expected, rel=1e-3)


def test_compression_of_degenerated_pair_beats_bare_pair():
    fine = numpy.round(numpy.arange(-2000, 2001) * 1e-4, 9)
    bare = model.compression_peak(fine, pair_current(fine, 84e-6, 0.0))
    degenerated = model.compression_peak(WIDE, pair_current(WIDE, 84e-6, 3390))
    assert degenerated > 4 * bare


def test_compression_refuses_a_line():
    with pytest.raises(measure.MeasureError):
        model.compression_peak(WIDE, 1e-4 * WIDE)


# noise fit

def test_noise_fit_recovers_white_level_and_corner():
    frequency = 10 ** numpy.arange(2, 7.01, 0.1)
    density = 13.8e-9 * numpy.sqrt(1 + 630 / frequency)
    white, corner = model.fit_noise(frequency, density)
    assert white == pytest.approx(13.8e-9, rel=1e-6)
    assert corner == pytest.approx(630, rel=1e-6)


def test_noise_fit_refuses_falling_floor():
    frequency = 10 ** numpy.arange(2, 7.01, 0.1)
    with pytest.raises(measure.MeasureError):
        model.fit_noise(frequency, 1e-9 * numpy.sqrt(frequency))


# model decks

def test_model_deck_needs_compiled_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", tmp_path / "missing.osdi")
    setup = spice.Setup(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)
    with pytest.raises(spice.SimulationError):
        model.model_deck(setup, "title", {}, ".control\n.endc")


def test_every_model_cell_has_its_twin():
    section = spice.subcircuit(model.CHANNEL.read_text(), "biquad_model")[0].lower()
    cells = re.findall(r"(?m)^n(\w+)\s+((?:\S+\s+){5})gm_units(\d)\s*$", section)
    assert len(cells) == 4
    for name, nodes, units in cells:
        nodes = " ".join(nodes.split())
        assert re.search(rf"(?m)^n{name}t\s+{nodes}\s+gm_twin{units}\s*$", section)
        assert re.search(rf"(?m)^x{name}t\s+{nodes}\s+twin_off\s+c_in={{off_in{units}}}\s+c_out={{off_out{units}}}\s*$",
                         section)
