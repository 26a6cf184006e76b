"""Verilog-A channel model against transistors"""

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

# cell kinds of the biquads: gin and gfb, then gq and gfw
KINDS = {"units8": {"units": 8, "re": 3390}, "units5": {"units": 5, "re": 3000}}

SWEEP_PEAK = 0.2
SWEEP_STEP = 1e-3
AMPLITUDES = ((0.05, "50mv"), (0.2, "200mv"))
PROBE_FREQUENCY = 1e6
CAP_REFERENCE = 20.97e-12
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

def cell_deck():
    lines = ["* bias: PTAT unit current into a diode-connected tail unit",
             "vrep rep 0 1", "xrep rep 0 0 rppd w=2u l=40u",
             "biu vdd vbn i = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vrep))",
             "xmbias vbn vbn sbias 0 sg13_hv_nmos w=10u l=2u", "xrbias sbias 0 0 rppd w=2u l=60u", "",
             "* supply and references", "vdd vdd 0 {vdd}", "vcm vcm 0 1.5", "vdif dif 0 dc 0 ac 1", "",
             "* sense resistor replica", "vsense sense 0 0.1", "xsense sense 0 0 rhigh w=0.5u l=400u", "",
             "* capacitor corner from one array at code 0",
             "vcapp capp 0 dc 1.5 ac 0.5", "vcapn capn 0 dc 1.5 ac -0.5",
             f"xcap capp capn 0 0 0 0 cap_array cfix={CAP_REFERENCE * 1e12:g}p", ""]
    for kind, sizes in KINDS.items():
        units, re = sizes["units"], sizes["re"]
        lines += [f"* {kind} cell with outputs held at vcm",
                  f"e{kind}p i{kind}p vcm dif 0 0.5", f"e{kind}n i{kind}n vcm dif 0 -0.5",
                  f"x{kind} i{kind}p i{kind}n o{kind}p o{kind}n cm{kind} vbn 0 vdd 0 gm_cell units={units} re={re}",
                  f"vo{kind}p o{kind}p 0 dc 1.5 ac 0", f"vo{kind}n o{kind}n 0 dc 1.5",
                  f"xa{kind} s{kind}p s{kind}n vcm vbn cm{kind} vdd 0 cmfb_amp",
                  f"vs{kind}p s{kind}p 0 1.5", f"vs{kind}n s{kind}n 0 1.5",
                  "* emitter resistor replica near its working drop",
                  f"vre{kind} re{kind} 0 0.15", f"xre{kind} re{kind} 0 0 rppd w=4u l={(re - 20) / 260 * 4}u", ""]

    # Tighten reltol well below the header's, so the 1 mV sweep resolves HD3 near -75 dBc.
    omega = 2 * math.pi * PROBE_FREQUENCY
    control = [".option reltol=1e-7 abstol=1e-15", ".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames", "op", "let r_sense = 0.1/(-i(vsense))", "print r_sense"]

    # read tails at the operating point
    for kind in KINDS:
        control += [f"let re_{kind} = 0.15/(-i(vre{kind}))",
                    f"let tail_{kind} = (v(x{kind}.ep)+v(x{kind}.en)-2*v(x{kind}.tail))/re_{kind}",
                    f"print tail_{kind}"]

    # sweep the input for G and HD3
    control += [f"dc vdif {-SWEEP_PEAK} {SWEEP_PEAK} {SWEEP_STEP}"]
    control += [f"let i_{kind} = (i(vo{kind}p)-i(vo{kind}n))/2" for kind in KINDS]
    control += ["wrdata cells_transistor.txt " + " ".join(f"i_{kind}" for kind in KINDS)]

    # step one collector for r_out
    for kind in KINDS:
        control += [f"dc vo{kind}p 1.45 1.55 0.1",
                    f"let rout_{kind} = -0.1/(i(vo{kind}p)[1]-i(vo{kind}p)[0])", f"print rout_{kind}"]

    # probe input and array capacitance, then output capacitance
    control += [f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    control += [f"let cin_{kind} = abs(imag(i(e{kind}p)))/(0.5*{omega:.9g})" for kind in KINDS]
    control += [f"print cin_{kind}" for kind in KINDS]
    control += [f"let cap_scale = -imag(i(vcapp))/{omega:.9g}/{CAP_REFERENCE:g}", "print cap_scale"]
    control += ["alter vdif acmag=0"] + [f"alter vo{kind}p acmag=1" for kind in KINDS]
    control += [f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    control += [f"let cout_{kind} = -imag(i(vo{kind}p))/{omega:.9g}" for kind in KINDS]
    control += [f"print cout_{kind}" for kind in KINDS]
    control += [".endc"]
    return "\n".join(lines + control) + "\n"


def extract(setup):
    """Model parameters of each cell kind at the corner, and the transistor sweeps."""
    text = spice.compose(setup, "mbagmc model cells", cell_deck(), levels=False)
    found = spice.values(spice.run(setup, "cells_transistor", text))
    sweep = spice.read_table(setup.folder / "cells_transistor.txt")
    cells = {}
    for kind in KINDS:
        names = [f"tail_{kind}", f"rout_{kind}", f"cin_{kind}", f"cout_{kind}"]
        missing = [name for name in names if name not in found]
        if missing:
            raise spice.SimulationError(f"cells_transistor: {', '.join(missing)} not printed")
        transconductance = slope_at_zero(sweep["v-sweep"], sweep[f"i_{kind}"])
        tail = found[f"tail_{kind}"]
        parameters = {"I_T": tail, "R_E": degeneration(transconductance, tail, setup.temp),
                      "r_out": found[f"rout_{kind}"], "c_in": found[f"cin_{kind}"], "c_out": found[f"cout_{kind}"]}
        for name, value in parameters.items():
            if not (math.isfinite(value) and value > 0):
                raise measure.MeasureError(f"{kind}: {name} = {value!r} is not a positive value")
        cells[kind] = {"parameters": parameters, "transconductance": transconductance,
                       "sweep": (sweep["v-sweep"], sweep[f"i_{kind}"])}
        print(f"{kind}: G {transconductance * 1e6:.3f} uS, I_T {tail * 1e6:.3f} uA, R_E {parameters['R_E']:.1f} ohm, "
              f"r_out {parameters['r_out'] / 1e6:.3f} Mohm, c_in {parameters['c_in'] * 1e15:.1f} fF, "
              f"c_out {parameters['c_out'] * 1e15:.1f} fF", flush=True)
    for name in ("r_sense", "cap_scale"):
        if not (math.isfinite(found.get(name, math.nan)) and found[name] > 0):
            raise spice.SimulationError(f"cells_transistor: no positive {name} printed")
    print(f"r_sense {found['r_sense'] / 1e6:.3f} Mohm, capacitor scale {found['cap_scale']:.4f}", flush=True)
    channel = {"r_sense": found["r_sense"], "cap_scale": found["cap_scale"]}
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


def model_ac(setup, cells, channel, code):
    lines = ["* the cells alone, outputs held at vcm", "vcm vcm 0 1.5", "vdif dif 0 0"]
    for kind in KINDS:
        lines += [f"e{kind}p i{kind}p vcm dif 0 0.5", f"e{kind}n i{kind}n vcm dif 0 -0.5",
                  f"n{kind} i{kind}p i{kind}n o{kind}p o{kind}n vcm gm_{kind}",
                  f"vo{kind}p o{kind}p 0 1.5", f"vo{kind}n o{kind}n 0 1.5"]
    lines += ["", "* mixer output, 500 ohm per side at 1.50 V", "vsp sp vcm dc 0 ac 0.5", "vsn sn vcm dc 0 ac -0.5",
              "rsp sp inp 500", "rsn sn inn 500",
              f"xdut inp inn outp outn vcm mbagmc_model code={code} {channel_parameters(channel)}",
              "clp outp 0 2p", "cln outn 0 2p", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vdif {-SWEEP_PEAK} {SWEEP_PEAK} {SWEEP_STEP}"]
    lines += [f"let i_{kind} = (i(vo{kind}p)-i(vo{kind}n))/2" for kind in KINDS]
    lines += ["wrdata cells_model.txt " + " ".join(f"i_{kind}" for kind in KINDS),
              "ac dec 40 1k 20meg", "let mag = abs(v(outp)-v(outn))", "wrdata channel_model.txt mag", ".endc"]
    text = model_deck(setup, "mbagmc model channel", cells, "\n".join(lines))
    spice.run(setup, "channel_model", text)
    sweep = spice.read_table(setup.folder / "cells_model.txt")
    response = spice.read_table(setup.folder / "channel_model.txt")
    return ({kind: (sweep["v-sweep"], sweep[f"i_{kind}"]) for kind in KINDS},
            (response["frequency"], response["mag"]))


def model_two_tone(setup, cells, channel, code, response):
    peaks = [TONE_PEAK / 10 ** (measure.gain_db(*response, tone) / 20) for tone in TONES]
    stop = WINDOW[1]
    lines = ["vcm vcm 0 1.5",
             f"vsp1 sp x sin(0 {peaks[0] / 2:.6g} {TONES[0]:g})", f"vsp2 x vcm sin(0 {peaks[1] / 2:.6g} {TONES[1]:g})",
             f"vsn1 sn y sin(0 {-peaks[0] / 2:.6g} {TONES[0]:g})", f"vsn2 y vcm sin(0 {-peaks[1] / 2:.6g} {TONES[1]:g})",
             "rsp sp inp 500", "rsn sn inn 500",
             f"xdut inp inn outp outn vcm mbagmc_model code={code} {channel_parameters(channel)}",
             "clp outp 0 2p", "cln outn 0 2p", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 2n {stop:g} 0 2n", "let out = v(outp)-v(outn)", "linearize out",
             "wrdata two_tone_model.txt out", ".endc"]
    text = model_deck(setup, "mbagmc model two tones", cells, "\n".join(lines))
    spice.run(setup, "two_tone_model", text)
    table = spice.read_table(setup.folder / "two_tone_model.txt")
    return table["time"], table["out"]


# bench

def compare(setup):
    # extract the cells
    cells, channel = extract(setup)

    # find the held code, then the transistor cutoff at the corner's own temperature and supply
    code, cutoffs = benches.search(setup)
    if math.isclose(setup.temp, benches.SEARCH_TEMP) and math.isclose(setup.vdd, benches.SEARCH_VDD):
        transistor_cutoff = cutoffs[code]
    else:
        own = benches.sweep(setup, "own", setup.temp, setup.vdd, [("code", code)])[0]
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

    # compare each cell's HD3 away from the fit
    for kind in KINDS:
        model_transconductance = slope_at_zero(*sweeps[kind])
        print(f"{kind}: model G {model_transconductance * 1e6:.3f} uS against {cells[kind]['transconductance'] * 1e6:.3f} uS")
        for peak, label in AMPLITUDES:
            transistor = hd3_dbc(*cells[kind]["sweep"], peak)
            behavioural = hd3_dbc(*sweeps[kind], peak)
            print(f"cell_hd3_{kind}_{label}_transistor_dbc = {transistor:.3f}")
            print(f"cell_hd3_{kind}_{label}_model_dbc = {behavioural:.3f}")
            print(f"cell_hd3_{kind}_{label}_error_db = {behavioural - transistor:.3f}")

    # run two tones through the model
    time, out = model_two_tone(setup, cells, channel, code, response)
    for tone in TONES:
        level = measure.tone_amplitude(time, out, tone, *WINDOW)
        print(f"tone at {tone / 1e3:g} kHz: {level * 1e3:.3f} mV peak")
    print(f"im3_dbc = {im3_dbc(time, out, *TONES, *WINDOW):.3f}")


def main(arguments):
    if arguments:
        print("usage: python3 -m mbagmc.model", file=sys.stderr)
        return 2
    setup = spice.Setup()
    try:
        compare(setup)
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
