import numpy as np
import pytest

from conftest import uneven_time
from quetia import sinefit


def tone(time, amplitude, frequency, phase):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def test_one_tone_on_uneven_steps():
    time = uneven_time(800e-9, 20e-12)
    values = 0.45 + tone(time, 0.12, 4e6, 0.7)
    result = sinefit.fit(time, values, [4e6], 100e-9, 600e-9)
    assert result.amplitudes[0] == pytest.approx(0.12, rel=1e-4)
    assert result.phases[0] == pytest.approx(0.7, abs=1e-4)
    assert result.offset == pytest.approx(0.45, abs=1e-5)
    assert result.residual < 1e-5


def test_negative_phase_and_drift():
    time = uneven_time(800e-9, 20e-12, seed=2)
    values = -0.2 + 3e4 * (time - 350e-9) + tone(time, 0.05, 4e6, -2.0)
    result = sinefit.fit(time, values, [4e6], 100e-9, 600e-9, drift=True)
    assert result.amplitudes[0] == pytest.approx(0.05, rel=1e-4)
    assert result.phases[0] == pytest.approx(-2.0, abs=1e-3)
    assert result.offset == pytest.approx(-0.2, abs=1e-5)
    assert result.drift == pytest.approx(3e4, rel=1e-3)


def test_two_tones_together():
    time = uneven_time(800e-9, 20e-12, seed=3)
    values = 0.5 + tone(time, 0.2, 4e6, 0.3) + tone(time, 0.03, 8e6, 2.5) + 0.01 * np.sign(np.sin(2 * np.pi * 960e6 * time))
    result = sinefit.fit(time, values, [4e6, 8e6], 100e-9, 600e-9, drift=True)
    assert result.amplitudes == pytest.approx([0.2, 0.03], rel=2e-3)
    assert result.phases == pytest.approx([0.3, 2.5], abs=2e-3)


def test_wrong_frequency_is_not_found():
    # 6 MHz makes three whole periods in the window where 4 MHz makes two, so the two are orthogonal.
    time = uneven_time(800e-9, 20e-12, seed=4)
    values = tone(time, 0.1, 6e6, 0.0)
    result = sinefit.fit(time, values, [4e6], 100e-9, 600e-9)
    assert result.amplitudes[0] < 1e-3
    assert result.residual == pytest.approx(0.1 / np.sqrt(2), rel=1e-2)


@pytest.mark.parametrize(
    "frequencies, start, stop",
    [
        ([-4e6], 100e-9, 600e-9),
        ([4e6, 4e6], 100e-9, 600e-9),
        ([4e6], 100e-9, 900e-9),
        ([4e6], 600e-9, 100e-9),
        ([4e6, 4.0001e6], 100e-9, 600e-9),
    ],
)
def test_impossible_fits_raise(frequencies, start, stop):
    time = uneven_time(800e-9, 20e-12, seed=5)
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(time, tone(time, 0.1, 4e6, 0.0), frequencies, start, stop)


def channels(time, frequency, upper, lower, quadrature_lead):
    """I and Q of a tone above and one below the LO; quadrature_lead is +1 when Q samples after I."""
    in_phase = tone(time, upper, frequency, 0.4) + tone(time, lower, frequency, -1.1)
    quadrature = tone(time, upper, frequency, 0.4 + quadrature_lead * np.pi / 2) + tone(
        time, lower, frequency, -1.1 - quadrature_lead * np.pi / 2
    )
    return in_phase, quadrature


@pytest.mark.parametrize("upper, lower", [(0.3, 0.1), (0.1, 0.3)])
@pytest.mark.parametrize("quadrature_lead, above", [(1, "-"), (-1, "+")])
def test_sidebands(upper, lower, quadrature_lead, above):
    time = uneven_time(800e-9, 20e-12, seed=6)
    in_phase, quadrature = channels(time, 8e6, upper, lower, quadrature_lead)
    fit_i = sinefit.fit(time, in_phase, [8e6], 100e-9, 600e-9)
    fit_q = sinefit.fit(time, quadrature, [8e6], 100e-9, 600e-9)
    part_above, part_below = sinefit.sidebands(fit_i.phasors[0], fit_q.phasors[0], above=above)
    assert abs(part_above) == pytest.approx(upper, rel=1e-3)
    assert abs(part_below) == pytest.approx(lower, rel=1e-3)


def test_sidebands_need_a_sign():
    with pytest.raises(ValueError):
        sinefit.sidebands(1.0, 1j, above="upper")


def test_window_may_end_with_the_record():
    time = uneven_time(600e-9, 20e-12, seed=7)
    values = tone(time, 0.1, 4e6, 0.2)
    result = sinefit.fit(time, values, [4e6], 100e-9, 100e-9 + 2 / 4e6 + 1e-20)
    assert result.amplitudes[0] == pytest.approx(0.1, rel=1e-4)
