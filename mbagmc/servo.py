"""Channel benches in the servo mode"""

import functools
import re
import sys

import numpy

from . import benches, loop, measure, netlist, spice

OFFSET_CODE = 3
INPUT_DC = 0.06
SETTLING_DC = 0.03
# The servo's common-mode amplifier drives its load gates through this rppd bar.
BAR = ("da", "cmg")
# steps of the servo pin's source from 0 V to vdd when the servo is turned on in a DC sweep
PIN_STEPS = 20
# steps of the bw pin's source from 0 V to vdd when the 2 MHz mode is reached in a DC sweep
BW_STEPS = 10
TRANSIENT_OP = re.compile(r"transient op", re.I)


def converged(output, name):
    """Fail a run whose operating point fell back to a transient one."""
    if TRANSIENT_OP.search(output):
        raise spice.SimulationError(f"{name}: the operating point fell back to a transient one")
    return output


def operating_points(setup, name, steps, expressions, sweep=False):
    """Print each expression at the operating point of each step of the response deck.

    A step with the servo on is first solved as a plain operating point. Where that falls back
    to a transient one (one slow_cold mismatch sample did), whose run stops long before the
    integrator, with its 48 ms time constant, has settled, the run is repeated with every
    servo-on step reached from the servo-off point by a DC sweep of the pin's source, each point
    starting from the one before. Where both converged, they agreed to seven digits.
    """
    lines = [".control", "set num_threads=1"]
    for index, step in enumerate(steps):
        servo = dict(step).get("servo_on", 0) and sweep
        lines += [f"alterparam {parameter}={0 if servo and parameter == 'servo_on' else value}"
                  for parameter, value in step]
        lines += ["reset", "op"]
        if servo:
            lines += ["let pin_top = v(vdd)", f"let pin_step = pin_top/{PIN_STEPS}",
                      "dc vsv 0 $&pin_top $&pin_step"]
        for label, expression in expressions.items():
            value = f"({expression})[length(v(outp))-1]" if servo else expression
            lines += [f"let {label}_{index} = {value}", f"print {label}_{index}"]
    lines.append(".endc")
    body = benches.circuit("benches/response.sp") + "\n".join(lines) + "\n"
    run = f"{name}_sweep" if sweep else name
    output = spice.run(setup, run, spice.compose(setup, f"mbagmc {run}", body))
    if TRANSIENT_OP.search(output) and not sweep:
        print(f"{name}: a plain operating point fell back to a transient one; "
              "the servo-on steps are reached by a sweep of the pin", flush=True)
        return operating_points(setup, name, steps, expressions, sweep=True)
    found = spice.values(converged(output, run))
    values = []
    for index in range(len(steps)):
        missing = [label for label in expressions if f"{label}_{index}" not in found]
        if missing:
            raise spice.SimulationError(f"{run}: {', '.join(missing)} not printed for step {index}")
        values.append({label: found[f"{label}_{index}"] for label in expressions})
    return values


OUTPUT = {"out": "v(outp)-v(outn)", "n1": "(v(xdut.injp)+v(xdut.injn))/2", "supply": "-i(vdd)"}


def prefix(wide):
    """Figure names of the 2 MHz mode begin with wide_."""
    return "wide_" if wide else ""


def offset(setup):
    steps = [[("code", OFFSET_CODE), ("servo_on", on)] for on in (0, 1)]
    off, found = operating_points(setup, "servo_offset", steps, OUTPUT)
    print(f"output_mv = {found['out'] * 1e3:.4f}")
    print(f"output with the servo off: {off['out'] * 1e3:+.4f} mV")
    print(f"n1 common mode of biquad_2 {off['n1']:.4f} V with the servo off, {found['n1']:.4f} V on")


def offset_wide(setup):
    """Residual offset in the 2 MHz mode, reached from the servo-on point of the 1 MHz mode.

    The bw pin's source is swept up from the 1 MHz point in steps of a tenth of vdd. On tt
    mismatch samples 3 and 6 that sweep failed at vdd/2, where the bw_driver sits at its threshold,
    so a failed sweep is followed by a plain servo-on operating point with the pin high. That
    plain point failed on sample 7, where the sweep converged, and each failure took about five
    minutes of gmin, source and transient stepping.
    """
    try:
        found = bw_sweep(setup)
    except spice.SimulationError as error:
        print(f"{error}; trying a plain operating point with the bw pin high", flush=True)
        steps = [[("code", OFFSET_CODE), ("bw_on", 1), ("servo_on", 1)]]
        found, = operating_points(setup, "servo_offset_wide", steps, OUTPUT)
    print(f"wide_output_mv = {found['out'] * 1e3:.4f}")
    print(f"n1 common mode of biquad_2 {found['n1']:.4f} V with the servo on")
    print(f"supply current {found['supply'] * 1e6:.1f} uA")


def bw_sweep(setup):
    """Outputs at the end of a DC sweep of the bw pin from 0 V to vdd with the servo on."""
    lines = [".csparam pin_top={vdd}", ".control", "set num_threads=1", f"let pin_step = pin_top/{BW_STEPS}",
             "dc vbw 0 $&pin_top $&pin_step", "let last = length(v(outp))-1"]
    for label, expression in OUTPUT.items():
        lines += [f"let {label}_narrow = ({expression})[0]", f"let {label}_wide = ({expression})[last]",
                  f"print {label}_narrow", f"print {label}_wide"]
    lines.append(".endc")
    body = benches.circuit("benches/response.sp", {"code": OFFSET_CODE, "servo_on": 1}) + "\n".join(lines) + "\n"
    output = spice.run(setup, "servo_bw_sweep", spice.compose(setup, "mbagmc servo_bw_sweep", body))
    found = spice.values(converged(output, "servo_bw_sweep"))
    missing = [f"{label}_{mode}" for label in OUTPUT for mode in ("narrow", "wide") if f"{label}_{mode}" not in found]
    if missing:
        raise spice.SimulationError(f"servo_bw_sweep: {', '.join(missing)} not printed")
    print(f"output with the bw pin low: {found['out_narrow'] * 1e3:+.4f} mV", flush=True)
    return {label: found[f"{label}_wide"] for label in OUTPUT}


def dc(setup, wide=False):
    mode = [("bw_on", 1)] if wide else []
    steps = [[("code", OFFSET_CODE), *mode, ("servo_on", on), ("input_dc", value)]
             for on, value in ((0, 0), (1, 0), (1, INPUT_DC), (1, -INPUT_DC))]
    off, on, positive, negative = operating_points(setup, f"servo_dc{'_wide' if wide else ''}", steps, OUTPUT)
    name = prefix(wide)
    print(f"n1 common mode {off['n1']:.4f} V with the servo off, {on['n1']:.4f} V on")
    print(f"{name}n1_shift_mv = {abs(on['n1'] - off['n1']) * 1e3:.3f}")
    for label, found in (("+60 mV", positive), ("-60 mV", negative)):
        print(f"output with {label} at the input: {found['out'] * 1e3:+.4f} mV")
        print(f"{name}input_offset_mv = {abs(found['out']) * 1e3:.4f}")
    print(f"{name}supply_off_ua = {off['supply'] * 1e6:.3f}")
    print(f"{name}supply_on_ua = {on['supply'] * 1e6:.3f}")
    print(f"{name}servo_current_ua = {(on['supply'] - off['supply']) * 1e6:.3f}")


def response(setup, wide=False):
    code, _ = benches.search(setup)
    print(f"trim_code = {code}")
    name, bw_on = prefix(wide), int(wide)

    # AC with the servo on, down to well under the high-pass corner
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"alterparam code={code}", f"alterparam bw_on={bw_on}", "alterparam servo_on=1", "reset",
             "ac dec 20 10 20meg", "let mag = abs(v(outp)-v(outn))", "wrdata servo_ac.txt mag", ".endc"]
    body = benches.circuit("benches/response.sp") + "\n".join(lines) + "\n"
    converged(spice.run(setup, "servo_ac", spice.compose(setup, "mbagmc servo ac", body)), "servo_ac")
    table = spice.read_table(setup.folder / "servo_ac.txt")
    frequency, magnitude = table["frequency"], table["mag"]
    print(f"{name}highpass_khz = {measure.highpass_hz(frequency, magnitude) / 1e3:.4f}")
    print(f"{name}gain_100k_db = {measure.gain_db(frequency, magnitude, 100e3):.4f}")

    # noise with the servo on
    deck = spice.deck_body("benches/noise.sp", {"code": code, "servo_on": 1, "bw_on": bw_on})
    converged(spice.run(setup, "servo_noise", spice.compose(setup, "mbagmc servo noise", deck)), "servo_noise")
    noise = spice.read_table(setup.folder / "noise.txt")
    density = noise["inoise_spectrum"]
    ratio = measure.value_at(noise["frequency"], density, 1e3) / measure.value_at(noise["frequency"], density, 100e3)
    print(f"{name}input_10k_nv = {measure.value_at(noise['frequency'], density, 10e3) * 1e9:.3f}")
    print(f"{name}ratio_1k_100k = {ratio:.4f}")


def settling(setup, wide=False):
    body = spice.deck_body("benches/servo_settling.sp", {"input_dc": SETTLING_DC, "bw_on": int(wide)})
    output = spice.run(setup, "servo_settling", spice.compose(setup, "mbagmc servo settling", body))
    found = spice.values(converged(output, "servo_settling"))
    missing = [name for name in ("final_mv", "settled_mv", "start_mv") if name not in found]
    if missing:
        raise spice.SimulationError(f"servo_settling: {', '.join(missing)} not printed")
    print(f"output {found['start_mv']:.3f} mV before the pin rises, {found['settled_mv']:.4f} mV 3 ms after, "
          f"{found['final_mv']:.4f} mV at the end")
    print(f"{prefix(wide)}settling_error_mv = {abs(found['settled_mv'] - found['final_mv']):.4f}")


def stability(setup, wide=False):
    setup.folder.mkdir(parents=True, exist_ok=True)
    text = setup.netlist.read_text()
    found = spice.subcircuit(text, "dc_servo")
    section, point = benches.cut(found[0], *BAR, "servo")
    copy = setup.folder / "probed_cells.spice"
    copy.write_text(text[:found.start()] + section + text[found.end():])
    node, source = f"xdut.xservo.{point}", "v.xdut.xservo.vtian_servo"

    lines = [".param tv_servo=0 ti_servo=0", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "alterparam servo_on=1", f"alterparam bw_on={int(wide)}"]
    for code in (0, 7):
        for mode, other in (("v", "i"), ("i", "v")):
            lines += [f"alterparam code={code}", f"alterparam t{mode}_servo=1", f"alterparam t{other}_servo=0",
                      "reset", "ac dec 20 1m 1g", f"let vxr = real(v({node}))", f"let vxi = imag(v({node}))",
                      f"let ivr = real(i({source}))", f"let ivi = imag(i({source}))",
                      f"wrdata tian_{code}_{mode}.txt vxr vxi ivr ivi", "destroy all"]
    lines.append(".endc")
    body = benches.circuit("benches/response.sp") + "\n".join(lines) + "\n"
    deck = spice.compose(setup, "mbagmc servo stability", body).replace(f'.include "{setup.netlist}"',
                                                                         f'.include "{copy}"')
    converged(spice.run(setup, "servo_stability", deck), "servo_stability")

    def column(table, name):
        return numpy.asarray(table[name + "r"]) + 1j * numpy.asarray(table[name + "i"])

    for code in (0, 7):
        voltage = spice.read_table(setup.folder / f"tian_{code}_v.txt")
        current = spice.read_table(setup.folder / f"tian_{code}_i.txt")
        gain = loop.tian(column(voltage, "vx"), column(voltage, "iv"), column(current, "vx"), column(current, "iv"))
        margin, crossing = loop.phase_margin(voltage["frequency"], gain)
        print(f"servo common-mode loop at code {code}: crossing {crossing / 1e6:.3f} MHz")
        print(f"{prefix(wide)}phase_margin_deg = {margin:.2f}")


def startup_runs(wide=False):
    """Servo start-up cases: on from a 100 ns supply ramp, and the pin rising while the channel runs."""
    runs = []
    mode, name = ({"bw_on": 1}, "servo_wide") if wide else ({}, "servo")
    for code in (0, 7):
        runs.append((f"{name}_ramp_{code}", {"code": code, "servo_on": 1, **mode, "tramp": "1e-07",
                                              "tsupply": "2e-06", "tinput": "1e-07", "tdrop": "4.21e-05",
                                              "tstop": "6.21e-05", "points": 4000}))
        runs.append((f"{name}_rise_{code}", {"code": code, "servo_rise": 1, **mode, "tservo": "3e-05",
                                              "tramp": "1e-05", "tsupply": "2e-06", "tinput": "1e-07",
                                              "tdrop": "6.2e-05", "tstop": "8.2e-05", "points": 4000}))
    return runs


def startup(setup, wide=False):
    title = "mbagmc servo startup in the 2 MHz mode" if wide else "mbagmc servo startup"
    benches.startup_set(setup, startup_runs(wide), title)


BENCHES = {"servo_offset": offset, "servo_dc": dc, "servo_response": response, "servo_settling": settling,
           "servo_stability": stability, "servo_startup": startup}
BENCHES |= {f"{name}_wide": functools.partial(function, wide=True) for name, function in BENCHES.items()
            if name != "servo_offset"}
BENCHES["servo_offset_wide"] = offset_wide


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m mbagmc.servo {'|'.join(BENCHES)}", file=sys.stderr)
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
