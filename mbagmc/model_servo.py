"""Verilog-A servo model against transistors"""

import math
import sys

import numpy

from . import benches, measure, model, servo, spice

OSDI = spice.ROOT / "build/model/dc_servo.osdi"
SOURCE = spice.ROOT / "model/dc_servo.va"
DECK = "benches/model/servo.sp"

# Read the gain and g_s far below the integrator's pole (0.06 to 0.35 Hz over the corners), and
# R_i and C_i where the amplifier input is a virtual ground.
LOW_LIMIT = 0.01
MIDDLE = 100.0

# the servo_response sweep, on both sides of the comparison
AC = "ac dec 20 10 20meg"

# the characterisation deck's input sweep, which the injector comparison checks
SWEEP = "-200u 200u 0.5u"


# servo parameters

def _columns(frequency, columns, name):
    frequency = numpy.asarray(frequency, dtype=float)
    arrays = [numpy.asarray(column, dtype=complex) for column in columns]
    if frequency.ndim != 1 or frequency.size < 2 or any(array.shape != frequency.shape for array in arrays):
        raise measure.MeasureError(f"{name}: need equal columns of at least two points")
    if not (numpy.all(numpy.isfinite(frequency)) and all(numpy.all(numpy.isfinite(array)) for array in arrays)):
        raise measure.MeasureError(f"{name}: a value is not finite")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise measure.MeasureError(f"{name}: the frequencies are not positive and rising")
    return frequency, arrays


def integrator_parameters(frequency, sense, amplifier, integrator, injected):
    """R_i, C_i, the amplifier gain and g_s from the AC response to 1 V of differential sense.

    sense is the current into senp, amplifier the differential amplifier input (v_x), integrator
    the differential output (v_q) and injected half the difference of the currents out of injp
    and injn. Per side, (v_in - v_x) / R_i flows in R_i and C_i d(v_x + v_q)/dt in C_i.
    """
    frequency, (sense, amplifier, integrator, injected) = _columns(
        frequency, (sense, amplifier, integrator, injected), "servo fit")
    if frequency[0] > LOW_LIMIT or not frequency[0] < MIDDLE <= frequency[-1]:
        raise measure.MeasureError(f"servo fit: the sweep must run from {LOW_LIMIT:g} Hz or below to {MIDDLE:g} Hz")
    low, middle = 0, int(numpy.argmin(numpy.abs(numpy.log(frequency / MIDDLE))))
    if numpy.any(amplifier[[low, middle]] == 0) or numpy.any(integrator[[low, middle]] == 0):
        raise measure.MeasureError("servo fit: no amplifier input or integrator output")

    # amplifier gain and g_s far below the pole
    gain = (integrator[low] / amplifier[low]).real
    transconductance = -(injected[low] / integrator[low]).real

    # Separate R_i from the common-mode sense bars: only the R_i current moves with v_x.
    drive = 1.0 - amplifier
    slope = (sense[middle].real - sense[low].real) / (drive[middle].real - drive[low].real)
    resistance = 0.5 / slope

    # C_i from the R_i current that it carries at the middle frequency
    omega = 2 * math.pi * frequency[middle]
    capacitance = (drive[middle] / (1j * omega * resistance * (amplifier[middle] + integrator[middle]))).real

    found = {"R_i": resistance, "C_i": capacitance, "gain": gain, "g_s": transconductance}
    for name, value in found.items():
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"servo fit: {name} = {value!r} is not a positive value")
    return found


def largest_current(voltage, integrator, injected, flat=0.01):
    """The injector's current limit, the smaller magnitude of the two plateaus of a DC input sweep."""
    voltage, injected = measure._checked(voltage, injected, "injector limit")
    integrator = numpy.asarray(integrator, dtype=float)
    if integrator.shape != voltage.shape or not numpy.all(numpy.isfinite(integrator)):
        raise measure.MeasureError("injector limit: no integrator output for every input")
    if not integrator[-1] > 0 > integrator[0]:
        raise measure.MeasureError("injector limit: the integrator output does not rise through zero")
    if not injected[0] > 0 > injected[-1]:
        raise measure.MeasureError("injector limit: a rising integrator output must sink more from injp")
    top, bottom = float(numpy.max(injected)), float(numpy.min(injected))

    # Check that each end of the sweep lies on its plateau.
    ends = max(2, voltage.size // 10)
    for part, extreme in ((injected[:ends], top), (injected[-ends:], bottom)):
        if numpy.max(numpy.abs(part - extreme)) > flat * abs(extreme):
            raise measure.MeasureError("injector limit: the sweep does not reach the limit at both ends")
    return min(top, -bottom)


def characterise(setup):
    text = spice.compose(setup, "mbagmc model servo", spice.deck_body(DECK), levels=False)
    found = spice.values(servo.converged(spice.run(setup, "servo_cell", text), "servo_cell"))
    missing = [name for name in ("sense_cm", "integrator_cm", "injector_cm_error") if name not in found]
    if missing:
        raise spice.SimulationError(f"servo_cell: {', '.join(missing)} not printed")
    print(f"servo: sense common mode {found['sense_cm']:.4f} V, integrator common mode "
          f"{found['integrator_cm']:.4f} V, injected common-mode error {found['injector_cm_error'] * 1e9:.2f} nA",
          flush=True)

    # fit the integrator and injector
    table = spice.read_table(setup.folder / "servo_cell_ac.txt")

    def column(name):
        return numpy.asarray(table[name + "_re"]) + 1j * numpy.asarray(table[name + "_im"])

    parameters = integrator_parameters(table["frequency"], column("input"), column("amplifier"),
                                       column("integrator"), column("injected"))

    # take the limit from the DC sweep
    sweep = spice.read_table(setup.folder / "servo_cell_dc.txt")
    parameters["I_max"] = largest_current(sweep["v-sweep"], sweep["integrator"], sweep["injected"])
    print(f"servo: R_i {parameters['R_i'] / 1e6:.4f} Mohm, C_i {parameters['C_i'] * 1e12:.3f} pF, "
          f"amplifier gain {20 * math.log10(parameters['gain']):.2f} dB, g_s {parameters['g_s'] * 1e6:.3f} uS, "
          f"largest injected current {parameters['I_max'] * 1e6:.3f} uA", flush=True)
    return parameters, (sweep["v-sweep"], sweep["injected"])


# high-pass corners with the servo on

def transistor_highpass(setup, code):
    """The servo_response AC run at one code."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"alterparam code={code}", "alterparam servo_on=1", "reset", AC,
             "let mag = abs(v(outp)-v(outn))", "wrdata servo_ac.txt mag", ".endc"]
    body = benches.circuit("benches/response.sp") + "\n".join(lines) + "\n"
    output = spice.run(setup, "servo_ac", spice.compose(setup, "mbagmc servo ac", body))
    servo.converged(output, "servo_ac")
    table = spice.read_table(setup.folder / "servo_ac.txt")
    return measure.highpass_hz(table["frequency"], table["mag"])


def model_card(parameters):
    return ".model servo_cell dc_servo_va " + " ".join(f"{name}={value:.8g}" for name, value in parameters.items())


def injector_error_pct(voltage, transistor, model_voltage, behavioural):
    """Largest difference of two injected-current sweeps over the same inputs, in % of the transistors' largest current."""
    voltage, transistor = measure._checked(voltage, transistor, "injector error")
    model_voltage, behavioural = measure._checked(model_voltage, behavioural, "injector error")
    if voltage.shape != model_voltage.shape or numpy.max(numpy.abs(voltage - model_voltage)) > 1e-12:
        raise measure.MeasureError("injector error: the two sweeps do not share their inputs")
    limit = numpy.max(numpy.abs(transistor))
    if limit <= 0:
        raise measure.MeasureError("injector error: no current on transistors")
    return float(100.0 * numpy.max(numpy.abs(behavioural - transistor)) / limit)


def servo_deck(setup, title, cells, body):
    """A model deck that also loads the servo's osdi, for a body that writes the servo_cell card."""
    if not OSDI.exists() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise spice.SimulationError(f"{OSDI} is missing or older than {SOURCE}; run make model")
    text = model.model_deck(setup, title, cells, body)
    return text.replace(f"pre_osdi {model.OSDI}\n", f"pre_osdi {model.OSDI}\npre_osdi {OSDI}\n", 1)


def model_runs(setup, cells, channel, code, parameters):
    """The model channel's high-pass corner with the servo on, and a lone servo model's input sweep."""
    lone = ["* lone servo, senses about zero, n1 held", "vlone lone 0 0", "elonep lonep 0 lone 0 0.5",
            "elonen lonen 0 lone 0 -0.5", "vlip lip 0 1.5", "vlin lin 0 1.5", "nlone lonep lonen lip lin servo_cell"]
    lines = [model_card(parameters), *lone, "", *model.MIXER, "vsp sp vcm dc 0 ac 0.5", "vsn sn vcm dc 0 ac -0.5",
             "rsp sp inp 500", "rsn sn inn 500", model.dut(code, channel) + " servo=1", *model.LOAD,
             *model.CONTROL, f"dc vlone {SWEEP}", "let injected = (i(vlip)-i(vlin))/2",
             "wrdata servo_model_dc.txt injected", AC, "let mag = abs(v(outp)-v(outn))",
             "wrdata servo_model.txt mag", ".endc"]
    text = servo_deck(setup, "mbagmc model servo", cells, "\n".join(lines))
    servo.converged(spice.run(setup, "servo_model", text), "servo_model")
    sweep = spice.read_table(setup.folder / "servo_model_dc.txt")
    table = spice.read_table(setup.folder / "servo_model.txt")
    return measure.highpass_hz(table["frequency"], table["mag"]), (sweep["v-sweep"], sweep["injected"])


# bench

def compare(setup):
    # characterise the servo and the cells
    parameters, transistor_sweep = characterise(setup)
    cells, channel = model.extract(setup)
    ratio = parameters["g_s"] / cells["units8"]["transconductance"]
    estimate = ratio / (2 * math.pi * parameters["R_i"] * parameters["C_i"])
    print(f"servo: g_s/G {ratio:.4f}, first-order corner {estimate / 1e3:.4f} kHz", flush=True)

    # compare the corners at the held code
    code, _ = benches.search(setup)
    transistor = transistor_highpass(setup, code)
    behavioural, model_sweep = model_runs(setup, cells, channel, code, parameters)
    print(f"servo: injected current against the sensed input, model within "
          f"{injector_error_pct(*transistor_sweep, *model_sweep):.2f} % of the largest current", flush=True)
    error = 100.0 * (behavioural - transistor) / transistor
    print(f"trim code {code}: high-pass corner {transistor / 1e3:.4f} kHz on transistors, "
          f"{behavioural / 1e3:.4f} kHz in the model, signed error {error:+.3f} %")
    print(f"highpass_error_pct = {abs(error):.4f}")


def main(arguments):
    if arguments:
        print("usage: python3 -m mbagmc.model_servo", file=sys.stderr)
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
