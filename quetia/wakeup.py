from dataclasses import dataclass

import numpy as np


class WakeUpError(ValueError):
    pass


FINAL_WINDOW = 300e-9
DRIFT_WINDOW = 100e-9
DRIFT_LIMIT = 2e-3
COMMON_MODE_BAND = 10e-3
DIFFERENTIAL_BAND = 5e-3


@dataclass
class WakeUp:
    time: float  # from enable to the last excursion, s
    final_common_mode: tuple  # I, Q
    final_differential: tuple  # I, Q
    drift: dict  # name to change across the final window


def _integral(time, values):
    steps = np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2)))


def _check_record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WakeUpError("time and values must be one-dimensional, of equal length, two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise WakeUpError("the record holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise WakeUpError("time must be non-decreasing")
    return time, values


def moving_average(time, values, period):
    """Mean over the preceding period at each sample; NaN for samples less than one period in."""
    time, values = _check_record(time, values)
    integral = _integral(time, values)
    earlier = time - period
    valid = earlier >= time[0]
    average = np.full_like(values, np.nan)
    average[valid] = (integral[valid] - np.interp(earlier[valid], time, integral)) / period
    return average


def period_mean(time, values, start, stop, period):
    """Mean over the whole periods that fit in start to stop, aligned to stop."""
    time, values = _check_record(time, values)
    if not period > 0:
        raise WakeUpError(f"period {period} must be positive")
    count = int(np.floor((stop - start) / period + 1e-6))
    if count < 1:
        raise WakeUpError(f"window {start:g} to {stop:g} s holds no whole period of {period:g} s")
    begin = stop - count * period
    tolerance = 1e-6 * period
    if begin < time[0] - tolerance or stop > time[-1] + tolerance:
        raise WakeUpError(
            f"window {begin:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s"
        )
    integral = _integral(time, values)
    return float((np.interp(stop, time, integral) - np.interp(begin, time, integral)) / (stop - begin))


def _last_excursion(time, error, band):
    outside = np.abs(error) > band
    if not np.any(outside):
        return None
    last = np.flatnonzero(outside)[-1]
    if last == len(time) - 1:
        return time[last]

    # Interpolate to where the error re-enters the band.
    before, after = np.abs(error[last]), np.abs(error[last + 1])
    fraction = (before - band) / (before - after)
    return time[last] + fraction * (time[last + 1] - time[last])


def wake_up(time, outi_p, outi_n, outq_p, outq_n, enable, lo_period, stop):
    """Time from enable until both channels' common mode and differential stay near their final values."""
    if not lo_period > 0:
        raise WakeUpError(f"LO period {lo_period} must be positive")
    time = np.asarray(time, dtype=float)
    outputs = [_check_record(time, values)[1] for values in (outi_p, outi_n, outq_p, outq_n)]
    end = time[-1]
    if end < stop - 1e-6 * lo_period:
        raise WakeUpError(f"the record ends at {end:g} s, before the stop time {stop:g} s")
    if not time[0] <= enable < end - FINAL_WINDOW:
        raise WakeUpError(f"enable at {enable:g} s is not inside the record ahead of its final window")

    # FINAL VALUES
    periods = np.floor(FINAL_WINDOW / lo_period + 1e-6)
    drift_periods = np.floor(DRIFT_WINDOW / lo_period + 1e-6)
    window_start = end - periods * lo_period
    channels = {
        "i": (outputs[0], outputs[1]),
        "q": (outputs[2], outputs[3]),
    }
    finals = {}
    drift = {}
    for channel, (positive, negative) in channels.items():
        for kind, values, band in (
            ("common_mode", (positive + negative) / 2, COMMON_MODE_BAND),
            ("differential", positive - negative, DIFFERENTIAL_BAND),
        ):
            name = f"{channel}_{kind}"
            final = period_mean(time, values, window_start, end, lo_period)
            first = period_mean(time, values, window_start, window_start + drift_periods * lo_period, lo_period)
            last = period_mean(time, values, end - drift_periods * lo_period, end, lo_period)
            drift[name] = last - first
            if abs(last - first) > DRIFT_LIMIT:
                raise WakeUpError(
                    f"{name} drifts by {1e3 * (last - first):.2f} mV across the final window, "
                    f"more than {1e3 * DRIFT_LIMIT:.0f} mV"
                )
            finals[name] = (final, band)

    # LAST EXCURSION
    smoothed = [moving_average(time, values, lo_period) for values in outputs]
    after = time >= max(enable, time[0] + lo_period)
    latest = None
    for channel, (positive, negative) in (("i", smoothed[0:2]), ("q", smoothed[2:4])):
        for kind, values in (
            ("common_mode", (positive + negative) / 2),
            ("differential", positive - negative),
        ):
            final, band = finals[f"{channel}_{kind}"]
            excursion = _last_excursion(time[after], values[after] - final, band)
            if excursion is not None and (latest is None or excursion > latest):
                latest = excursion

    return WakeUp(
        time=0.0 if latest is None else float(latest - enable),
        final_common_mode=(finals["i_common_mode"][0], finals["q_common_mode"][0]),
        final_differential=(finals["i_differential"][0], finals["q_differential"][0]),
        drift=drift,
    )


def settling_time(time, values, enable, final_window, period, fraction):
    """Time from enable until the period mean stays within fraction of its mean over the final window."""
    time, values = _check_record(time, values)
    if not period > 0 or not final_window >= 2 * period or not fraction > 0:
        raise WakeUpError("period, final window and fraction must be positive, the window two periods or more")
    end = time[-1]
    window_start = end - final_window
    if not time[0] <= enable < window_start:
        raise WakeUpError(f"enable at {enable:g} s is not inside the record ahead of its final window")

    # FINAL VALUE
    half = np.floor(final_window / 2 / period + 1e-6) * period
    final = period_mean(time, values, window_start, end, period)
    band = fraction * abs(final)
    first = period_mean(time, values, window_start, window_start + half, period)
    last = period_mean(time, values, end - half, end, period)
    if abs(last - first) > band / 2:
        raise WakeUpError(f"the final window drifts by {abs(last - first):g}, more than half the band {band:g}")

    # LAST EXCURSION
    smoothed = moving_average(time, values, period)
    after = time >= max(enable, time[0] + period)
    excursion = _last_excursion(time[after], smoothed[after] - final, band)
    if excursion is None:
        return 0.0
    if excursion >= window_start:
        raise WakeUpError("the record leaves the band inside its final window")
    return float(excursion - enable)
