import argparse
import csv
import datetime
import json
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from quetia import model as model_bench
from quetia import rawfile, sinefit
from quetia.runs import rst_table

SOURCE_OHMS = 50.0
TYPICAL = "tt"

# Both tones sit above the LO, so a tone's complex envelope turns at -f (LO90 lags LO0).
ABOVE = "-"

# TWO-TONE PLAN
# Every frequency is a multiple of the spacing, so the fit window is one period of the spacing.
SPACING = 0.25e6
LOWER_TONES = [0.5e6 * step for step in range(1, 21)]
SETTLE = 1e-6
TRANSIENT_STEP = 1e-9

# TRANSISTOR TWO-TONE
# bench/model/rx_two_tone.sp: both tones above the LO, fitted over one period of their spacing.
RX_TONES = (3e6, 4e6)
RX_SETTLE = 250e-9
# A third-order product grows 3 dB per dB of input; a slope this far off is listed as a miss.
SLOPE_TOLERANCE = 0.3

# AC GRID
# Linear in steps of the spacing, so every IM3 product and every transistor tone falls on a point.
GAIN_STOP = 20e6

# The specification's agreement between the model's conversion gain and the transistors'.
AGREEMENT_DB = 1.0
# The transient's IM3 must match the exact cubic answer this closely to be recorded as right.
IM3_CHECK_DB = 0.1
# IM3 must stand this far above the same run with gm3 set to zero.
FLOOR_MARGIN_DB = 40.0


class RecordsError(ValueError):
    pass


# INPUTS

def model_parameter_names(source):
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(source).read_text(), re.MULTILINE)
    if not names:
        raise RecordsError(f"{source}: no parameters found")
    return names


def corner_names(limits):
    with open(limits, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if TYPICAL not in corners:
        raise RecordsError(f"{limits}: no {TYPICAL} corner")
    return corners


def read_parameters(path, corner, names):
    """One corner's parameters.json from the model bench: its parameters and the transistor gain."""
    path = Path(path)
    if not path.is_file():
        raise RecordsError(f"{path}: no such file")
    try:
        content = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordsError(f"{path}: not JSON ({error})") from None
    if not isinstance(content, dict):
        raise RecordsError(f"{path}: not a JSON object")
    if content.get("corner") != corner:
        raise RecordsError(f"{path}: corner {content.get('corner')!r}, expected {corner!r}")
    parameters = content.get("parameters")
    if not isinstance(parameters, dict):
        raise RecordsError(f"{path}: no parameters object")
    missing = [name for name in names if name not in parameters]
    unknown = [name for name in parameters if name not in names]
    if missing or unknown:
        raise RecordsError(f"{path}: missing parameters {missing}, unknown parameters {unknown}")
    values = {name: _number(path, name, parameters[name]) for name in names}
    gain = _number(path, "gain_transistor_db", content.get("gain_transistor_db"))
    return values, gain


def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordsError(f"{path}: {name} is {value!r}, not a finite number")
    return float(value)


def pick_corners(gains):
    """The typical corner, then the corner of lowest transistor gain if it is another."""
    if TYPICAL not in gains:
        raise RecordsError(f"no {TYPICAL} corner among {sorted(gains)}")
    worst = min(gains, key=gains.get)
    return [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]


def sweep_tones(config, bench):
    """The available voltage and the tone offsets that the sweep bench's post is given."""
    with open(config, "rb") as handle:
        benches = [entry for entry in tomllib.load(handle).get("bench", []) if entry.get("name") == bench]
    if len(benches) != 1:
        raise RecordsError(f"{config}: {len(benches)} benches named {bench}")
    words = shlex.split(benches[0].get("post", ""))
    try:
        vavail = float(words[words.index("--vavail") + 1])
        tones = [float(tone) for tone in words[words.index("--tones") + 1].split(",")]
    except (ValueError, IndexError):
        raise RecordsError(f"{config}: bench {bench} has no --vavail and --tones in its post") from None
    return vavail, tones


def printed_figures(log):
    """name = number lines of a run's log; a name printed twice must agree."""
    log = Path(log)
    if not log.is_file():
        raise RecordsError(f"{log}: no such file")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        name = match.group(1)
        if name in figures and not math.isclose(figures[name], value, rel_tol=1e-4):
            raise RecordsError(f"{log}: {name} printed as {figures[name]} and {value}")
        figures[name] = value
    return figures


def transistor_gains(figures, tones, log="the sweep's log"):
    """Gain in dB against signed offset, from quetia.post rx's figures."""
    main = tones[0]
    gains = {}
    try:
        # The main tone has no image tone, so I and Q each carry its sideband alone.
        gains[main] = 0.5 * (figures["gain_i_db"] + figures["gain_q_db"])
        for tone in tones[1:]:
            side = "usb" if tone > 0 else "lsb"
            megahertz = f"{abs(tone) / 1e6:.6f}".rstrip("0").rstrip(".").replace(".", "p")
            gains[tone] = figures[f"gain_{side}{megahertz}_db"]
    except KeyError as error:
        raise RecordsError(f"{log}: no figure {error}") from None
    return gains


# DECKS

def model_card(name, parameters):
    lines = [f".model {name} quetia_model"]
    lines += [f"+ {key}={float(value)!r}" for key, value in parameters.items()]
    return "\n".join(lines)


def _instance(label, source_i, source_q, loop="0", model="quetia_rx_model"):
    """Source resistors, the model and its loads; the sources themselves are the caller's."""
    outputs = [f"{label}_{name}" for name in ("outi_p", "outi_n", "outq_p", "outq_n")]
    lines = [
        f"rsource_i_{label} {source_i} {label}_rf_i {SOURCE_OHMS:g}",
        f"rsource_q_{label} {source_q} {label}_rf_q {SOURCE_OHMS:g}",
        f"n{label} {label}_rf_i {label}_rf_q en {' '.join(outputs)} {loop} {model}",
    ]
    for output in outputs:
        lines += [f"cload_{output} {output} 0 2p", f"rload_{output} {output} 0 20k"]
    return lines


def _deck(title, parameters, osdi, body, analysis, vectors, raw):
    return "\n".join([
        title,
        "",
        model_card("quetia_rx_model", parameters),
        "ven en 0 1.8",
        *body,
        "",
        # The products lie 60 to 90 dB under the tones, so Newton's tolerance would read as IM3. A tighter
        # abstol stalls the step on the return nodes' branch currents.
        ".options reltol=1e-7 abstol=1e-12 vntol=1e-13",
        ".control",
        "set num_threads=1",
        f"pre_osdi {Path(osdi).resolve()}",
        *analysis,
        *[f"let {name} = {expression}" for name, expression in vectors.items()],
        "set filetype=binary",
        f"write {raw} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def linear_sets(parameters):
    """The full card, the LNTA's cubic alone, and no nonlinearity at all, each under its label."""
    return [
        ("pair", parameters),
        ("lnta", dict(parameters, bend2=0.0, bend4=0.0)),
        ("floor", dict(parameters, gm3=0.0, gm3_quadrature=0.0, bend2=0.0, bend4=0.0)),
    ]


def _tone_pair(label, lower, upper, voc):
    """Two tones above the LO into one instance's sources: cos on rf_i and -sin on rf_q."""
    lines = []
    for port, phase in (("i", 90), ("q", 180)):
        lines += [
            f"vlower_{port}_{label} {label}_mid_{port} 0 sin(0 {voc!r} {float(lower)!r} 0 0 {phase})",
            f"vupper_{port}_{label} {label}_source_{port} {label}_mid_{port} sin(0 {voc!r} {float(upper)!r} 0 0 {phase})",
        ]
    return lines


def two_tone_deck(parameters, osdi, tone_dbm, lowers=LOWER_TONES):
    voc = open_circuit_amplitude(tone_dbm)
    body, vectors = [], {}
    for prefix, card in linear_sets(parameters):
        model = f"quetia_rx_{prefix}"
        body.append(model_card(model, card))
        for index, lower in enumerate(lowers):
            label = f"{prefix}{index}"
            body += _tone_pair(label, lower, lower + SPACING, voc)
            body += _instance(label, f"{label}_source_i", f"{label}_source_q", model=model)
            vectors[f"{label}_i"] = f"v({label}_outi_p) - v({label}_outi_n)"
            vectors[f"{label}_q"] = f"v({label}_outq_p) - v({label}_outq_n)"
    stop = SETTLE + 1 / SPACING
    analysis = [f"tran {TRANSIENT_STEP!r} {stop!r} 0 {TRANSIENT_STEP!r}"]
    return _deck("Quetia model two-tone IM3", parameters, osdi, body, analysis, vectors, "two_tone.raw")


def receiver_deck(parameters, osdi, levels, tones=RX_TONES):
    """The model at each level of the transistor two-tone, on the same tones."""
    body, vectors = [], {}
    for index, level in enumerate(levels):
        label = f"level{index}"
        body += _tone_pair(label, tones[0], tones[1], open_circuit_amplitude(level))
        body += _instance(label, f"{label}_source_i", f"{label}_source_q")
        vectors[f"{label}_i"] = f"v({label}_outi_p) - v({label}_outi_n)"
        vectors[f"{label}_q"] = f"v({label}_outq_p) - v({label}_outq_n)"
    stop = RX_SETTLE + 1 / (tones[1] - tones[0])
    analysis = [f"tran {TRANSIENT_STEP!r} {stop!r} 0 {TRANSIENT_STEP!r}"]
    return _deck("Quetia model two-tone at the receiver's levels", parameters, osdi, body, analysis, vectors,
                 "receiver_two_tone.raw")


def gain_deck(parameters, osdi):
    body, vectors = [], {}
    # AC 2 V open circuit is 1 V available; rf_q leads by 90 degrees for a tone above the LO.
    for side, phase in (("above", 90), ("below", -90)):
        body += [f"vsource_i_{side} {side}_source_i 0 dc 0 ac 2", f"vsource_q_{side} {side}_source_q 0 dc 0 ac 2 {phase}"]
        body += _instance(side, f"{side}_source_i", f"{side}_source_q")
        vectors[f"{side}_i"] = f"v({side}_outi_p) - v({side}_outi_n)"
        vectors[f"{side}_q"] = f"v({side}_outq_p) - v({side}_outq_n)"
    points = round((GAIN_STOP - SPACING) / SPACING) + 1
    analysis = [f"ac lin {points} {SPACING!r} {GAIN_STOP!r}"]
    return _deck("Quetia model gain against baseband frequency", parameters, osdi, body, analysis, vectors, "gain.raw")


def loop_deck(parameters, osdi):
    body = [
        "vsource_i loop_source_i 0 0",
        "vsource_q loop_source_q 0 0",
        "vloop loop_i 0 dc 0 ac 1",
        *_instance("loop", "loop_source_i", "loop_source_q", loop="loop_i"),
    ]
    # The amplifier drives the network through loop_i, so the returned voltage is the output less it.
    vectors = {"loop": "-(v(loop_outi_p) - v(loop_outi_n) - v(loop_i)) / (v(loop_outi_p) - v(loop_outi_n))"}
    return _deck("Quetia model TIA loop gain", parameters, osdi, body, ["ac dec 50 10k 10g"], vectors, "loop.raw")


def open_circuit_amplitude(dbm):
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def run_ngspice(deck, folder, raw):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / raw).unlink(missing_ok=True)
    try:
        model_bench.run_ngspice(folder, Path(raw).stem, deck)
    except model_bench.ModelError as error:
        raise RecordsError(f"ngspice failed: {error}") from None
    plots = rawfile.read(folder / raw)
    if len(plots) != 1:
        raise RecordsError(f"{folder / raw}: {len(plots)} plots, expected one")
    return plots[0]


# TWO-TONE IM3

@dataclass
class ToneResult:
    lower: float
    im3_dbc: float
    iip3_dbm: float
    floor_dbc: float
    exact_dbc: float
    lnta_dbc: float


def above_phasors(plot, label, frequencies, start, stop):
    fits = [
        sinefit.fit(plot.scale, np.real(plot[f"{label}_{channel}"]), frequencies, start, stop, drift=True)
        for channel in ("i", "q")
    ]
    return np.array([
        sinefit.sidebands(fits[0].phasors[index], fits[1].phasors[index], above=ABOVE)[0]
        for index in range(len(frequencies))
    ])


def exact_im3_dbc(parameters, gain_table, lower, tone_dbm):
    """IM3 from the cubic term applied to the input's envelope, which the model holds exactly.

    The current 0.75 gm3 a^3 at each product passes the same linear network as gm a at a tone,
    where a is each tone's amplitude at the LNTA input; the tones themselves also carry
    2.25 gm3 a^3 of compression. gain_table maps signed offset to the AC gain from available voltage.
    """
    gm, resistance = parameters["gm"], parameters["r_lnta_in"]
    gm3 = complex(parameters["gm3"], -parameters["gm3_quadrature"])
    amplitude = open_circuit_amplitude(tone_dbm) * resistance / (resistance + SOURCE_OHMS)
    upper = lower + SPACING
    tone_current = abs(gm * amplitude + 2.25 * gm3 * amplitude**3)
    product_current = 0.75 * abs(gm3) * amplitude**3
    worst = -np.inf
    for tone, product in ((lower, 2 * lower - upper), (upper, 2 * upper - lower)):
        # A product below zero offset would be a tone below the LO.
        ratio = abs(product_current * gain_table[product]) / abs(tone_current * gain_table[tone])
        worst = max(worst, 20 * np.log10(ratio))
    return worst


def two_tone(plot, tone_dbm, exact, lowers=LOWER_TONES):
    start = SETTLE
    stop = SETTLE + 1 / SPACING
    results = []
    for index, lower in enumerate(lowers):
        upper = lower + SPACING
        products = (2 * lower - upper, 2 * upper - lower)
        if min(products) <= 0:
            raise RecordsError(f"the pair at {lower:g} Hz puts a product at or below the LO")
        frequencies = [lower, upper, *products]
        ratios = []
        for prefix, _ in linear_sets({}):
            tone_low, tone_high, product_low, product_high = np.abs(
                above_phasors(plot, f"{prefix}{index}", frequencies, start, stop)
            )
            ratios.append(max(product_low / tone_low, product_high / tone_high))
        im3, lnta, floor = (20 * np.log10(max(ratio, 1e-300)) for ratio in ratios)
        results.append(ToneResult(lower, im3, tone_dbm - im3 / 2, floor, exact[index], lnta))
    return results


@dataclass
class Level:
    dbm: float
    im3_dbc: float
    tone_v: float

    @property
    def iip3_dbm(self):
        return self.dbm - self.im3_dbc / 2


def receiver_im3(time, in_phase, quadrature, level, tones=RX_TONES, start=RX_SETTLE):
    """IM3 above the LO, the larger product over its neighbouring tone, with the sidebands separated."""
    spacing = tones[1] - tones[0]
    products = [2 * tones[0] - tones[1], 2 * tones[1] - tones[0]]
    frequencies = [*tones, *products]
    # Every harmonic and product to the fifth order is fitted: one left out leaks through the drift term.
    frequencies += [spacing * k for k in range(1, 31) if spacing * k not in frequencies]
    try:
        fits = [sinefit.fit(time, values, frequencies, start, start + 1 / spacing, drift=True)
                for values in (in_phase, quadrature)]
    except sinefit.SineFitError as error:
        raise RecordsError(f"two-tone at {level:g} dBm: {error}") from None
    above = np.abs(sinefit.sidebands(fits[0].phasors[:4], fits[1].phasors[:4], above=ABOVE)[0])
    if not np.all(above[:2] > 0):
        raise RecordsError(f"two-tone at {level:g} dBm: a tone is missing")
    ratio = max(above[2] / above[0], above[3] / above[1])
    return Level(level, float(20 * np.log10(max(ratio, 1e-300))), float(np.mean(above[:2])))


def slopes(levels):
    """Growth of the product, dB per dB of input, between each pair of neighbouring levels."""
    levels = sorted(levels, key=lambda level: level.dbm)
    if len(levels) < 2:
        raise RecordsError(f"{len(levels)} levels cannot give a slope")
    return [
        (low.dbm, high.dbm, 1 + (high.im3_dbc - low.im3_dbc) / (high.dbm - low.dbm))
        for low, high in zip(levels, levels[1:])
    ]


def transistor_runs(folder, corner=TYPICAL):
    """Level and raw file of each rx_two_tone run that signoff sim --at left under folder."""
    runs = {}
    for run in sorted(Path(folder, "spec", "rx_two_tone").glob(f"{corner}_tone_dbm_*")):
        try:
            level = float(run.name.removeprefix(f"{corner}_tone_dbm_"))
        except ValueError:
            raise RecordsError(f"{run}: no level in the folder's name") from None
        deck = run / "run.sp"
        set_levels = re.findall(r"^\.param tone_dbm=(\S+)\s*$", deck.read_text(), re.MULTILINE) if deck.is_file() else []
        if not set_levels or any(float(value) != level for value in set_levels):
            raise RecordsError(f"{deck}: does not set tone_dbm to {level:g}")
        runs[level] = run / "rx_two_tone.raw"
    if len(runs) < 2:
        raise RecordsError(f"{folder}: {len(runs)} rx_two_tone runs at {corner}, two levels or more are needed")
    return dict(sorted(runs.items()))


# LOOP GAIN

@dataclass
class Loop:
    frequency: np.ndarray
    magnitude_db: np.ndarray
    phase_deg: np.ndarray
    unity_hz: float = field(init=False)
    margin_deg: float = field(init=False)

    def __post_init__(self):
        order = np.argsort(self.frequency)
        self.frequency = np.asarray(self.frequency, dtype=float)[order]
        self.magnitude_db = np.asarray(self.magnitude_db, dtype=float)[order]
        self.phase_deg = np.asarray(self.phase_deg, dtype=float)[order]
        if not (np.all(np.isfinite(self.magnitude_db)) and np.all(np.isfinite(self.phase_deg))):
            raise RecordsError("the loop gain is not finite")
        falling = np.nonzero((self.magnitude_db[:-1] > 0) & (self.magnitude_db[1:] <= 0))[0]
        if not len(falling):
            raise RecordsError("the loop gain never falls through 0 dB")
        index = falling[-1]
        span = np.log10(self.frequency[index:index + 2])
        share = self.magnitude_db[index] / (self.magnitude_db[index] - self.magnitude_db[index + 1])
        self.unity_hz = float(10 ** (span[0] + share * (span[1] - span[0])))
        phase = self.phase_deg[index] + share * (self.phase_deg[index + 1] - self.phase_deg[index])
        self.margin_deg = float(180 + phase)


def model_loop(plot):
    loop = plot["loop"]
    return Loop(np.real(plot.scale), 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop))))


def transistor_loop(raw):
    plot = rawfile.read_plot(raw, "ac")
    return Loop(np.real(plot.scale), np.real(plot["loop_db"]), np.real(plot["loop_deg"]))


# GAIN AGAINST FREQUENCY

def model_gains(plot):
    """AC gain, dB, against signed offset (above the LO positive), each sideband separated."""
    frequency = np.real(plot.scale)
    above = sinefit.sidebands(plot["above_i"], plot["above_q"], above=ABOVE)[0]
    below = sinefit.sidebands(plot["below_i"], plot["below_q"], above=ABOVE)[1]
    offsets = np.concatenate((-frequency[::-1], frequency))
    gains = np.concatenate((np.abs(below)[::-1], np.abs(above)))
    return offsets, gains


class GainTable:
    """Linear AC gain looked up at a signed offset on the AC grid."""

    def __init__(self, offsets, gains):
        self.offsets, self.gains = offsets, gains

    def __getitem__(self, offset):
        index = int(np.argmin(np.abs(self.offsets - offset)))
        if abs(self.offsets[index] - offset) > 1e-6 * SPACING:
            raise RecordsError(f"{offset:g} Hz is not on the model's AC grid")
        return self.gains[index]


# REPORT

@dataclass
class Figure:
    name: str
    corner: str
    value: float
    unit: str
    source: str
    about: str
    detail: str = ""


def _megahertz(value):
    return f"{value / 1e6:g}"


def write_csv(path, figures):
    rows = [["name", "corner", "value", "unit", "source"]]
    rows += [[item.name, item.corner, f"{item.value:.6g}", item.unit, item.source] for item in figures]
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python -m quetia.records (make model) on {datetime.date.today().isoformat()}; do not edit\n")
        csv.writer(handle, lineterminator="\n").writerows(rows)


def _list_table(header, rows):
    return rst_table(header, rows).splitlines()


def write_rst(path, figures, gain_rows, failures, corners, parameters, runs, tone_dbm, note, two_tone_rows,
              growth, in_place):
    summary = {}
    for item in figures:
        if item.name.startswith("gain_") and item.name != "gain_error_worst_db":
            continue
        if item.name.startswith("rx_im3_") or item.name.endswith("_in_place"):
            continue
        row = summary.setdefault((item.name, item.source), {"about": item.about})
        row[item.corner] = f"{item.value:.2f} {item.unit}{item.detail}"
    results = _list_table(
        ["Figure", "Source", *corners],
        [[row["about"], source, *[row.get(corner, "not run") for corner in corners]] for (_, source), row in summary.items()],
    )
    gains = _list_table(
        ["Offset from the LO, MHz", "rx_sweep, extracted TIA, dB", "model, dB", "model less transistors, dB"],
        [[f"{offset / 1e6:+g}", f"{measured:.2f}", f"{modelled:.2f}", f"{modelled - measured:+.2f}"]
         for offset, measured, modelled in gain_rows],
    )
    receiver = _list_table(
        ["Level per tone, dBm", "IM3, transistors, dBc", "IM3, model, dBc", "input IP3, transistors, dBm",
         "input IP3, model, dBm"],
        [[f"{ours.dbm:g}", f"{ours.im3_dbc:.2f}", f"{theirs.im3_dbc:.2f}", f"{ours.iip3_dbm:.2f}",
          f"{theirs.iip3_dbm:.2f}"] for ours, theirs in two_tone_rows],
    )
    growth_text = "; ".join(f"{slope:.2f} dB per dB from {low:g} to {high:g} dBm" for low, high, slope in growth)
    cubic_table = _list_table(
        ["Corner", *in_place],
        [["gm3 along gm, A/V^3", *[f"{along:.4g}" for along, _ in in_place.values()]],
         ["gm3 in quadrature, A/V^3", *[f"{quadrature:.4g}" for _, quadrature in in_place.values()]]],
    )
    names = list(parameters[corners[0]])
    parameter_table = _list_table(
        ["Parameter", *corners], [[name, *[f"{parameters[corner][name]:.4g}" for corner in corners]] for name in names],
    )

    worst = corners[-1]
    text = [
        "Model records",
        "=============",
        "",
        "The long records run on the Verilog-A baseband model, quetia_model, compiled by OpenVAF, with the "
        "parameters that the model bench measured from the blocks at each corner. We run the typical corner and "
        f"the corner of lowest transistor conversion gain in the model bench, which is {worst}. "
        "Where a transistor curve exists, it is simulated with the TIA extracted and set beside the model's. "
        "`make model` writes this note, its plots and model_records.csv, which the datasheet reads.",
        "",
        *([note, ""] if note else []),
        "- LNTA cubic in place: gm3 from the model bench's bench/model/front_end_pair.sp at every corner: the "
        "front end of quetia_rx with both TIAs extracted, two tones 4 MHz either side of the LO at -34 dBm each, "
        "and the LNTA current's product 12 MHz below the LO over the last 250 ns, taken along gm and in "
        "quadrature.",
        f"- Receiver two-tone at {TYPICAL}: {runs['rx_two_tone']}, the outputs fitted over 1 us after "
        f"{RX_SETTLE * 1e9:g} ns, with the model on the same tones and levels. The product should grow 3 dB per dB "
        f"of input; a slope more than {SLOPE_TOLERANCE:g} dB per dB away is listed as a failure.",
        f"- Two-tone IM3 across the band: tones {_megahertz(SPACING)} MHz apart, both above the LO, each of "
        f"{tone_dbm:g} dBm available from 50 ohm, with the lower tone stepped from {_megahertz(LOWER_TONES[0])} to "
        f"{_megahertz(LOWER_TONES[-1])} MHz. The model runs in transient and each output is fitted over one "
        f"{1e6 / SPACING:g} us period of the spacing after {SETTLE * 1e6:g} us. IM3 is the larger product over "
        "its neighbouring tone, with the sidebands separated from I and Q. The input IP3 is the tone level less "
        "half the IM3 in dBc. The model bends in the LNTA's cubic and in the amplifiers' output stage (bend2, bend4). "
        "The cubic alone acts on the input envelope ahead of a linear network, so with bend2 and bend4 at zero the "
        "exact IM3 follows from the model's AC gain at each product; that run must agree with it within "
        f"{IM3_CHECK_DB:g} dB, and the full run must stand {FLOOR_MARGIN_DB:g} dB above the run with no "
        "nonlinearity.",
        f"- Loop gain: the I TIA's differential loop, opened at the model's loop_i port, beside {runs['tia_loop']} at "
        "the same corner. The model's amplifier has one pole, so its phase near the unity-gain frequency is not "
        "the transistors'.",
        f"- Conversion gain against baseband frequency at {TYPICAL}: the model's AC gain beside {runs['rx_sweep']}. "
        f"The specification asks for agreement within {AGREEMENT_DB:g} dB on the 4 MHz tone; the same bound is "
        "applied here at every offset.",
        "",
        "Results",
        "-------",
        "",
        *results,
        "",
        f"Receiver two-tone at {TYPICAL}, tones 3 and 4 MHz above the LO. The product grows {growth_text} "
        "(transistors).",
        "",
        *receiver,
        "",
        "LNTA gm3 with the TIAs in place (the model bench's front_end_pair, transistors with the TIA extracted):",
        "",
        *cubic_table,
        "",
        f"Conversion gain at {TYPICAL}:",
        "",
        *gains,
        "",
        "Failures",
        "--------",
        "",
        *([f"- {failure}" for failure in failures] or ["None of the records missed."]),
        "",
        "Parameters",
        "----------",
        "",
        f"The model's parameters, from {runs['parameters']}.",
        "",
        *parameter_table,
        "",
        "Plots",
        "-----",
        "",
        ".. figure:: model_im3.png",
        "",
        f"   Two-tone IM3 and input IP3 against the lower tone, model at {' and '.join(corners)}.",
        "",
        ".. figure:: model_loop_gain.png",
        "",
        f"   TIA differential loop gain at {' and '.join(corners)}: model, and tia_loop with the TIA extracted.",
        "",
        ".. figure:: gain_frequency.png",
        "",
        f"   Conversion gain against offset from the LO at {TYPICAL}: model (AC), and rx_sweep with the TIA extracted.",
        "",
    ]
    Path(path).write_text("\n".join(text))


def plot_im3(path, results, tone_dbm):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for corner, rows in results.items():
        lower = [row.lower / 1e6 for row in rows]
        line, = top.plot(lower, [row.im3_dbc for row in rows], marker="o", markersize=3, label=corner)
        top.plot(lower, [row.floor_dbc for row in rows], linestyle=":", color=line.get_color(), label=f"{corner}, no nonlinearity (floor)")
        bottom.plot(lower, [row.iip3_dbm for row in rows], marker="o", markersize=3, label=corner)
    top.set_ylabel("IM3, dBc")
    top.legend(fontsize=7, ncol=2)
    bottom.set_ylabel("input IP3, dBm")
    # A flat curve would otherwise be drawn at a scale of hundredths of a dB.
    low, high = bottom.get_ylim()
    if high - low < 2:
        middle = (high + low) / 2
        bottom.set_ylim(middle - 1, middle + 1)
    bottom.set_xlabel(f"lower tone above the LO, MHz (upper {_megahertz(SPACING)} MHz higher)")
    top.set_title(f"Two-tone IM3, model (quetia_model), {tone_dbm:g} dBm per tone", fontsize=10)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_loops(path, loops):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for corner, pair in loops.items():
        for source, loop, style in (("model", pair["model"], "-"), ("tia_loop, extracted TIA", pair["transistor"], "--")):
            label = f"{corner}, {source}"
            line, = top.semilogx(loop.frequency, loop.magnitude_db, linestyle=style, label=label)
            bottom.semilogx(loop.frequency, loop.phase_deg, linestyle=style, color=line.get_color())
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("loop gain, dB")
    top.legend(fontsize=7)
    bottom.set_ylabel("phase, deg")
    bottom.set_xlabel("frequency, Hz")
    top.set_title("TIA differential loop gain: model and tia_loop (extracted TIA)", fontsize=10)
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_gains(path, model_offsets, model_db, transistor):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for side, label in ((model_offsets < 0, f"model, AC, {TYPICAL}"), (model_offsets > 0, None)):
        axes.plot(model_offsets[side] / 1e6, model_db[side], color="C0", label=label)
    offsets = sorted(transistor)
    axes.plot([offset / 1e6 for offset in offsets], [transistor[offset] for offset in offsets], "o", color="C1",
              label=f"rx_sweep, extracted TIA, {TYPICAL}")
    axes.set_xlabel("tone offset from the LO, MHz (below the LO negative)")
    axes.set_ylabel("conversion gain, dB")
    axes.set_title(f"Conversion gain against baseband frequency at {TYPICAL}: model and extracted TIA", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# MAIN

def records(arguments):
    names = model_parameter_names(arguments.source)
    corners = corner_names(arguments.limits)
    parameters, gains = {}, {}
    for corner in corners:
        path = Path(arguments.bench) / "spec" / "model" / corner / "parameters.json"
        parameters[corner], gains[corner] = read_parameters(path, corner, names)
    chosen = pick_corners(gains)
    osdi = Path(arguments.osdi)
    if not osdi.is_file():
        raise RecordsError(f"{osdi}: no such file; build it with openvaf first")

    figures, failures = [], []
    im3, loops = {}, {}
    typical_gains = None
    two_tone_rows, growth, runs_by_level = [], [], {}

    # LNTA CUBIC IN PLACE
    for corner in corners:
        figures += [
            Figure("gm3_in_place", corner, parameters[corner]["gm3"], "A/V^3", "transistors, extracted TIA",
                   "LNTA gm3 along gm, TIAs in place (model bench)"),
            Figure("gm3_quadrature_in_place", corner, parameters[corner]["gm3_quadrature"], "A/V^3",
                   "transistors, extracted TIA", "LNTA gm3 in quadrature, TIAs in place (model bench)"),
        ]
    for corner in chosen:
        work = Path(arguments.work) / corner
        card = parameters[corner]

        # GAIN
        offsets, linear = model_gains(run_ngspice(gain_deck(card, osdi), work, "gain.raw"))
        table = GainTable(offsets, linear)
        if corner == TYPICAL:
            typical_gains = (offsets, linear, table)

        # IM3
        exact = [exact_im3_dbc(card, table, lower, arguments.tone_dbm) for lower in LOWER_TONES]
        plot = run_ngspice(two_tone_deck(card, osdi, arguments.tone_dbm), work, "two_tone.raw")
        rows = two_tone(plot, arguments.tone_dbm, exact)
        im3[corner] = rows
        worst = max(rows, key=lambda row: row.im3_dbc)
        figures += [
            Figure("im3_worst_dbc", corner, worst.im3_dbc, "dBc", "model",
                   f"IM3, worst pair, {arguments.tone_dbm:g} dBm per tone", f" (lower tone {_megahertz(worst.lower)} MHz)"),
            Figure("iip3_lowest_dbm", corner, worst.iip3_dbm, "dBm", "model", "input IP3, lowest across the band"),
            Figure("iip3_low_dbm", corner, rows[0].iip3_dbm, "dBm", "model",
                   f"input IP3, lower tone {_megahertz(rows[0].lower)} MHz"),
            Figure("iip3_edge_dbm", corner, rows[-1].iip3_dbm, "dBm", "model",
                   f"input IP3, lower tone {_megahertz(rows[-1].lower)} MHz"),
        ]
        for row in rows:
            if abs(row.lnta_dbc - row.exact_dbc) > IM3_CHECK_DB:
                failures.append(
                    f"IM3 at {corner}, lower tone {_megahertz(row.lower)} MHz: transient {row.lnta_dbc:.2f} dBc "
                    f"from the LNTA's cubic alone against the exact {row.exact_dbc:.2f} dBc (model)"
                )
            if row.im3_dbc - row.floor_dbc < FLOOR_MARGIN_DB:
                failures.append(
                    f"IM3 at {corner}, lower tone {_megahertz(row.lower)} MHz: {row.im3_dbc:.1f} dBc stands "
                    f"only {row.im3_dbc - row.floor_dbc:.1f} dB above the run with no nonlinearity (model)"
                )

        # RECEIVER TWO-TONE
        if corner == TYPICAL:
            runs_by_level = transistor_runs(arguments.two_tone)
            transistor = []
            for level, raw in runs_by_level.items():
                plot = rawfile.read_plot(raw, "transient")
                transistor.append(receiver_im3(
                    plot.scale, plot["v(outi_p)"] - plot["v(outi_n)"], plot["v(outq_p)"] - plot["v(outq_n)"], level,
                ))
            plot = run_ngspice(receiver_deck(card, osdi, list(runs_by_level)), work, "receiver_two_tone.raw")
            modelled = [
                receiver_im3(plot.scale, np.real(plot[f"level{index}_i"]), np.real(plot[f"level{index}_q"]), level)
                for index, level in enumerate(runs_by_level)
            ]
            two_tone_rows = list(zip(transistor, modelled))
            for ours, theirs in two_tone_rows:
                name = f"m{abs(ours.dbm):g}" if ours.dbm < 0 else f"{ours.dbm:g}"
                about = f"receiver IM3, tones 3 and 4 MHz above the LO, {ours.dbm:g} dBm each"
                figures += [
                    Figure(f"rx_im3_{name}_dbc", TYPICAL, ours.im3_dbc, "dBc", "transistors, extracted TIA", about),
                    Figure(f"rx_im3_{name}_dbc", TYPICAL, theirs.im3_dbc, "dBc", "model", about),
                ]
            growth = slopes(transistor)
            for low, high, slope in growth:
                figures.append(Figure(
                    f"rx_im3_slope_m{abs(low):g}_m{abs(high):g}", TYPICAL, slope, "dB/dB", "transistors, extracted TIA",
                    f"receiver IM3 product's growth from {low:g} to {high:g} dBm",
                ))
                if abs(slope - 3) > SLOPE_TOLERANCE:
                    failures.append(
                        f"receiver two-tone at {TYPICAL}: the product grows {slope:.2f} dB per dB from {low:g} to "
                        f"{high:g} dBm, not 3 (transistors, extracted TIA)"
                    )
            lowest = min(transistor, key=lambda level: level.iip3_dbm)
            lowest_model = min(modelled, key=lambda level: level.iip3_dbm)
            figures += [
                Figure("rx_iip3_lowest_dbm", TYPICAL, lowest.iip3_dbm, "dBm", "transistors, extracted TIA",
                       "receiver input IP3, lowest of the levels", f" (at {lowest.dbm:g} dBm)"),
                Figure("rx_iip3_lowest_dbm", TYPICAL, lowest_model.iip3_dbm, "dBm", "model",
                       "receiver input IP3, lowest of the levels", f" (at {lowest_model.dbm:g} dBm)"),
            ]

        # LOOP
        model = model_loop(run_ngspice(loop_deck(card, osdi), work, "loop.raw"))
        folder = Path(arguments.tia_loop) / "spec" / "tia_loop" / corner
        transistor = transistor_loop(folder / "tia_loop_dm.raw")
        printed = printed_figures(folder / "run.log").get("pm_dm_deg")
        if printed is None or abs(printed - transistor.margin_deg) > 0.5:
            raise RecordsError(
                f"{folder}: the curve gives {transistor.margin_deg:.2f} deg of phase margin, the bench printed {printed}"
            )
        loops[corner] = {"model": model, "transistor": transistor}
        figures += [
            Figure("loop_unity_mhz", corner, model.unity_hz / 1e6, "MHz", "model", "TIA loop unity-gain frequency"),
            Figure("loop_margin_deg", corner, model.margin_deg, "deg", "model", "TIA loop phase margin"),
            Figure("loop_unity_mhz", corner, transistor.unity_hz / 1e6, "MHz", "extracted TIA",
                   "TIA loop unity-gain frequency"),
            Figure("loop_margin_deg", corner, transistor.margin_deg, "deg", "extracted TIA",
                   "TIA loop phase margin"),
        ]

    # GAIN AGAINST FREQUENCY
    vavail, tones = sweep_tones(arguments.sweep_config, "rx_sweep")
    log = Path(arguments.rx_sweep) / "spec" / "rx_sweep" / TYPICAL / "post.log"
    measured = transistor_gains(printed_figures(log), tones, log)
    offsets, linear, table = typical_gains
    model_db = 20 * np.log10(linear)
    errors, gain_rows = {}, []
    for tone in sorted(measured):
        modelled = 20 * np.log10(table[tone])
        errors[tone] = modelled - measured[tone]
        gain_rows.append((tone, measured[tone], modelled))
        name = f"{'usb' if tone > 0 else 'lsb'}{abs(tone) / 1e6:g}".replace(".", "p")
        side = "above" if tone > 0 else "below"
        about = f"conversion gain {abs(tone) / 1e6:g} MHz {side} the LO"
        figures += [
            Figure(f"gain_{name}_db", TYPICAL, measured[tone], "dB", "extracted TIA", about),
            Figure(f"gain_{name}_db", TYPICAL, modelled, "dB", "model", about),
        ]
    worst = max(errors, key=lambda tone: abs(errors[tone]))
    figures.append(Figure(
        "gain_error_worst_db", TYPICAL, errors[worst], "dB", "model less extracted TIA",
        "conversion gain, model less transistors, worst offset", f" ({worst / 1e6:+g} MHz)",
    ))
    missed = [tone for tone in sorted(errors) if abs(errors[tone]) > AGREEMENT_DB]
    if missed:
        spread = [errors[tone] for tone in missed]
        failures.append(
            f"conversion gain at {TYPICAL}: the model is more than {AGREEMENT_DB:g} dB from rx_sweep "
            f"at {len(missed)} of {len(errors)} offsets, by {min(spread):+.2f} "
            f"to {max(spread):+.2f} dB"
        )

    # WRITE
    doc = Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    plot_im3(doc / "model_im3.png", im3, arguments.tone_dbm)
    plot_loops(doc / "model_loop_gain.png", loops)
    plot_gains(doc / "gain_frequency.png", offsets, model_db, measured)
    write_csv(doc / "model_records.csv", figures)
    runs = {
        "tia_loop": "tia_loop through signoff/quetia.toml with the TIA extracted",
        "rx_sweep": f"rx_sweep through model/records.toml, {len(tones)} tones of {vavail * 1e3:g} mV available "
                    f"from {min(abs(tone) for tone in tones) / 1e6:g} to {max(abs(tone) for tone in tones) / 1e6:g} MHz "
                    "on both sides, with the TIA extracted",
        "parameters": f"{arguments.bench}/spec/model/CORNER/parameters.json",
        "rx_two_tone": "rx_two_tone through model/records.toml, quetia_rx with the TIAs extracted, "
                       f"reltol 1e-6, at {', '.join(f'{level:g}' for level in runs_by_level)} dBm per tone",
    }
    chosen_parameters = {corner: parameters[corner] for corner in chosen}
    write_rst(doc / "model_records.rst", figures, gain_rows, failures, chosen, chosen_parameters, runs, arguments.tone_dbm,
              arguments.note, two_tone_rows, growth,
              {corner: (parameters[corner]["gm3"], parameters[corner]["gm3_quadrature"]) for corner in corners})
    return figures, failures


def parser():
    main = argparse.ArgumentParser(prog="python -m quetia.records")
    main.add_argument("--bench", default="build/model/bench", help="the model bench's output folder")
    main.add_argument("--tia-loop", default="build/model/tia_loop", help="tia_loop's output folder")
    main.add_argument("--rx-sweep", default="build/model/rx_sweep", help="rx_sweep's output folder")
    main.add_argument("--two-tone", default="build/model/rx_two_tone", help="rx_two_tone's output folder")
    main.add_argument("--osdi", default="build/model/quetia_model.osdi")
    main.add_argument("--work", default="build/model/records", help="folder for the model's decks and raw files")
    main.add_argument("--doc", default="doc")
    main.add_argument("--source", default="model/quetia_model.va")
    main.add_argument("--limits", default="signoff/quetia.limits.toml", help="the corners")
    main.add_argument("--sweep-config", default="model/records.toml")
    main.add_argument("--tone-dbm", type=float, default=-34, help="available power of each tone of the pair")
    main.add_argument("--note", default="", help="a sentence for the note, such as where the parameters came from")
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures, failures = records(arguments)
    except (OSError, KeyError, ValueError) as error:
        print(f"quetia.records: {error}", file=sys.stderr)
        return 1
    for item in figures:
        print(f"{item.name} {item.corner} = {item.value:.6g} {item.unit} ({item.source})")
    for failure in failures:
        print(f"missed: {failure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
