import math

import numpy as np
import pytest

from quetia import model, sinefit


def sine_record(amplitude, frequency=1e9, periods=20, points=4000):
    time = np.linspace(0, periods / frequency, points)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


# LNTA

def cubic_phasors(gm3, gm=30e-3 * np.exp(0.5j), voltages=(9e-3, 8e-3 * np.exp(1j), 2e-6 * np.exp(2j))):
    """RFIN and LNTA current phasors at f1, f2 and 2 f1 - f2 for i = gm v + gm3 v^3 (gm may carry a phase)."""
    v1, v2, vp = voltages
    product = gm * vp + 0.75 * gm3 * v1**2 * np.conj(v2) * gm / abs(gm)
    return np.array([v1, v2, vp]), np.array([gm * v1, gm * v2, product])


def test_product_ratio_of_a_cubic():
    x1, x2 = 0.1 * np.exp(0.3j), 0.12 * np.exp(-1.1j)
    assert model.product_ratio(x1, x2, 0.75 * -2.0 * x1**2 * np.conj(x2)) == pytest.approx(0.75 * -2.0)
    with pytest.raises(model.ModelError):
        model.product_ratio(0, x2, 1e-6)


@pytest.mark.parametrize("gm3", [0.15, -0.03])
def test_in_place_cubic_recovers_a_cubic_along_gm(gm3):
    voltages, currents = cubic_phasors(gm3)
    along, quadrature = model.in_place_cubic(voltages, currents)
    assert along == pytest.approx(gm3, rel=1e-9) and abs(quadrature) < 1e-9 * abs(gm3)


@pytest.mark.parametrize("angle", [0.7, -0.7, 2.4])
def test_in_place_cubic_splits_a_cubic_off_gm(angle):
    voltages, currents = cubic_phasors(0.0)
    gm = currents[0] / voltages[0]
    currents[2] += 0.75 * 0.1 * np.exp(1j * angle) * voltages[0] ** 2 * np.conj(voltages[1]) * gm / abs(gm)
    along, quadrature = model.in_place_cubic(voltages, currents)
    assert along == pytest.approx(0.1 * math.cos(angle), rel=1e-9)
    assert quadrature == pytest.approx(0.1 * math.sin(angle), rel=1e-9)


@pytest.mark.parametrize("voltages, currents", [
    ([1e-3, 1e-3], [3e-5, 3e-5]),
    ([0, 1e-3, 1e-9], [0, 3e-5, 1e-10]),
    ([1e-3, 1e-3, 1e-9], [0, 0, 0]),
    ([1e-3, float("nan"), 1e-9], [3e-5, 3e-5, 1e-10]),
])
def test_in_place_cubic_refuses_bad_phasors(voltages, currents):
    with pytest.raises(model.ModelError):
        model.in_place_cubic(voltages, currents)


def test_pair_cubic_from_a_record():
    time = np.arange(0, 350e-9, 10e-12)
    lower, upper = 956e6, 964e6
    gm, gm3 = 30e-3, 0.15
    rfin = 9e-3 * np.sin(2 * np.pi * lower * time) + 9e-3 * np.sin(2 * np.pi * upper * time + 0.4)
    # LO feedthrough in the current must not read as a product.
    current = gm * rfin + gm3 * rfin**3 + 1e-3 * np.sin(2 * np.pi * 960e6 * time)
    along, quadrature = model.pair_cubic(time, rfin, current)
    assert along == pytest.approx(gm3, rel=0.01) and abs(quadrature) < 0.01 * gm3
    assert model.pair_cubic(time, rfin, gm * rfin - gm3 * rfin**3)[0] == pytest.approx(-gm3, rel=0.01)
    with pytest.raises(model.ModelError):
        model.pair_cubic(time[:1000], rfin[:1000], current[:1000])


# TIA OUTPUT STAGE

def levels_for(a3, a5, amplitudes=(0.15, 0.3)):
    levels = []
    for amplitude in amplitudes:
        low, high = amplitude * np.exp(0.2j), amplitude * np.exp(-0.9j)
        product = (0.75 * a3 + 25 / 8 * a5 * amplitude**2) * low**2 * np.conj(high)
        levels.append([low, high, product])
    return levels


@pytest.mark.parametrize("a3, a5", [(-0.46, -2.7), (0.3, -1.0)])
def test_output_stage_recovers_a3_and_a5(a3, a5):
    assert model.output_stage(levels_for(a3, a5)) == pytest.approx((a3, a5), rel=1e-6)


def test_output_stage_refuses_one_level_or_close_levels():
    with pytest.raises(model.ModelError):
        model.output_stage(levels_for(-0.5, -2)[:1])
    with pytest.raises(model.ModelError):
        model.output_stage(levels_for(-0.5, -2, amplitudes=(0.15, 0.151)))


def test_signed_products_follow_the_bend():
    signed = model.signed_products(levels_for(-0.5, 0.0))
    assert np.all(signed < 0) and signed[0] == pytest.approx(-0.375, rel=1e-9)
    assert np.all(model.signed_products(levels_for(0.5, 0.0)) > 0)


def bent_run(cards):
    # A made-up run in which the bends act with a cross term, as the loop's own bend gives.
    return [[-0.19 * b2 + 0.01 * b2**2 - 0.02 * b4, -0.19 * b2 + 0.04 * b2**2 - 0.08 * b4] for b2, b4 in cards]


@pytest.mark.parametrize("guess", [(1.0, 2.0), (0.5, 40.0), (0.0, 0.0)])
def test_fit_output_stage_meets_a_bent_target(guess):
    truth = (1.6, 3.2)
    *found, miss = model.fit_output_stage(bent_run, bent_run([truth])[0], guess)
    assert found == pytest.approx(truth, rel=0.05) and abs(miss) < 0.2


def test_fit_output_stage_pins_bend2_where_the_products_grow_too_fast():
    # A lower product under what bend4 alone gives: bend2 goes to its floor, the higher level is met.
    targets = bent_run([(0.0, 3.2)])[0]
    targets[0] *= 0.1
    bend2, bend4, miss = model.fit_output_stage(bent_run, targets, (1.0, 2.0))
    assert bend2 == pytest.approx(model.BEND_FLOOR) and bend4 == pytest.approx(3.2, rel=0.03)
    assert miss == pytest.approx(20, abs=0.5)


def test_fit_output_stage_fails_when_it_cannot_move_or_the_target_expands():
    with pytest.raises(model.ModelError):
        model.fit_output_stage(lambda cards: [[-1.0, -2.0] for _ in cards], [-0.5, -0.5], (1.0, 2.0))
    with pytest.raises(model.ModelError):
        model.fit_output_stage(bent_run, [0.1, -0.2], (1.0, 2.0))


def test_bends_from_the_series():
    assert model.bends(-0.4, 0.0) == pytest.approx((1.6, 4 * 5 * 1.6**2 / 32))
    assert model.bends(0.3, 2.0) == (0.0, 0.0)


def test_tia_levels_from_a_record():
    time = np.linspace(0, 2e-6, 2001)
    outputs = []
    for scale in (1, 2):
        outputs.append(0.1 * scale * (np.cos(2 * np.pi * 3e6 * time) + np.cos(2 * np.pi * 4e6 * time))
                       + 1e-4 * scale**3 * np.cos(2 * np.pi * 2e6 * time + 0.5) + 0.01 * np.cos(2 * np.pi * 1e6 * time))
    levels = model.tia_levels(time, outputs)
    assert np.abs(levels[0]) == pytest.approx([0.1, 0.1, 1e-4], rel=1e-3)
    assert np.abs(levels[1]) == pytest.approx([0.2, 0.2, 8e-4], rel=1e-3)
    with pytest.raises(model.ModelError):
        model.tia_levels(time[:1500], outputs)


def test_input_resistance():
    assert model.input_resistance(3e-3, 4e-3) == pytest.approx(150)
    assert model.input_resistance(1e-3, 4e-3) == pytest.approx(50 / 3)
    for ratio in (0, 1, 1.2):
        with pytest.raises(model.ModelError):
            model.input_resistance(ratio * 4e-3, 4e-3)


# MIXER

def test_norton_current_is_the_port_current_when_the_ports_sit_still():
    ports = [20e-6, -20e-6, -5e-6, 5e-6]
    short_i, short_q = model.norton_current(ports, [0.5] * 4, 500, -0.5e-3)
    assert (short_i, short_q) == pytest.approx((20e-6, -5e-6))


def test_norton_current_adds_back_what_the_port_voltages_draw():
    # I pair 1 mV apart, Q pair 2 mV apart; R_MIX 500 ohm, g_iq -0.5 mS
    voltages = [0.5005, 0.4995, 0.501, 0.499]
    short_i, short_q = model.norton_current([0, 0, 0, 0], voltages, 500, -0.5e-3)
    assert short_i == pytest.approx(1e-3 / 1000 + 0.5 * 0.5e-3 * 2e-3)
    assert short_q == pytest.approx(2e-3 / 1000 - 0.5 * 0.5e-3 * 1e-3)


def test_norton_current_refuses_missing_ports():
    with pytest.raises(model.ModelError):
        model.norton_current([0, 0, 0], [0.5] * 4, 500, 0)
    with pytest.raises(model.ModelError):
        model.norton_current([0] * 4, [0.5] * 4, 0, 0)


# AMPLIFIER

def test_one_pole_recovers_a0_and_the_pole():
    frequency = np.logspace(3, 9, 601)
    gain = 400 / (1 + 1j * frequency / 600e3)
    a0, pole = model.one_pole(frequency, gain)
    assert a0 == pytest.approx(400, rel=1e-3)
    assert pole == pytest.approx(600e3, rel=1e-3)


def test_one_pole_refuses_responses_it_cannot_fit():
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(model.ModelError):
        model.one_pole(frequency, np.full_like(frequency, 400))
    with pytest.raises(model.ModelError):
        model.one_pole(frequency[:300], 400 / (1 + 1j * frequency[:300] / 600e3))
    with pytest.raises(model.ModelError):
        model.one_pole(frequency[::-1], 400 / (1 + 1j * frequency[::-1] / 600e3))
    garbled = 400 / (1 + 1j * frequency / 600e3)
    garbled[10] = np.nan
    with pytest.raises(model.ModelError):
        model.one_pole(frequency, garbled)


# TIA

def test_input_offset_from_the_output():
    offset = model.input_offset(10e-3, 100, 500, 1200)
    assert offset == pytest.approx(10e-3 * (0.01 + 500 / 1700))


def test_wake_constant_of_a_known_exponential():
    time = np.linspace(0, 400e-9, 8001)
    enable, tau = 10e-9, 37e-9
    values = np.where(time < enable, 0.0, 0.5 * (1 - np.exp(-(time - enable) / tau)))
    assert model.wake_constant(time, values, enable) == pytest.approx(tau, rel=1e-2)


def test_wake_constant_refuses_a_record_that_has_not_settled_or_not_moved():
    time = np.linspace(0, 400e-9, 8001)
    with pytest.raises(model.ModelError):
        model.wake_constant(time, time / 400e-9, 10e-9)
    with pytest.raises(model.ModelError):
        model.wake_constant(time, np.full_like(time, 0.5), 10e-9)
    with pytest.raises(model.ModelError):
        model.wake_constant(time, np.full_like(time, 0.5), 500e-9)


# RECEIVER

def outputs(amplitude_i, amplitude_q, frequency=4e6):
    time = np.linspace(0, 600e-9, 30001)
    angle = 2 * np.pi * frequency * time
    differential_i = amplitude_i * np.cos(angle)
    differential_q = -amplitude_q * np.sin(angle)
    return time, [0.5 + differential_i / 2, 0.5 - differential_i / 2, 0.5 + differential_q / 2, 0.5 - differential_q / 2]


def test_conversion_gain_of_each_channel():
    gain_i, gain_q = model.conversion_gain(*outputs(10e-3, 20e-3))
    assert gain_i == pytest.approx(20.0, abs=1e-3)
    assert gain_q == pytest.approx(20 * math.log10(20), abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_lower_channel_of_each(order):
    transistor = (27.0, 28.0)[::order]
    model_gains = (27.5, 29.0)[::order]
    lower_model, lower_transistor, error = model.agreement(model_gains, transistor)
    assert (lower_model, lower_transistor) == (27.5, 27.0)
    assert error == pytest.approx(0.5)


def test_conversion_gain_refuses_a_short_record():
    time, values = outputs(10e-3, 10e-3)
    keep = time < 300e-9
    with pytest.raises(model.ModelError):
        model.conversion_gain(time[keep], [value[keep] for value in values])


# RUNS

def test_figures_and_a_garbled_or_missing_one():
    found = model.figures("r_mix_ohm = 532.4\ng_iq_ms = -0.5\nc_f = abc\nnoise\n")
    assert found == {"r_mix_ohm": 532.4, "g_iq_ms": -0.5}
    assert model.need(found, "g_iq_ms", "deck") == -0.5
    with pytest.raises(model.ModelError):
        model.need(found, "c_f", "deck")


def test_main_fails_without_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1


def test_main_fails_on_a_missing_deck(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.chdir(tmp_path)
    assert model.main() == 1
