import json
import math
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT, write_raw
from quetia import model as model_bench
from quetia import datasheet, rawfile, records
from quetia.rawfile import Plot

NAMES = records.model_parameter_names(ROOT / "model" / "quetia_model.va")
TYPICAL = {
    "r_lnta_in": 130, "gm": 0.055, "gm3": -2.0, "gm3_quadrature": 0.0, "k_mix": 0.2251, "r_mix": 532, "g_iq": 0.0,
    "r_in": 600, "r_f": 1200, "c_in": 14.3e-12, "c_in_cm": 0.95e-12, "c_f": 4.42e-12, "a0": 300,
    "f_pole": 1e6, "bend2": 0.0, "bend4": 0.0, "v_offset_i": 0, "v_offset_q": 0, "vcm": 0.5, "tau_wake": 50e-9,
    "v_enable": 0.9,
}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "quetia_model.osdi"
    subprocess.run(
        ["openvaf", str(ROOT / "model" / "quetia_model.va"), "-o", str(path)], check=True, capture_output=True,
    )
    return path


def write_parameters(folder, corner, gain, parameters=None, **changes):
    path = folder / "spec" / "model" / corner / "parameters.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    parameters = {name: value for name, value in (parameters or TYPICAL).items()}
    content = {"corner": corner, "parameters": parameters, "gain_transistor_db": gain, **changes}
    path.write_text(json.dumps(content))
    return path


# INPUTS

def test_the_typical_set_names_every_model_parameter():
    assert sorted(TYPICAL) == sorted(NAMES)


def test_parameters_are_read(tmp_path):
    path = write_parameters(tmp_path, "ff_hot", 24.61, dict(TYPICAL, r_mix=496))
    values, gain = records.read_parameters(path, "ff_hot", NAMES)
    assert values["r_mix"] == 496 and gain == 24.61 and values["gm3"] == -2.0


@pytest.mark.parametrize("content", [
    "",
    "{\"corner\": \"tt\", \"parameters\": {",
    "[1, 2]",
    json.dumps({"corner": "ss_hot", "parameters": TYPICAL, "gain_transistor_db": 27.0}),
    json.dumps({"corner": "tt", "parameters": {k: v for k, v in TYPICAL.items() if k != "gm3"}, "gain_transistor_db": 27.0}),
    json.dumps({"corner": "tt", "parameters": dict(TYPICAL, gain=3), "gain_transistor_db": 27.0}),
    json.dumps({"corner": "tt", "parameters": dict(TYPICAL, gm="0.055"), "gain_transistor_db": 27.0}),
    json.dumps({"corner": "tt", "parameters": dict(TYPICAL, gm=float("nan")), "gain_transistor_db": 27.0}),
    json.dumps({"corner": "tt", "parameters": TYPICAL}),
])
def test_garbled_parameters_fail(tmp_path, content):
    path = tmp_path / "parameters.json"
    path.write_text(content)
    with pytest.raises(records.RecordsError):
        records.read_parameters(path, "tt", NAMES)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(records.RecordsError):
        records.read_parameters(tmp_path / "parameters.json", "tt", NAMES)


@pytest.mark.parametrize("gains, chosen", [
    ({"tt": 27.7, "ss_cold": 29.5, "ff_hot": 24.6, "ff_cold": 25.9}, ["tt", "ff_hot"]),
    ({"tt": 27.7, "ss_cold": 24.6, "ff_hot": 29.5, "ff_cold": 25.9}, ["tt", "ss_cold"]),
    ({"tt": 22.5, "ss_cold": 29.5, "ff_hot": 24.6}, ["tt"]),
])
def test_the_lowest_transistor_gain_is_picked(gains, chosen):
    assert records.pick_corners(gains) == chosen


def test_the_sweep_main_tone_is_its_lowest():
    # quetia.post rx fits two periods of the first tone, so it must be the lowest.
    vavail, tones = records.sweep_tones(ROOT / "model" / "records.toml", "rx_sweep")
    assert tones[0] == 2e6 and min(abs(tone) for tone in tones) == tones[0]
    assert vavail == 0.5e-3


def test_sweep_figures_by_side(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_i_db = 27.0\ngain_q_db = 28.0\ngain_usb8_db = 26.5\ngain_lsb8_db = 25.0\n")
    gains = records.transistor_gains(records.printed_figures(log), [2e6, 8e6, -8e6])
    assert gains == {2e6: 27.5, 8e6: 26.5, -8e6: 25.0}
    with pytest.raises(records.RecordsError):
        records.transistor_gains(records.printed_figures(log), [2e6, 8e6, -8e6, 12e6])


def test_a_figure_printed_twice_must_agree(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_dm_deg = 71.8\npm_dm_deg = 61.8\n")
    with pytest.raises(records.RecordsError):
        records.printed_figures(log)


# LOOP

def two_pole_loop(frequency, gain=1000, first=1e5, second=50e6):
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def test_loop_unity_and_margin():
    frequency = np.logspace(4, 10, 301)
    loop = records.Loop(frequency, *two_pole_loop(frequency))
    # |T| = 1 where (f/first) sqrt(1 + (f/second)^2) = gain, nearly, with first << f.
    unity = 50e6 * math.sqrt((math.sqrt(1 + 4 * (1000 * 1e5 / 50e6) ** 2) - 1) / 2)
    assert loop.unity_hz == pytest.approx(unity, rel=0.01)
    margin = 180 - math.degrees(math.atan(unity / 1e5)) - math.degrees(math.atan(unity / 50e6))
    assert loop.margin_deg == pytest.approx(margin, abs=0.3)


def test_transistor_loop_from_raw_file(tmp_path):
    frequency = np.logspace(4, 10, 301)
    magnitude, phase = two_pole_loop(frequency, second=200e6)
    raw = write_raw(tmp_path / "tia_loop_dm.raw", {"frequency": frequency, "loop_db": magnitude, "loop_deg": phase},
                    plotname="AC Analysis")
    loop = records.transistor_loop(raw)
    assert 60 < loop.margin_deg < 80 and 80e6 < loop.unity_hz < 120e6


def test_a_loop_that_never_crosses_fails():
    frequency = np.logspace(4, 10, 301)
    with pytest.raises(records.RecordsError):
        records.Loop(frequency, np.full(301, 10.0), np.zeros(301))


# MODEL RUNS

def test_model_gain_sidebands_from_phasors():
    # Q leads I by 90 degrees in phasor terms (Q = -sin) for a tone above the LO.
    frequency = np.array([1e6, 2e6])
    data = {
        "frequency": frequency.astype(complex),
        "above_i": np.full(2, 2.0 + 0j), "above_q": np.full(2, 2.0j),
        "below_i": np.full(2, 0.5 + 0j), "below_q": np.full(2, -0.5j),
    }
    plot = Plot("", "", "AC Analysis", ("complex",), list(data), [""] * 5, data)
    offsets, gains = records.model_gains(plot)
    assert list(offsets) == [-2e6, -1e6, 1e6, 2e6]
    assert gains == pytest.approx([0.5, 0.5, 2.0, 2.0])


def test_model_gain_at_low_frequency(tmp_path, osdi):
    offsets, gains = records.model_gains(records.run_ngspice(records.gain_deck(TYPICAL, osdi), tmp_path, "gain.raw"))
    table = records.GainTable(offsets, gains)
    # DC: the Rauch network with A0 finite, the switch resistance in shunt and the LNTA's input divider.
    p = TYPICAL
    current = p["k_mix"] * p["gm"] * 2 * p["r_lnta_in"] / (p["r_lnta_in"] + 50)
    expected = 2 * current / (1 / (p["r_mix"] * p["a0"]) + (1 + 1 / p["a0"]) / p["r_f"])
    assert table[0.25e6] == pytest.approx(expected, rel=0.01)
    assert table[-0.25e6] == pytest.approx(expected, rel=0.01)
    # With g_iq zero the two sidebands see one network.
    for offset in (2e6, 8e6, 16e6):
        assert table[offset] == pytest.approx(table[-offset], rel=1e-6)
    assert table[16e6] < 0.9 * table[2e6]


@pytest.mark.parametrize("gm3, quadrature", [(-2.0, 0.0), (0.0, 2.0), (1.0, -1.5)])
def test_two_tone_im3_known_answer(tmp_path, osdi, gm3, quadrature):
    lowers = [0.5e6, 1e6]
    tone_dbm = -30
    p = dict(TYPICAL, gm3=gm3, gm3_quadrature=quadrature)
    plot = records.run_ngspice(records.two_tone_deck(p, osdi, tone_dbm, lowers), tmp_path, "two_tone.raw")
    rows = records.two_tone(plot, tone_dbm, [0.0, 0.0], lowers)
    amplitude = records.open_circuit_amplitude(tone_dbm) * p["r_lnta_in"] / (p["r_lnta_in"] + 50)
    assert records.open_circuit_amplitude(tone_dbm) == pytest.approx(0.02, rel=1e-3)
    # The tones carry 2.25 g3 a^3 of their own, with g3 = gm3 - j gm3_quadrature in the envelope.
    cubic = complex(gm3, -quadrature)
    ratio = 0.75 * abs(cubic) * amplitude**2 / abs(p["gm"] + 2.25 * cubic * amplitude**2)
    for row in rows:
        assert row.im3_dbc == pytest.approx(20 * math.log10(ratio), abs=0.05)
        assert row.iip3_dbm == pytest.approx(tone_dbm - row.im3_dbc / 2, abs=1e-9)
        assert row.floor_dbc < row.im3_dbc - 60
        assert row.lnta_dbc == pytest.approx(row.im3_dbc, abs=0.01)


def test_model_outputs_bend_after_the_loop(tmp_path, osdi):
    # With the LNTA linear and bend2 y^2 small, both products are 3/4 a3 A^2 of the output, a3 = -bend2/4.
    card = dict(TYPICAL, gm3=0.0, bend2=0.5)
    plot = records.run_ngspice(records.receiver_deck(card, osdi, [-46]), tmp_path, "receiver_two_tone.raw")
    level = records.receiver_im3(plot.scale, np.real(plot["level0_i"]), np.real(plot["level0_q"]), -46)
    assert level.im3_dbc == pytest.approx(20 * math.log10(0.75 * 0.125 * level.tone_v**2), abs=0.1)
    linear = records.run_ngspice(records.receiver_deck(dict(card, bend2=0.0), osdi, [-46]), tmp_path, "receiver_two_tone.raw")
    floor = records.receiver_im3(linear.scale, np.real(linear["level0_i"]), np.real(linear["level0_q"]), -46)
    assert floor.im3_dbc < level.im3_dbc - 40
    # The bend leaves the loop as it was.
    bent = records.model_loop(records.run_ngspice(records.loop_deck(card, osdi), tmp_path, "loop.raw"))
    straight = records.model_loop(records.run_ngspice(records.loop_deck(TYPICAL, osdi), tmp_path, "loop.raw"))
    assert bent.unity_hz == pytest.approx(straight.unity_hz, rel=1e-6)


def test_calibration_deck_gives_the_first_order_products(tmp_path, osdi):
    card = {name: TYPICAL[name] for name in ("r_lnta_in", "gm", "k_mix", "r_in", "r_f", "c_in", "c_in_cm", "c_f",
                                             "a0", "f_pole")}
    deck = model_bench.calibration_deck(card, [(2.0, 0.0), (0.0, 0.0)], osdi, currents=(25e-6, 50e-6))
    model_bench.run_ngspice(tmp_path, "calibration", deck)
    plot = rawfile.read_plot(tmp_path / "calibration.raw", "transient")
    bent = model_bench.tia_levels(plot.scale, [np.real(plot[f"s0_{level}"]) for level in range(2)])
    signed = model_bench.signed_products(bent)
    # The root's series is y - bend2/4 y^3 + 5/32 bend2^2 y^5, so the product eases as the level rises.
    amplitude = abs(bent[0][0])
    assert signed[0] == pytest.approx(-0.75 * 0.5 + 25 / 8 * 5 / 32 * 4 * amplitude**2, rel=0.03)
    assert signed[0] < signed[1] < 0
    straight = model_bench.tia_levels(plot.scale, [np.real(plot[f"s1_{level}"]) for level in range(2)])
    assert np.all(np.abs(model_bench.signed_products(straight)) < 1e-3 * np.abs(signed))
    # 25 uA per tone into 2 R_F of differential transimpedance
    assert abs(bent[0][0]) == pytest.approx(25e-6 * 2 * card["r_f"], rel=0.05)


# TRANSISTOR TWO-TONE

def two_tone_outputs(product_above=True, tone=0.15, product=1.5e-4):
    time = np.linspace(0, 1.25e-6, 12501)
    # Above the LO: cos on I and -sin on Q; below: cos and +sin.
    in_phase = tone * (np.cos(2 * np.pi * 3e6 * time) + np.cos(2 * np.pi * 4e6 * time))
    quadrature = -tone * (np.sin(2 * np.pi * 3e6 * time) + np.sin(2 * np.pi * 4e6 * time))
    in_phase = in_phase + product * np.cos(2 * np.pi * 2e6 * time)
    quadrature = quadrature + (-1 if product_above else 1) * product * np.sin(2 * np.pi * 2e6 * time)
    return time, in_phase, quadrature


def test_receiver_im3_counts_the_product_above_the_lo():
    level = records.receiver_im3(*two_tone_outputs(), -34)
    assert level.im3_dbc == pytest.approx(-60, abs=0.01)
    assert level.tone_v == pytest.approx(0.15, rel=1e-4)
    assert level.iip3_dbm == pytest.approx(-4, abs=0.01)
    below = records.receiver_im3(*two_tone_outputs(product_above=False), -34)
    assert below.im3_dbc < -150


def test_receiver_im3_refuses_a_short_record():
    time, in_phase, quadrature = two_tone_outputs()
    with pytest.raises(records.RecordsError):
        records.receiver_im3(time[:10000], in_phase[:10000], quadrature[:10000], -34)


@pytest.mark.parametrize("order", [1, -1])
def test_slopes_between_neighbouring_levels(order):
    levels = [records.Level(-40, -74.0, 0.075), records.Level(-34, -62.0, 0.15), records.Level(-28, -52.0, 0.3)]
    found = records.slopes(levels[::order])
    assert found == [(-40, -34, pytest.approx(3.0)), (-34, -28, pytest.approx(1 + 10 / 6))]
    with pytest.raises(records.RecordsError):
        records.slopes(levels[:1])


def write_run(folder, level, set_level=None):
    run = folder / "spec" / "rx_two_tone" / f"tt_tone_dbm_{level}"
    run.mkdir(parents=True)
    value = level if set_level is None else set_level
    (run / "run.sp").write_text(f"* run\n.param tone_dbm={value}\n.param tone_open=1\n.param tone_dbm={value}\n")
    return run


def test_transistor_runs_by_level(tmp_path):
    write_run(tmp_path, "-34.0")
    write_run(tmp_path, "-40.0")
    runs = records.transistor_runs(tmp_path)
    assert list(runs) == [-40.0, -34.0]
    assert runs[-40.0].name == "rx_two_tone.raw"


@pytest.mark.parametrize("levels", [["-34.0"], ["-34.0", "low"], ["-34.0", ("-40.0", "-41.0")]])
def test_transistor_runs_refuse_garbled_folders(tmp_path, levels):
    for level in levels:
        if isinstance(level, tuple):
            write_run(tmp_path, *level)
        else:
            write_run(tmp_path, level)
    with pytest.raises(records.RecordsError):
        records.transistor_runs(tmp_path)


def test_csv_is_read_back_by_the_datasheet(tmp_path):
    figures = [records.Figure("rx_iip3_lowest_dbm", "tt", -1.11, "dBm", "transistors, extracted TIA", "about"),
               records.Figure("iip3_lowest_dbm", "ff_hot", -7.19, "dBm", "model", "about")]
    records.write_csv(tmp_path / "model_records.csv", figures)
    generator, rows = datasheet.read_records(tmp_path / "model_records.csv")
    assert generator.startswith("generated by python -m quetia.records")
    assert rows == [("rx_iip3_lowest_dbm", "tt", -1.11, "dBm", "transistors, extracted TIA"),
                    ("iip3_lowest_dbm", "ff_hot", -7.19, "dBm", "model")]


def test_records_corners_are_the_specification_s():
    with open(ROOT / "model" / "records.toml", "rb") as handle:
        own = tomllib.load(handle)["corner"]
    with open(ROOT / "signoff" / "quetia.limits.toml", "rb") as handle:
        specified = tomllib.load(handle)["corner"]
    assert own == specified


def test_model_loop_gain(tmp_path, osdi):
    loop = records.model_loop(records.run_ngspice(records.loop_deck(TYPICAL, osdi), tmp_path, "loop.raw"))
    # At DC the network returns r_mix / (r_mix + r_f) of the output to the amplifier's input.
    p = TYPICAL
    assert loop.magnitude_db[0] == pytest.approx(20 * math.log10(p["a0"] * p["r_mix"] / (p["r_mix"] + p["r_f"])), abs=0.05)
    assert abs(loop.phase_deg[0]) < 2
    assert 0.5 * p["a0"] * p["f_pole"] < loop.unity_hz < 1.5 * p["a0"] * p["f_pole"]


def test_records_fail_without_the_model_bench(tmp_path):
    write_parameters(tmp_path, "tt", 27.7)
    result = subprocess.run(
        [sys.executable, "-m", "quetia.records", "--bench", str(tmp_path), "--doc", str(tmp_path / "doc")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0 and "ss_cold" in result.stderr
    assert not (tmp_path / "doc").exists()
