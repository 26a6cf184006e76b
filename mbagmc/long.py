"""Long records on the model channel"""

import copy
import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from . import benches, measure, model, model_servo, servo, spice

# two tones, per-tone output peak (differential)
TWO_TONE_PEAKS = (0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.3)
TWO_TONE_STEP = 2e-9
SLOPE_TOLERANCE = 0.25

# blocker against a small wanted tone
WANTED = 100e3
WANTED_PEAK = 0.02
BLOCKER = 4e6
BLOCKER_RANGE = (0.02, 4.0)
BLOCKER_STEPS = 10
BLOCKER_DROP_DB = 1.0
BLOCKER_WINDOW = (10e-6, 30e-6)
BLOCKER_STEP = 2e-9

# long spectrum
SPECTRUM_POINTS = 2 ** 16
SPECTRUM_CYCLES = 327
SPECTRUM_PEAK = 0.1
SETTLE_POINTS = 2 ** 12
NOISE_SEED = 7
NOISE_HOLD = 1e6
NOISE_BAND = (10e3, 1e6)
LOBE_BINS = 4
HARMONICS = 9

# HD3 against amplitude, output peak-to-peak (differential)
HD3_AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4)
HD3_WINDOW = (40e-6, 60e-6)
HD3_STEP = 2e-9

# servo mode: a differential DC step at the input, from the settled state
SERVO_STEP = 0.03
SERVO_DELAY = 20e-6
SERVO_RISE = 10e-9
SERVO_RECORD = 6e-3
SERVO_SHORTEST = 5e-3
SERVO_PRINT_STEP = 1e-6
SERVO_BANDS = (1e-3, 1e-4)
SERVO_SAMPLES = (0.0, 1e-6, 2e-6, 10e-6, 100e-6, 200e-6, 500e-6, 1e-3, 1.5e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3)
SERVO_GRID = 10e-6

# servo high-pass corner against temperature, at the corner's process and supply
SERVO_TEMPS = (-40.0, 27.0, 85.0)

# both bandwidths over temperature and supply, at the corner's process and the held code
GRID_TEMPS = (-40.0, 27.0, 85.0)
GRID_VDDS = (2.375, 2.5, 2.625)

# files that a run reads, for the record of the tree
READ_PATHS = ["benches/long.toml", "benches/response.sp", "benches/model", "cells", "layout", "mbagmc", "model",
              "signoff"]

# plots for the datasheet
PLOTS = spice.ROOT / "doc"
PLOT_LIMIT = 100_000


# spectrum of a uniform record

def blackman_harris(points):
    phase = 2 * math.pi * numpy.arange(points) / points
    return 0.35875 - 0.48829 * numpy.cos(phase) + 0.14128 * numpy.cos(2 * phase) - 0.01168 * numpy.cos(3 * phase)


def power_spectrum(samples, rate):
    """One-sided spectrum in V^2 per bin through a 4-term Blackman-Harris window.

    A sine of peak A sums to A^2/2 over its lobe, and noise of one-sided density S reads S rate/points in
    every bin."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise measure.MeasureError("spectrum: need one column of at least 64 samples")
    if not numpy.all(numpy.isfinite(samples)):
        raise measure.MeasureError("spectrum: a sample is not finite")
    if not (math.isfinite(rate) and rate > 0):
        raise measure.MeasureError(f"spectrum: sample rate {rate!r} is not positive")
    points = samples.size
    window = blackman_harris(points)
    power = 2.0 * numpy.abs(numpy.fft.rfft(samples * window)) ** 2 / (points * numpy.sum(window ** 2))
    power[0] /= 2
    if points % 2 == 0:
        power[-1] /= 2
    return numpy.arange(power.size) * rate / points, power


def bin_of(frequency, at):
    step = frequency[1] - frequency[0]
    index = int(round(at / step))
    if index < LOBE_BINS + 1 or index > frequency.size - LOBE_BINS - 1:
        raise measure.MeasureError(f"spectrum: {at:g} Hz lies too near DC or Nyquist")
    return index


def tone_power(frequency, power, at):
    """Power of one tone, summed over its window lobe."""
    index = bin_of(frequency, at)
    return float(numpy.sum(power[index - LOBE_BINS:index + LOBE_BINS + 1]))


def spectrum_figures(frequency, power, fundamental, band=NOISE_BAND, harmonics=HARMONICS):
    """Harmonics, THD, SFDR and the noise floor of a windowed spectrum."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(power, dtype=float)
    if frequency.shape != power.shape or frequency.size < 2 * LOBE_BINS + 3:
        raise measure.MeasureError("spectrum: frequency and power differ in length or are too short")
    step = frequency[1] - frequency[0]
    carrier = tone_power(frequency, power, fundamental)
    if not carrier > 0:
        raise measure.MeasureError("spectrum: no fundamental")

    # sum each harmonic below Nyquist
    top = frequency[-1] - (LOBE_BINS + 1) * step
    orders = [order for order in range(2, harmonics + 1) if order * fundamental < top]
    levels = {order: tone_power(frequency, power, order * fundamental) for order in orders}
    figures = {"fundamental_v": math.sqrt(2 * carrier)}
    for order, level in levels.items():
        figures[f"hd{order}_dbc"] = 10 * math.log10(max(level, 1e-300) / carrier)
    figures["thd_dbc"] = 10 * math.log10(max(sum(levels.values()), 1e-300) / carrier)

    # mask the tone, its harmonics and DC
    excluded = numpy.zeros(power.size, dtype=bool)
    excluded[:LOBE_BINS + 1] = True
    for order in [1] + orders:
        index = bin_of(frequency, order * fundamental)
        excluded[index - LOBE_BINS:index + LOBE_BINS + 1] = True

    # take the largest bin beside the tone's own lobe
    index = bin_of(frequency, fundamental)
    lobe = numpy.zeros(power.size, dtype=bool)
    lobe[index - LOBE_BINS:index + LOBE_BINS + 1] = True
    lobe[:LOBE_BINS + 1] = True
    figures["sfdr_db"] = 10 * math.log10(numpy.max(power[index - LOBE_BINS:index + LOBE_BINS + 1])
                                         / max(numpy.max(power[~lobe]), 1e-300))

    # average the floor over the band
    inside = (frequency >= band[0]) & (frequency <= band[1]) & ~excluded
    if numpy.count_nonzero(inside) < 16:
        raise measure.MeasureError(f"spectrum: too few noise bins from {band[0]:g} to {band[1]:g} Hz")
    density = float(numpy.mean(power[inside]) / step)
    figures["floor_v_rthz"] = math.sqrt(density)
    figures["snr_db"] = 10 * math.log10(carrier / (density * (band[1] - band[0])))
    return figures


def band_density(frequency, density, band, points):
    """Mean square of a density over a band, sampled at the spectrum's bins."""
    grid = numpy.asarray(points, dtype=float)
    grid = grid[(grid >= band[0]) & (grid <= band[1])]
    if grid.size == 0:
        raise measure.MeasureError("density: no bins in the band")
    return float(numpy.mean([measure.value_at(frequency, density, at) ** 2 for at in grid]))


# seeded noise

def shaped_noise(frequency, density, rate, points, seed):
    """Gaussian samples whose one-sided density (V/rtHz) follows a spectrum, interpolated on log scales.

    The density is held flat below and above the spectrum."""
    frequency, density = measure._checked(frequency, density, "noise")
    if numpy.any(frequency <= 0) or numpy.any(density <= 0):
        raise measure.MeasureError("noise: a frequency or density is not positive")
    if not (isinstance(points, int) and points > 0):
        raise measure.MeasureError(f"noise: {points!r} is not a count of samples")
    length = 2 ** math.ceil(math.log2(points))
    white = numpy.random.default_rng(seed).standard_normal(length)
    bins = numpy.fft.rfftfreq(length, 1.0 / rate)
    shape = 10 ** numpy.interp(numpy.log10(numpy.maximum(bins, frequency[0])), numpy.log10(frequency),
                               numpy.log10(density))
    colored = numpy.fft.irfft(numpy.fft.rfft(white) * shape * math.sqrt(rate / 2), length)
    return colored[:points]


# blocker bisection

def bisect_level(drop_db, low, high, target=BLOCKER_DROP_DB, steps=BLOCKER_STEPS):
    """Level where drop_db(level) reaches target, by halving [low, high] on a log scale a fixed number of times.

    Returns the geometric middle of the last bracket and every (level, drop) tried."""
    if not 0 < low < high:
        raise measure.MeasureError(f"bisection: range {low!r} to {high!r} is not rising and positive")
    tried = []

    def trial(level):
        value = float(drop_db(level))
        if not math.isfinite(value):
            raise measure.MeasureError(f"bisection: drop at {level:g} is not finite")
        tried.append((level, value))
        return value

    if trial(low) >= target:
        raise measure.MeasureError(f"bisection: the drop already reaches {target:g} dB at {low:g}")
    if trial(high) < target:
        raise measure.MeasureError(f"bisection: the drop stays below {target:g} dB up to {high:g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if trial(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high), tried


# third-order intercept

def intercepts(inputs, im3, tolerance=SLOPE_TOLERANCE):
    """Input-referred intercept at each level, or None where IM3 does not rise 2 dB per dB of input.

    A level counts when every segment that joins it to a neighbour has a slope within tolerance of 2."""
    inputs, im3 = measure._checked(inputs, im3, "intercept")
    if numpy.any(inputs <= 0):
        raise measure.MeasureError("intercept: an input level is not positive")
    slopes = numpy.diff(im3) / numpy.diff(20 * numpy.log10(inputs))
    good = numpy.abs(slopes - 2.0) <= tolerance
    found = []
    for index in range(inputs.size):
        sides = [good[segment] for segment in (index - 1, index) if 0 <= segment < good.size]
        found.append(float(inputs[index] * 10 ** (-im3[index] / 40)) if all(sides) else None)
    return found, [float(slope) for slope in slopes]


# servo step response

def settling(time, out, final, start, bands=SERVO_BANDS):
    """Peak of a step response after start, and the time from start after which it stays within each band of final.

    The crossing of each band is interpolated between the last sample outside it and the next."""
    time, out = measure._checked(time, out, "settling")
    if not math.isfinite(final):
        raise measure.MeasureError(f"settling: final value {final!r} is not finite")
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"settling: the step at {start:g} s lies outside the record")
    after = time >= start
    time, out = time[after], out[after]
    if time.size < 2:
        raise measure.MeasureError("settling: fewer than two samples after the step")
    index = int(numpy.argmax(numpy.abs(out)))
    found = {"peak_v": float(out[index]), "peak_s": float(time[index] - start), "within_s": []}
    error = numpy.abs(out - final)
    for band in bands:
        if not (math.isfinite(band) and band > 0):
            raise measure.MeasureError(f"settling: band {band!r} is not positive")
        outside = numpy.nonzero(error > band)[0]
        if outside.size and outside[-1] == error.size - 1:
            raise measure.MeasureError(f"settling: still {error[-1]:g} V from the final value at the end, "
                                       f"outside {band:g} V")
        if outside.size == 0:
            found["within_s"].append(0.0)
            continue
        last = outside[-1]
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        found["within_s"].append(float(time[last] + fraction * (time[last + 1] - time[last]) - start))
    return found


def resample(time, out, at):
    """A record's values at given times, which must lie inside it."""
    time, out = measure._checked(time, out, "resample")
    at = numpy.asarray(at, dtype=float)
    if at.size == 0 or not numpy.all(numpy.isfinite(at)) or at.min() < time[0] or at.max() > time[-1]:
        raise measure.MeasureError(f"resample: a time lies outside {time[0]:g} to {time[-1]:g} s")
    return numpy.interp(at, time, out)


# model decks

def drive(setup, cells, channel, code, title, tones, control, noise_file=None):
    """The model channel driven through 500 ohm per side, tones given as (differential peak, frequency)."""
    lines = ["vcm vcm 0 1.5"]
    if noise_file:
        # Split one seeded record into halves on both sides, so the noise is purely differential.
        lines += ["anoise [noise] noisefile",
                  f'.model noisefile filesource (file="{noise_file}" amploffset=[0] amplscale=[1] timeoffset=0 '
                  "timescale=1 timerelative=false amplstep=false)",
                  "enp np vcm noise 0 0.5", "enn nn vcm noise 0 -0.5"]
    for side, sign in (("p", 1), ("n", -1)):
        bottom = f"n{side}" if noise_file else "vcm"
        nodes = [f"s{side}"] + [f"{side}{index}" for index in range(1, len(tones))] + [bottom]
        for index, (peak, frequency) in enumerate(tones):
            lines.append(f"v{side}{index} {nodes[index]} {nodes[index + 1]} "
                         f"sin(0 {sign * peak / 2:.9g} {frequency:.9g})")
    lines += ["rsp sp inp 500", "rsn sn inn 500",
              model.dut(code, channel), *model.LOAD,
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save outp outn",
              *control, ".endc"]
    return model.model_deck(setup, title, cells, "\n".join(lines))


def transient(setup, cells, channel, code, name, tones, step, stop, start=0.0, noise_file=None):
    control = [f"tran {step:.9g} {stop:.9g} {start:.9g} {step:.9g}", "let out = v(outp)-v(outn)", "linearize out",
               f"wrdata {name}.txt out"]
    text = drive(setup, cells, channel, code, f"mbagmc long {name}", tones, control, noise_file)
    spice.run(setup, name, text)
    table = spice.read_table(setup.folder / f"{name}.txt")
    return numpy.asarray(table["time"]), numpy.asarray(table["out"])


def input_peak(response, frequency, output_peak):
    return output_peak / 10 ** (measure.gain_db(*response, frequency) / 20)


def model_noise(setup, cells, channel, code):
    """Input-referred and output density of the model channel, source resistors noiseless."""
    return tuple(numpy.asarray(column) for column in model.model_noise(setup, cells, channel, code))


# records

def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def label(volts):
    return f"{round(volts * 1e3):d}mv"


def two_tone_sweep(setup, cells, channel, code, response):
    low, high = model.TONES
    start, stop = model.WINDOW
    rows = []
    for peak in TWO_TONE_PEAKS:
        tones = [(input_peak(response, tone, peak), tone) for tone in model.TONES]
        time, out = transient(setup, cells, channel, code, f"two_tone_{label(peak)}", tones, TWO_TONE_STEP, stop)
        levels = [measure.tone_amplitude(time, out, tone, start, stop) for tone in model.TONES]
        im3 = model.im3_dbc(time, out, low, high, start, stop)
        print(f"two tones at {peak * 1e3:g} mV peak each: {levels[0] * 1e3:.3f} and {levels[1] * 1e3:.3f} mV out",
              flush=True)

        # flag a run whose tones no longer come out at their own level
        overloaded = max(abs(20 * math.log10(level / peak)) for level in levels) > 1.0
        if overloaded:
            print(f"two tones at {peak * 1e3:g} mV peak each: a tone is more than 1 dB off its level, "
                  "so the channel is overloaded here", flush=True)
        rows.append({"target_peak_v": peak, "output_peak_v": levels,
                     "input_peak_v": sum(source for source, _ in tones) / 2, "im3_dbc": im3, "overloaded": overloaded})
        figure(f"im3_{label(peak)}_dbc", im3)

    # extrapolate where IM3 rises 2 dB per dB
    found, slopes = intercepts([row["input_peak_v"] for row in rows], [row["im3_dbc"] for row in rows])
    for peak, row, value in zip(TWO_TONE_PEAKS, rows, found):
        row["iip3_v"] = value
        if value is not None:
            figure(f"im3_{label(peak)}_iip3_mv", value * 1e3)
    usable = [value for value in found if value is not None]
    summary = float(numpy.median(usable)) if usable else None
    if summary is None:
        print("iip3: IM3 rises 2 dB per dB at no level, so no intercept is given", flush=True)
    else:
        figure("iip3_mv", summary * 1e3)
    return {"tones_hz": list(model.TONES), "window_s": list(model.WINDOW), "step_s": TWO_TONE_STEP,
            "levels": rows, "slopes_db_per_db": slopes, "iip3_v": summary}


def blocker_search(setup, cells, channel, code, response):
    start, stop = BLOCKER_WINDOW
    wanted = (input_peak(response, WANTED, WANTED_PEAK), WANTED)

    # measure the wanted tone alone
    time, out = transient(setup, cells, channel, code, "blocker_none", [wanted], BLOCKER_STEP, stop)
    reference = measure.tone_amplitude(time, out, WANTED, start, stop)
    print(f"wanted tone alone: {reference * 1e3:.4f} mV peak", flush=True)
    figure("wanted_reference_mv", reference * 1e3)
    runs = []

    def drop_db(level):
        runs.append(level)
        name = f"blocker_{len(runs):02d}"
        time, out = transient(setup, cells, channel, code, name, [wanted, (level, BLOCKER)], BLOCKER_STEP, stop)
        value = 20 * math.log10(reference / measure.tone_amplitude(time, out, WANTED, start, stop))
        print(f"blocker {level * 2e3:.2f} mVpp at the input: wanted tone down {value:.4f} dB", flush=True)
        return value

    # halve the bracket a fixed number of times
    level, tried = bisect_level(drop_db, *BLOCKER_RANGE)
    figure("blocker_1db_mvpp", level * 2e3)
    return {"wanted_hz": WANTED, "wanted_output_peak_v": reference, "blocker_hz": BLOCKER,
            "window_s": list(BLOCKER_WINDOW), "steps": BLOCKER_STEPS, "drop_db": BLOCKER_DROP_DB,
            "tried": [{"blocker_peak_v": value, "drop_db": drop} for value, drop in tried],
            "blocker_1db_peak_v": level}


def long_spectrum(setup, cells, channel, code, response, noise):
    rate = SPECTRUM_POINTS * WANTED / SPECTRUM_CYCLES
    step = 1.0 / rate
    start = SETTLE_POINTS * step
    stop = start + SPECTRUM_POINTS * step

    # write the seeded noise record from the model's input-referred density
    frequency, inoise, onoise = noise
    held = frequency <= NOISE_HOLD * (1 + 1e-9)
    samples = shaped_noise(frequency[held], inoise[held], rate, SETTLE_POINTS + SPECTRUM_POINTS + 8, NOISE_SEED)
    record = numpy.column_stack([numpy.arange(samples.size) * step, samples])
    numpy.savetxt(setup.folder / "noise_source.txt", record, fmt="%.12e")
    print(f"noise source: seed {NOISE_SEED}, {samples.size} samples, {numpy.std(samples) * 1e6:.2f} uV rms", flush=True)

    # run the tone and the noise together
    tone = (input_peak(response, WANTED, SPECTRUM_PEAK), WANTED)
    time, out = transient(setup, cells, channel, code, "spectrum", [tone], step, stop, start, "noise_source.txt")
    if (time.size < SPECTRUM_POINTS or abs(time[0] - start) > 1e-3 * step
            or not numpy.allclose(numpy.diff(time[:SPECTRUM_POINTS]), step, rtol=1e-6)):
        raise measure.MeasureError(f"spectrum: {time.size} points, or not on a {step:g} s grid from {start:g} s")
    bins, power = power_spectrum(out[:SPECTRUM_POINTS], rate)
    found = spectrum_figures(bins, power, WANTED)

    # compare the floor with the model's .noise
    expected = band_density(frequency, onoise, NOISE_BAND,
                            bins[(bins >= NOISE_BAND[0]) & (bins <= NOISE_BAND[1])])
    error = 10 * math.log10(found["floor_v_rthz"] ** 2 / expected)
    numpy.savetxt(setup.folder / "spectrum_power.txt", numpy.column_stack([bins, power]), fmt="%.6e",
                  header="frequency_hz power_v2_per_bin")
    figure("spectrum_points", SPECTRUM_POINTS)
    figure("spectrum_fundamental_mv", found["fundamental_v"] * 1e3)
    for name in ("hd2_dbc", "hd3_dbc", "hd5_dbc", "thd_dbc", "sfdr_db", "snr_db"):
        figure(f"spectrum_{name}", found[name])
    figure("spectrum_floor_nv", found["floor_v_rthz"] * 1e9)
    figure("spectrum_expected_floor_nv", math.sqrt(expected) * 1e9)
    figure("spectrum_floor_error_db", error)
    return {"points": SPECTRUM_POINTS, "rate_hz": rate, "settle_s": start, "window": "Blackman-Harris, 4 terms",
            "tone_hz": WANTED, "noise_seed": NOISE_SEED, "noise_hold_hz": NOISE_HOLD,
            "noise_source": ("one seeded piecewise-linear source at the input, split into halves on both sides, "
                             "shaped by the input-referred density of the model channel's .noise at this corner "
                             f"and held flat above {NOISE_HOLD / 1e6:g} MHz; source resistors noiseless"),
            "noise_band_hz": list(NOISE_BAND), "expected_floor_v_rthz": math.sqrt(expected),
            "floor_error_db": error} | found


def hd3_sweep(setup, cells, channel, code, response):
    start, stop = HD3_WINDOW
    rows = []
    for amplitude in HD3_AMPLITUDES:
        tone = (input_peak(response, WANTED, amplitude / 2), WANTED)
        name = f"hd3_{label(amplitude)}pp"
        time, out = transient(setup, cells, channel, code, name, [tone], HD3_STEP, stop)
        level = measure.tone_amplitude(time, out, WANTED, start, stop)
        value = measure.harmonic_dbc(time, out, WANTED, 3, start, stop)
        rows.append({"output_vpp": 2 * level, "hd3_dbc": value})
        print(f"tone at {amplitude * 1e3:g} mVpp: {2 * level * 1e3:.3f} mVpp out", flush=True)
        figure(f"hd3_{label(amplitude)}pp_dbc", value)
    return {"tone_hz": WANTED, "window_s": list(HD3_WINDOW), "step_s": HD3_STEP, "levels": rows}


def band_label(volts):
    return f"{round(volts * 1e3):d}mv" if volts >= 1e-3 else f"{round(volts * 1e6):d}uv"


def servo_label(temp):
    return f"{'minus' if temp < 0 else ''}{abs(temp):g}c"


def servo_step(setup, cells, channel, code, parameters):
    half = SERVO_STEP / 2
    edge = f"0 0 {SERVO_DELAY:.9g} 0 {SERVO_DELAY + SERVO_RISE:.9g}"
    lines = [model_servo.model_card(parameters), *model.MIXER,
             f"vsp sp vcm dc 0 pwl({edge} {half:.9g})", f"vsn sn vcm dc 0 pwl({edge} {-half:.9g})",
             "rsp sp inp 500", "rsn sn inn 500", model.dut(code, channel) + " servo=1", *model.LOAD,
             *model.CONTROL, "save outp outn",

             # Give no maximum step. The solver takes short steps at the edge and long ones in the decay,
             # and the peak is read from its own points.
             f"tran {SERVO_PRINT_STEP:.9g} {SERVO_DELAY + SERVO_RECORD:.9g}",
             "let out = v(outp)-v(outn)", "wrdata servo_step.txt out",

             # take the final value from an operating point with the step held
             f"alter vsp dc={half:.9g}", f"alter vsn dc={-half:.9g}", "op",
             "let final_step = v(outp)-v(outn)", "print final_step", ".endc"]
    text = model_servo.servo_deck(setup, "mbagmc long servo step", cells, "\n".join(lines))
    found = spice.values(servo.converged(spice.run(setup, "servo_step", text), "servo_step"))
    if "final_step" not in found:
        raise spice.SimulationError("servo_step: no final value printed")
    final = found["final_step"]
    table = spice.read_table(setup.folder / "servo_step.txt")
    time, out = numpy.asarray(table["time"]), numpy.asarray(table["out"])
    if time[-1] - SERVO_DELAY < SERVO_SHORTEST:
        raise measure.MeasureError(f"servo step: the record ends {(time[-1] - SERVO_DELAY) * 1e3:.3f} ms after "
                                   f"the step, short of {SERVO_SHORTEST * 1e3:g} ms")

    # measure the peak and the settling against the held operating point
    found = settling(time, out, final, SERVO_DELAY)
    before = float(numpy.max(numpy.abs(out[time < SERVO_DELAY])))
    samples = resample(time, out, SERVO_DELAY + numpy.asarray(SERVO_SAMPLES))
    print(f"servo step of {SERVO_STEP * 1e3:g} mV: {time.size} points over {time[-1] * 1e3:.3f} ms, "
          f"output within {before * 1e6:.3f} uV of zero before the step", flush=True)
    for at, value in zip(SERVO_SAMPLES, samples):
        print(f"  {at * 1e3:8.3f} ms after the step: {value * 1e3:+10.5f} mV", flush=True)
    print(f"servo step: final value {final * 1e6:.3f} uV at the operating point, "
          f"{(out[-1] - final) * 1e6:+.3f} uV from it at the end of the record", flush=True)
    figure("servo_step_peak_mv", found["peak_v"] * 1e3)
    figure("servo_step_peak_us", found["peak_s"] * 1e6)
    figure("servo_step_final_uv", final * 1e6)
    for band, within in zip(SERVO_BANDS, found["within_s"]):
        figure(f"servo_step_within_{band_label(band)}_ms", within * 1e3)

    # keep a sampled record, on a log grid near the step and a uniform one after it
    grid = numpy.unique(numpy.concatenate([
        numpy.logspace(-8, math.log10(SERVO_RECORD), 241),
        numpy.arange(0.0, SERVO_RECORD + SERVO_GRID / 2, SERVO_GRID)]))
    grid = grid[grid <= time[-1] - SERVO_DELAY]
    numpy.savetxt(setup.folder / "servo_step_sampled.txt",
                  numpy.column_stack([grid, resample(time, out, SERVO_DELAY + grid)]), fmt="%.9e",
                  header="time_after_step_s output_v")
    return {"step_v": SERVO_STEP, "delay_s": SERVO_DELAY, "rise_s": SERVO_RISE, "record_s": SERVO_RECORD,
            "points": int(time.size), "final_v": final, "end_error_v": float(out[-1] - final),
            "before_v": before, "peak_v": found["peak_v"], "peak_s": found["peak_s"],
            "bands_v": list(SERVO_BANDS), "within_s": found["within_s"],
            "samples": [{"time_s": at, "output_v": float(value)} for at, value in zip(SERVO_SAMPLES, samples)],
            "servo": parameters}


def at_condition(setup, temp, vdd, cells, channel):
    """The setup and model cells at another temperature and supply, characterised there afresh."""
    if math.isclose(temp, setup.temp) and math.isclose(vdd, setup.vdd):
        return setup, cells, channel
    at = copy.copy(setup)
    at.temp, at.vdd = temp, vdd
    at.corner = f"{setup.corner}, {temp:g} C, {vdd:g} V"
    at.folder = setup.folder / f"grid_{servo_label(temp)}_{round(vdd * 1e3):d}mv"
    print(f"{temp:g} C, {vdd:g} V: cells characterised in {at.folder.name}", flush=True)
    return (at, *model.extract(at))


def bandwidth_grid(setup, cells, channel, code):
    """Cutoff of both modes over temperature and supply, the cells fitted at each point."""
    rows = []
    for temp in GRID_TEMPS:
        for vdd in GRID_VDDS:
            at, cells_at, channel_at = at_condition(setup, temp, vdd, cells, channel)
            narrow = model.model_response(at, cells_at, channel_at, code, bw=0)
            wide = model.model_response(at, cells_at, channel_at, code, bw=1)
            row = {"temp": temp, "vdd": vdd, "cutoff_hz": measure.cutoff_hz(*narrow),
                   "wide_cutoff_hz": measure.cutoff_hz(*wide), "wide_gain_100k_db": measure.gain_db(*wide, WANTED),
                   "wide_attenuation_8m_db": measure.gain_db(*wide, WANTED) - measure.gain_db(*wide, 8e6)}
            row["ratio"] = row["wide_cutoff_hz"] / row["cutoff_hz"]
            rows.append(row)

    # print the table
    print(f"both bandwidths against temperature and supply at {setup.corner}, code {code}:", flush=True)
    print(f"{'temp C':>7} {'vdd V':>6} {'1 MHz mode':>10} {'2 MHz mode':>10} {'ratio':>7} {'8 MHz dB':>8}", flush=True)
    for row in rows:
        print(f"{row['temp']:7g} {row['vdd']:6.3f} {row['cutoff_hz'] / 1e6:10.5f} {row['wide_cutoff_hz'] / 1e6:10.5f} "
              f"{row['ratio']:7.4f} {row['wide_attenuation_8m_db']:8.2f}", flush=True)
    for row in rows:
        condition = f"{servo_label(row['temp'])}_{round(row['vdd'] * 1e3):d}mv"
        figure(f"cutoff_{condition}_mhz", row["cutoff_hz"] / 1e6)
        figure(f"wide_cutoff_{condition}_mhz", row["wide_cutoff_hz"] / 1e6)
    return {"code": code, "rows": rows}


def servo_temperatures(setup, cells, channel, code, parameters):
    rows = []
    for temp in SERVO_TEMPS:
        at, cells_at, channel_at, parameters_at = setup, cells, channel, parameters

        # characterise the cells and dc_servo again away from the corner's own temperature
        if not math.isclose(temp, setup.temp):
            at = copy.copy(setup)
            at.temp = temp
            at.corner = f"{setup.corner}, {temp:g} C"
            at.folder = setup.folder / f"servo_{servo_label(temp)}"
            print(f"servo at {temp:g} C: cells and dc_servo characterised in {at.folder.name}", flush=True)
            cells_at, channel_at = model.extract(at)
            parameters_at, _ = model_servo.characterise(at)
        highpass, _ = model_servo.model_runs(at, cells_at, channel_at, code, parameters_at)
        ratio = parameters_at["g_s"] / cells_at["units8"]["transconductance"]
        estimate = ratio / (2 * math.pi * parameters_at["R_i"] * parameters_at["C_i"])
        rows.append({"temp": temp, "servo": parameters_at, "transconductance": cells_at["units8"]["transconductance"],
                     "ratio": ratio, "first_order_hz": estimate, "highpass_hz": highpass})

    # print the table
    print(f"servo high-pass corner against temperature at {setup.corner}, {setup.vdd:g} V, code {code}:", flush=True)
    print(f"{'temp C':>7} {'R_i Mohm':>9} {'C_i pF':>7} {'A dB':>6} {'g_s uS':>7} {'I_max uA':>8} {'g_s/G':>7} "
          f"{'1st order kHz':>13} {'model kHz':>9}", flush=True)
    for row in rows:
        values = row["servo"]
        print(f"{row['temp']:7g} {values['R_i'] / 1e6:9.4f} {values['C_i'] * 1e12:7.3f} "
              f"{20 * math.log10(values['gain']):6.2f} {values['g_s'] * 1e6:7.3f} {values['I_max'] * 1e6:8.3f} "
              f"{row['ratio']:7.4f} {row['first_order_hz'] / 1e3:13.4f} {row['highpass_hz'] / 1e3:9.4f}", flush=True)
    for row in rows:
        figure(f"servo_highpass_{servo_label(row['temp'])}_khz", row["highpass_hz"] / 1e3)
    return {"vdd": setup.vdd, "code": code, "rows": rows}


def tree():
    """The commit and the files under READ_PATHS that differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=spice.ROOT, capture_output=True, text=True,
                              check=True).stdout
    try:
        commit = git("rev-parse", "--short", "HEAD").strip()
        changed = [line[3:] for line in git("status", "--porcelain", "--", *READ_PATHS).splitlines()]
    except (OSError, subprocess.CalledProcessError):
        return {"commit": None, "changed": None}
    return {"commit": commit, "changed": changed}


def records(setup):
    # extract the cells and search the code on transistors
    cells, channel = model.extract(setup)
    code, _ = benches.search(setup)
    noise_parameters = all("noise_input" in cell["parameters"] for cell in cells.values())
    print("cell noise: " + ("from the gm_cell benches" if noise_parameters else "the model's default parameters"),
          flush=True)

    # take the model's own response and noise
    _, response = model.model_ac(setup, cells, channel, code)
    noise = model_noise(setup, cells, channel, code)
    figure("trim_code", code)
    figure("model_cutoff_mhz", measure.cutoff_hz(*response) / 1e6)
    figure("model_gain_100k_db", measure.gain_db(*response, WANTED))
    figure("noise_input_10k_nv", measure.value_at(noise[0], noise[1], 10e3) * 1e9)

    found = {"corner": setup.corner, "vdd": setup.vdd, "temp": setup.temp, "trim_code": code,
             "cell_noise": "extracted" if noise_parameters else "defaults",
             "cells": {kind: cell["parameters"] for kind, cell in cells.items()}, "channel": channel} | tree()
    found["two_tone"] = two_tone_sweep(setup, cells, channel, code, response)
    found["blocker"] = blocker_search(setup, cells, channel, code, response)
    found["spectrum"] = long_spectrum(setup, cells, channel, code, response, noise)
    found["hd3"] = hd3_sweep(setup, cells, channel, code, response)
    found["bandwidth"] = bandwidth_grid(setup, cells, channel, code)

    # fit the servo at the corner, then run its records with the servo on
    parameters, _ = model_servo.characterise(setup)
    found["servo_step"] = servo_step(setup, cells, channel, code, parameters)
    found["servo_temperature"] = servo_temperatures(setup, cells, channel, code, parameters)
    (setup.folder / "records.json").write_text(json.dumps(found, indent=1) + "\n")
    print(f"records written to {setup.folder / 'records.json'}", flush=True)


# gathering the corners

TABLE = [("trim code", lambda r: f"{r['trim_code']}"),
         ("cell noise parameters", lambda r: r["cell_noise"]),
         ("IM3 at 10 mV peak per tone, dBc", lambda r: f"{r['two_tone']['levels'][0]['im3_dbc']:.1f}"),
         ("IM3 at 100 mV peak per tone, dBc", lambda r: f"{_level(r, 0.1)['im3_dbc']:.1f}"),
         ("IM3 at 300 mV peak per tone, dBc", lambda r: f"{r['two_tone']['levels'][-1]['im3_dbc']:.1f}"
          + (" (overloaded)" if r["two_tone"]["levels"][-1]["overloaded"] else "")),
         ("IIP3, mV peak per tone", lambda r: "none" if r["two_tone"]["iip3_v"] is None
          else f"{r['two_tone']['iip3_v'] * 1e3:.0f}"),
         ("4 MHz blocker for 1 dB, mVpp at the input", lambda r: f"{r['blocker']['blocker_1db_peak_v'] * 2e3:.0f}"),
         ("spectrum HD3, dBc", lambda r: f"{r['spectrum']['hd3_dbc']:.1f}"),
         ("spectrum THD, dBc", lambda r: f"{r['spectrum']['thd_dbc']:.1f}"),
         ("spectrum SFDR, dB", lambda r: f"{r['spectrum']['sfdr_db']:.1f}"),
         ("output floor, 10 kHz to 1 MHz, nV/rtHz", lambda r: f"{r['spectrum']['floor_v_rthz'] * 1e9:.1f}"),
         ("floor against .noise, dB", lambda r: f"{r['spectrum']['floor_error_db']:+.2f}"),
         ("SNR, 10 kHz to 1 MHz, dB", lambda r: f"{r['spectrum']['snr_db']:.1f}"),
         ("HD3 at 50 mVpp, dBc", lambda r: f"{r['hd3']['levels'][0]['hd3_dbc']:.1f}"),
         ("HD3 at 200 mVpp, dBc", lambda r: f"{_hd3(r, 0.2)['hd3_dbc']:.1f}"),
         ("HD3 at 400 mVpp, dBc", lambda r: f"{r['hd3']['levels'][-1]['hd3_dbc']:.1f}"),
         ("servo step of 30 mV: peak, mV", lambda r: f"{r['servo_step']['peak_v'] * 1e3:.2f}"),
         ("servo step: final value, uV", lambda r: f"{r['servo_step']['final_v'] * 1e6:.2f}"),
         ("servo step: within 1 mV after, ms", lambda r: f"{r['servo_step']['within_s'][0] * 1e3:.3f}"),
         ("servo step: within 0.1 mV after, ms", lambda r: f"{r['servo_step']['within_s'][1] * 1e3:.3f}"),
         *[(f"servo high-pass corner at {temp:g} C, kHz", lambda r, temp=temp: f"{_servo_row(r, temp):.4f}")
           for temp in SERVO_TEMPS],
         ("1 MHz mode cutoff, -40 to 85 C, 2.375 to 2.625 V, MHz", lambda r: _span(r, "cutoff_hz", 1e-6)),
         ("2 MHz mode cutoff, -40 to 85 C, 2.375 to 2.625 V, MHz", lambda r: _span(r, "wide_cutoff_hz", 1e-6)),
         ("2 MHz over 1 MHz cutoff, same conditions", lambda r: _span(r, "ratio", 1)),
         ("2 MHz mode attenuation at 8 MHz, same conditions, least, dB",
          lambda r: f"{min(row['wide_attenuation_8m_db'] for row in r['bandwidth']['rows']):.1f}")]


def _level(found, peak):
    return found["two_tone"]["levels"][TWO_TONE_PEAKS.index(peak)]


def _hd3(found, amplitude):
    return found["hd3"]["levels"][HD3_AMPLITUDES.index(amplitude)]


def _span(found, name, scale):
    values = [row[name] * scale for row in found["bandwidth"]["rows"]]
    return f"{min(values):.4f} to {max(values):.4f}"


def _servo_row(found, temp):
    rows = [row for row in found["servo_temperature"]["rows"] if math.isclose(row["temp"], temp)]
    if len(rows) != 1:
        raise measure.MeasureError(f"{found['corner']}: no servo high-pass corner at {temp:g} C")
    return rows[0]["highpass_hz"] / 1e3


def collect(folder, corners):
    """Copy each corner's records beside its run, and write the table, the plot data and the plots."""
    folder = Path(folder)
    gathered = {}
    for corner in corners:
        found = sorted((folder / corner / "signoff").rglob("records.json"))
        if len(found) != 1:
            raise measure.MeasureError(f"{corner}: expected one records.json under {folder / corner}, "
                                       f"found {len(found)}")
        shutil.copy(found[0], folder / corner / "records.json")
        shutil.copy(found[0].parent / "spectrum_power.txt", folder / corner / "spectrum_power.txt")
        shutil.copy(found[0].parent / "servo_step_sampled.txt", folder / corner / "servo_step.txt")
        record = gathered[corner] = json.loads(found[0].read_text())
        print(f"{corner}: records from {found[0]}", flush=True)

        # write the sweeps as columns for plotting
        rows = [f"{row['input_peak_v'] * 1e3:.4f} " + " ".join(f"{level * 1e3:.4f}" for level in row["output_peak_v"])
                + f" {row['im3_dbc']:.3f}" for row in record["two_tone"]["levels"]]
        (folder / corner / "im3.txt").write_text("input_mv_peak low_tone_mv_peak high_tone_mv_peak im3_dbc\n"
                                                 + "\n".join(rows) + "\n")
        rows = [f"{row['output_vpp'] * 1e3:.3f} {row['hd3_dbc']:.3f}" for row in record["hd3"]["levels"]]
        (folder / corner / "hd3.txt").write_text("output_mvpp hd3_dbc\n" + "\n".join(rows) + "\n")

    lines = ["<!-- generated by python3 -m mbagmc.long collect from build/long/CORNER/records.json -->", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, value in TABLE:
        lines.append(f"| {name} | " + " | ".join(value(gathered[corner]) for corner in corners) + " |")
    commits = sorted({str(found["commit"]) for found in gathered.values()})
    changed = sorted({name for found in gathered.values() for name in (found["changed"] or [])})
    lines += ["", f"Commit {', '.join(commits)}; files differing from it: {', '.join(changed) or 'none'}."]
    (folder / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)

    # draw the plots where matplotlib is at hand
    if importlib.util.find_spec("matplotlib") is None:
        print("no plots drawn: matplotlib is not installed", flush=True)
        return
    base = f"the working tree on top of commit {', '.join(commits)}" if changed else f"commit {', '.join(commits)}"
    stamp = f"generated by python3 -m mbagmc.long collect from records of {base}, model channel"
    for name, draw in (("long_im3", plot_im3), ("long_blocker", plot_blocker), ("long_spectrum", plot_spectrum),
                       ("long_hd3", plot_hd3), ("long_servo_step", plot_servo_step)):
        path = PLOTS / f"{name}.png"
        draw(gathered, folder, path, stamp)
        size = path.stat().st_size
        print(f"{path.relative_to(spice.ROOT)}: {size / 1e3:.0f} kB", flush=True)
        if size > PLOT_LIMIT:
            raise measure.MeasureError(f"{path}: {size} bytes, above {PLOT_LIMIT}")


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, stamp):
    plt = pyplot()
    figure.text(0.995, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90, metadata={"Description": stamp, "Software": "mbagmc.long"})
    plt.close(figure)


def plot_im3(gathered, folder, path, stamp):
    figure, axes = pyplot().subplots(figsize=(6.4, 3.8))
    for corner, found in gathered.items():
        levels = found["two_tone"]["levels"]
        peaks = [row["target_peak_v"] * 1e3 for row in levels]
        lines = axes.semilogx(peaks, [row["im3_dbc"] for row in levels], "-o", ms=3, lw=1, label=corner)
        over = [(peak, row["im3_dbc"]) for peak, row in zip(peaks, levels) if row["overloaded"]]
        if over:
            axes.plot(*zip(*over), "o", ms=7, mfc="none", color=lines[0].get_color())
    axes.set_xlabel("output per tone (mV differential peak), 200 and 250 kHz")
    axes.set_ylabel("IM3 (dBc)")
    axes.set_title("two-tone IM3, open circles: channel overloaded", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    save(figure, path, stamp)


def plot_blocker(gathered, folder, path, stamp):
    figure, axes = pyplot().subplots(figsize=(6.4, 3.6))
    for corner, found in gathered.items():
        tried = sorted((row["blocker_peak_v"] * 2e3, row["drop_db"]) for row in found["blocker"]["tried"])
        lines = axes.semilogx(*zip(*tried), "-o", ms=3, lw=1, label=corner)
        axes.axvline(found["blocker"]["blocker_1db_peak_v"] * 2e3, lw=0.6, ls="--", color=lines[0].get_color())
    axes.axhline(BLOCKER_DROP_DB, lw=0.6, color="0.3")
    axes.set_ylim(-0.5, 10)
    axes.set_xlabel("4 MHz blocker at the input (mVpp differential)")
    axes.set_ylabel("100 kHz tone drop (dB)")
    axes.set_title("desensitisation of a 20 mV peak wanted tone, bisection points", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    save(figure, path, stamp)


def plot_spectrum(gathered, folder, path, stamp):
    figure, rows = pyplot().subplots(len(gathered), 1, figsize=(6.4, 2.0 * len(gathered) + 0.6), sharex=True)
    for axes, (corner, found) in zip(numpy.atleast_1d(rows), gathered.items()):
        table = numpy.loadtxt(folder / corner / "spectrum_power.txt")
        frequency, power = table[1:, 0], table[1:, 1]

        # Keep the largest bin of each group of eight, so the harmonics survive the thinning.
        groups = frequency.size // 8
        frequency = frequency[:groups * 8].reshape(groups, 8)[:, 0]
        power = power[:groups * 8].reshape(groups, 8).max(axis=1)
        axes.semilogx(frequency, 10 * numpy.log10(power), lw=0.4, color="0.2")
        spectrum = found["spectrum"]
        axes.set_title(f"{corner}: HD3 {spectrum['hd3_dbc']:.1f} dBc, "
                       f"floor {spectrum['floor_v_rthz'] * 1e9:.1f} nV/rtHz, "
                       f"SNR {spectrum['snr_db']:.1f} dB (10 kHz to 1 MHz)", fontsize=8)
        axes.set_ylabel("dBV² per bin", fontsize=8)
        axes.grid(True, which="both", lw=0.3)
    axes.set_xlabel(f"frequency (Hz); {SPECTRUM_POINTS} points, Blackman-Harris window\n"
                    "noise from a seeded source at the input, sized from the model's .noise and held flat above "
                    f"{NOISE_HOLD / 1e6:g} MHz", fontsize=8)
    save(figure, path, stamp)


def plot_hd3(gathered, folder, path, stamp):
    figure, axes = pyplot().subplots(figsize=(6.4, 3.6))
    for corner, found in gathered.items():
        levels = found["hd3"]["levels"]
        axes.plot([row["output_vpp"] * 1e3 for row in levels], [row["hd3_dbc"] for row in levels], "-o", ms=3, lw=1,
                  label=corner)
    axes.set_xlabel("100 kHz output (mVpp differential)")
    axes.set_ylabel("HD3 (dBc)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    save(figure, path, stamp)


def plot_servo_step(gathered, folder, path, stamp):
    figure, (early, late) = pyplot().subplots(1, 2, figsize=(7.2, 3.4))
    for corner, found in gathered.items():
        table = numpy.loadtxt(folder / corner / "servo_step.txt")
        time, out = table[:, 0], table[:, 1]
        step = found["servo_step"]
        lines = early.semilogx(time[time > 0] * 1e3, out[time > 0] * 1e3, lw=1, label=corner)
        color = lines[0].get_color()
        late.semilogy(time * 1e3, numpy.maximum(numpy.abs(out - step["final_v"]), 1e-8) * 1e3, lw=1, color=color,
                      label=f"{corner}: {step['within_s'][1] * 1e3:.2f} ms to 0.1 mV")
    for band in SERVO_BANDS:
        late.axhline(band * 1e3, lw=0.6, ls="--", color="0.3")
    early.set_xlabel("time after the step (ms)")
    early.set_ylabel("output (mV differential)")
    early.set_title(f"{SERVO_STEP * 1e3:g} mV differential step at the input, servo on", fontsize=9)
    late.set_xlabel("time after the step (ms)")
    late.set_ylabel("distance from the final value (mV)")
    late.set_ylim(1e-3, 100)
    for axes in (early, late):
        axes.grid(True, which="both", lw=0.3)
    early.legend(fontsize=8)
    late.legend(fontsize=7)
    save(figure, path, stamp)


def main(arguments):
    try:
        if arguments[:1] == ["collect"] and len(arguments) >= 3:
            collect(arguments[1], arguments[2:])
            return 0
        if arguments:
            print("usage: python3 -m mbagmc.long [collect FOLDER CORNER...]", file=sys.stderr)
            return 2
        records(spice.Setup())
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"long records failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
