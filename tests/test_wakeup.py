import numpy as np
import pytest

from conftest import uneven_time
from quetia import wakeup

ENABLE = 50e-9
STOP = 1.5e-6


def settle(time, start, final, tau):
    after = np.clip(time - ENABLE, 0, None)
    return final + (start - final) * np.exp(-after / tau)


def outputs(time, lo_period, common_mode, differential):
    """OUTI_P, OUTI_N, OUTQ_P, OUTQ_N from each channel's CM and differential, with LO ripple on each pin."""
    ripple = 0.02 * np.sin(2 * np.pi * time / lo_period)
    pins = []
    for cm, diff in zip(common_mode, differential):
        pins += [cm + diff / 2 + ripple, cm - diff / 2 - 0.5 * ripple]
    return pins


@pytest.fixture
def time():
    return uneven_time(STOP, 10e-12)


def test_common_mode_settles_first(time, lo_period):
    # I: CM within 10 mV after 20 ns * ln(50); Q: differential within 5 mV after 100 ns * ln(16)
    common_mode = [settle(time, 0, 0.5, 20e-9), settle(time, 0, 0.5, 10e-9)]
    differential = [settle(time, 0, 0.02, 10e-9), settle(time, 0.1, 0.02, 100e-9)]
    result = wakeup.wake_up(time, *outputs(time, lo_period, common_mode, differential), ENABLE, lo_period, STOP)
    assert result.time == pytest.approx(100e-9 * np.log(16), abs=2e-9)
    assert result.final_differential == pytest.approx((0.02, 0.02), abs=1e-4)
    assert result.final_common_mode == pytest.approx((0.5, 0.5), abs=1e-4)


def test_differential_settles_first(time, lo_period):
    # Q: CM within 10 mV after 100 ns * ln(50); I: differential within 5 mV after 20 ns * ln(16)
    common_mode = [settle(time, 0, 0.5, 10e-9), settle(time, 0, 0.5, 100e-9)]
    differential = [settle(time, 0.1, 0.02, 20e-9), settle(time, 0, -0.01, 10e-9)]
    result = wakeup.wake_up(time, *outputs(time, lo_period, common_mode, differential), ENABLE, lo_period, STOP)
    assert result.time == pytest.approx(100e-9 * np.log(50), abs=2e-9)
    assert result.final_differential == pytest.approx((0.02, -0.01), abs=1e-4)


def test_falling_common_mode(time, lo_period):
    common_mode = [settle(time, 0.9, 0.5, 40e-9), settle(time, 0.5, 0.5, 1e-9)]
    differential = [np.zeros_like(time)] * 2
    result = wakeup.wake_up(time, *outputs(time, lo_period, common_mode, differential), ENABLE, lo_period, STOP)
    assert result.time == pytest.approx(40e-9 * np.log(40), abs=2e-9)


def test_settled_from_the_start(time, lo_period):
    common_mode = [np.full_like(time, 0.5)] * 2
    differential = [np.full_like(time, 0.003)] * 2
    result = wakeup.wake_up(time, *outputs(time, lo_period, common_mode, differential), ENABLE, lo_period, STOP)
    assert result.time == 0


@pytest.mark.parametrize("drift, fails", [(1.5e-3, False), (2.5e-3, True)])
def test_drift_in_final_window(time, lo_period, drift, fails):
    # A ramp moves the means of the first and last 100 ns of the final window apart by drift.
    ramp = drift / 200e-9 * (time - STOP)
    common_mode = [settle(time, 0, 0.5, 20e-9)] * 2
    differential = [np.zeros_like(time), ramp]
    pins = outputs(time, lo_period, common_mode, differential)
    if fails:
        with pytest.raises(wakeup.WakeUpError, match="drifts"):
            wakeup.wake_up(time, *pins, ENABLE, lo_period, STOP)
    else:
        result = wakeup.wake_up(time, *pins, ENABLE, lo_period, STOP)
        assert result.drift["q_differential"] == pytest.approx(drift, rel=1e-2)


def test_short_record_fails(time, lo_period):
    common_mode = [settle(time, 0, 0.5, 20e-9)] * 2
    differential = [np.zeros_like(time)] * 2
    keep = time <= 1.4e-6
    pins = [pin[keep] for pin in outputs(time, lo_period, common_mode, differential)]
    with pytest.raises(wakeup.WakeUpError, match="before the stop time"):
        wakeup.wake_up(time[keep], *pins, ENABLE, lo_period, STOP)


def test_period_mean_ignores_ripple(time, lo_period):
    current = 4e-6 + 30e-6 * np.sin(2 * np.pi * time / lo_period + 0.3) + 1e-3 * (time > 1e-6)
    assert wakeup.period_mean(time, current, 700e-9, 900e-9, lo_period) == pytest.approx(4e-6, abs=1e-8)
    with pytest.raises(wakeup.WakeUpError):
        wakeup.period_mean(time, current, 1.4e-6, 1.6e-6, lo_period)


def test_moving_average_removes_ripple(time, lo_period):
    values = 0.5 + 0.1 * np.sin(2 * np.pi * time / lo_period)
    average = wakeup.moving_average(time, values, lo_period)
    assert np.all(np.isnan(average[time < lo_period]))
    assert np.nanmax(np.abs(average - 0.5)) < 1e-4


def test_settling_time_of_a_known_exponential(lo_period):
    time = uneven_time(800e-9, 10e-12)
    after = np.clip(time - 10e-9, 0, None)
    rising = 2e-3 * (1 - np.exp(-after / 80e-9)) + 1e-4 * np.sin(2 * np.pi * time / lo_period)
    assert wakeup.settling_time(time, rising, 10e-9, 200e-9, lo_period, 0.02) == pytest.approx(
        80e-9 * np.log(50), abs=2e-9
    )
    # A fall from above settles the same way, and a 5% band is reached sooner.
    falling = 2e-3 * (1 + np.exp(-after / 80e-9))
    assert wakeup.settling_time(time, falling, 10e-9, 200e-9, lo_period, 0.05) == pytest.approx(
        80e-9 * np.log(20), abs=2e-9
    )


def test_settling_time_refuses_a_drifting_final_window(lo_period):
    time = uneven_time(800e-9, 10e-12)
    slow = 2e-3 * (1 - np.exp(-time / 400e-9))
    with pytest.raises(wakeup.WakeUpError, match="drifts"):
        wakeup.settling_time(time, slow, 10e-9, 200e-9, lo_period, 0.02)


def test_settling_time_refuses_enable_inside_the_final_window(lo_period):
    time = uneven_time(800e-9, 10e-12)
    with pytest.raises(wakeup.WakeUpError, match="enable"):
        wakeup.settling_time(time, np.ones_like(time), 700e-9, 200e-9, lo_period, 0.02)
