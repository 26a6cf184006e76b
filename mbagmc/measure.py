"""Figures from swept and transient results"""

import math

import numpy


class MeasureError(ValueError):
    pass


def _checked(x, y, name):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError(f"{name}: need two equal columns of at least two points")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise MeasureError(f"{name}: a value is not finite")
    if numpy.any(numpy.diff(x) <= 0):
        raise MeasureError(f"{name}: the sweep is not strictly rising")
    return x, y


def db(magnitude):
    return 20.0 * numpy.log10(numpy.abs(magnitude))


def gain_db(frequency, magnitude, at):
    """Gain at one frequency, interpolated in log frequency and dB."""
    frequency, magnitude = _checked(frequency, magnitude, "gain")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"gain: {at:g} Hz lies outside the sweep")
    if numpy.any(magnitude <= 0):
        raise MeasureError("gain: a magnitude is not positive")
    return float(numpy.interp(math.log10(at), numpy.log10(frequency), db(magnitude)))


def cutoff_hz(frequency, magnitude, drop_db=3.0103):
    """First frequency where the response falls drop_db below its lowest-frequency value."""
    frequency, magnitude = _checked(frequency, magnitude, "cutoff")
    if numpy.any(magnitude <= 0):
        raise MeasureError("cutoff: a magnitude is not positive")
    level = db(magnitude)
    target = level[0] - drop_db
    below = numpy.nonzero(level < target)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("cutoff: the response never crosses its -3 dB level inside the sweep")
    index = below[0]
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = level[index - 1], level[index]
    return 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of one tone over a window that holds whole periods of it."""
    time, signal = _checked(time, signal, "tone")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"tone: window {start:g} to {stop:g} s lies outside the run")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError("tone: the window is not a whole number of periods")
    points = max(4096, int(64 * periods))
    grid = start + (stop - start) * numpy.arange(points) / points
    sampled = numpy.interp(grid, time, signal)
    phase = numpy.exp(-2j * math.pi * frequency * grid)
    return float(2.0 * abs(numpy.sum(sampled * phase)) / points)


def harmonic_dbc(time, signal, fundamental, order, start, stop):
    """Level of one harmonic against the fundamental, in dBc."""
    first = tone_amplitude(time, signal, fundamental, start, stop)
    nth = tone_amplitude(time, signal, order * fundamental, start, stop)
    if first <= 0:
        raise MeasureError("harmonic: no fundamental")
    return 20.0 * math.log10(max(nth, 1e-30) / first)


def nearest_code(cutoffs, target=1.0e6):
    """The trim code whose cutoff lies nearest the target; the lower code wins a tie."""
    if not cutoffs:
        raise MeasureError("trim: no code was measured")
    for code, value in cutoffs.items():
        if not isinstance(code, int) or not 0 <= code <= 7:
            raise MeasureError(f"trim: {code!r} is not a code from 0 to 7")
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise MeasureError(f"trim: code {code} has no cutoff")
    return min(sorted(cutoffs), key=lambda code: abs(cutoffs[code] - target))


def value_at(frequency, value, at):
    """A positive spectrum's value at one frequency, interpolated on log scales."""
    frequency, value = _checked(frequency, value, "value")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"value: {at:g} Hz lies outside the sweep")
    if numpy.any(value <= 0):
        raise MeasureError("value: a spectrum point is not positive")
    return float(10 ** numpy.interp(math.log10(at), numpy.log10(frequency), numpy.log10(value)))


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    frequency, density = _checked(frequency, density, "integral")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"integral: {low:g} to {high:g} Hz lies outside the sweep")
    inside = (frequency > low) & (frequency < high)
    points = numpy.concatenate(([low], frequency[inside], [high]))
    power = numpy.array([value_at(frequency, density, point) for point in points]) ** 2
    return float(math.sqrt(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(points))))


def highpass_hz(frequency, magnitude, reference=100e3, drop_db=3.0103):
    """Highest frequency below the reference where the response falls drop_db under its level there."""
    frequency, magnitude = _checked(frequency, magnitude, "high-pass")
    if numpy.any(magnitude <= 0):
        raise MeasureError("high-pass: a magnitude is not positive")
    target = gain_db(frequency, magnitude, reference) - drop_db
    level = db(magnitude)
    below = numpy.nonzero((level < target) & (frequency < reference))[0]
    if below.size == 0:
        raise MeasureError("high-pass: the response never falls to its -3 dB level below the reference")
    index = below[-1]
    if index + 1 >= frequency.size or level[index + 1] < target:
        raise MeasureError("high-pass: no rising crossing above the last point under the level")
    x0, x1 = math.log10(frequency[index]), math.log10(frequency[index + 1])
    y0, y1 = level[index], level[index + 1]
    return 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))
