"""Channel benches that need the trim search"""

import concurrent.futures
import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy

from . import loop, measure, netlist, spice

SEARCH_TEMP = 27.0
SEARCH_VDD = 2.5
GRID_TEMPS = (-40.0, 27.0, 85.0)
GRID_VDDS = (2.375, 2.5, 2.625)
CONTROL = re.compile(r"(?ims)^\.control\s*$.*?^\.endc\s*$")


def circuit(path, params=None):
    """A bench deck's circuit, without its own control block."""
    return CONTROL.sub("", spice.deck_body(path, params))


def sweep(setup, name, temp, vdd, steps, options=""):
    """AC responses of the channel in one ngspice session, one per step.

    A step is one (parameter, value) pair or a list of them, set together before the run.
    Where the session fails, every step is run again in a session of its own, and a step that
    fails there too once more with gmin raised to 1e-10 S. Operating points of the 2 MHz mode at
    -40 C lost their gmin stepping to a NaN in the HBT thermal nodes, sometimes after a reset,
    sometimes as the first point of a session, and converged with the larger gmin, which adds at
    most 0.26 nA to a junction.
    """
    def deck(run, indexed, options=""):
        lines = [options, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for index, step in indexed:
            pairs = [step] if isinstance(step[0], str) else step
            lines += [f"alterparam {parameter}={value}" for parameter, value in pairs]
            lines += ["reset", "ac dec 40 1k 20meg", "let mag = abs(v(outp)-v(outn))",
                      f"wrdata {name}_{index}.txt mag", "destroy all"]
        lines.append(".endc")
        body = circuit("benches/response.sp") + "\n".join(lines) + "\n"
        spice.run(setup, run, spice.compose(setup, f"mbagmc {run}", body, temp, vdd))

    try:
        deck(name, list(enumerate(steps)), options)
    except spice.SimulationError as error:
        print(f"{error}; running each step in a session of its own", flush=True)
        for index, step in enumerate(steps):
            try:
                deck(f"{name}_{index}", [(index, step)], options)
            except spice.SimulationError as again:
                if options == RAISED_GMIN:
                    raise
                print(f"{again}; running it with gmin=1e-10", flush=True)
                deck(f"{name}_{index}_gmin", [(index, step)], RAISED_GMIN)
    responses = []
    for index in range(len(steps)):
        table = spice.read_table(setup.folder / f"{name}_{index}.txt")
        responses.append((table["frequency"], table["mag"]))
    return responses


# Solve the 2 MHz grid with gmin at 1e-10 S from the start. At the default, its -40 C points
# lost their gmin stepping at tt and fast_hot, and each lone retry cost minutes before it failed.
RAISED_GMIN = ".option gmin=1e-10"
WIDE_OPTIONS = RAISED_GMIN


def search_responses(setup):
    """Response and cutoff at every code at 27 C and 2.5 V, and the code nearest 1.00 MHz."""
    responses = sweep(setup, "search", SEARCH_TEMP, SEARCH_VDD, [("code", code) for code in range(8)])
    cutoffs = {code: measure.cutoff_hz(*response) for code, response in enumerate(responses)}
    for code, value in cutoffs.items():
        print(f"code {code}: cutoff {value / 1e6:.4f} MHz", flush=True)
    code = measure.nearest_code(cutoffs)
    print(f"held code {code}", flush=True)
    return code, cutoffs, responses


def search(setup):
    """Cutoff at every code at 27 C and 2.5 V, and the code nearest 1.00 MHz."""
    code, cutoffs, _ = search_responses(setup)
    return code, cutoffs


def response(setup):
    code, cutoffs, searched = search_responses(setup)
    print(f"trim_code = {code}")
    print(f"untrimmed_cutoff_mhz = {cutoffs[3] / 1e6:.5f}")
    print(f"cutoff_mhz = {cutoffs[code] / 1e6:.5f}")

    # Take the held code at 27 C and 2.5 V from the search, which ran there.
    own = None
    for temp in GRID_TEMPS:
        supplies = [vdd for vdd in GRID_VDDS if not (temp == SEARCH_TEMP and vdd == SEARCH_VDD)]
        steps = [[("code", code), ("vdd", vdd)] for vdd in supplies]
        found = dict(zip(supplies, sweep(setup, f"held_{temp:+.0f}", temp, SEARCH_VDD, steps)))
        if temp == SEARCH_TEMP:
            found[SEARCH_VDD] = searched[code]
        for vdd in GRID_VDDS:
            frequency, magnitude = found[vdd]
            value = measure.cutoff_hz(frequency, magnitude)
            print(f"held at {temp:g} C, {vdd:g} V")
            print(f"held_cutoff_mhz = {value / 1e6:.5f}")
            if math.isclose(temp, setup.temp) and math.isclose(vdd, setup.vdd):
                own = (frequency, magnitude)
    if own is None:
        own = sweep(setup, "own", setup.temp, setup.vdd, [("code", code)])[0]

    passband = measure.gain_db(*own, 100e3)
    print(f"gain_100k_db = {passband:.4f}")
    print(f"attenuation_4m_db = {passband - measure.gain_db(*own, 4e6):.3f}")


def noise_figures(setup, code, bw_on=0, band=1e6):
    """Input-referred noise at one code, and the spectra behind it."""
    body = spice.deck_body("benches/noise.sp", {"code": code, "bw_on": bw_on})
    spice.run(setup, "noise", spice.compose(setup, "mbagmc noise", body))
    table = spice.read_table(setup.folder / "noise.txt")
    frequency = table["frequency"]
    density, output = table["inoise_spectrum"], table["onoise_spectrum"]
    ratio = measure.value_at(frequency, density, 1e3) / measure.value_at(frequency, density, 100e3)
    return {"input_10k_nv": measure.value_at(frequency, density, 10e3) * 1e9, "ratio_1k_100k": ratio,
            "output_integrated_uv": measure.integrated_rms(frequency, output, 10e3, band) * 1e6}


def noise(setup):
    code, _ = search(setup)
    figures = noise_figures(setup, code)
    print(f"trim_code = {code}")
    print(f"input_10k_nv = {figures['input_10k_nv']:.3f}")
    print(f"ratio_1k_100k = {figures['ratio_1k_100k']:.4f}")
    print(f"output_integrated_uv = {figures['output_integrated_uv']:.3f}")


DISTORTION_WINDOW = (40e-6, 60e-6)


def distortion_drive(response):
    """Input amplitude that gives 200 mVpp differential at the output at 100 kHz."""
    return 0.1 / 10 ** (measure.gain_db(*response, 100e3) / 20)


def distortion_figures(setup, code, response, bw_on=0):
    """HD2 and HD3 of the 100 kHz tone at 200 mVpp differential output, at one code."""
    amplitude = distortion_drive(response)
    body = spice.deck_body("benches/distortion.sp", {"code": code, "amplitude": f"{amplitude:.6g}", "bw_on": bw_on})
    spice.run(setup, "distortion", spice.compose(setup, "mbagmc distortion", body))
    table = spice.read_table(setup.folder / "distortion.txt")
    time, out = table["time"], table["out"]
    return {"input_amplitude_mv": amplitude * 1e3,
            "output_amplitude_mv": measure.tone_amplitude(time, out, 100e3, *DISTORTION_WINDOW) * 1e3,
            "hd3_dbc": measure.harmonic_dbc(time, out, 100e3, 3, *DISTORTION_WINDOW),
            "hd2_dbc": measure.harmonic_dbc(time, out, 100e3, 2, *DISTORTION_WINDOW)}


def distortion(setup):
    code, _ = search(setup)
    response = sweep(setup, "gain", setup.temp, setup.vdd, [("code", code)])[0]
    figures = distortion_figures(setup, code, response)
    print(f"trim_code = {code}")
    print(f"output_amplitude_mv = {figures['output_amplitude_mv']:.3f}")
    print(f"hd3_dbc = {figures['hd3_dbc']:.3f}")
    print(f"hd2_dbc = {figures['hd2_dbc']:.3f}")
    return code, response, figures


def response_wide(setup):
    """The 2 MHz mode at the code that the 1 MHz search holds."""
    code, _ = search(setup)
    print(f"trim_code = {code}")
    own = None
    for temp in GRID_TEMPS:
        steps = [[("code", code), ("bw_on", 1), ("vdd", vdd)] for vdd in GRID_VDDS]
        found = dict(zip(GRID_VDDS, sweep(setup, f"wide_{temp:+.0f}", temp, SEARCH_VDD, steps, WIDE_OPTIONS)))
        for vdd in GRID_VDDS:
            frequency, magnitude = found[vdd]
            value = measure.cutoff_hz(frequency, magnitude)
            print(f"2 MHz mode held at {temp:g} C, {vdd:g} V")
            if math.isclose(temp, SEARCH_TEMP) and math.isclose(vdd, SEARCH_VDD):
                print(f"wide_cutoff_mhz = {value / 1e6:.5f}")
            print(f"wide_held_cutoff_mhz = {value / 1e6:.5f}")
            if math.isclose(temp, setup.temp) and math.isclose(vdd, setup.vdd):
                own = (frequency, magnitude)
    if own is None:
        own = sweep(setup, "wide_own", setup.temp, setup.vdd, [[("code", code), ("bw_on", 1)]], WIDE_OPTIONS)[0]
    passband = measure.gain_db(*own, 100e3)
    print(f"wide_gain_100k_db = {passband:.4f}")
    print(f"wide_attenuation_8m_db = {passband - measure.gain_db(*own, 8e6):.3f}")

    figures = noise_figures(setup, code, bw_on=1, band=2e6)
    print(f"wide_input_10k_nv = {figures['input_10k_nv']:.3f}")
    print(f"wide_output_integrated_uv = {figures['output_integrated_uv']:.3f}")


def distortion_wide(setup):
    code, _ = search(setup)
    response = sweep(setup, "wide_gain", setup.temp, setup.vdd, [[("code", code), ("bw_on", 1)]], WIDE_OPTIONS)[0]
    figures = distortion_figures(setup, code, response, bw_on=1)
    print(f"trim_code = {code}")
    print(f"wide_output_amplitude_mv = {figures['output_amplitude_mv']:.3f}")
    print(f"wide_hd3_dbc = {figures['hd3_dbc']:.3f}")


def channel(setup):
    code, _ = search(setup)
    probes = netlist.npn_probes(setup.netlist, "xdut")
    body = with_probes(spice.deck_body("benches/channel.sp", {"code": code}), probes,
                       ["v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    output = spice.run(setup, "channel", spice.compose(setup, "mbagmc channel", body), minutes=25)
    table = spice.read_table(setup.folder / "channel.txt")
    time, out, vin = table["time"], table["out"], table["in"]
    start, stop = 80e-6, 100e-6
    tone_in = measure.tone_amplitude(time, vin, 100e3, start, stop)
    tone_out = measure.tone_amplitude(time, out, 100e3, start, stop)
    blocker_in = measure.tone_amplitude(time, vin, 4e6, start, stop)
    blocker_out = measure.tone_amplitude(time, out, 4e6, start, stop)
    tone_gain = 20 * math.log10(tone_out / tone_in)
    blocker_gain = 20 * math.log10(max(blocker_out, 1e-30) / blocker_in)
    print(f"trim_code = {code}")
    print(f"tone_gain_db = {tone_gain:.4f}")
    print(f"rejection_4m_db = {tone_gain - blocker_gain:.3f}")
    name, worst = netlist.worst_vce(spice.values(output), probes)
    print(f"largest VCE in {name}")
    print(f"vce_max_v = {worst:.4f}")


def with_probes(text, probes, extra_saves=()):
    """A deck with the VCE probe lines in place and only the nodes they need saved."""
    if "* npn probes\n" not in text or "* saved nodes\n" not in text:
        raise spice.SimulationError("the deck has no place for the npn probes or the saved nodes")
    nodes = sorted({net for _, collector, emitter in probes for net in (collector, emitter) if net != "0"})
    saves = "save " + " ".join([f"v({node})" for node in nodes] + list(extra_saves)) + "\n"
    return text.replace("* npn probes\n", netlist.vce_lines(probes)).replace("* saved nodes\n", saves)


# Bound the 1 ms ramp's step to 1/10000 of the run, because at 1/4000 the HBT
# self-heating model stalls there at slow_cold.
STARTUP_RAMPS = (("100n", 100e-9, 4000), ("10u", 10e-6, 4000), ("1m", 1e-3, 10000))

# Run each ramp as a bench of its own, so the long 1 ms runs go side by side with the rest. The
# 1 ms ramps take the locked row's bench, because signoff starts its benches in the order of the
# rows and the locked rows come first.
STARTUP_BENCHES = {"startup": "1m", "startup_medium": "10u", "startup_fast": "100n"}


def startup_runs(ramp_label=None):
    """Start-up cases as (name, parameters): codes 0 and 7, each ramp or one, input before and after."""
    runs = []
    for code in (0, 7):
        for label, ramp, points in STARTUP_RAMPS:
            if ramp_label is not None and label != ramp_label:
                continue
            for order in ("before", "after"):
                supply, rise = (2e-6, 0.1e-6) if order == "before" else (0.1e-6, ramp + 5e-6)
                drop = max(supply + ramp, rise + 1e-6) + 40e-6
                parameters = {"code": code, "tramp": f"{ramp:.6g}", "tsupply": f"{supply:.6g}",
                              "tinput": f"{rise:.6g}", "tdrop": f"{drop:.6g}", "tstop": f"{drop + 20e-6:.6g}",
                              "points": points}
                runs.append((f"startup_{code}_{label}_{order}", parameters))
    return runs


def startup_low_runs():
    """Start-up cases with the mixer output held at 0 V: codes 0 and 7, 100 ns and 10 us ramps, 40 us beyond."""
    runs = []
    for code in (0, 7):
        for label, ramp, points in STARTUP_RAMPS[:2]:
            supply = 0.1e-6
            stop = supply + ramp + 40e-6
            runs.append((f"startup_{code}_{label}_low", {"code": code, "tramp": f"{ramp:.6g}", "tsupply": f"{supply:.6g}",
                                                        "vin": 0, "tinput": "1e-06", "tdrop": f"{stop - 1e-6:.6g}",
                                                        "tstop": f"{stop:.6g}", "points": points}))
    return runs


def startup_low(setup):
    startup_set(setup, startup_low_runs(), "mbagmc startup with the input low")


def startup_wide_runs():
    """2 MHz cases: on from a 100 ns supply ramp, and the pin stepping either way while the channel runs."""
    runs = []
    timing = {"tsupply": "2e-06", "tinput": "1e-07", "points": 4000}
    for code in (0, 7):
        runs.append((f"wide_ramp_{code}", {"code": code, "bw_on": 1, "tramp": "1e-07", "tdrop": "4.21e-05",
                                           "tstop": "6.21e-05", **timing}))
        for label, before, after in (("rise", 0, 1), ("fall", 1, 0)):
            runs.append((f"wide_{label}_{code}", {"code": code, "bw_on": before, "bw_after": after, "tbw": "3e-05",
                                                  "tramp": "1e-05", "tdrop": "6.2e-05", "tstop": "8.2e-05",
                                                  **timing}))
    return runs


def startup_wide(setup):
    startup_set(setup, startup_wide_runs(), "mbagmc startup in the 2 MHz mode")


def startup(setup, ramp_label):
    startup_set(setup, startup_runs(ramp_label), "mbagmc startup")


def startup_set(setup, runs, title):
    """Run start-up cases side by side and print each one's core current ratio and largest VCE."""
    probes = netlist.npn_probes(setup.netlist, "xdut")
    extra = ["v(xdut.xbias.rb_hi)", "v(xdut.xbias.rb_lo)", "v(xref.rb_hi)", "v(xref.rb_lo)"]

    def deck(name, parameters):
        body = with_probes(spice.deck_body("benches/startup.sp", parameters), probes, extra)
        if "bw_after" in parameters:
            body = body.replace("\n.endc", f"\nset wr_vecnames\nset wr_singlescale\nwrdata {name}_out.txt v(outp) v(outn)\n.endc", 1)
        return spice.values(spice.run(setup, name, spice.compose(setup, title, body)))

    # A run that stops is run once more with its step bound halved. With the tail clamps fed
    # from vdd, the 100 ns ramp at fast_hot stopped 0.8 us after the supply was up on a NaN in
    # the output follower's self-heating, and ran through at 1/8000 of the run.
    def one(run):
        name, parameters = run
        try:
            return name, deck(name, parameters)
        except spice.SimulationError as error:
            finer = {**parameters, "points": 2 * int(parameters["points"])}
            print(f"{error}; running it again with {finer['points']} points", flush=True)
            return name, deck(f"{name}_finer", finer)

    # Keep to the cores that this process may use, so a bench pinned to fewer cores queues its runs.
    with concurrent.futures.ThreadPoolExecutor(min(len(runs), len(os.sched_getaffinity(0)))) as pool:
        results = list(pool.map(one, runs))

    for (name, found), (_, parameters) in zip(results, runs):
        if "current_ratio" not in found:
            raise spice.SimulationError(f"{name}: no core current ratio printed")
        device, worst = netlist.worst_vce(found, probes)
        print(f"{name}: largest VCE in {device}")
        print(f"current_ratio = {found['current_ratio']:.5f}")
        print(f"vce_max_v = {worst:.4f}")
        if "bw_after" in parameters:
            edge, end = float(parameters["tbw"]), float(parameters["tdrop"]) - 2e-6
            settled = bw_settling(spice.read_table(setup.folder / f"{name}_out.txt"), edge, end)
            print(f"{name}: both outputs within {SETTLE_BAND * 1e3:g} mV of their final level {settled * 1e6:.3f} us after the bw edge")
            print(f"bw_settle_us = {settled * 1e6:.4f}")


# band of the output settling after a bw change, and the final level's window before the run ends
SETTLE_BAND = 0.01
SETTLE_WINDOW = 10e-6


def bw_settling(table, edge, end):
    """Time from the bw edge until both outputs stay within SETTLE_BAND of their level at the end."""
    time = numpy.array(table["time"])
    last = edge
    for pin in ("v(outp)", "v(outn)"):
        voltage = numpy.array(table[pin])
        final = voltage[(time >= end - SETTLE_WINDOW) & (time <= end)].mean()
        outside = (time >= edge) & (time <= end) & (abs(voltage - final) > SETTLE_BAND)
        if outside.any():
            last = max(last, time[outside].max())
    return last - edge


def cut(text, near, far, label):
    """Put a Tian probe at the far end of the one rppd bar between nets near and far."""
    bar = re.compile(rf"(?im)^(x\S+\s+)({near}\s+{far}|{far}\s+{near})(\s+\S+\s+rppd\b.*)$")
    found = bar.findall(text)
    if len(found) != 1:
        raise spice.SimulationError(f"found {len(found)} rppd bars between {near} and {far}, not 1")
    point = f"tian_{label}"
    probe = [f"Vtian_{label} {point} {far} dc 0 ac {{tv_{label}}}", f"Itian_{label} 0 {point} dc 0 ac {{ti_{label}}}"]
    return bar.sub(lambda match: "\n".join([f"{match[1]}{near} {point}{match[3]}"] + probe), text), point


def probed_section(section, probes, copies, amplifiers):
    """One biquad with a Tian probe at the output bar of each of its two common-mode amplifiers."""
    cell = re.search(r"(?im)^\.subckt\s+(\w+)", section)[1].lower()
    instance = "xb1" if cell == "biquad_1" else "xb2"
    pattern = re.compile(r"(?im)^(x\S+)((?:\s+\S+){7,9}\s+)(cmfb_amp|cmfb_twin)\b")
    count = len(pattern.findall(section))

    # Cut a drawn section's bars in place, since its netlist is flat.
    if count == 0:
        for name, node in (("xcm1", "cm1"), ("xcm2", "cm2")):
            label = f"{cell}_{name}"
            section, point = cut(section, f"{name}_drive", node, label)
            probes.append((label, f"xdut.{instance}.{point}", f"v.xdut.{instance}.vtian_{label}"))
        return section
    if count != 2:
        raise spice.SimulationError(f"{cell}: found {count} common-mode amplifiers, not 2")

    # Give each schematic instance its own cut copy of its amplifier.
    def rename(match):
        name, kind = match[1].lower(), match[3].lower()
        label = f"{cell}_{name}"
        if kind not in amplifiers:
            raise spice.SimulationError(f"{cell}: the netlist has no subcircuit {kind}")
        copy, point = cut(amplifiers[kind], "drive", "vcmfb", label)
        copies.append(re.sub(rf"(?im)^(\.subckt\s+|\.ends\s+){kind}\b", rf"\g<1>{kind}_{label}", copy))
        probes.append((label, f"xdut.{instance}.{name}.{point}", f"v.xdut.{instance}.{name}.vtian_{label}"))
        return f"{match[1]}{match[2]}{kind}_{label}"

    return pattern.sub(rename, section)


def probed_levels(setup):
    """Copies of the netlist and the upper levels with a Tian probe in every common-mode loop"""
    probes, copies, paths = [], [], []
    text = setup.netlist.read_text()
    amplifiers = {kind: spice.subcircuit(text, kind)[0] for kind in ("cmfb_amp", "cmfb_twin")
                  if re.search(rf"(?im)^\.subckt\s+{kind}\s", text)}
    if re.search(r"(?im)^\.subckt\s+biquad_1\s", text):
        found = spice.subcircuit(text, "biquad_1")
        text = text[:found.start()] + probed_section(found[0], probes, copies, amplifiers) + text[found.end():]
    for level in spice.missing_levels(setup.netlist):
        level_text = (spice.ROOT / level).read_text()
        if "biquad" in level:
            level_text = probed_section(level_text, probes, copies, amplifiers)
        path = setup.folder / Path(level).name
        path.write_text(level_text)
        paths.append(path)
    netlist_copy = setup.folder / "probed_cells.spice"
    netlist_copy.write_text(text + "\n" + "\n".join(copies) + "\n")
    return probes, [netlist_copy] + paths


def stability(setup, bw_on=0):
    setup.folder.mkdir(parents=True, exist_ok=True)
    probes, paths = probed_levels(setup)
    labels = [label for label, _, _ in probes]
    lines = [".param " + " ".join(f"tv_{label}=0 ti_{label}=0" for label in labels), ".control",
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in (0, 7):
        for label, node, source in probes:
            for mode in ("v", "i"):
                lines += [f"alterparam code={code}", f"alterparam bw_on={bw_on}"]
                lines += [f"alterparam t{kind}_{other}={1 if (other == label and kind == mode) else 0}"
                          for other in labels for kind in ("v", "i")]
                name = f"tian_{code}_{label}_{mode}"
                lines += ["reset", "ac dec 20 1k 1g", f"let vxr = real(v({node}))", f"let vxi = imag(v({node}))",
                          f"let ivr = real(i({source}))", f"let ivi = imag(i({source}))",
                          f"wrdata {name}.txt vxr vxi ivr ivi", "destroy all"]
    lines.append(".endc")
    body = circuit("benches/response.sp") + "\n".join(lines) + "\n"
    text = spice.compose(setup, "mbagmc stability", body, levels=False)
    text = text.replace(f'.include "{setup.netlist}"', "\n".join(f'.include "{path}"' for path in paths))
    spice.run(setup, "stability", text)

    def column(table, name):
        return numpy.asarray(table[name + "r"]) + 1j * numpy.asarray(table[name + "i"])

    for code in (0, 7):
        for label, _, _ in probes:
            voltage = spice.read_table(setup.folder / f"tian_{code}_{label}_v.txt")
            current = spice.read_table(setup.folder / f"tian_{code}_{label}_i.txt")
            gain = loop.tian(column(voltage, "vx"), column(voltage, "iv"), column(current, "vx"), column(current, "iv"))
            margin, crossing = loop.phase_margin(voltage["frequency"], gain)
            print(f"{label} at code {code}: crossing {crossing / 1e6:.3f} MHz")
            print(f"{'phase_margin_deg' if bw_on == 0 else 'phase_margin_wide_deg'} = {margin:.2f}")


def stability_wide(setup):
    stability(setup, bw_on=1)


BENCHES = {"response": response, "noise": noise, "distortion": distortion, "channel": channel,
           "stability": stability, "stability_wide": stability_wide, "response_wide": response_wide,
           "distortion_wide": distortion_wide, "startup_wide": startup_wide,
           "startup_low": startup_low}
BENCHES |= {name: functools.partial(startup, ramp_label=label) for name, label in STARTUP_BENCHES.items()}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m mbagmc.benches {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    setup = spice.Setup()
    try:
        BENCHES[arguments[0]](setup)
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, KeyError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
