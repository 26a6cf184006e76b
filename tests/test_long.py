"""Long-record measurements against known answers"""

import math

import numpy
import pytest

from mbagmc import long, measure

RATE = 20e6
POINTS = 2 ** 16
COHERENT = 327 * RATE / POINTS


def sine(peak, frequency, points=POINTS, rate=RATE, phase=0.3):
    return peak * numpy.cos(2 * math.pi * frequency * numpy.arange(points) / rate + phase)


def white(density, seed, points=POINTS, rate=RATE):
    return numpy.random.default_rng(seed).standard_normal(points) * density * math.sqrt(rate / 2)


# windowed spectrum

def test_coherent_sine_reads_its_peak():
    for peak in (0.1, 0.2):
        frequency, power = long.power_spectrum(sine(peak, COHERENT), RATE)
        assert math.sqrt(2 * long.tone_power(frequency, power, COHERENT)) == pytest.approx(peak, rel=1e-6)


def test_sine_between_bins_reads_its_peak():
    frequency, power = long.power_spectrum(sine(0.1, 100e3), RATE)
    level = math.sqrt(2 * long.tone_power(frequency, power, 100e3))
    assert 20 * math.log10(level / 0.1) == pytest.approx(0.0, abs=0.02)


def test_white_noise_reads_its_density():
    print("white noise of 40 nV/rtHz through the window")
    frequency, power = long.power_spectrum(white(40e-9, 1), RATE)
    density = math.sqrt(numpy.mean(power[10:-10]) / (frequency[1] - frequency[0]))
    assert density == pytest.approx(40e-9, rel=0.03)


def test_spectrum_refuses_garbled_input():
    for samples, rate in ((numpy.full(1024, numpy.nan), RATE), (numpy.ones((64, 64)), RATE),
                          (numpy.ones(32), RATE), (numpy.ones(1024), 0.0)):
        with pytest.raises(measure.MeasureError):
            long.power_spectrum(samples, rate)


def test_tone_near_nyquist_is_refused():
    frequency, power = long.power_spectrum(sine(0.1, COHERENT), RATE)
    with pytest.raises(measure.MeasureError):
        long.tone_power(frequency, power, RATE / 2 - 100.0)


# harmonics and floor

def spectrum_case():
    signal = sine(0.1, COHERENT) + sine(1e-4, 3 * COHERENT, phase=1.1) + sine(1e-5, 5 * COHERENT, phase=2.0)
    return long.power_spectrum(signal + white(40e-9, 2), RATE)


def test_harmonics_read_their_levels():
    found = long.spectrum_figures(*spectrum_case(), COHERENT)
    assert found["fundamental_v"] == pytest.approx(0.1, rel=1e-4)
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert found["hd5_dbc"] == pytest.approx(-80.0, abs=1.0)
    assert found["hd2_dbc"] < -85
    assert found["thd_dbc"] == pytest.approx(10 * math.log10(1e-6 + 1e-8), abs=0.1)
    assert found["sfdr_db"] == pytest.approx(60.0, abs=0.1)


def test_floor_reads_the_noise_alone():
    found = long.spectrum_figures(*spectrum_case(), COHERENT)
    assert found["floor_v_rthz"] == pytest.approx(40e-9, rel=0.05)
    expected = 10 * math.log10(0.1 ** 2 / 2 / ((40e-9) ** 2 * (1e6 - 10e3)))
    assert found["snr_db"] == pytest.approx(expected, abs=0.4)


def test_spectrum_figures_need_a_fundamental():
    frequency, power = long.power_spectrum(white(40e-9, 3), RATE)
    with pytest.raises(measure.MeasureError):
        long.spectrum_figures(frequency, numpy.zeros_like(power), COHERENT)
    with pytest.raises(measure.MeasureError):
        long.spectrum_figures(frequency[:100], power, COHERENT)


# seeded noise

FLAT = (numpy.array([100.0, 1e7]), numpy.array([40e-9, 40e-9]))


def test_shaped_noise_has_the_requested_density():
    print("flat 40 nV/rtHz from the shaping filter")
    samples = long.shaped_noise(*FLAT, RATE, POINTS, 5)
    frequency, power = long.power_spectrum(samples, RATE)
    band = (frequency >= 10e3) & (frequency <= 1e6)
    assert math.sqrt(numpy.mean(power[band]) / (frequency[1] - frequency[0])) == pytest.approx(40e-9, rel=0.05)


def test_shaped_noise_follows_a_flicker_slope():
    print("1/f corner at 20 kHz from the shaping filter, eight seeds")
    frequency = numpy.logspace(2, 7, 101)
    density = 40e-9 * numpy.sqrt(1 + 20e3 / frequency)
    low, high = [], []
    for seed in range(8):
        bins, power = long.power_spectrum(long.shaped_noise(frequency, density, RATE, POINTS, seed), RATE)
        lower, upper = (bins >= 4e3) & (bins <= 16e3), (bins >= 100e3) & (bins <= 1e6)
        low.append(numpy.mean(power[lower]))
        high.append(numpy.mean(power[upper]))
    expected = numpy.mean(1 + 20e3 / bins[lower]) / numpy.mean(1 + 20e3 / bins[upper])
    assert numpy.mean(low) / numpy.mean(high) == pytest.approx(expected, rel=0.1)


def test_shaped_noise_repeats_with_its_seed():
    first = long.shaped_noise(*FLAT, RATE, 5000, 7)
    assert numpy.array_equal(first, long.shaped_noise(*FLAT, RATE, 5000, 7))
    assert not numpy.allclose(first, long.shaped_noise(*FLAT, RATE, 5000, 8))
    assert first.size == 5000


def test_shaped_noise_refuses_garbled_input():
    for frequency, density, points in ((FLAT[0], -FLAT[1], 100), (FLAT[0][::-1], FLAT[1], 100),
                                       (FLAT[0], FLAT[1], 0), (FLAT[0], numpy.array([40e-9, numpy.nan]), 100)):
        with pytest.raises(measure.MeasureError):
            long.shaped_noise(frequency, density, RATE, points, 1)


# blocker bisection

def compression(knee):
    return lambda level: 10 * math.log10(1 + (level / knee) ** 2)


def test_bisection_finds_the_1db_level():
    for knee in (0.5, 1.2):
        level, tried = long.bisect_level(compression(knee), 0.02, 4.0, steps=10)
        assert level == pytest.approx(knee * math.sqrt(10 ** 0.1 - 1), rel=0.003)
        assert len(tried) == 12


def test_bisection_runs_a_fixed_count():
    calls = []

    def drop(level):
        calls.append(level)
        return compression(0.8)(level)

    long.bisect_level(drop, 0.02, 4.0, steps=6)
    assert len(calls) == 8
    assert calls[:2] == [0.02, 4.0]


def test_bisection_needs_a_bracket():
    with pytest.raises(measure.MeasureError):
        long.bisect_level(compression(0.001), 0.02, 4.0)
    with pytest.raises(measure.MeasureError):
        long.bisect_level(compression(100.0), 0.02, 4.0)
    with pytest.raises(measure.MeasureError):
        long.bisect_level(compression(0.8), 4.0, 0.02)
    with pytest.raises(measure.MeasureError):
        long.bisect_level(lambda level: math.nan, 0.02, 4.0)


# third-order intercept

LEVELS = numpy.array([0.01, 0.02, 0.04, 0.07, 0.1])


def third_order(levels, intercept):
    return 40 * numpy.log10(levels / intercept)


def test_intercept_of_a_pure_cubic():
    for intercept in (0.7, 1.4):
        found, slopes = long.intercepts(LEVELS, third_order(LEVELS, intercept))
        assert found == pytest.approx([intercept] * LEVELS.size, rel=1e-9)
        assert slopes == pytest.approx([2.0] * (LEVELS.size - 1), rel=1e-9)


def test_intercept_leaves_out_a_floor_and_an_overload():
    im3 = 10 * numpy.log10(10 ** (third_order(LEVELS, 1.4) / 10) + 10 ** (-85 / 10))
    im3[-1] = im3[-2] + 20
    found, _ = long.intercepts(LEVELS, im3)
    assert found[0] is None and found[-1] is None
    assert found[2] == pytest.approx(1.4, rel=0.02)


def test_intercept_refuses_a_falling_product():
    found, _ = long.intercepts(LEVELS, -third_order(LEVELS, 1.4))
    assert found == [None] * LEVELS.size


def test_intercept_refuses_garbled_input():
    for levels, im3 in ((LEVELS[::-1], third_order(LEVELS, 1.4)), (-LEVELS, -LEVELS),
                        (LEVELS, numpy.full(LEVELS.size, numpy.nan)), (LEVELS[:3], LEVELS)):
        with pytest.raises(measure.MeasureError):
            long.intercepts(levels, im3)


# expected floor from .noise

def test_band_density_is_a_mean_square():
    frequency = numpy.logspace(2, 7, 101)
    density = 40e-9 * numpy.sqrt(1 + 20e3 / frequency)
    bins = numpy.arange(1, 4000) * 305.0
    expected = numpy.mean(1600e-18 * (1 + 20e3 / bins[(bins >= 10e3) & (bins <= 1e6)]))
    assert long.band_density(frequency, density, (10e3, 1e6), bins) == pytest.approx(expected, rel=1e-3)
    assert long.band_density(*FLAT, (10e3, 1e6), bins) == pytest.approx(1600e-18, rel=1e-9)


def test_band_density_needs_bins_in_the_band():
    with pytest.raises(measure.MeasureError):
        long.band_density(*FLAT, (10e3, 1e6), numpy.array([1e3, 2e6]))


# servo step settling

STEP_TIME = numpy.linspace(0.0, 6e-3, 6001)
STEP_START = STEP_TIME[20]


def decay(peak, tau, final=0.0, start=STEP_START, time=STEP_TIME):
    out = numpy.where(time >= start, final + peak * numpy.exp(-(time - start) / tau), 0.0)
    return time, out


def test_settling_of_an_exponential():
    for peak, tau in ((0.03, 0.37e-3), (0.03, 0.6e-3), (0.05, 0.37e-3)):
        print(f"decay of {peak * 1e3:g} mV with tau {tau * 1e3:g} ms")
        found = long.settling(*decay(peak, tau), 0.0, STEP_START)
        assert found["peak_v"] == pytest.approx(peak, rel=1e-9)
        assert found["peak_s"] == pytest.approx(0.0, abs=1e-9)
        assert found["within_s"][0] == pytest.approx(tau * math.log(peak / 1e-3), rel=1e-3)
        assert found["within_s"][1] == pytest.approx(tau * math.log(peak / 1e-4), rel=1e-3)


def test_settling_of_a_negative_step_about_an_offset():
    time, out = decay(-0.03, 0.37e-3, final=50e-6)
    found = long.settling(time, out, 50e-6, STEP_START)
    assert found["peak_v"] == pytest.approx(-0.03 + 50e-6, rel=1e-6)
    assert found["within_s"][0] == pytest.approx(0.37e-3 * math.log(30), rel=1e-3)
    assert found["within_s"][1] == pytest.approx(0.37e-3 * math.log(300), rel=1e-3)


def test_settling_finds_a_late_peak():
    time = STEP_TIME
    out = 0.02 * numpy.exp(-((time - 1e-3) / 0.2e-3) ** 2)
    found = long.settling(time, out, 0.0, 0.0, bands=(1e-3,))
    assert found["peak_v"] == pytest.approx(0.02, rel=1e-9)
    assert found["peak_s"] == pytest.approx(1e-3, abs=1e-9)
    assert found["within_s"][0] == pytest.approx(1e-3 + 0.2e-3 * math.sqrt(math.log(20)), rel=1e-3)


def test_settling_inside_the_band_from_the_start():
    found = long.settling(*decay(0.5e-3, 0.37e-3), 0.0, STEP_START)
    assert found["within_s"][0] == 0.0
    assert found["within_s"][1] > 0


def test_settling_refuses_a_record_that_does_not_settle():
    time, out = decay(0.03, 0.37e-3, final=2e-3)
    with pytest.raises(measure.MeasureError):
        long.settling(time, out, 0.0, STEP_START)


def test_settling_refuses_garbled_input():
    time, out = decay(0.03, 0.37e-3)
    broken = out.copy()
    broken[100] = numpy.nan
    for arguments in ((time, broken, 0.0, STEP_START), (time[::-1], out, 0.0, STEP_START),
                      (time, out[:-1], 0.0, STEP_START), (time, out, math.nan, STEP_START),
                      (time, out, 0.0, 7e-3), (time, out, 0.0, -1e-3)):
        with pytest.raises(measure.MeasureError):
            long.settling(*arguments)
    with pytest.raises(measure.MeasureError):
        long.settling(time, out, 0.0, STEP_START, bands=(0.0,))


def test_resample_of_a_ramp():
    time = numpy.linspace(0.0, 1e-3, 11)
    assert long.resample(time, 2 * time, [0.0, 0.25e-3, 1e-3]) == pytest.approx([0.0, 0.5e-3, 2e-3], rel=1e-12)
    with pytest.raises(measure.MeasureError):
        long.resample(time, 2 * time, [1.1e-3])
    with pytest.raises(measure.MeasureError):
        long.resample(time, 2 * time, [])
