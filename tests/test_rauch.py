import math
from dataclasses import replace

import numpy as np
import pytest

from quetia import rauch

NETWORK = rauch.Network(r_f=1200.0, r_in=1000.0, c_in=30e-12, c_f=4e-12)
HALF_POWER = 10 * math.log10(2)


def ideal_corner(r_mix=500.0, g_iq=0.0):
    """An amplifier with A0 of 1e9 and its first pole at 1 GHz, so the loop gain never runs out."""
    return rauch.Corner(res=1.0, cap=1.0, r_mix=r_mix, g_iq=g_iq, a0=1e9, f_gbw=1e18, f_p2=math.inf,
                        f_u=1e18, c_gate=0.3e-12)


def measured_corner(r_mix=530.0, g_iq=0.5e-3):
    return rauch.Corner(res=1.0, cap=1.0, r_mix=r_mix, g_iq=g_iq, a0=129.0, f_gbw=306e6, f_p2=295e6,
                        f_u=224e6, c_gate=0.3e-12)


# EQUATION (6)

def test_equation_6_at_known_damping():
    assert rauch.ideal_bandwidth(1 / math.sqrt(2), 10e6) == pytest.approx(10e6)
    assert rauch.ideal_bandwidth(1.0, 10e6) == pytest.approx(6.436e6, rel=1e-3)


@pytest.mark.parametrize("c_in, c_f", [(30e-12, 4e-12), (12e-12, 1.5e-12), (60e-12, 9e-12)])
@pytest.mark.parametrize("r_mix", [400.0, 800.0])
def test_ideal_amplifier_reproduces_equation_6(c_in, c_f, r_mix):
    network = rauch.Network(r_f=1200.0, r_in=1000.0, c_in=c_in, c_f=c_f)
    corner = ideal_corner(r_mix)
    response = rauch.transimpedance(rauch.FREQUENCY, network, corner, +1)
    bandwidth, peaking = rauch.bandwidth_and_peaking(rauch.FREQUENCY, response, HALF_POWER)
    zeta, f_n = rauch.damping_and_natural_frequency(network, corner)

    assert abs(response[0]) == pytest.approx(1200.0, rel=1e-4)
    assert bandwidth == pytest.approx(rauch.ideal_bandwidth(zeta, f_n), rel=2e-4)
    expected_peaking = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta**2)) if zeta < 1 / math.sqrt(2) else 0.0
    assert peaking == pytest.approx(expected_peaking, abs=0.01)


# BANDWIDTH AND PEAKING

def test_first_order_response():
    frequency = np.logspace(3, 9, 3001)
    response = 1 / (1 + 1j * frequency / 7.3e6)
    bandwidth, peaking = rauch.bandwidth_and_peaking(frequency, response, HALF_POWER)
    assert bandwidth == pytest.approx(7.3e6, rel=1e-4)
    assert peaking == 0.0

    # at exactly 3 dB down, as the benches measure
    bandwidth, _ = rauch.bandwidth_and_peaking(frequency, response)
    assert bandwidth == pytest.approx(7.3e6 * math.sqrt(10**0.3 - 1), rel=1e-4)


def test_response_that_never_falls_is_rejected():
    frequency = np.logspace(3, 6, 301)
    with pytest.raises(ValueError):
        rauch.bandwidth_and_peaking(frequency, 1 / (1 + 1j * frequency / 7.3e6))


# SIDEBANDS

@pytest.mark.parametrize("first, second", [((10e6, 0.2), (9e6, 0.5)), ((9e6, 0.1), (10e6, 0.6))])
def test_worst_case_in_either_order(first, second):
    expected = (9e6, max(first[1], second[1]))
    assert rauch.worst_case([first, second]) == expected
    assert rauch.worst_case([second, first]) == expected


def test_sign_of_g_iq_swaps_the_sidebands_only():
    corner = measured_corner()
    upper = rauch.bandwidth_and_peaking(rauch.FREQUENCY, rauch.transimpedance(rauch.FREQUENCY, NETWORK, corner, +1))
    lower = rauch.bandwidth_and_peaking(rauch.FREQUENCY, rauch.transimpedance(rauch.FREQUENCY, NETWORK, corner, -1))
    assert upper[0] != pytest.approx(lower[0], rel=1e-3)
    assert rauch.figures(NETWORK, corner) == rauch.worst_case([upper, lower])
    assert rauch.figures(NETWORK, replace(corner, g_iq=-corner.g_iq)) == pytest.approx(
        rauch.figures(NETWORK, corner), rel=1e-9)


# INPUTS

def refuse_to_simulate(bench, corner):
    raise AssertionError(f"a malformed argument reached {bench} at {corner}")


@pytest.mark.parametrize("text", ["tt=abc", "tt", "tt=", "typical=500", "tt=500,tt=600", "tt=-5", "tt=nan",
                                  "tt=500;ss_hot=700", ""])
def test_malformed_rmix_is_rejected(monkeypatch, text):
    monkeypatch.setattr(rauch, "run_bench", refuse_to_simulate)
    with pytest.raises(SystemExit) as exit_info:
        rauch.main(["--rmix", text])
    assert exit_info.value.code == 2


def test_rmix_per_corner():
    assert rauch.per_corner("tt=532, ss_hot=722", 10.0, 1e5) == {"tt": 532.0, "ss_hot": 722.0}


def bench_output(corner, **figures):
    line = ", ".join(f"{name}={value}" for name, value in figures.items())
    return f"{corner}: {line}\nNot a sign-off.\n"


def test_summary_line_is_read():
    text = "ota_open " + bench_output("tt", a0=129.27, f_u_mhz=223.5)
    assert rauch.parse_summary(text, "ota_open", "tt") == {"a0": 129.27, "f_u_mhz": 223.5}


@pytest.mark.parametrize("text", [
    "ota_open tt: a0=129.27, f_u_mhz=nan\n",
    "ota_open tt: a0=129.27, f_u_mhz\n",
    "ota_open tt: a0=129.27, a0=130\n",
    "ota_open ss_hot: a0=129.27\n",
    "",
])
def test_garbled_summary_is_rejected(text):
    with pytest.raises(rauch.InputError):
        rauch.parse_summary(text, "ota_open", "tt")


def fake_benches(missing=()):
    outputs = {
        "mixer_rmix": dict(r_mix_ohm=532.37, g_iq_ms=-0.50247),
        "ota_open": dict(a0=129.27, f_gbw_mhz=306.53, f_p2_mhz=295.15, f_u_mhz=223.5, c_input_ff=298.89),
    }

    def run(bench, corner):
        figures = {name: value for name, value in outputs[bench].items() if name not in missing}
        return rauch.parse_summary(f"{bench} " + bench_output(corner, **figures), bench, corner)
    return run


def test_corners_from_the_benches():
    corner = rauch.measured_corners(["ss_hot"], {}, {}, fake_benches())["ss_hot"]
    assert (corner.res, corner.cap) == rauch.RES_CAP["ss_hot"]
    assert corner.r_mix == 532.37
    assert corner.g_iq == pytest.approx(0.50247e-3)
    assert corner.f_gbw == pytest.approx(306.53e6)
    assert corner.c_gate == pytest.approx(298.89e-15)


def test_command_line_replaces_one_bench_figure():
    corner = rauch.measured_corners(["tt"], {"tt": 600.0}, {}, fake_benches())["tt"]
    assert corner.r_mix == 600.0
    assert corner.g_iq == pytest.approx(0.50247e-3)


@pytest.mark.parametrize("missing", ["g_iq_ms", "c_input_ff"])
def test_missing_bench_figure_is_an_error(missing):
    with pytest.raises(rauch.InputError, match=missing):
        rauch.measured_corners(["tt"], {}, {}, fake_benches(missing=(missing,)))


# CROSSINGS

def test_crossings_use_their_own_configuration():
    assert rauch.config_for("ss_hot") == rauch.CONFIG
    assert rauch.config_for("ff_passives_high_cold") == rauch.CROSSED
    assert set(rauch.LOCKED + rauch.CROSSINGS) == set(rauch.PASSIVES)


def test_corners_keep_their_order_when_run_side_by_side():
    names = ["ff_passives_high_cold", "tt", "ss_passives_low_hot"]
    corners = rauch.measured_corners(names, {}, {}, fake_benches(), jobs=3)
    assert list(corners) == names
    assert corners["ff_passives_high_cold"].res > 1 > corners["ss_passives_low_hot"].res


def test_missing_figure_at_a_crossing_is_an_error_when_run_side_by_side():
    with pytest.raises(rauch.InputError, match="f_u_mhz"):
        rauch.measured_corners(["tt", "fs_hot"], {}, {}, fake_benches(missing=("f_u_mhz",)), jobs=2)


def test_crossing_on_the_command_line():
    assert rauch.per_corner("ff_passives_high_cold=406", 10.0, 1e5) == {"ff_passives_high_cold": 406.0}


# STRIPS AND ARRAYS

def test_strip_resistance_is_linear_in_length():
    assert rauch.strip_resistance("tt", 4.0) == pytest.approx(598.83)
    assert rauch.strip_resistance("tt", 12.0) == pytest.approx(1510.0)
    # heads of 143 ohm at w 2.85 um: two 4 um strips are 12% above one 8 um strip
    two = 2 * rauch.strip_resistance("tt", 4.0)
    assert two / rauch.strip_resistance("tt", 8.0) == pytest.approx(1.135, abs=0.01)


def test_resistor_ratio_holds_at_every_corner():
    assert rauch.R_F == pytest.approx(1200.0, rel=1e-3)
    assert rauch.RES_CAP["tt"] == (1.0, 1.0)
    assert rauch.RES_CAP["ff_passives_high_cold"][0] > 1.1 > 0.9 > rauch.RES_CAP["ss_passives_low_cold"][0]


@pytest.mark.parametrize("capacitance", [12e-12, 27.7e-12, 40e-12])
def test_input_array_is_one_unit_size(capacitance):
    across, side = rauch.input_array(capacitance)
    unit = rauch.mim_capacitance(side)
    assert (2 * across + 1) * unit == pytest.approx(capacitance, rel=0.01)
    assert unit <= rauch.C_GROUND * 1.01
    assert 10.0 <= side <= 30.0


def test_drawn_network_names_the_strips():
    built, layout = rauch.drawn(rauch.Network(r_f=rauch.R_F, r_in=rauch.R_STRIP, c_in=27.7e-12, c_f=4.26e-12))
    assert layout["R_F"].startswith("2 x ")
    assert layout["R_IN"].startswith("1 x ")
    assert built.c_f == pytest.approx(4.26e-12, rel=0.03)


# TRANSFER

def test_transfer_formula_matches_the_network_with_an_ideal_amplifier():
    corner = ideal_corner(r_mix=500.0)
    frequency = np.logspace(4, 8, 41)
    formula = rauch.transimpedance_formula(frequency, NETWORK, corner)
    np.testing.assert_allclose(formula, rauch.transimpedance(frequency, NETWORK, corner, +1), rtol=1e-5)
    assert formula[0].real == pytest.approx(-1200.0, rel=1e-4)

    zeta, f_n = rauch.damping_and_natural_frequency(NETWORK, corner)
    at_natural = rauch.transimpedance_formula([f_n], NETWORK, corner)[0]
    assert at_natural.real == pytest.approx(0.0, abs=1e-6)
    assert abs(at_natural) == pytest.approx(1200.0 / (2 * zeta), rel=1e-6)


def ac_raw(path, frequency, outi_p, outi_n):
    names = ["frequency", "v(outi_p)", "v(outi_n)"]
    header = ["Title: test", "Date: today", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 3",
              f"No. Points: {len(frequency)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([np.asarray(frequency, dtype=complex), outi_p, outi_n]).astype("<c16")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())
    return path


def test_measured_transfer_is_the_differential_output(tmp_path):
    frequency = np.array([1e3, 1e6, 1e7])
    outi_p = np.array([-1200.0, -1190.0 + 5j, -600.0 - 700j])
    path = ac_raw(tmp_path / "tia_ac_lead.raw", frequency, outi_p, -outi_p)
    read_frequency, response = rauch.measured_transfer(path)
    np.testing.assert_allclose(read_frequency, frequency)
    np.testing.assert_allclose(response, 2 * outi_p)


def test_missing_or_truncated_transfer_fails(tmp_path):
    with pytest.raises(rauch.InputError):
        rauch.measured_transfer(tmp_path / "absent.raw")
    path = ac_raw(tmp_path / "tia_ac_lead.raw", [1e3, 1e6], np.ones(2), np.zeros(2))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(rauch.InputError, match="truncated"):
        rauch.measured_transfer(path)
