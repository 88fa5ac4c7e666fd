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
STEP_LENGTH = 40e-9  # bench/model/lnta_sweep.sp
SETTLE_PERIODS = 60
WINDOW_PERIODS = 20
STEP_COUNT = 5
FRONT_END_OPEN = 4e-3  # V, bench/model/front_end.sp
OSDI = Path("build/model/quetia_model.osdi")


# LNTA

def transconductance(amplitudes, currents):
    """gm and gm3 from the fundamental output current at each input amplitude.

    For i = gm v + gm3 v^3 + gm5 v^5, a sine of amplitude A gives a fundamental of
    (gm + 3/4 gm3 A^2 + 5/8 gm5 A^4) A; the fifth-order term keeps the largest steps
    from biasing gm3.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != currents.shape:
        raise ModelError("amplitudes and currents must be one-dimensional and of equal length")
    if len(amplitudes) < 3:
        raise ModelError(f"{len(amplitudes)} amplitudes cannot give gm, gm3 and gm5")
    if not np.all(np.isfinite(amplitudes)) or not np.all(np.isfinite(currents)):
        raise ModelError("amplitudes and currents must be finite")
    if np.any(amplitudes <= 0) or len(set(amplitudes.tolist())) != len(amplitudes):
        raise ModelError("amplitudes must be positive and distinct")
    ratio = currents / amplitudes
    design = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes**2, 0.625 * amplitudes**4])
    gm, gm3, _ = np.linalg.lstsq(design, ratio, rcond=None)[0]
    if not gm > 0:
        raise ModelError(f"gm of {gm:g} S is not positive")
    return float(gm), float(gm3)


def input_resistance(rfin_amplitude, open_amplitude, source=SOURCE_RESISTANCE):
    """Resistance that divides the open-circuit source as RFIN was divided."""
    ratio = rfin_amplitude / open_amplitude
    if not 0 < ratio < 1:
        raise ModelError(f"RFIN over the open-circuit source is {ratio:g}, not between 0 and 1")
    return source * ratio / (1 - ratio)


def lnta_sweep(time, rfin, lnta_current, lo_period, count=STEP_COUNT):
    """Fundamentals of RFIN and of the LNTA's current over the last WINDOW_PERIODS of each step."""
    frequency = 1 / lo_period
    amplitudes, currents = [], []
    for index in range(count):
        stop = SETTLE_PERIODS * lo_period + index * STEP_LENGTH
        start = stop - WINDOW_PERIODS * lo_period
        try:
            amplitudes.append(sinefit.fit(time, rfin, [frequency], start, stop).amplitudes[0])
            currents.append(sinefit.fit(time, lnta_current, [frequency], start, stop).amplitudes[0])
        except sinefit.SineFitError as error:
            raise ModelError(f"step {index}: {error}") from None
    return np.array(amplitudes), np.array(currents)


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

    # LNTA COMPRESSION
    # The large steps would drive the TIAs out of range, so they go into the held mixer, and the
    # model takes the shape of the compression, gm3/gm, from there.
    run_deck("bench/model/lnta_sweep.sp", folder, root, kit)
    plot = rawfile.read_plot(folder / "lnta_sweep.raw", "transient")
    amplitudes, currents = lnta_sweep(plot.scale, plot["v(rfin)"], plot["i(vsense)"], 1 / LO_FREQUENCY)
    held_gm, held_gm3 = transconductance(amplitudes, currents)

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

    return {
        "r_lnta_in": input_resistance(rfin, FRONT_END_OPEN),
        "gm": gm,
        "gm3": gm * held_gm3 / held_gm,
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
        parameters = measure(folder, root, header, netlist)
        # The bias tree's EN inverter is sized for a threshold at half the supply.
        parameters["v_enable"] = 0.5 * float(os.environ["SIGNOFF_VDD"])

        # TRANSISTORS
        run_deck("bench/model/receiver.sp", folder, root, [f".include {header}", f".include {netlist}"])
        transistor = conversion_gain(*receiver_outputs(folder, "receiver"))

        # MODEL
        shutil.copy(root / OSDI, folder / OSDI.name)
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
    }
    (folder / "parameters.json").write_text(json.dumps(result, indent=2) + "\n")

    for name, (printed, scale) in PRINTED.items():
        print(f"{printed} = {parameters[name] * scale:.6g}")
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
