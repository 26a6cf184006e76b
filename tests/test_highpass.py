"""High-pass corner of the servo mode"""

import numpy
import pytest

from mbagmc import measure


def band(corner, low_pass=1e6):
    frequency = numpy.logspace(1, 7, 241)
    s = 1j * frequency
    return frequency, numpy.abs((s / corner) / (1 + s / corner) / (1 + s / low_pass))


def test_first_order_corner_is_found():
    for corner in (300.0, 500.0, 1500.0):
        found = measure.highpass_hz(*band(corner))
        print(f"{corner:g} Hz read as {found:.2f} Hz")
        assert found == pytest.approx(corner, rel=0.01)


def test_corner_tells_a_factor_of_two():
    assert measure.highpass_hz(*band(1000.0)) > 1.9 * measure.highpass_hz(*band(500.0))


def test_a_low_pass_alone_has_no_corner():
    frequency = numpy.logspace(1, 7, 241)
    magnitude = numpy.abs(1 / (1 + 1j * frequency / 1e6))
    with pytest.raises(measure.MeasureError):
        measure.highpass_hz(frequency, magnitude)


def test_garbled_input_fails():
    frequency, magnitude = band(500.0)
    with pytest.raises(measure.MeasureError):
        measure.highpass_hz(frequency[::-1], magnitude)
    with pytest.raises(measure.MeasureError):
        measure.highpass_hz(frequency, -magnitude)
    with pytest.raises(measure.MeasureError):
        measure.highpass_hz(frequency[:1], magnitude[:1])
