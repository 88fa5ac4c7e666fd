import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from quetia import rawfile, sinefit, wakeup


class PostError(ValueError):
    pass


def _plot(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    plot = rawfile.read_plot(Path(folder) / f"{name}.raw", "transient")
    if plot.variables[0] != "time" or plot.points < 2:
        raise PostError(f"{name}.raw: the transient plot has no time scale")
    return plot


def _numbers(text):
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def tone_name(offset):
    side = "usb" if offset > 0 else "lsb"
    megahertz = f"{abs(offset) / 1e6:.6f}".rstrip("0").rstrip(".").replace(".", "p")
    return f"gain_{side}{megahertz}_db"


# RX

def receiver(arguments):
    if arguments.vavail <= 0:
        raise PostError("--vavail must be positive")
    tones = arguments.tones
    if not tones or any(tone == 0 for tone in tones):
        raise PostError("--tones needs one or more nonzero offsets")
    if len(set(tones)) != len(tones):
        raise PostError(f"repeated tone in {tones}")
    main = abs(tones[0])
    if any(abs(tone) == main for tone in tones[1:]):
        raise PostError("a further tone falls on the main tone's baseband frequency")

    plot = _plot("rx")
    time = plot.scale
    in_phase = plot["v(outi_p)"] - plot["v(outi_n)"]
    quadrature = plot["v(outq_p)"] - plot["v(outq_n)"]

    # All tones are fitted together, so each sits in the others' model and none leaks into another.
    frequencies = sorted({abs(tone) for tone in tones})
    stop = arguments.start + arguments.periods / main
    fits = [
        sinefit.fit(time, values, frequencies, arguments.start, stop, drift=True)
        for values in (in_phase, quadrature)
    ]
    phasors = {
        frequency: (fits[0].phasors[index], fits[1].phasors[index])
        for index, frequency in enumerate(frequencies)
    }

    figures = {}
    gain_i = 20 * math.log10(abs(phasors[main][0]) / arguments.vavail)
    gain_q = 20 * math.log10(abs(phasors[main][1]) / arguments.vavail)
    figures["gain_i_db"] = gain_i
    figures["gain_q_db"] = gain_q
    figures["gain_db"] = min(gain_i, gain_q)
    for tone in tones[1:]:
        above, below = sinefit.sidebands(*phasors[abs(tone)], above=arguments.above)
        part = above if tone > 0 else below
        figures[tone_name(tone)] = 20 * math.log10(abs(part) / arguments.vavail)
    return figures


# RX_WAKE

IPD_NOTE = (
    "note: ipd_ua is the larger magnitude of the power-down supply current with the LO running "
    "and with the LO held low"
)


def receiver_wake(arguments):
    if arguments.lo <= 0:
        raise PostError("--lo must be positive")
    period = 1 / arguments.lo
    if not arguments.en_fall < arguments.en_rise - arguments.ipd_window:
        raise PostError("the power-down window must start after EN falls")
    plot = _plot("rx_wake")
    time = plot.scale
    outputs = [plot[name] for name in ("v(outi_p)", "v(outi_n)", "v(outq_p)", "v(outq_n)")]
    window_start = arguments.en_rise - arguments.ipd_window
    running = wakeup.period_mean(time, plot["ivdd"], window_start, arguments.en_rise, period)

    # The LO-low record has no LO, so its window is one whole period of its own length.
    held = _plot("rx_wake_lo_low")
    low = wakeup.period_mean(
        held.scale, held["ivdd"], window_start, arguments.en_rise, arguments.ipd_window
    )

    result = wakeup.wake_up(time, *outputs, arguments.en_rise, period, arguments.stop)
    return {
        "ipd_ua": max(abs(running), abs(low)) * 1e6,
        "ipd_lo_running_ua": running * 1e6,
        "ipd_lo_low_ua": low * 1e6,
        "wake_ns": result.time * 1e9,
    }


# RX_READY

def receiver_ready(arguments):
    if arguments.vavail <= 0 or arguments.tone == 0 or arguments.lo <= 0 or arguments.ready <= 0:
        raise PostError("--vavail, --lo and --ready must be positive and --tone nonzero")
    plot = _plot("rx_ready")
    time = plot.scale
    names = ("v(outi_p)", "v(outi_n)", "v(outq_p)", "v(outq_n)", "ivdd")
    outi_p, outi_n, outq_p, outq_n, supply = (plot[name] for name in names)
    frequency = abs(arguments.tone)
    stop = arguments.en_rise + arguments.ready
    start = stop - 1 / frequency
    if start < arguments.en_rise:
        raise PostError("the fit period starts before EN rises")
    if time[-1] < stop + arguments.supply_window:
        raise PostError(f"the record ends at {time[-1]:g} s, before the fit period and the supply's final window")

    figures = {}
    for channel, differential in (("i", outi_p - outi_n), ("q", outq_p - outq_n)):
        result = sinefit.fit(time, differential, [frequency], start, stop, drift=True)
        figures[f"gain_ready_{channel}_db"] = 20 * math.log10(result.amplitudes[0] / arguments.vavail)
    figures["gain_ready_db"] = min(figures["gain_ready_i_db"], figures["gain_ready_q_db"])

    settle = wakeup.settling_time(
        time, supply, arguments.en_rise, arguments.supply_window, 1 / arguments.lo, 0.02
    )
    figures["supply_settle_ns"] = settle * 1e9
    return figures


# RX_OFFSET

def receiver_offset(arguments):
    if arguments.lo <= 0 or arguments.window <= 0:
        raise PostError("--lo and --window must be positive")
    period = 1 / arguments.lo
    plot = _plot("rx_offset")
    time = plot.scale
    differential = plot["v(outi_p)"] - plot["v(outi_n)"]
    end = time[-1]
    offset = wakeup.period_mean(time, differential, end - arguments.window, end, period)
    return {"offset_mv": offset * 1e3}


def parser():
    main = argparse.ArgumentParser(prog="python -m quetia.post")
    benches = main.add_subparsers(dest="bench", required=True)

    rx = benches.add_parser("rx")
    rx.add_argument("--vavail", type=float, required=True, help="available source voltage of each tone, V")
    rx.add_argument("--tones", type=_numbers, required=True, help="offsets from the LO, Hz; the first is the main tone")
    rx.add_argument("--start", type=float, default=100e-9, help="fit window start, s")
    rx.add_argument("--periods", type=float, default=2, help="fit window, periods of the main tone")
    # LO90 lags LO0 by a quarter period, so a tone above the LO turns at -f in I + jQ.
    rx.add_argument("--above", choices=["+", "-"], default="-", help="sign of f at which a tone above the LO appears in I + jQ")
    rx.set_defaults(run=receiver)

    wake = benches.add_parser("rx_wake")
    wake.add_argument("--en-fall", type=float, required=True, help="s")
    wake.add_argument("--en-rise", type=float, required=True, help="s")
    wake.add_argument("--lo", type=float, required=True, help="Hz")
    wake.add_argument("--stop", type=float, required=True, help="s")
    wake.add_argument("--ipd-window", type=float, default=200e-9, help="s, just before EN rises")
    wake.set_defaults(run=receiver_wake, note=IPD_NOTE)

    ready = benches.add_parser("rx_ready")
    ready.add_argument("--vavail", type=float, required=True, help="available source voltage of the tone, V")
    ready.add_argument("--tone", type=float, required=True, help="offset of the tone from the LO, Hz")
    ready.add_argument("--lo", type=float, required=True, help="Hz")
    ready.add_argument("--en-rise", type=float, required=True, help="s")
    ready.add_argument("--ready", type=float, default=600e-9, help="s from EN to the end of the fit period")
    ready.add_argument("--supply-window", type=float, default=200e-9, help="s at the end of the record that give the supply's final value")
    ready.set_defaults(run=receiver_ready)

    offset = benches.add_parser("rx_offset")
    offset.add_argument("--lo", type=float, required=True, help="Hz")
    offset.add_argument("--window", type=float, default=100e-9, help="s, at the end of the record")
    offset.set_defaults(run=receiver_offset)
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = arguments.run(arguments)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise PostError(f"{name} is not finite")
    except (OSError, KeyError, ValueError) as error:
        print(f"quetia.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    if getattr(arguments, "note", None):
        print(arguments.note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
