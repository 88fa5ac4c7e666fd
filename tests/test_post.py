import numpy as np
import pytest

from conftest import run_ngspice, run_post, uneven_time, write_raw
from quetia.post import tone_name

RX = ["rx", "--vavail", "0.01", "--tones", "4e6,8e6,-8e6", "--start", "100e-9", "--periods", "2"]
LO = 960e6


def test_rx_known_sines(tmp_path):
    result, figures = run_post(RX, run_ngspice("rx_outputs.sp", tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["gain_i_db"] == pytest.approx(20 * np.log10(20), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * np.log10(15), abs=0.01)
    assert figures["gain_db"] == figures["gain_q_db"]
    assert figures["gain_usb8_db"] == pytest.approx(20 * np.log10(10), abs=0.01)
    assert figures["gain_lsb8_db"] == pytest.approx(20 * np.log10(2.5), abs=0.01)


def test_rx_sideband_order_of_the_bench_lo(tmp_path):
    # Ideal switches on bench/lo.inc: the tone above the LO carries four times the current of the one below.
    result, figures = run_post(RX, run_ngspice("rx_mixer.sp", tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["gain_usb8_db"] - figures["gain_lsb8_db"] == pytest.approx(20 * np.log10(4), abs=0.1)
    assert figures["gain_i_db"] == pytest.approx(figures["gain_q_db"], abs=0.1)


def test_rx_fails_without_signoff_dir():
    result, figures = run_post(RX)
    assert result.returncode != 0 and not figures
    assert "SIGNOFF_DIR" in result.stderr


def test_rx_fails_without_raw_file(tmp_path):
    result, figures = run_post(RX, tmp_path)
    assert result.returncode != 0 and not figures


def test_rx_fails_on_missing_vector(tmp_path):
    time = uneven_time(700e-9, 20e-12)
    write_raw(tmp_path / "rx.raw", {"time": time, "v(outi_p)": time, "v(outi_n)": time, "v(outq_p)": time})
    result, figures = run_post(RX, tmp_path)
    assert result.returncode != 0 and not figures
    assert "outq_n" in result.stderr


def test_rx_fails_on_short_record(tmp_path):
    time = uneven_time(500e-9, 20e-12)
    write_raw(tmp_path / "rx.raw", {"time": time, **{f"v({name})": np.sin(time * 1e7) for name in ("outi_p", "outi_n", "outq_p", "outq_n")}})
    result, figures = run_post(RX, tmp_path)
    assert result.returncode != 0 and not figures


def wake_record(folder, stop=1.5e-6, running=3e-6, held_low=1e-6):
    time = uneven_time(stop, 10e-12)
    ripple = 0.01 * np.sin(2 * np.pi * LO * time)
    after = np.clip(time - 300e-9, 0, None)
    approach = lambda final, tau: final * (1 - np.exp(-after / tau))
    # running from EN falling until 1 ns after it rises, 2 mA otherwise, with LO ripple of 50 uA
    current = np.where((time > 50e-9) & (time < 301e-9), running, 2e-3) + 50e-6 * np.sin(2 * np.pi * LO * time)
    pins = {
        "v(outi_p)": approach(0.5, 40e-9) + approach(0.03, 20e-9) / 2 + ripple,
        "v(outi_n)": approach(0.5, 40e-9) - approach(0.03, 20e-9) / 2,
        "v(outq_p)": approach(0.45, 30e-9) + approach(-0.04, 150e-9) / 2,
        "v(outq_n)": approach(0.45, 30e-9) - approach(-0.04, 150e-9) / 2 - ripple,
    }
    write_raw(folder / "rx_wake.raw", {"time": time, **pins, "i(ivdd)": current})

    # The LO-low record stops where EN rises, with no LO ripple.
    low_time = np.linspace(0, 300e-9, 301)
    low_current = np.where(low_time > 50e-9, held_low, 2e-3)
    return write_raw(folder / "rx_wake_lo_low.raw", {"time": low_time, "i(ivdd)": low_current})


WAKE = ["rx_wake", "--en-fall", "50e-9", "--en-rise", "300e-9", "--lo", "960e6", "--stop", "1.5e-6"]


def test_rx_wake(tmp_path):
    wake_record(tmp_path)
    result, figures = run_post(WAKE, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ipd_ua"] == pytest.approx(3.0, abs=0.01)
    assert figures["ipd_lo_low_ua"] == pytest.approx(1.0, abs=0.01)
    assert "note: ipd_ua" in result.stdout
    # Q's differential is last within 5 mV, after 150 ns * ln(8); I's CM takes 40 ns * ln(50)
    assert figures["wake_ns"] == pytest.approx(150 * np.log(8), abs=2)


def test_rx_wake_takes_the_larger_magnitude_in_either_order(tmp_path):
    # A negative mean with the LO running (its power rectified into VDD) against leakage with it held low.
    wake_record(tmp_path, running=-0.24e-6, held_low=1.5e-6)
    result, figures = run_post(WAKE, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ipd_ua"] == pytest.approx(1.5, abs=0.01)
    assert figures["ipd_lo_running_ua"] == pytest.approx(-0.24, abs=0.01)

    wake_record(tmp_path, running=-4e-6, held_low=1.5e-6)
    result, figures = run_post(WAKE, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ipd_ua"] == pytest.approx(4.0, abs=0.01)


def test_rx_wake_fails_on_short_record(tmp_path):
    wake_record(tmp_path, stop=1.4e-6)
    result, figures = run_post(WAKE, tmp_path)
    assert result.returncode != 0 and not figures


def test_rx_wake_fails_without_the_lo_low_record(tmp_path):
    wake_record(tmp_path)
    (tmp_path / "rx_wake_lo_low.raw").unlink()
    result, figures = run_post(WAKE, tmp_path)
    assert result.returncode != 0 and not figures
    assert "rx_wake_lo_low" in result.stderr


def ready_record(folder, gain_i, gain_q, stop=810e-9, supply_tau=60e-9):
    time = uneven_time(stop, 10e-12)
    after = np.clip(time - 10e-9, 0, None)
    tone = 2 * np.pi * 4e6 * time
    ripple = 0.01 * np.sin(2 * np.pi * LO * time)
    common = 0.5 * (1 - np.exp(-after / 50e-9))
    # Differential settling of 20 mV with 30 ns, under the 1 mV tone's output
    settling = 0.02 * np.exp(-after / 30e-9)
    in_phase = 1e-3 * gain_i * np.sin(tone) + settling
    quadrature = 1e-3 * gain_q * np.cos(tone) - settling
    supply = 2e-3 * (1 - np.exp(-after / supply_tau)) + 50e-6 * np.sin(2 * np.pi * LO * time)
    return write_raw(folder / "rx_ready.raw", {
        "time": time,
        "v(outi_p)": common + in_phase / 2 + ripple,
        "v(outi_n)": common - in_phase / 2,
        "v(outq_p)": common + quadrature / 2,
        "v(outq_n)": common - quadrature / 2 - ripple,
        "i(ivdd)": supply,
    })


READY = ["rx_ready", "--vavail", "1e-3", "--tone", "4e6", "--lo", "960e6", "--en-rise", "10e-9"]


def test_rx_ready_takes_the_lower_channel_in_either_order(tmp_path):
    ready_record(tmp_path, gain_i=20, gain_q=14)
    result, figures = run_post(READY, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_ready_i_db"] == pytest.approx(20 * np.log10(20), abs=0.05)
    assert figures["gain_ready_db"] == pytest.approx(20 * np.log10(14), abs=0.05)
    # 2% of final after 60 ns * ln(50)
    assert figures["supply_settle_ns"] == pytest.approx(60 * np.log(50), abs=2)

    ready_record(tmp_path, gain_i=12, gain_q=14)
    result, figures = run_post(READY, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_ready_db"] == pytest.approx(20 * np.log10(12), abs=0.05)


def test_rx_ready_fails_on_short_record(tmp_path):
    ready_record(tmp_path, gain_i=20, gain_q=14, stop=700e-9)
    result, figures = run_post(READY, tmp_path)
    assert result.returncode != 0 and not figures


def test_rx_ready_fails_when_the_supply_has_not_settled(tmp_path):
    ready_record(tmp_path, gain_i=20, gain_q=14, supply_tau=400e-9)
    result, figures = run_post(READY, tmp_path)
    assert result.returncode != 0 and not figures
    assert "drifts" in result.stderr


def test_rx_ready_fails_on_missing_vector(tmp_path):
    time = uneven_time(810e-9, 20e-12)
    write_raw(tmp_path / "rx_ready.raw", {"time": time, "v(outi_p)": time, "v(outi_n)": time, "v(outq_p)": time, "v(outq_n)": time})
    result, figures = run_post(READY, tmp_path)
    assert result.returncode != 0 and not figures
    assert "ivdd" in result.stderr


def test_rx_offset(tmp_path):
    time = uneven_time(400e-9, 10e-12)
    ripple = 0.02 * np.sin(2 * np.pi * LO * time)
    settling = 0.2 * np.exp(-time / 20e-9)
    write_raw(tmp_path / "rx_offset.raw", {
        "time": time,
        "v(outi_p)": 0.5 - 0.0062 + settling + ripple,
        "v(outi_n)": 0.5 - ripple / 3,
    })
    result, figures = run_post(["rx_offset", "--lo", "960e6"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(-6.2, abs=0.01)


def test_tone_names():
    assert tone_name(8e6) == "gain_usb8_db"
    assert tone_name(-8e6) == "gain_lsb8_db"
    assert tone_name(2.5e6) == "gain_usb2p5_db"
