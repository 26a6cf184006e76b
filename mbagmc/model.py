"""Verilog-A channel model against transistors"""

import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy
from numpy.polynomial import chebyshev

from . import benches, measure, spice

BOLTZMANN_OVER_CHARGE = 8.617333e-5
OSDI = spice.ROOT / "build/model/gm_cell.osdi"
SOURCE = spice.ROOT / "model/gm_cell.va"
CHANNEL = spice.ROOT / "model/channel.spice"
CELLS = "benches/model/cells.sp"
TWIN_OFF = "benches/model/twin_off.sp"

# cell kinds of the biquads: gin and gfb, then gq and gfw
KINDS = {"units8": {"units": 8, "re": 3390}, "units5": {"units": 5, "re": 3000}}

# switched twins of each kind, fitted as cells when on; off, they leave their capacitance only
TWINS = ("twin8", "twin5")
OFF_CAPACITANCE = ("off_in8", "off_out8", "off_in5", "off_out5")

SWEEP_PEAK = 0.5
SWEEP_STEP = 1e-3
AMPLITUDES = ((0.05, "50mv"), (0.2, "200mv"))
TONES = (200e3, 250e3)
TONE_PEAK = 0.05
WINDOW = (60e-6, 100e-6)


# cell parameters

def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def degeneration(transconductance, tail, temp):
    """R_E of a tanh pair behind degeneration, from 1/G = 2 R_E + 4 VT / I_T."""
    if not (math.isfinite(transconductance) and transconductance > 0 and math.isfinite(tail) and tail > 0):
        raise measure.MeasureError(f"degeneration: G {transconductance!r} or I_T {tail!r} is not positive")
    resistance = 0.5 * (1.0 / transconductance - 4.0 * thermal_voltage(temp) / tail)
    if resistance <= 0:
        raise measure.MeasureError(f"degeneration: G {transconductance:g} S is above the bare pair's I_T/4VT")
    return resistance


def slope_at_zero(voltage, current):
    """Central difference of a swept current about zero input."""
    voltage, current = measure._checked(voltage, current, "slope")
    middle = int(numpy.argmin(numpy.abs(voltage)))
    if middle == 0 or middle == voltage.size - 1 or abs(voltage[middle]) > 1e-9:
        raise measure.MeasureError("slope: the sweep does not pass through zero inside its range")
    return float((current[middle + 1] - current[middle - 1]) / (voltage[middle + 1] - voltage[middle - 1]))


def hd3_dbc(voltage, current, peak, degree=15):
    """HD3 of a sine of the given peak through a swept static transfer.

    The Chebyshev coefficients of i(peak x) on [-1, 1] are the harmonics of i(peak cos t).
    """
    voltage, current = measure._checked(voltage, current, "hd3")
    tolerance = 1e-6 * peak
    if voltage[0] > -peak + tolerance or voltage[-1] < peak - tolerance:
        raise measure.MeasureError(f"hd3: the sweep does not cover {peak:g} V peak")
    inside = numpy.abs(voltage) <= peak + tolerance
    if numpy.count_nonzero(inside) < 4 * degree:
        raise measure.MeasureError("hd3: too few sweep points inside the amplitude")
    coefficients = chebyshev.chebfit(voltage[inside] / peak, current[inside], degree)
    if coefficients[1] == 0:
        raise measure.MeasureError("hd3: no fundamental")
    return 20.0 * math.log10(max(abs(coefficients[3]), 1e-30) / abs(coefficients[1]))


def fundamental_gain(voltage, current, peak, degree=15):
    """Fundamental output over the peak of a sine through a swept static transfer."""
    voltage, current = measure._checked(voltage, current, "fundamental")
    tolerance = 1e-6 * peak
    inside = numpy.abs(voltage) <= peak + tolerance
    if voltage[0] > -peak + tolerance or voltage[-1] < peak - tolerance or numpy.count_nonzero(inside) < 4 * degree:
        raise measure.MeasureError(f"fundamental: the sweep does not cover {peak:g} V peak with enough points")
    return chebyshev.chebfit(voltage[inside] / peak, current[inside], degree)[1] / peak


def compression_peak(voltage, current, drop_db=1.0, steps=40):
    """Input peak at which the fundamental gain has fallen drop_db below the small-signal slope."""
    voltage, current = measure._checked(voltage, current, "compression")
    target = slope_at_zero(voltage, current) * 10 ** (-drop_db / 20)
    low, high = 0.1 * min(-voltage[0], voltage[-1]), (1 - 1e-6) * min(-voltage[0], voltage[-1])
    if not fundamental_gain(voltage, current, low) > target > fundamental_gain(voltage, current, high):
        raise measure.MeasureError(f"compression: the gain does not fall {drop_db:g} dB inside the sweep")

    # bisect on the peak by a fixed count
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if fundamental_gain(voltage, current, middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# two-tone intermodulation

def im3_dbc(time, signal, low, high, start, stop):
    """Worse third-order product (2 low - high or 2 high - low) against the weaker tone."""
    if not 0 < low < high < 2 * low:
        raise measure.MeasureError(f"im3: tones {low:g} and {high:g} Hz are not an in-band pair")
    tones = [measure.tone_amplitude(time, signal, frequency, start, stop) for frequency in (low, high)]
    if not min(tones) > 0.01 * max(tones) > 0:
        raise measure.MeasureError("im3: a tone is missing or 40 dB below the other")
    products = [measure.tone_amplitude(time, signal, frequency, start, stop)
                for frequency in (2 * low - high, 2 * high - low)]
    return 20.0 * math.log10(max(max(products), 1e-30) / min(tones))


# transistor cells

def fit_noise(frequency, density, low=100.0, high=1e6):
    """White level and flicker corner of an input-referred density, from S = S_w (1 + f_c / f).

    The least-squares fit weighs each point by its own level, so the white floor and the
    flicker slope count alike over the decades."""
    frequency, density = measure._checked(frequency, density, "noise fit")
    inside = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(inside) < 8:
        raise measure.MeasureError(f"noise fit: too few points from {low:g} to {high:g} Hz")
    power = density[inside] ** 2
    if numpy.any(power <= 0):
        raise measure.MeasureError("noise fit: a density is not positive")
    basis = numpy.column_stack((numpy.ones_like(power), 1.0 / frequency[inside])) / power[:, None]
    (white, flicker), *_ = numpy.linalg.lstsq(basis, numpy.ones_like(power), rcond=None)
    if not (white > 0 and flicker >= 0):
        raise measure.MeasureError(f"noise fit: no white floor with flicker above it ({white:g}, {flicker:g})")
    return math.sqrt(white), flicker / white


def extract(setup):
    """Model parameters of each cell kind at the corner, and the transistor sweeps."""
    text = spice.compose(setup, "mbagmc model cells", spice.deck_body(CELLS), levels=False)
    found = spice.values(spice.run(setup, "cells_transistor", text))
    text = spice.compose(setup, "mbagmc model off twins", spice.deck_body(TWIN_OFF), levels=False)
    found |= spice.values(spice.run(setup, "twin_off", text))
    sweep = spice.read_table(setup.folder / "cells_transistor.txt")
    cells = {}
    for kind in [*KINDS, *TWINS]:
        names = [f"tail_{kind}", f"rout_{kind}", f"cin_{kind}", f"cout_{kind}"]
        missing = [name for name in names if name not in found]
        if missing:
            raise spice.SimulationError(f"cells_transistor: {', '.join(missing)} not printed")
        transconductance = slope_at_zero(sweep["v-sweep"], sweep[f"i_{kind}"])
        tail = found[f"tail_{kind}"]
        noise = spice.read_table(setup.folder / f"noise_{kind}.txt")
        noise_input, flicker_corner = fit_noise(noise["frequency"], noise["inoise_spectrum"])
        current = spice.read_table(setup.folder / f"current_{kind}.txt")
        noise_current, current_corner = fit_noise(current["frequency"], current["inoise_spectrum"])
        parameters = {"I_T": tail, "R_E": degeneration(transconductance, tail, setup.temp),
                      "r_out": found[f"rout_{kind}"], "c_in": found[f"cin_{kind}"], "c_out": found[f"cout_{kind}"],
                      "noise_input": noise_input, "flicker_corner": flicker_corner,
                      "noise_current": noise_current, "current_corner": current_corner}
        for name, value in parameters.items():
            if not (math.isfinite(value) and value > 0):
                raise measure.MeasureError(f"{kind}: {name} = {value!r} is not a positive value")
        cells[kind] = {"parameters": parameters, "transconductance": transconductance,
                       "sweep": (sweep["v-sweep"], sweep[f"i_{kind}"]),
                       "noise": (noise["frequency"], noise["inoise_spectrum"])}
        print(f"{kind}: G {transconductance * 1e6:.3f} uS, I_T {tail * 1e6:.3f} uA, R_E {parameters['R_E']:.1f} ohm, "
              f"r_out {parameters['r_out'] / 1e6:.3f} Mohm, c_in {parameters['c_in'] * 1e15:.1f} fF, "
              f"c_out {parameters['c_out'] * 1e15:.1f} fF, noise {noise_input * 1e9:.2f} nV/rtHz, "
              f"flicker corner {flicker_corner:.0f} Hz, input current noise {noise_current * 1e15:.1f} fA/rtHz "
              f"with its corner at {current_corner / 1e3:.1f} kHz", flush=True)
    for name in ("r_sense", "cap_scale", *OFF_CAPACITANCE):
        if not (math.isfinite(found.get(name, math.nan)) and found[name] > 0):
            raise spice.SimulationError(f"cells_transistor or twin_off: no positive {name} printed")
    print(f"r_sense {found['r_sense'] / 1e6:.3f} Mohm, capacitor scale {found['cap_scale']:.4f}", flush=True)
    print(f"off twins: {found['off_out8'] * 1e15:.1f} and {found['off_out5'] * 1e15:.1f} fF on each output, "
          f"{found['off_in8'] * 1e15:.2f} and {found['off_in5'] * 1e15:.2f} fF on each input", flush=True)
    channel = {name: found[name] for name in ("r_sense", "cap_scale", *OFF_CAPACITANCE)}
    return cells, channel | section_wiring(setup.netlist)


def section_wiring(netlist):
    """Wiring capacitance of the drawn section's integrating nodes, or {} when the section is a schematic.

    A capacitor from a node to any net but its partner counts to ground, and one between the
    partners counts across the pair."""
    section = spice.subcircuit(Path(netlist).read_text(), "biquad_1")[0]
    capacitors = [(first.lower(), second.lower(), spice.number(value))
                  for first, second, value in re.findall(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", section)]
    if not capacitors:
        return {}
    wiring = {}
    for index, pair in enumerate((("n1p", "n1n"), ("outp", "outn")), 1):
        ground, across = [0.0, 0.0], 0.0
        for first, second, farads in capacitors:
            ends = {first, second}
            if ends == set(pair):
                across += farads
                continue
            for side, node in enumerate(pair):
                if node in ends:
                    ground[side] += farads
        wiring[f"wire{index}"], wiring[f"across{index}"] = sum(ground) / 2, across
        print(f"section wiring on {pair[0]}/{pair[1]}: {ground[0] * 1e15:.1f} and {ground[1] * 1e15:.1f} fF to ground, "
              f"{across * 1e15:.1f} fF across", flush=True)
    return wiring


# model decks

def model_deck(setup, title, cells, body):
    if not OSDI.exists() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise spice.SimulationError(f"{OSDI} is missing or older than {SOURCE}; run make model")
    cards = []
    for kind, cell in cells.items():
        values = " ".join(f"{name}={value:.8g}" for name, value in cell["parameters"].items())
        cards.append(f".model gm_{kind} gm_cell_va {values}")
    parts = [title, f".temp {setup.temp:g}", f'.include "{CHANNEL}"', *cards,
             ".option reltol=1e-7 abstol=1e-15 method=gear", body, ".end\n"]

    # Load the model from the deck, so it runs with or without an osdi entry in the configuration.
    return "\n".join(parts).replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)


def channel_parameters(channel):
    return " ".join(f"{name}={value:.6g}" for name, value in channel.items())


MIXER = ["* mixer output, 500 ohm per side at 1.50 V", "vcm vcm 0 1.5"]
LOAD = ["* ADC sampling capacitance", "clp outp 0 2p", "cln outn 0 2p", ""]
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def dut(code, channel, bw=0):
    return f"xdut inp inn outp outn vcm mbagmc_model code={code} bw={bw} {channel_parameters(channel)}"


def model_ac(setup, cells, channel, code):
    lines = ["* the cells alone, outputs held at vcm", "vdif dif 0 0"]
    for kind in KINDS:
        lines += [f"e{kind}p i{kind}p vcm dif 0 0.5", f"e{kind}n i{kind}n vcm dif 0 -0.5",
                  f"n{kind} i{kind}p i{kind}n o{kind}p o{kind}n vcm gm_{kind}",
                  f"vo{kind}p o{kind}p 0 1.5", f"vo{kind}n o{kind}n 0 1.5"]
    lines += ["", *MIXER, "vsp sp vcm dc 0 ac 0.5", "vsn sn vcm dc 0 ac -0.5", "rsp sp inp 500", "rsn sn inn 500",
              dut(code, channel), *LOAD, *CONTROL, f"dc vdif {-SWEEP_PEAK} {SWEEP_PEAK} {SWEEP_STEP}"]
    lines += [f"let i_{kind} = (i(vo{kind}p)-i(vo{kind}n))/2" for kind in KINDS]
    lines += ["wrdata cells_model.txt " + " ".join(f"i_{kind}" for kind in KINDS),
              "ac dec 40 1k 20meg", "let mag = abs(v(outp)-v(outn))", "wrdata channel_model.txt mag", ".endc"]
    text = model_deck(setup, "mbagmc model channel", cells, "\n".join(lines))
    spice.run(setup, "channel_model", text)
    sweep = spice.read_table(setup.folder / "cells_model.txt")
    response = spice.read_table(setup.folder / "channel_model.txt")
    return ({kind: (sweep["v-sweep"], sweep[f"i_{kind}"]) for kind in KINDS},
            (response["frequency"], response["mag"]))


def model_response(setup, cells, channel, code, bw):
    """AC response of the model channel alone, in the 1 MHz mode (bw 0) or the 2 MHz mode (bw 1)."""
    name = "wide_model" if bw else "narrow_model"
    lines = [*MIXER, "vsp sp vcm dc 0 ac 0.5", "vsn sn vcm dc 0 ac -0.5", "rsp sp inp 500", "rsn sn inn 500",
             dut(code, channel, bw), *LOAD, *CONTROL, "ac dec 40 1k 20meg", "let mag = abs(v(outp)-v(outn))",
             f"wrdata {name}.txt mag", ".endc"]
    spice.run(setup, name, model_deck(setup, f"mbagmc model response, bw {bw}", cells, "\n".join(lines)))
    table = spice.read_table(setup.folder / f"{name}.txt")
    return table["frequency"], table["mag"]


def model_noise(setup, cells, channel, code):
    """Input-referred and output noise densities of the model channel, with the source resistors noiseless as on transistors."""
    lines = [*MIXER, "vsig sp vcm dc 0 ac 1", "rsp sp inp 500 noisy=0", "rsn vcm inn 500 noisy=0",
             dut(code, channel), *LOAD, *CONTROL, "noise v(outp,outn) vsig dec 20 100 10meg",
             "setplot previous", "wrdata noise_model.txt inoise_spectrum onoise_spectrum", ".endc"]
    spice.run(setup, "noise_model", model_deck(setup, "mbagmc model noise", cells, "\n".join(lines)))
    table = spice.read_table(setup.folder / "noise_model.txt")
    return table["frequency"], table["inoise_spectrum"], table["onoise_spectrum"]


def model_tone(setup, cells, channel, code, amplitude):
    """The 100 kHz tone of the distortion bench through the model channel."""
    lines = [*MIXER, f"vsp sp vcm sin(0 {amplitude / 2:.6g} 100k)", f"vsn sn vcm sin(0 {-amplitude / 2:.6g} 100k)",
             "rsp sp inp 500", "rsn sn inn 500", dut(code, channel), *LOAD, *CONTROL,
             f"tran 5n {benches.DISTORTION_WINDOW[1]:g} 0 5n", "let out = v(outp)-v(outn)", "linearize out",
             "wrdata tone_model.txt out", ".endc"]
    spice.run(setup, "tone_model", model_deck(setup, "mbagmc model tone", cells, "\n".join(lines)))
    table = spice.read_table(setup.folder / "tone_model.txt")
    return table["time"], table["out"]


def model_two_tone(setup, cells, channel, code, response):
    peaks = [TONE_PEAK / 10 ** (measure.gain_db(*response, tone) / 20) for tone in TONES]
    lines = [*MIXER,
             f"vsp1 sp x sin(0 {peaks[0] / 2:.6g} {TONES[0]:g})", f"vsp2 x vcm sin(0 {peaks[1] / 2:.6g} {TONES[1]:g})",
             f"vsn1 sn y sin(0 {-peaks[0] / 2:.6g} {TONES[0]:g})", f"vsn2 y vcm sin(0 {-peaks[1] / 2:.6g} {TONES[1]:g})",
             "rsp sp inp 500", "rsn sn inn 500", dut(code, channel), *LOAD, *CONTROL,
             f"tran 2n {WINDOW[1]:g} 0 2n", "let out = v(outp)-v(outn)", "linearize out",
             "wrdata two_tone_model.txt out", ".endc"]
    text = model_deck(setup, "mbagmc model two tones", cells, "\n".join(lines))
    spice.run(setup, "two_tone_model", text)
    table = spice.read_table(setup.folder / "two_tone_model.txt")
    return table["time"], table["out"]


def error_db(model, transistor):
    return 20.0 * math.log10(model / transistor)


# bench

def transistor_responses(setup, code, searched):
    """Transistor responses at the held code and the corner's own temperature and supply, bw low and high.

    At 27 C and 2.5 V the search has already run the bw-low response, so it is taken from there."""
    at_search = math.isclose(setup.temp, benches.SEARCH_TEMP) and math.isclose(setup.vdd, benches.SEARCH_VDD)
    steps = [[("code", code), ("bw_on", 0)], [("code", code), ("bw_on", 1)]]
    found = benches.sweep(setup, "own", setup.temp, setup.vdd, steps[1:] if at_search else steps)
    return (searched if at_search else found[0]), found[-1]


def compare(setup):
    # extract the cells while the code is searched on transistors
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        extraction = pool.submit(extract, setup)
        code, _, searched = benches.search_responses(setup)
        cells, channel = extraction.result()

    # run the transistor noise beside both modes at the corner's own temperature and supply
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        noise = pool.submit(benches.noise_figures, setup, code)
        own, wide = transistor_responses(setup, code, searched[code])
        transistor_noise = noise.result()
    transistor_cutoff = measure.cutoff_hz(*own)

    # compare cutoffs
    sweeps, response = model_ac(setup, cells, channel, code)
    model_cutoff = measure.cutoff_hz(*response)
    error = 100.0 * (model_cutoff - transistor_cutoff) / transistor_cutoff
    print(f"trim_code = {code}")
    print(f"transistor_cutoff_mhz = {transistor_cutoff / 1e6:.5f}")
    print(f"model_cutoff_mhz = {model_cutoff / 1e6:.5f}")
    print(f"signed cutoff error {error:+.3f} %")
    print(f"cutoff_error_pct = {abs(error):.4f}")

    # compare cutoffs in the 2 MHz mode at the same code
    transistor_wide = measure.cutoff_hz(*wide)
    model_wide_cutoff = measure.cutoff_hz(*model_response(setup, cells, channel, code, bw=1))
    error = 100.0 * (model_wide_cutoff - transistor_wide) / transistor_wide
    print(f"transistor_wide_cutoff_mhz = {transistor_wide / 1e6:.5f}")
    print(f"model_wide_cutoff_mhz = {model_wide_cutoff / 1e6:.5f}")
    print(f"signed cutoff error in the 2 MHz mode {error:+.3f} %")
    print(f"wide_cutoff_error_pct = {abs(error):.4f}")

    # compare each cell's HD3 away from the fit, and its compression
    for kind in KINDS:
        model_transconductance = slope_at_zero(*sweeps[kind])
        print(f"{kind}: model G {model_transconductance * 1e6:.3f} uS against {cells[kind]['transconductance'] * 1e6:.3f} uS")
        for peak, label in AMPLITUDES:
            transistor = hd3_dbc(*cells[kind]["sweep"], peak)
            behavioural = hd3_dbc(*sweeps[kind], peak)
            print(f"cell_hd3_{kind}_{label}_transistor_dbc = {transistor:.3f}")
            print(f"cell_hd3_{kind}_{label}_model_dbc = {behavioural:.3f}")
            print(f"cell_hd3_{kind}_{label}_error_db = {behavioural - transistor:.3f}")
        transistor = compression_peak(*cells[kind]["sweep"])
        behavioural = compression_peak(*sweeps[kind])
        print(f"cell_compression_{kind}_transistor_mv = {transistor * 1e3:.2f}")
        print(f"cell_compression_{kind}_model_mv = {behavioural * 1e3:.2f}")
        print(f"cell_compression_{kind}_error_db = {error_db(behavioural, transistor):.3f}")

    # compare the channel noise
    frequency, density, _ = model_noise(setup, cells, channel, code)
    at_10k = measure.value_at(frequency, density, 10e3) * 1e9
    ratio = measure.value_at(frequency, density, 1e3) / measure.value_at(frequency, density, 100e3)
    print(f"noise_10k_transistor_nv = {transistor_noise['input_10k_nv']:.3f}")
    print(f"noise_10k_model_nv = {at_10k:.3f}")
    print(f"noise_10k_error_db = {error_db(at_10k, transistor_noise['input_10k_nv']):.3f}")
    print(f"noise_ratio_transistor = {transistor_noise['ratio_1k_100k']:.4f}")
    print(f"noise_ratio_model = {ratio:.4f}")
    print(f"noise_ratio_error_db = {error_db(ratio, transistor_noise['ratio_1k_100k']):.3f}")

    # run two tones through the model
    time, out = model_two_tone(setup, cells, channel, code, response)
    for tone in TONES:
        level = measure.tone_amplitude(time, out, tone, *WINDOW)
        print(f"tone at {tone / 1e3:g} kHz: {level * 1e3:.3f} mV peak")
    print(f"im3_dbc = {im3_dbc(time, out, *TONES, *WINDOW):.3f}")


def distortion(setup):
    """The distortion bench, with the model channel's HD3 compared on the same transistor run."""
    code, _, transistor = benches.distortion(setup)
    cells, channel = extract(setup)
    time, out = model_tone(setup, cells, channel, code, transistor["input_amplitude_mv"] / 1e3)
    behavioural = measure.harmonic_dbc(time, out, 100e3, 3, *benches.DISTORTION_WINDOW)
    level = measure.tone_amplitude(time, out, 100e3, *benches.DISTORTION_WINDOW)
    print(f"tone at 100 kHz: {transistor['output_amplitude_mv']:.3f} mV peak on transistors, "
          f"{level * 1e3:.3f} mV in the model")
    print(f"channel_hd3_transistor_dbc = {transistor['hd3_dbc']:.3f}")
    print(f"channel_hd3_model_dbc = {behavioural:.3f}")
    print(f"channel_hd3_error_db = {behavioural - transistor['hd3_dbc']:.3f}")


def main(arguments):
    if arguments not in ([], ["distortion"]):
        print("usage: python3 -m mbagmc.model [distortion]", file=sys.stderr)
        return 2
    setup = spice.Setup()
    try:
        (distortion if arguments else compare)(setup)
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
