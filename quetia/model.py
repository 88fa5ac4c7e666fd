import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from quetia import rawfile, sinefit, wakeup


class ModelError(ValueError):
    pass


LO_FREQUENCY = 960e6
TONE = 4e6  # above the LO
AVAILABLE = 1e-3  # V, available from 50 ohm
FIT_START = 100e-9
FIT_PERIODS = 2
SOURCE_RESISTANCE = 50.0
WINDOW_PERIODS = 20
FRONT_END_OPEN = 4e-3  # V, bench/model/front_end.sp
PAIR = (-4e6, 4e6)  # offsets from the LO, bench/model/front_end_pair.sp
PAIR_WINDOW = 250e-9
TIA_TONES = (3e6, 4e6)  # bench/model/tia_two_tone.sp
TIA_SOURCE = 500.0
TIA_SETTLE = 1e-6
TIA_CURRENTS = (62e-6, 124e-6)  # per tone
CALIBRATION_STEPS = 16
CALIBRATION_TOLERANCE = 0.02  # of each level's product
BEND_FLOOR = 1e-4  # 1/V^2, bend2 where it has no effect on the record
OSDI = Path("build/model/quetia_model.osdi")


# LNTA

def product_ratio(tone_low, tone_high, product):
    """The lower third-order product over the cube of its tones, product / (tone_low^2 conj(tone_high)).

    For y = c1 x + c3 x^3 and tones X1 at f1 and X2 at f2, the product at 2 f1 - f2 is 3/4 c3 X1^2 conj(X2).
    """
    cube = tone_low**2 * np.conj(tone_high)
    if not abs(cube) > 0:
        raise ModelError("a tone of the pair is zero")
    return product / cube


def in_place_cubic(voltages, currents):
    """gm3 along gm and in quadrature, from the pair and its lower product as phasors at f1, f2 and 2 f1 - f2
    at RFIN and in the LNTA's current.

    The current at the product less what gm turns RFIN's own product into is 3/4 gm3 V1^2 conj(V2), with
    gm3 complex once its phase is taken relative to gm's; the quadrature part leads.
    """
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if voltages.shape != (3,) or currents.shape != (3,):
        raise ModelError("the pair and its product are three phasors each")
    if not np.all(np.isfinite(voltages)) or not np.all(np.isfinite(currents)):
        raise ModelError("the phasors must be finite")
    if not (abs(voltages[0]) > 0 and abs(voltages[1]) > 0):
        raise ModelError("a tone of the pair is missing at RFIN")
    gm = (currents[0] / voltages[0] + currents[1] / voltages[1]) / 2
    if not abs(gm) > 0:
        raise ModelError("the LNTA carries none of the pair")
    cubic = 4 / 3 * product_ratio(voltages[0], voltages[1], currents[2] - gm * voltages[2]) / (gm / abs(gm))
    return float(cubic.real), float(cubic.imag)


def input_resistance(rfin_amplitude, open_amplitude, source=SOURCE_RESISTANCE):
    """Resistance that divides the open-circuit source as RFIN was divided."""
    ratio = rfin_amplitude / open_amplitude
    if not 0 < ratio < 1:
        raise ModelError(f"RFIN over the open-circuit source is {ratio:g}, not between 0 and 1")
    return source * ratio / (1 - ratio)


def pair_cubic(time, rfin, lnta_current):
    """gm3 with the TIAs in place, from the pair's lower product over the record's last PAIR_WINDOW."""
    stop = time[-1]
    pair = [LO_FREQUENCY + offset for offset in (*PAIR, 2 * PAIR[0] - PAIR[1])]
    frequencies = [LO_FREQUENCY, *pair, 2 * LO_FREQUENCY - pair[2]]
    try:
        at_rfin = sinefit.fit(time, rfin, frequencies, stop - PAIR_WINDOW, stop).phasors[1:4]
        in_current = sinefit.fit(time, lnta_current, frequencies, stop - PAIR_WINDOW, stop).phasors[1:4]
    except sinefit.SineFitError as error:
        raise ModelError(f"front end pair: {error}") from None
    return in_place_cubic(at_rfin, in_current)


def norton_current(ports, voltages, r_mix, g_iq):
    """Short-circuit baseband current of each pair, I and Q, from the currents into the TIAs.

    ports and voltages hold the mean current into, and the mean voltage of, X_IP, X_IN, X_QP and X_QN.
    The TIAs are not quite a short, so the current that the port voltages turn through R_MIX and
    g_iq is added back, with the model's signs.
    """
    if len(ports) != 4 or len(voltages) != 4:
        raise ModelError("four port currents and four port voltages are needed")
    if not r_mix > 0:
        raise ModelError(f"R_MIX of {r_mix:g} ohm is not positive")
    current_i = (ports[0] - ports[1]) / 2
    current_q = (ports[2] - ports[3]) / 2
    voltage_i = voltages[0] - voltages[1]
    voltage_q = voltages[2] - voltages[3]
    short_i = current_i + voltage_i / (2 * r_mix) - 0.5 * g_iq * voltage_q
    short_q = current_q + voltage_q / (2 * r_mix) + 0.5 * g_iq * voltage_i
    return short_i, short_q


def front_end(time, rfin, lnta_current, ports, voltages, lo_period, r_mix, g_iq):
    """RFIN and LNTA current fundamentals and the Norton current magnitude over the record's last WINDOW_PERIODS."""
    stop = time[-1]
    start = stop - WINDOW_PERIODS * lo_period
    frequency = 1 / lo_period
    try:
        amplitude = sinefit.fit(time, rfin, [frequency], start, stop).amplitudes[0]
        current = sinefit.fit(time, lnta_current, [frequency], start, stop).amplitudes[0]
        port_means = [wakeup.period_mean(time, values, start, stop, lo_period) for values in ports]
        voltage_means = [wakeup.period_mean(time, values, start, stop, lo_period) for values in voltages]
    except (sinefit.SineFitError, wakeup.WakeUpError) as error:
        raise ModelError(f"front end: {error}") from None
    return amplitude, current, math.hypot(*norton_current(port_means, voltage_means, r_mix, g_iq))


# AMPLIFIER

def one_pole(frequency, gain, reference=10e6):
    """A0 and the dominant pole of a one-pole fit to an open-loop response.

    A0 is the gain at the lowest frequency; the pole makes the one-pole magnitude equal the
    measured one at the reference frequency, where the closed loop's band ends.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 2:
        raise ModelError("frequency and gain must be one-dimensional, of equal length, two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(magnitude)):
        raise ModelError("the response holds values that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency must rise")
    if not frequency[0] < reference <= frequency[-1]:
        raise ModelError(f"the response does not span {frequency[0]:g} to {reference:g} Hz")
    a0 = magnitude[0]
    at_reference = 10 ** np.interp(np.log10(reference), np.log10(frequency), np.log10(magnitude))
    if not a0 > at_reference * 1.01:
        raise ModelError(f"the gain at {reference:g} Hz is not below A0 of {a0:g}")
    pole = reference * at_reference / math.sqrt(a0**2 - at_reference**2)
    if not pole > 10 * frequency[0]:
        raise ModelError(f"the pole at {pole:g} Hz is too near the first point; A0 is not flat there")
    return float(a0), float(pole)


# TIA

def input_offset(output, a0, source, feedback):
    """Amplifier input offset from the TIA's differential output with no signal.

    With source resistance per side to a floating midpoint, the DC feedback factor is
    source / (source + feedback) and the output is A0 v_os / (1 + A0 beta).
    """
    if not (a0 > 0 and source > 0 and feedback > 0):
        raise ModelError("A0, source and feedback must be positive")
    return output * (1 / a0 + source / (source + feedback))


def wake_constant(time, values, enable):
    """Time from enable until the value last leaves 1/e of its step from the final value."""
    time, values = wakeup._check_record(time, values)
    if not time[0] <= enable < time[-1]:
        raise ModelError(f"enable at {enable:g} s is not inside the record")
    tail = time >= time[-1] - 0.1 * (time[-1] - enable)
    final = float(np.mean(values[tail]))
    initial = float(np.interp(enable, time, values))
    step = final - initial
    if abs(step) < 1e-3:
        raise ModelError(f"the value moves by {1e3 * step:.3g} mV after enable, too little to time")
    if np.ptp(values[tail]) > 0.05 * abs(step):
        raise ModelError("the value has not settled by the end of the record")
    after = time > enable
    outside = np.abs(values[after] - final) > abs(step) / math.e
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return float(time[after][last] - enable)


def signed_products(levels):
    """Each level's lower product over the cube of its tones, signed by its part along them."""
    signed = []
    for phasors in levels:
        low, high, lower = np.asarray(phasors, dtype=complex)
        ratio = product_ratio(low, high, lower)
        signed.append(math.copysign(abs(ratio), ratio.real))
    return np.array(signed)


def output_stage(levels):
    """First guess of a3 and a5 of the TIA's outputs, y + a3 y^3 + a5 y^5, from its lower product at two levels.

    levels holds the output phasors at f1, f2 and 2 f1 - f2 at each level. Two equal tones of A each
    give a product over A^3 of 3/4 a3 + 25/8 a5 A^2.
    """
    if len(levels) != 2:
        raise ModelError("the output stage needs two levels")
    amplitudes = [(abs(low) ** 2 * abs(high)) ** (1 / 3) for low, high, _ in levels]
    if not min(amplitudes) > 0:
        raise ModelError("a TIA level has no output")
    if not abs(amplitudes[1] - amplitudes[0]) > 0.2 * max(amplitudes):
        raise ModelError("the two TIA levels are too close to tell a3 from a5")
    rows = [[0.75, 25 / 8 * amplitude**2] for amplitude in amplitudes]
    a3, a5 = np.linalg.solve(np.array(rows), signed_products(levels))
    return float(a3), float(a5)


def bends(a3, a5):
    """bend2 and bend4 of y (1 + bend2 y^2 + bend4 y^4)^(-1/4) with the series y + a3 y^3 + a5 y^5, neither below zero."""
    bend2 = max(-4 * a3, 0.0)
    return bend2, max(4 * (5 * bend2**2 / 32 - a5), 0.0)


def fit_output_stage(run, targets, guess, steps=CALIBRATION_STEPS, tolerance=CALIBRATION_TOLERANCE):
    """bend2 and bend4 that make run's signed products meet the targets, and the lower level's miss in dB.

    run takes a list of (bend2, bend4) and returns, for each, the signed product at every level, lower
    level first. Newton's method works on the logarithms of the bends and of the products, each bend's
    step held to a factor of e, because the first guess can be several times off. Where the TIA's products
    grow faster than a fifth-order bend can follow, bend2 stops at BEND_FLOOR and bend4 alone meets the
    higher level; the lower level's miss is then returned for the record.
    """
    targets = np.asarray(targets, dtype=float)
    if targets.shape != (2,) or not np.all(targets < 0):
        raise ModelError(f"the TIA's products {targets} are not two that compress, which the bend cannot give")
    floor = math.log(BEND_FLOOR)
    present = np.log(np.maximum(np.array(guess, dtype=float), [0.1, 1.0]))
    limit = math.log(1 + tolerance)
    for _ in range(steps):
        cards = [present, present + [0.05, 0], present + [0, 0.05]]
        values = np.asarray(run([tuple(np.exp(card)) for card in cards]), dtype=float)
        if not np.all(values < 0):
            raise ModelError(f"the model's TIA products {values[0]} do not compress")
        logs = np.log(-values)
        error = logs[0] - np.log(-targets)
        pinned = present[0] <= floor
        if np.all(np.abs(error) <= limit) or (pinned and abs(error[1]) <= limit and error[0] > 0):
            return float(np.exp(present[0])), float(np.exp(present[1])), float(20 / math.log(10) * error[0])
        jacobian = (logs[1:] - logs[0]).T / 0.05
        try:
            step = np.array([0.0, error[1] / jacobian[1, 1]]) if pinned else np.linalg.solve(jacobian, error)
        except (np.linalg.LinAlgError, ZeroDivisionError):
            raise ModelError("the output stage's products do not move with bend2 and bend4") from None
        if not np.all(np.isfinite(step)):
            raise ModelError("the output stage's products do not move with bend2 and bend4")
        present = present - np.clip(step, -1.0, 1.0)
        present[0] = max(present[0], floor)
    raise ModelError(f"the model's TIA products did not meet the transistors' within {steps} steps")


def calibration_deck(parameters, cards, osdi, currents=TIA_CURRENTS, tones=TIA_TONES, source=TIA_SOURCE):
    """The model's I channel at each level for each (bend2, bend4), driven as tia_two_tone drives the TIA."""
    lines = ["Quetia model, output stage against the TIA's two-tone", "ven en 0 1.8"]
    for index, (bend2, bend4) in enumerate(cards):
        card = dict(parameters, gm3=0.0, g_iq=0.0, r_mix=source, bend2=bend2, bend4=bend4)
        lines.append(f".model stage{index} quetia_model " + " ".join(f"{k}={v:.12g}" for k, v in card.items()))
        for level, current in enumerate(currents):
            label = f"s{index}_{level}"
            # The LNTA is linear here, so rf_i sets the Norton current k_mix gm V(rf_i) into X_IP.
            amplitude = current / (parameters["k_mix"] * parameters["gm"])
            lines += [
                f"vlow_{label} {label}_mid 0 sin(0 {amplitude:.12g} {tones[0]:g})",
                f"vhigh_{label} {label}_rf {label}_mid sin(0 {amplitude:.12g} {tones[1]:g})",
                f"n{label} {label}_rf 0 en {label}_ip {label}_in {label}_qp {label}_qn 0 stage{index}",
            ]
            for node in ("ip", "in", "qp", "qn"):
                lines += [f"c{label}_{node} {label}_{node} 0 2p", f"r{label}_{node} {label}_{node} 0 20k"]
    vectors = [f"{label}" for label in (f"s{i}_{k}" for i in range(len(cards)) for k in range(len(currents)))]
    lines += [
        ".options reltol=1e-7 abstol=1e-12 vntol=1e-13",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        "tran 1n 2u 0 1n",
        *[f"let {label} = v({label}_ip) - v({label}_in)" for label in vectors],
        "set filetype=binary",
        f"write calibration.raw {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tia_levels(time, outputs, tones=TIA_TONES, start=TIA_SETTLE):
    """Output phasors at f1, f2 and 2 f1 - f2 of each level, over one period of the spacing after start."""
    spacing = tones[1] - tones[0]
    frequencies = [tones[0], tones[1], 2 * tones[0] - tones[1], 2 * tones[1] - tones[0]]
    # Every harmonic and product to the fifth order is fitted: one left out leaks through the drift term.
    frequencies += [spacing * k for k in range(1, 31) if spacing * k not in frequencies]
    levels = []
    for output in outputs:
        try:
            fit = sinefit.fit(time, output, frequencies, start, start + 1 / spacing, drift=True)
        except sinefit.SineFitError as error:
            raise ModelError(f"TIA two-tone: {error}") from None
        levels.append(fit.phasors[:3])
    return levels


# RECEIVER

def conversion_gain(time, outputs, available=AVAILABLE, tone=TONE, start=FIT_START, periods=FIT_PERIODS):
    """Gain of I and Q, in dB, from the available source voltage to each differential output."""
    outi_p, outi_n, outq_p, outq_n = outputs
    stop = start + periods / tone
    gains = []
    for differential in (outi_p - outi_n, outq_p - outq_n):
        try:
            fit = sinefit.fit(time, differential, [tone], start, stop, drift=True)
        except sinefit.SineFitError as error:
            raise ModelError(str(error)) from None
        gains.append(20 * math.log10(fit.amplitudes[0] / available))
    return tuple(gains)


def agreement(model_gains, transistor_gains):
    """The lower channel of each, and the model's less the transistors'."""
    lower_model = min(model_gains)
    lower_transistor = min(transistor_gains)
    return lower_model, lower_transistor, lower_model - lower_transistor


# RUNS

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"unreadable figure line: {line!r}") from None
    return found


def need(found, name, deck):
    value = found.get(name)
    if value is None or not math.isfinite(value):
        raise ModelError(f"{deck} printed no finite {name}")
    return value


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def run_ngspice(folder, name, deck):
    """Write deck as NAME.sp in folder, run ngspice there in batch, keep its output as NAME.log and return it."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL
    )
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{path}: ngspice exited with {result.returncode}; see {name}.log")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal\b)", line, re.IGNORECASE) or "simulation interrupted" in line.lower():
            raise ModelError(f"{path}: {line.strip()}")
    return log


def run_deck(template, folder, root, preamble):
    """Run a deck of the project with its preamble after the title line; return ngspice's output."""
    lines = Path(root, template).read_text().splitlines()
    return run_ngspice(folder, Path(template).stem, "\n".join([lines[0], *preamble, *lines[1:]]) + "\n")


def model_card(parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model quetia_rx_model quetia_model {values}\n"


def measure(folder, root, header, netlist):
    kit = [f".include {header}", f".include {netlist}"]

    # MIXER
    found = figures(run_deck("bench/mixer_rmix.sp", folder, root, kit))
    r_mix = need(found, "r_mix_ohm", "mixer_rmix")
    g_iq = need(found, "g_iq_ms", "mixer_rmix") * 1e-3

    # LNTA AND CONVERSION INTO BOTH TIAS
    run_deck("bench/model/front_end.sp", folder, root, kit)
    plot = rawfile.read_plot(folder / "front_end.raw", "transient")
    ports = [plot[f"i(vport_{port})"] for port in ("ip", "in", "qp", "qn")]
    voltages = [plot[f"v(x_{port})"] for port in ("ip", "in", "qp", "qn")]
    rfin, current, short = front_end(
        plot.scale, plot["v(rfin)"], plot["i(vsense)"], ports, voltages, 1 / LO_FREQUENCY, r_mix, g_iq
    )
    gm = current / rfin

    # LNTA CUBIC WITH THE TIAS IN PLACE
    run_deck("bench/model/front_end_pair.sp", folder, root, kit)
    plot = rawfile.read_plot(folder / "front_end_pair.raw", "transient")
    gm3, gm3_quadrature = pair_cubic(plot.scale, plot["v(rfin)"], plot["i(vsense)"])

    # AMPLIFIER
    run_deck("bench/ota_open.sp", folder, root, kit)
    plot = rawfile.read_plot(folder / "ota_open.raw", "ac")
    a0, f_pole = one_pole(np.real(plot.scale), plot["gain"])

    # NETWORK, OFFSET AND WAKE-UP
    found = figures(run_deck("bench/model/tia_parts.sp", folder, root, kit))
    r_f = need(found, "r_f_ohm", "tia_parts")
    offset = input_offset(
        need(found, "offset_out_v", "tia_parts"), a0, need(found, "r_source_ohm", "tia_parts"), r_f
    )
    plot = rawfile.read_plot(folder / "tia_wake.raw", "transient")
    common_mode = (plot["v(w_out_p)"] + plot["v(w_out_n)"]) / 2
    tau_wake = wake_constant(plot.scale, common_mode, 10e-9)
    parameters = {
        "r_in": need(found, "r_in_ohm", "tia_parts"), "r_f": r_f, "c_in": need(found, "c_in_f", "tia_parts"),
        "c_in_cm": need(found, "c_in_cm_f", "tia_parts"), "c_f": need(found, "c_f_f", "tia_parts"),
        "a0": a0, "f_pole": f_pole,
    }

    # OUTPUT STAGE
    # The TIA alone at two levels; bend2 and bend4 are then set so that the model's own TIA gives the
    # same products, since the series guess misses by up to 2 times at 0.3 V of output.
    run_deck("bench/model/tia_two_tone.sp", folder, root, kit)
    plot = rawfile.read_plot(folder / "tia_two_tone.raw", "transient")
    outputs = [plot[f"v({level}_out_p)"] - plot[f"v({level}_out_n)"] for level in ("l", "h")]
    levels = tia_levels(plot.scale, outputs)
    parameters.update(r_lnta_in=input_resistance(rfin, FRONT_END_OPEN), gm=gm, k_mix=short / current)

    def model_products(cards):
        run_ngspice(folder, "calibration", calibration_deck(parameters, cards, OSDI.name))
        plot = rawfile.read_plot(folder / "calibration.raw", "transient")
        return [
            signed_products(tia_levels(plot.scale, [np.real(plot[f"s{index}_{level}"]) for level in range(2)]))
            for index in range(len(cards))
        ]

    bend2, bend4, bend_miss = fit_output_stage(model_products, signed_products(levels), bends(*output_stage(levels)))

    return {"bend_miss_db": bend_miss}, {
        "r_lnta_in": input_resistance(rfin, FRONT_END_OPEN),
        "gm": gm,
        "gm3": gm3,
        "gm3_quadrature": gm3_quadrature,
        "k_mix": short / current,
        "r_mix": r_mix,
        "g_iq": g_iq,
        "r_in": need(found, "r_in_ohm", "tia_parts"),
        "r_f": r_f,
        "c_in": need(found, "c_in_f", "tia_parts"),
        "c_in_cm": need(found, "c_in_cm_f", "tia_parts"),
        "c_f": need(found, "c_f_f", "tia_parts"),
        "a0": a0,
        "f_pole": f_pole,
        "bend2": bend2,
        "bend4": bend4,
        "v_offset_i": offset,
        "v_offset_q": offset,
        "vcm": need(found, "offset_cm_v", "tia_parts"),
        "tau_wake": max(tau_wake, 1e-12),
    }


def receiver_outputs(folder, name):
    plot = rawfile.read_plot(folder / f"{name}.raw", "transient")
    return plot.scale, [plot[f"v({node})"] for node in ("outi_p", "outi_n", "outq_p", "outq_n")]


PRINTED = {
    "r_lnta_in": ("r_lnta_in_ohm", 1),
    "gm": ("gm_ms", 1e3),
    "gm3": ("gm3_a_per_v3", 1),
    "gm3_quadrature": ("gm3_quadrature_a_per_v3", 1),
    "k_mix": ("k_mix", 1),
    "r_mix": ("r_mix_ohm", 1),
    "g_iq": ("g_iq_ms", 1e3),
    "r_in": ("r_in_ohm", 1),
    "r_f": ("r_f_ohm", 1),
    "c_in": ("c_in_pf", 1e12),
    "c_in_cm": ("c_in_cm_pf", 1e12),
    "c_f": ("c_f_pf", 1e12),
    "a0": ("a0", 1),
    "f_pole": ("f_pole_khz", 1e-3),
    "bend2": ("bend2_per_v2", 1),
    "bend4": ("bend4_per_v4", 1),
    "v_offset_i": ("v_offset_mv", 1e3),
    "tau_wake": ("tau_wake_ns", 1e9),
}


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"quetia.model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        if not (root / OSDI).is_file():
            raise ModelError(f"{OSDI} is missing; make {OSDI} compiles it")
        (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
        shutil.copy(root / OSDI, folder / OSDI.name)
        measured, parameters = measure(folder, root, header, netlist)
        # The bias tree's EN inverter is sized for a threshold at half the supply.
        parameters["v_enable"] = 0.5 * float(os.environ["SIGNOFF_VDD"])

        # TRANSISTORS
        run_deck("bench/model/receiver.sp", folder, root, [f".include {header}", f".include {netlist}"])
        transistor = conversion_gain(*receiver_outputs(folder, "receiver"))

        # MODEL
        (folder / "model_card.spice").write_text(model_card(parameters))
        run_deck("bench/model/model.sp", folder, root, [".control", f"pre_osdi {OSDI.name}", ".endc"])
        model = conversion_gain(*receiver_outputs(folder, "model"))
    except (OSError, KeyError, ValueError) as error:
        print(f"quetia.model: {error}", file=sys.stderr)
        return 1

    gain_model, gain_transistor, error = agreement(model, transistor)
    result = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "parameters": parameters,
        "gain_transistor_db": gain_transistor,
        "gain_model_db": gain_model,
        "gain_error_db": error,
        **measured,
    }
    (folder / "parameters.json").write_text(json.dumps(result, indent=2) + "\n")

    for name, (printed, scale) in PRINTED.items():
        print(f"{printed} = {parameters[name] * scale:.6g}")
    # The lower TIA level's product over the transistors', where the bend cannot follow both levels.
    print(f"bend_miss_db = {measured['bend_miss_db']:.6g}")
    print(f"gain_transistor_i_db = {transistor[0]:.6g}")
    print(f"gain_transistor_q_db = {transistor[1]:.6g}")
    print(f"gain_model_i_db = {model[0]:.6g}")
    print(f"gain_model_q_db = {model[1]:.6g}")
    print(f"gain_transistor_db = {gain_transistor:.6g}")
    print(f"gain_model_db = {gain_model:.6g}")
    print(f"gain_error_db = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
