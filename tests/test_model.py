import math

import numpy as np
import pytest

from quetia import model, sinefit


def sine_record(amplitude, frequency=1e9, periods=20, points=4000):
    time = np.linspace(0, periods / frequency, points)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


# LNTA

def test_transconductance_recovers_a_cubic():
    gm, gm3 = 30e-3, -0.05
    amplitudes, currents = [], []
    for amplitude in (0.004, 0.1, 0.2, 0.3, 0.4):
        time, voltage = sine_record(amplitude)
        current = gm * voltage + gm3 * voltage**3
        fit = sinefit.fit(time, current, [1e9], time[0], time[-1])
        amplitudes.append(amplitude)
        currents.append(fit.amplitudes[0])
    found_gm, found_gm3 = model.transconductance(amplitudes, currents)
    assert found_gm == pytest.approx(gm, rel=1e-4)
    assert found_gm3 == pytest.approx(gm3, rel=1e-3)


def test_transconductance_with_a_fifth_order_term():
    amplitudes = np.array([0.004, 0.1, 0.2, 0.3, 0.4])
    currents = (30e-3 + 0.75 * 0.2 * amplitudes**2 + 0.625 * -3.0 * amplitudes**4) * amplitudes
    gm, gm3 = model.transconductance(amplitudes, currents)
    assert gm == pytest.approx(30e-3, rel=1e-9)
    assert gm3 == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize(
    "amplitudes, currents",
    [
        ([0.1, 0.2], [1e-3, 2e-3]),
        ([0.1, 0.1, 0.2], [1e-3, 1e-3, 2e-3]),
        ([0.0, 0.1, 0.2], [0.0, 1e-3, 2e-3]),
        ([0.1, 0.2, 0.3], [1e-3, float("nan"), 3e-3]),
        ([0.1, 0.2, 0.3], [1e-3, 2e-3]),
        ([0.1, 0.2, 0.3], [-1e-3, -2e-3, -3e-3]),
    ],
)
def test_transconductance_refuses_bad_sweeps(amplitudes, currents):
    with pytest.raises(model.ModelError):
        model.transconductance(amplitudes, currents)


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
