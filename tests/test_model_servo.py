"""Servo model fits against known answers"""

import math

import numpy
import pytest

from mbagmc import measure, model_servo

SERVO = {"R_i": 1.9e6, "C_i": 25e-12, "gain": 3.8e4, "g_s": 15.1e-6}
SENSE_BARS = 2e6
FREQUENCY = 10 ** numpy.arange(-3, 5.01, 0.1)


def integrator_response(R_i, C_i, gain, g_s, frequency=FREQUENCY):
    """Sense current, amplifier input, integrator output and injected current for 1 V of differential sense."""
    s = 2j * math.pi * frequency
    amplifier = 1 / (1 + s * R_i * C_i * (1 + gain))
    integrator = gain * amplifier
    sense = (1 - amplifier) / (2 * R_i) + 1 / (2 * SENSE_BARS)
    return frequency, sense, amplifier, integrator, -g_s * integrator


def injector_sweep(top=16e-6, bottom=-15e-6, swing=1.5):
    voltage = numpy.round(numpy.arange(-100, 101) * 50e-6, 12)
    integrator = numpy.clip(3.8e4 * voltage, -swing, swing)
    injected = numpy.where(integrator < 0, top, -bottom) * numpy.tanh(-3 * integrator / swing)
    return voltage, integrator, injected


# integrator and injector from the AC response

def test_fit_recovers_known_servo():
    print("fitting a servo with known R_i, C_i, gain and g_s")
    found = model_servo.integrator_parameters(*integrator_response(**SERVO))
    for name, value in SERVO.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_fit_follows_a_doubled_capacitor_and_transconductance():
    print("fitting with C_i and g_s doubled")
    found = model_servo.integrator_parameters(*integrator_response(1.9e6, 50e-12, 3.8e4, 30.2e-6))
    assert found["C_i"] == pytest.approx(50e-12, rel=1e-6)
    assert found["g_s"] == pytest.approx(30.2e-6, rel=1e-6)
    assert found["R_i"] == pytest.approx(1.9e6, rel=1e-6)


def test_fit_refuses_injector_of_wrong_sign():
    print("fitting an injector that sources into injp")
    frequency, sense, amplifier, integrator, injected = integrator_response(**SERVO)
    with pytest.raises(measure.MeasureError):
        model_servo.integrator_parameters(frequency, sense, amplifier, integrator, -injected)


def test_fit_refuses_missing_or_garbled_columns():
    print("fitting short, broken and too narrow columns")
    frequency, sense, amplifier, integrator, injected = integrator_response(**SERVO)
    with pytest.raises(measure.MeasureError):
        model_servo.integrator_parameters(frequency, sense[:-1], amplifier, integrator, injected)
    broken = integrator.copy()
    broken[5] = math.nan
    with pytest.raises(measure.MeasureError):
        model_servo.integrator_parameters(frequency, sense, amplifier, broken, injected)
    with pytest.raises(measure.MeasureError):
        model_servo.integrator_parameters(*integrator_response(**SERVO, frequency=FREQUENCY[20:]))
    with pytest.raises(measure.MeasureError):
        model_servo.integrator_parameters(frequency, sense, numpy.zeros_like(amplifier), integrator, injected)


# injector limit from the DC sweep

def test_limit_is_the_smaller_plateau():
    print("reading the limit of plateaus at +16 uA and -15 uA")
    limit = model_servo.largest_current(*injector_sweep())
    assert limit == pytest.approx(15e-6 * math.tanh(3), rel=1e-9)


def test_limit_refuses_wrong_sign():
    print("reading the limit of an injector that sources into injp")
    voltage, integrator, injected = injector_sweep()
    with pytest.raises(measure.MeasureError):
        model_servo.largest_current(voltage, integrator, -injected)


def test_limit_refuses_sweep_short_of_the_plateau():
    print("reading the limit of a sweep that never saturates")
    voltage, _, _ = injector_sweep()
    with pytest.raises(measure.MeasureError):
        model_servo.largest_current(voltage, 100 * voltage, -15e-6 * 100 * voltage)


def test_limit_refuses_missing_or_garbled_columns():
    print("reading the limit of short and broken sweeps")
    voltage, integrator, injected = injector_sweep()
    with pytest.raises(measure.MeasureError):
        model_servo.largest_current(voltage, integrator[:-1], injected)
    broken = injected.copy()
    broken[0] = math.inf
    with pytest.raises(measure.MeasureError):
        model_servo.largest_current(voltage, integrator, broken)


# model against transistors on the injector sweep

def test_injector_error_of_a_known_difference():
    print("comparing sweeps that differ by 1 uA against a 20 uA limit")
    voltage = numpy.linspace(-200e-6, 200e-6, 801)
    transistor = -20e-6 * numpy.tanh(voltage / 50e-6)
    behavioural = transistor + 1e-6 * numpy.exp(-((voltage - 30e-6) / 10e-6) ** 2)
    assert model_servo.injector_error_pct(voltage, transistor, voltage, behavioural) == pytest.approx(5.0, rel=1e-3)
    assert model_servo.injector_error_pct(voltage, transistor, voltage, transistor) == 0


def test_injector_error_refuses_other_inputs_or_broken_sweeps():
    print("comparing sweeps over different inputs, and a broken one")
    voltage = numpy.linspace(-200e-6, 200e-6, 801)
    current = -20e-6 * numpy.tanh(voltage / 50e-6)
    with pytest.raises(measure.MeasureError):
        model_servo.injector_error_pct(voltage, current, 2 * voltage, current)
    with pytest.raises(measure.MeasureError):
        model_servo.injector_error_pct(voltage, current, voltage[:-1], current[:-1])
    with pytest.raises(measure.MeasureError):
        model_servo.injector_error_pct(voltage, numpy.zeros_like(voltage), voltage, current)
    broken = current.copy()
    broken[3] = math.nan
    with pytest.raises(measure.MeasureError):
        model_servo.injector_error_pct(voltage, current, voltage, broken)


def test_model_card_names_every_parameter():
    card = model_servo.model_card(SERVO | {"I_max": 15e-6})
    assert card.startswith(".model servo_cell dc_servo_va ")
    assert "C_i=2.5e-11" in card and "I_max=1.5e-05" in card
