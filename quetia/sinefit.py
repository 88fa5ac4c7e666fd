from dataclasses import dataclass

import numpy as np


class SineFitError(ValueError):
    pass


@dataclass
class SineFit:
    frequencies: np.ndarray
    phasors: np.ndarray  # x(t) = Re(phasor exp(j 2 pi f t)), t absolute
    offset: float  # value at the window centre
    drift: float  # per second, zero unless fitted
    residual: float  # rms over the window, time-weighted

    @property
    def amplitudes(self):
        return np.abs(self.phasors)

    @property
    def phases(self):
        return np.angle(self.phasors)


def fit(time, values, frequencies, start, stop, drift=False):
    """Least-squares fit of sinusoids at known frequencies, a constant and optionally a linear drift."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))

    # CHECKS
    if time.ndim != 1 or time.shape != values.shape:
        raise SineFitError("time and values must be one-dimensional and of equal length")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise SineFitError("time must be finite and non-decreasing")
    if not np.all(frequencies > 0) or not np.all(np.isfinite(frequencies)):
        raise SineFitError(f"frequencies must be positive and finite: {frequencies}")
    if len(set(frequencies.tolist())) != len(frequencies):
        raise SineFitError(f"repeated frequency in {frequencies}")
    if not stop > start:
        raise SineFitError(f"empty window {start} to {stop}")
    tolerance = 1e-9 * (stop - start)
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise SineFitError(
            f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s"
        )
    start, stop = max(start, time[0]), min(stop, time[-1])

    # WINDOW
    # Samples are weighted by the time each one stands for (trapezoid rule), so the fit
    # minimises the error integrated over time and the simulator's uneven steps do not bias it.
    # The window edges are interpolated in so that it spans exactly start to stop.
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    t, unique = np.unique(t, return_index=True)
    x = x[unique]
    if not np.all(np.isfinite(x)):
        raise SineFitError("values in the window are not finite")
    steps = np.diff(t)
    weights = np.zeros_like(t)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    needed = 2 * len(frequencies) + 1 + (1 if drift else 0)
    if len(t) < 2 * needed or np.max(frequencies) * np.max(steps) > 0.25:
        raise SineFitError(
            f"window {start:g} to {stop:g} s is sampled too coarsely for {np.max(frequencies):g} Hz"
        )

    # DESIGN MATRIX
    centre = (start + stop) / 2
    columns = [np.ones_like(t)]
    if drift:
        columns.append((t - centre) / (stop - start))
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * t
        columns += [np.cos(angle), -np.sin(angle)]
    design = np.column_stack(columns)
    root = np.sqrt(weights)
    weighted = design * root[:, None]

    singular = np.linalg.svd(weighted, compute_uv=False)
    if singular[-1] < 1e-2 * singular[0]:
        raise SineFitError(
            f"frequencies {frequencies} cannot be told apart over {stop - start:g} s"
        )
    solution, *_ = np.linalg.lstsq(weighted, x * root, rcond=None)

    # RESULT
    sines = solution[(2 if drift else 1):]
    phasors = sines[0::2] + 1j * sines[1::2]
    error = x - design @ solution
    residual = np.sqrt(np.sum(weights * error**2) / np.sum(weights))
    return SineFit(
        frequencies=frequencies,
        phasors=phasors,
        offset=float(solution[0]),
        drift=float(solution[1] / (stop - start)) if drift else 0.0,
        residual=float(residual),
    )


def sidebands(in_phase, quadrature, above):
    """Split I and Q phasors at one baseband frequency f into the parts from tones above and below the LO.

    z = I + jQ turns at +f for one sideband and at -f for the other; above names the sign
    ("+" or "-") at which a tone above the LO appears, which the LO phase order sets.
    Returns (above, below) as phasors of the same scale as I and Q.
    """
    positive = (in_phase + 1j * quadrature) / 2
    negative = (np.conj(in_phase) + 1j * np.conj(quadrature)) / 2
    if above == "+":
        return positive, negative
    if above == "-":
        return negative, positive
    raise ValueError(f"above must be '+' or '-', not {above!r}")
