import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from quetia import lo_edges, runs as signoff_runs

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("quetia", "quetia_tia", "quetia_lnta", "quetia_mixer", "quetia_crossed")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RECORDS_HEADER = ["name", "corner", "value", "unit", "source"]
LO_RECORDS_HEADER = lo_edges.CSV_HEADER
LO_GAIN = "gain_db"
# signoff writes "configured" for a row of kind models whose cells all ran as configured, extracted where set.
NETLISTS = {"schematic", "layout", "configured"}
TYPICAL = "tt"
MODEL_BENCH = "model"
MODEL_ROW = "model_agreement"
TRANSISTOR_IIP3 = "rx_iip3_lowest_dbm"
MODEL_IIP3 = "iip3_lowest_dbm"
MIXER_CONFIGURATION = "quetia_mixer"
LO_BENCH = "mixer_switch"
LO_PINS = [("LO0", "lo0_ff"), ("LO90", "lo90_ff"), ("LO180", "lo180_ff"), ("LO270", "lo270_ff")]
# The checks of a drawn block's own configuration that the layout table gives.
LAYOUT_CHECKS = ["drc", "lvs", "pex"]
DRAWN_KIND = "analog"
LEVEL_RECORD = re.compile(r"^rx_im3_(m?\d+(?:\.\d+)?)_dbc$")
SLOPE_RECORD = re.compile(r"^rx_im3_slope_(m?\d+(?:\.\d+)?)_(m?\d+(?:\.\d+)?)$")


class DatasheetError(RuntimeError):
    pass


# DESIGN
# build() holds the pins to the ports of quetia_rx in its netlist.

PINS = [
    ("VDD, VSS", "supply", "1.62 to 1.98 V", "one supply, no second domain"),
    ("RFIN", "input", "DC at the LNTA's self-bias, 0.56 to 1.27 V over the corners (LNTA_OUT in mixer_rmix, tied to RFIN by R_FB)",
     "50 ohm source through the board's DC block (100 pF in the benches)"),
    ("LO0, LO90, LO180, LO270", "input", "0 to VDD", "25% non-overlapping; LO0 drives OUTI_P's switch"),
    ("EN", "input", "0 to VDD", "high is active, low is power-down"),
    ("IREF", "input", "10 uA sunk", "the chip's reference current; opened by a series switch in power-down"),
    ("OUTI_P, OUTI_N, OUTQ_P, OUTQ_N", "output",
     "CM at VCM, 0.43 V at ff_cold to 0.55 V at ss_hot (bias_dc, note Operating point over mismatch)",
     "each must carry 2 pF and 20 kohm to VSS, the load with which the TIAs' loops are shown stable (tia_loop); "
     "unloaded, or with only part of that load, the common-mode loop fails the specification's 45-degree phase "
     "margin at ss_cold"),
]

INTRODUCTION = """\
Quetia is the receive baseband of an 860 to 960 MHz metering radio, as SKY130 analog IP. An inverter LNTA with \
shunt feedback turns the antenna voltage into an RF current, a 25% four-phase passive mixer steers that current \
into I and Q, and two fully differential Rauch TIAs turn it into baseband voltages. The receiver is duty-cycled: it \
gives at least 22 dB of conversion gain within 600 ns of EN and draws almost nothing when EN is low. It runs from \
one supply of 1.62 to 1.98 V over -40 to 85 C.
"""

DIAGRAM = """\
            +------- R_FB -------+
            |                    |
RFIN ---+---+--- MP gate         |                 +-- S0   (LO0)   --> X_IP --+
        |                        +-- LNTA_OUT --C_M--RF --+-- S180 (LO180) --> X_IN --+-- quetia_tia I --> OUTI_P, OUTI_N
        +-- C_G --- MN gate                        +-- S90  (LO90)  --> X_QP --+
                      |                            +-- S270 (LO270) --> X_QN --+-- quetia_tia Q --> OUTQ_P, OUTQ_N
                     R_B
                      |
IREF, EN --> quetia_bias --> VB_LNTA, IBIAS_I, IBIAS_Q, VCM, EN_B
"""

NOISE_NOTE = """\
The noise figure is an estimate from .noise of the time-averaged mixer equivalent (bench rx_noise), because \
ngspice has no periodic noise analysis and its devices are silent in transient. It is a stretch row and gates nothing.
S11 is read at RFIN behind the board's 100 pF DC block (bench rx_s11); the figure leaves out the pad's and the ESD \
devices' capacitance.
"""

# A drawn block's plot is doc/BLOCK_layout.png, with BLOCK its configuration's name less quetia_.
LAYOUT_CAPTIONS = {
    "quetia_tia": "The drawn I-channel TIA (make layout-plot), OTA on the left and Rauch network on the right.",
}

# (file in doc/, caption); a missing file is written down as not there
CURVES = [
    ("wake_up.png", "Wake-up at tt: rx_wake's output common mode and differential after EN, and rx_ready's "
     "differential output with its 4 MHz tone, from the raw files that the last run of quetia left in "
     "build/signoff (make datasheet). The title names the run's date and netlists."),
    ("tia_transfer.png", "The Rauch TIA's transimpedance: the network with the OTA's A(s) and the second-order "
     "formula at the five corners, from the sizing script (make plots), whose OTA and mixer figures come from "
     "ota_open and mixer_rmix on the extracted TIA, with tia_ac's extracted TIA at tt."),
    ("tia_input_impedance.png", "The Rauch TIA's input impedance against its formula at the five corners, from the "
     "sizing script (make plots), with the OTA and mixer figures of ota_open and mixer_rmix on the extracted TIA."),
    ("model_im3.png", "Two-tone IM3 across the band, from the model (make model)."),
    ("model_loop_gain.png", "The TIA's loop gain from the model beside tia_loop's transistors (make model)."),
    ("gain_frequency.png", "Conversion gain against baseband frequency, model and transistors (make model)."),
]


# INPUTS

@dataclass
class Spec:
    name: str
    about: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {number(self.low)}")
        if self.high is not None:
            parts.append(f"at most {number(self.high)}")
        return f"{', '.join(parts)} {self.unit}"


@dataclass
class Configuration:
    name: str
    corners: dict  # name to its [[corner]] table
    specs: dict  # name to Spec
    cells: list
    kind: str = ""


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split(",")[0].strip()


@dataclass
class Run:
    configuration: Configuration
    spec_folder: Path
    date: str
    values: list
    statuses: dict  # row name to the table's status
    sources: dict = field(default_factory=dict)  # bench to source
    report: dict = None  # verdict and checks of a signoff run; None for signoff sim

    @property
    def name(self):
        return self.configuration.name


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(path, root=ROOT):
    """Corners and rows of a signoff configuration and the files that it includes."""
    path = Path(path)
    main = read_toml(path)
    tables = [read_toml(root / main["include"]), main] if "include" in main else [main]
    corners = {}
    specs = {}
    for table in tables:
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
        for row in table.get("spec", []):
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{path}: row {row['name']} has no limit")
            specs[row["name"]] = Spec(name=row["name"], about=row.get("about", row["name"]), figure=row["figure"],
                                      unit=row.get("unit", ""), low=row.get("min"), high=row.get("max"),
                                      stretch=row.get("stretch", False))
    name = main.get("name", path.name.removesuffix(".toml"))
    cells = main.get("library", {}).get("cells", [])
    kinds = [table["kind"] for table in tables if "kind" in table]
    return Configuration(name=name, corners=corners, specs=specs, cells=[cells] if isinstance(cells, str) else cells,
                         kind=kinds[-1] if kinds else "")


def read_table(path):
    """Row text to status, from the table.md that signoff writes beside values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "").strip()) != {"-"}:
        raise DatasheetError(f"{path}: not a table with the columns {', '.join(TABLE_HEADER)}")
    statuses = {}
    for line in lines[2:]:
        row = cells(line)
        if not line.startswith("|") or len(row) != len(TABLE_HEADER) or not row[0] or not row[-1]:
            raise DatasheetError(f"{path}: garbled line {line!r}")
        if row[0] in statuses:
            raise DatasheetError(f"{path}: row {row[0]!r} appears twice")
        statuses[row[0]] = row[-1]
    return statuses


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: expected the columns {','.join(VALUES_HEADER)}")
    values = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER) or not row[0] or not row[1]:
            raise DatasheetError(f"{path}:{line}: garbled line {','.join(row)!r}")
        try:
            value = float(row[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or row[4] not in NETLISTS:
            raise DatasheetError(f"{path}:{line}: garbled line {','.join(row)!r}")
        values.append(Value(row=row[0], where=row[1], value=value, unit=row[3], netlist=row[4]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def bench_source(spec_folder, bench, cells):
    try:
        return signoff_runs.bench_source(spec_folder, bench, cells)
    except signoff_runs.RunError as error:
        raise DatasheetError(str(error)) from None


def blocks_of(configuration):
    try:
        return signoff_runs.block_names(configuration.cells)
    except signoff_runs.RunError as error:
        raise DatasheetError(f"configuration {configuration.name}: {error}") from None


def run_source(run):
    """What every bench of a drawn block's run simulated, from the netlist column of its values."""
    netlists = {value.netlist for value in run.values}
    if netlists == {"layout"}:
        return f"extracted {blocks_of(run.configuration)}"
    if netlists == {"schematic"}:
        return "schematic"
    raise DatasheetError(f"{run.spec_folder / 'values.csv'}: values on both the layout and the schematic")


def lo_capacitance(runs):
    """Each LO pin's effective capacitance, LO running, at every corner of the mixer's own run."""
    run = next((run for run in runs if run.name == MIXER_CONFIGURATION), None)
    if run is None:
        raise DatasheetError(f"no run of {MIXER_CONFIGURATION}, whose bench {LO_BENCH} gives each LO pin's capacitance")
    corners = list(run.configuration.corners)
    try:
        found = signoff_runs.read_runs(run.spec_folder, LO_BENCH, corners, [figure for _, figure in LO_PINS])
    except signoff_runs.RunError as error:
        raise DatasheetError(str(error)) from None
    nominal = {bench_run.corner: bench_run for bench_run in found if bench_run.sample == 0}
    missing = [corner for corner in corners if corner not in nominal]
    if missing:
        raise DatasheetError(f"{run.spec_folder / LO_BENCH}: no run without mismatch at {', '.join(missing)}")
    source = run_source(run)
    return [[corner, *[number(nominal[corner].figures[figure]) for _, figure in LO_PINS], source,
             f"{LO_BENCH}, {run.name}, {nominal[corner].date}"] for corner in corners]


def read_run(folder, configuration):
    """The last signoff run of one configuration, from folder/NAME/spec."""
    spec_folder = Path(folder) / configuration.name / "spec"
    values_path = spec_folder / "values.csv"
    values = read_values(values_path)
    table = read_table(spec_folder / "table.md")
    statuses = {}
    sources = {}
    for value in values:
        spec = configuration.specs.get(value.row)
        if spec is None:
            raise DatasheetError(f"{values_path}: row {value.row} is not a row of configuration {configuration.name}")
        if spec.about not in table:
            raise DatasheetError(f"{spec_folder / 'table.md'}: no row for {value.row} ({spec.about!r})")
        if value.unit != spec.unit:
            raise DatasheetError(f"{values_path}: row {value.row} in {value.unit!r}, the configuration says {spec.unit!r}")
        statuses[value.row] = table[spec.about]
        if value.netlist == "layout":
            sources[spec.bench] = f"extracted {blocks_of(configuration)}"
        elif spec.bench == MODEL_BENCH:
            transistors = bench_source(spec_folder, spec.bench, configuration.cells)
            sources[spec.bench] = f"model against the transistors ({transistors})"
        elif spec.bench not in sources:
            sources[spec.bench] = bench_source(spec_folder, spec.bench, configuration.cells)
    for spec in configuration.specs.values():
        if spec.name not in statuses and spec.about in table:
            statuses[spec.name] = table[spec.about]
    date = datetime.date.fromtimestamp(values_path.stat().st_mtime).isoformat()
    return Run(configuration=configuration, spec_folder=spec_folder, date=date, values=values, statuses=statuses,
               sources=sources, report=read_report(Path(folder) / configuration.name / "report.json"))


def read_report(path):
    """Verdict, check statuses and checks not run of a signoff run; None where signoff sim wrote the folder.

    signoff sim empties its folder and writes no report.json, so one that is there belongs to these values.
    """
    if not path.exists():
        return None
    try:
        report = json.loads(path.read_text())
        checks = {name: check["status"] for name, check in report["checks"].items()}
        not_run = list(report.get("not_run", []))
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError, AttributeError):
        raise DatasheetError(f"{path}: not a signoff report with a verdict and checks") from None
    if not isinstance(verdict, str) or not all(isinstance(status, str) for status in checks.values()):
        raise DatasheetError(f"{path}: not a signoff report with a verdict and checks")
    return {"verdict": verdict, "checks": checks, "not_run": not_run}


def read_pending(path):
    """(key, reason) for each line of signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    items = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: line without a reason: {line!r}")
        items.append((key, reason.strip()))
    return items


def read_csv_records(path, header):
    """(generator, data rows) of a generated CSV record whose first line names its generator, or None."""
    path = Path(path)
    if not path.exists():
        return None
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#") or not lines[0].lstrip("# ").strip():
        raise DatasheetError(f"{path}: the first line must be a comment naming the generator")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != header:
        raise DatasheetError(f"{path}: expected the columns {','.join(header)}")
    return lines[0].lstrip("# ").strip(), rows[1:]


def read_records(path):
    """(generator, rows) of the model's records, or None when make model has not written them."""
    found = read_csv_records(path, RECORDS_HEADER)
    if found is None:
        return None
    generator, rows = found
    records = []
    for line, row in enumerate(rows, start=3):
        if len(row) != len(RECORDS_HEADER) or not row[0] or not row[1] or not row[4]:
            raise DatasheetError(f"{path}:{line}: garbled line {','.join(row)!r}")
        try:
            value = float(row[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line}: garbled value {row[2]!r}")
        records.append((row[0], row[1], value, row[3], row[4]))
    if not records:
        raise DatasheetError(f"{path}: no records")
    return generator, records


def read_lo_records(path):
    """(generator, rows) of the gain against LO edge time, or None when make lo-edges has not written them."""
    found = read_csv_records(path, LO_RECORDS_HEADER)
    if found is None:
        return None
    generator, rows = found
    records = []
    for line, row in enumerate(rows, start=3):
        if len(row) != len(LO_RECORDS_HEADER) or not all(row[:2]) or not all(row[4:]):
            raise DatasheetError(f"{path}:{line}: garbled line {','.join(row)!r}")
        try:
            edge, value = float(row[2]), float(row[3])
        except ValueError:
            edge = value = math.nan
        if not (math.isfinite(edge) and math.isfinite(value)) or edge <= 0:
            raise DatasheetError(f"{path}:{line}: garbled edge or value in {','.join(row)!r}")
        if row[0] == LO_GAIN:
            records.append((row[1], edge, value, row[4], row[5], row[6]))
    if not records:
        raise DatasheetError(f"{path}: no {LO_GAIN} records")
    return generator, records


def read_lo_fixture(path):
    try:
        return lo_edges.read_fixture(path)
    except lo_edges.EdgeError as error:
        raise DatasheetError(str(error)) from None


def subcircuit_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise DatasheetError(f"{path}: no subcircuit {name}")


def check_pins(ports):
    listed = [pin.strip() for names, *_ in PINS for pin in names.split(",")]
    if sorted(listed) != sorted(ports):
        raise DatasheetError(f"the pin table lists {', '.join(listed)}, quetia_rx has {', '.join(ports)}")


# FIGURES

def number(value):
    return f"{value:.4g}"


def margin(spec, value):
    margins = []
    if spec.low is not None:
        margins.append(value - spec.low)
    if spec.high is not None:
        margins.append(spec.high - value)
    return min(margins)


def least(values):
    return min(values, key=lambda value: value.value)


def worst(spec, values):
    """The value nearest its limit or furthest beyond it; the first of equals."""
    return min(values, key=lambda value: margin(spec, value.value))


def typical(values):
    found = sorted(value.value for value in values if value.corner == TYPICAL)
    if not found:
        return "not run at tt"
    if len(found) == 1:
        return number(found[0])
    return f"{number(found[0])} to {number(found[-1])}"


def pending_for(items, configuration, row):
    """Reasons of the pending lines whose key names this row, with * matching as signoff does."""
    reasons = []
    for key, reason in items:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(configuration, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            reasons.append(reason)
    return reasons


# DOCUMENT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def results_rows(runs, pending):
    rows = []
    for run in runs:
        for spec in run.configuration.specs.values():
            values = [value for value in run.values if value.row == spec.name]
            reasons = pending_for(pending, run.name, spec.name)
            status = run.statuses.get(spec.name, "not run")
            if reasons:
                status += "; pending: " + "; ".join(reasons)
            about = spec.about + (" (stretch)" if spec.stretch else "")
            if not values:
                rows.append([about, spec.limit(), "not run", "not run", "not run", "", "", f"{run.name}, {run.date}",
                             status])
                continue
            low, bad = least(values), worst(spec, values)
            rows.append([about, spec.limit(), number(low.value), typical(values), number(bad.value), bad.where,
                         run.sources[spec.bench], f"{run.name}, {run.date}", status])
    return rows


def check_pending(items, configuration, check):
    """Whether a pending line's key names this check of the configuration, as NAME:CHECK or NAME:CHECK:ITEM."""
    return any(len(parts) in (2, 3) and parts[1] == check and fnmatch.fnmatchcase(configuration, parts[0])
               for parts in (key.split(":") for key, _ in items))


def unmet_rows(runs, pending):
    rows = []
    for run in runs:
        for spec in run.configuration.specs.values():
            status = run.statuses.get(spec.name, "not run")
            if (status == "not run" or not status.startswith("met")) and not pending_for(pending, run.name, spec.name):
                rows.append([f"{run.name}:spec:{spec.name}", f"{status} in the last run"])
        if run.configuration.kind == DRAWN_KIND and run.report is not None:
            for check in LAYOUT_CHECKS:
                status = check_status(run, check)
                if status not in ("pass", "n/a") and not check_pending(pending, run.name, check):
                    rows.append([f"{run.name}:{check}", f"{status} in the last run"])
    rows += [[key, reason] for key, reason in pending]
    return rows


def run_rows(runs):
    rows = []
    for run in runs:
        if run.report is None:
            rows.append([run.name, run.date, "signoff sim, not a sign-off", "none",
                         "the spec rows of the benches that it ran"])
            continue
        checks = [f"{name} {status}" for name, status in run.report["checks"].items()]
        if run.report["not_run"]:
            checks.append("not run: " + ", ".join(run.report["not_run"]))
        rows.append([run.name, run.date, "signoff run", f"SIGNOFF {run.report['verdict']}", "; ".join(checks)])
    return rows


def corner_rows(runs):
    rows = []
    for run in runs:
        run_corners = {value.corner for value in run.values}
        for name, corner in run.configuration.corners.items():
            passives = corner.get("res", "typical")
            if corner.get("cap", passives) != passives:
                passives = f"res {passives}, cap {corner['cap']}"
            state = f"{run.name}, {run.date}" if name in run_corners else "not run"
            rows.append([name, corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", passives,
                         run.name, state])
    return rows


def model_section(runs):
    run = next((run for run in runs if MODEL_ROW in run.configuration.specs), None)
    if run is None:
        return "No configuration holds the model agreement row.\n"
    values = [value for value in run.values if value.row == MODEL_ROW]
    spec = run.configuration.specs[MODEL_ROW]
    text = (f"The model's conversion gain less the transistors', at each corner, from row {MODEL_ROW} "
            f"(figure {spec.figure}) of configuration {run.name}; the limit is {spec.limit()}.\n\n")
    if not values:
        return text + (f"The model bench has not run in the last run of {run.name} ({run.date}), so there is no "
                       "model agreement figure yet.\n")
    return text + table(["Corner", f"Gain error ({spec.unit})", "Run"],
                        [[value.where, number(value.value), f"{run.name}, {run.date}"] for value in values])


def records_section(records, path):
    if records is None:
        return (f"The model's records ({path.name}) are not there: make model has not run, so the two-tone IM3, "
                "the loop-gain curve and the gain against frequency are not run.\n")
    generator, rows = records
    return (f"From {path.name} ({generator}).\n\n"
            + table(["Record", "Corner", "Value", "Unit", "Source"],
                    [[name, corner, number(value), unit, source] for name, corner, value, unit, source in rows]))


def lo_section(fixture, records, path, capacitance):
    text = ("Every bench drives each LO phase as below; the chip's LO generator is to hold the same or say how it "
            "differs.\n\n")
    text += table(["Figure", "In the benches", "Notes"], [
        ["Swing", "0 to VDD", "each phase, LO0, LO90, LO180, LO270 a quarter period apart"],
        ["Source impedance", f"{fixture.source_ohms:g} ohm", "resistive, one for each phase"],
        ["Edge time, rise and fall", f"{fixture.edge * 1e12:g} ps, 0 to 100%",
         f"{0.8 * fixture.edge * 1e12:g} ps from 10 to 90%"],
        ["Width between 50% points", f"{fixture.half_width * 1e12:.1f} ps",
         f"a quarter of the {fixture.period * 1e12:.1f} ps period less the gap, held for any edge time"],
        ["Gap between phases", f"{fixture.gap * 1e12:g} ps",
         "from one phase's falling 50% point to the next phase's rising one, held for any edge time"],
    ])
    text += (f"\nEach LO pin's effective capacitance with the LO running, which the generator drives, from bench "
             f"{LO_BENCH} of the mixer's own configuration at each of its corners.\n\n")
    text += table(["Corner", *[f"{pin} (fF)" for pin, _ in LO_PINS], "Source", "Run"], capacitance)
    if records is None:
        return text + (f"\nThe gain against LO edge time ({path.name}) is not there: make lo-edges has not run.\n")
    generator, rows = records
    base = {corner: value for corner, edge, value, *_ in rows if edge == fixture.edge * 1e12}
    gains = []
    for corner, edge, value, unit, source, run in rows:
        change = f"{value - base[corner]:+.2f}" if corner in base else "no run at the benches' edge"
        gains.append([corner, f"{edge:g}", f"{value:.2f}", change, source, run])
    return text + (f"\nConversion gain, lower of I and Q, against the LO's edge time (0 to 100%), with width and gap "
                   f"held, from {path.name} ({generator}). The change is against the benches' "
                   f"{fixture.edge * 1e12:g} ps at the same corner.\n\n"
                   + table(["Corner", "Edge time (ps)", "Gain (dB)", "Change (dB)", "Source", "Run"], gains))


def level_of(text):
    """A level from a record's name: -34 from m34."""
    return -float(text[1:]) if text.startswith("m") else float(text)


@dataclass
class TwoTone:
    im3: dict  # dBm per tone to IM3 in dBc
    slopes: dict  # (level, next level) to the product's growth in dB per dB
    lowest: float  # the level of lowest input IP3
    iip3: float  # the records' lowest input IP3, dBm
    source: str


def transistor_two_tone(rows, path):
    """The transistors' two-tone at tt from make model's records, two levels or more, each slope between neighbours."""
    im3, slopes, quoted, sources = {}, {}, [], set()
    for name, corner, value, unit, origin in rows:
        if corner != TYPICAL or not origin.startswith("transistors"):
            continue
        level, slope = LEVEL_RECORD.match(name), SLOPE_RECORD.match(name)
        key = level_of(level[1]) if level else (level_of(slope[1]), level_of(slope[2])) if slope else None
        if key in im3 or key in slopes:
            raise DatasheetError(f"{path}: {name} at {TYPICAL} appears twice")
        if level:
            im3[key] = value
        elif slope:
            slopes[key] = value
        elif name == TRANSISTOR_IIP3:
            quoted.append(value)
        else:
            continue
        sources.add(origin)
    if len(im3) < 2:
        raise DatasheetError(f"{path}: the transistors' two-tone at {TYPICAL} has {len(im3)} levels, two or more are "
                             "needed; run make model again")
    levels = sorted(im3)
    neighbours = list(zip(levels, levels[1:]))
    if sorted(slopes) != neighbours:
        raise DatasheetError(f"{path}: slopes between {sorted(slopes)} where the levels {levels} need them between "
                             f"{neighbours}; a level is missing")
    if len(quoted) != 1:
        raise DatasheetError(f"{path}: {len(quoted)} {TRANSISTOR_IIP3} from the transistors at {TYPICAL}, expected one")
    iip3 = {level: level - im3[level] / 2 for level in levels}
    lowest = min(iip3, key=iip3.get)
    if abs(iip3[lowest] - quoted[0]) > 0.01:
        raise DatasheetError(f"{path}: {TRANSISTOR_IIP3} is {quoted[0]:g} dBm, the lowest of the levels' IM3 gives "
                             f"{iip3[lowest]:g} dBm at {lowest:g} dBm")
    if len(sources) != 1:
        raise DatasheetError(f"{path}: the transistors' two-tone comes from {'; '.join(sorted(sources))}")
    return TwoTone(im3=im3, slopes=slopes, lowest=lowest, iip3=quoted[0], source=sources.pop())


def linearity_rows(records, path):
    generator, rows = records
    dated = re.search(r"\bon (\d{4}-\d{2}-\d{2})\b", generator)
    run = f"make model, {dated[1]}" if dated else "make model, undated"
    two_tone = transistor_two_tone(rows, path)
    receiver = f"{run}, rx_two_tone through model/records.toml at {TYPICAL}"
    lines = [["receiver input IP3, tones 3 and 4 MHz above the LO, lowest of the levels", TYPICAL,
              f"{number(two_tone.iip3)} dBm", two_tone.source, f"{receiver}, {two_tone.lowest:g} dBm per tone"]]
    lines += [[f"receiver IM3 product's growth from {low:g} to {high:g} dBm per tone", TYPICAL,
               f"{number(slope)} dB/dB", two_tone.source, f"{receiver}, {low:g} and {high:g} dBm per tone"]
              for (low, high), slope in sorted(two_tone.slopes.items())]
    found = [(corner, value, unit, origin) for name, corner, value, unit, origin in rows
             if name == MODEL_IIP3 and origin.startswith("model")]
    if not found:
        raise DatasheetError(f"{path}: no {MODEL_IIP3} from the model; run make model again")
    lines += [["input IP3, tones 0.25 MHz apart across the band, lowest across it", corner, f"{number(value)} {unit}",
               origin, run] for corner, value, unit, origin in found]
    return two_tone, lines


def linearity_section(records, path):
    """The receiver's input IP3 from the transistors at tt and the model's across the band, from make model's records."""
    if records is None:
        return (f"The model's records ({path.name}) are not there, so neither the transistor two-tone nor the model's "
                "IP3 across the band is quoted.\n")
    two_tone, lines = linearity_rows(records, path)
    text = ("The receiver's input IP3 comes from its two-tone on the transistors at tt, the lowest over the levels "
            "that make model runs, and the model's from its own two-tone across the band at the corners that make "
            "model runs. A third-order product grows 3 dB per dB of input; the slopes show how the transistors' "
            "product grows between neighbouring levels. The note Model records holds both beside each other and the "
            "split of the receiver's IM3 between its blocks is in the note Baseband model.\n\n")
    text += table(["Figure", "Corner", "Value", "Source", "Run"], lines)
    text += ("\nTransistor IM3 at each level: "
             + ", ".join(f"{level:g} dBm {number(value)} dBc" for level, value in sorted(two_tone.im3.items())) + ".\n")
    return text


def check_status(run, check):
    if check in run.report["checks"]:
        return run.report["checks"][check]
    if check in run.report["not_run"]:
        return "not run"
    raise DatasheetError(f"{run.spec_folder.parent / 'report.json'}: no {check} check")


def layout_section(runs, folder):
    """DRC, LVS and extraction of each drawn block from its own configuration's report, and its plot."""
    drawn = [run for run in runs if run.configuration.kind == DRAWN_KIND]
    rows, plots = [], []
    for run in drawn:
        block = blocks_of(run.configuration)
        if run.report is None:
            statuses = ["not run: signoff sim, not a sign-off"] * len(LAYOUT_CHECKS)
        else:
            statuses = [check_status(run, check) for check in LAYOUT_CHECKS]
        rows.append([block, run.name, *statuses, f"{run.name}, {run.date}"])
        name = f"{run.name.removeprefix('quetia_')}_layout.png"
        caption = LAYOUT_CAPTIONS.get(run.name, f"The drawn {block} (make layout-plot).")
        plots.append(f"![{name}]({name})\n\n{caption}\n" if (folder / name).is_file()
                     else f"*{name} is not there.* {caption}\n")
    if not drawn:
        return "No configuration checks a drawn block.\n"
    text = ("Each drawn block has a configuration of its own, whose signoff run checks its layout: DRC with KLayout "
            "and Magic, LVS with netgen, and the extraction (Magic, capacitance only) that its rows simulate. The "
            "statuses are those of each run's report.\n\n")
    text += table(["Block", "Configuration", "DRC", "LVS", "Extraction", "Run"], rows)
    return text + "\n" + "\n".join(plots)


def curves_section(folder):
    parts = []
    for name, caption in CURVES:
        if (folder / name).is_file():
            parts.append(f"![{name}]({name})\n\n{caption}\n")
        else:
            parts.append(f"*{name} is not there.* {caption}\n")
    return "\n".join(parts)


def render(runs, pending, records, records_path, output_folder, lo_fixture, lo_records, lo_records_path,
           capacitance):
    sections = [
        "<!-- Generated by `make datasheet` (python -m quetia.datasheet, quetia/datasheet.py); edits are lost. -->",
        "# Quetia datasheet\n",
        INTRODUCTION,
        "## Block diagram\n",
        "```\n" + DIAGRAM + "```\n",
        "## Pins\n",
        table(["Pin", "Direction", "Level", "Notes"], PINS),
        "## Operating conditions\n",
        "Supply 1.62 to 1.98 V, temperature -40 to 85 C. Slow corners take high resistor and capacitor values and "
        "fast corners low ones. The corners below are those of each configuration, with the run that covered them.\n",
        table(["Corner", "Process", "VDD", "Temperature", "Passives", "Configuration", "Run"], corner_rows(runs)),
        "## Runs\n",
        "The figures below come from the last run of each configuration, found under build/signoff. Only a "
        "signoff run, whole, signs off; a folder that signoff sim wrote holds only the benches that it ran.\n",
        table(["Configuration", "Values of", "Made by", "Verdict", "Checks"], run_rows(runs)),
        "## Results\n",
        "Least, typical and worst are over the corners of the run named in each row, and worst is the figure "
        "nearest its limit or furthest beyond it. Source says what the run simulated, as the netlists of each "
        "bench's run show: which blocks were extracted (Magic, capacitance only, each transistor's fingers folded "
        "into copies of one finger) and which were schematics, or the model. Status is signoff's, which calls a receiver row \"on the schematic\" while any "
        "of its blocks is undrawn. A row with no figure was not run in that configuration's last run.\n",
        table(["Row", "Limit", "Least", "Typical (tt)", "Worst", "Worst at", "Source", "Run", "Status"],
              results_rows(runs, pending)),
        NOISE_NOTE,
        "## Layout\n",
        layout_section(runs, output_folder),
        "## LO interface\n",
        lo_section(lo_fixture, lo_records, Path(lo_records_path), capacitance),
        "## Model agreement\n",
        model_section(runs),
        "## Linearity\n",
        linearity_section(records, records_path),
        "## Model records\n",
        records_section(records, records_path),
        "## Curves\n",
        curves_section(output_folder),
        "## Unmet and pending\n",
        "Every item of signoff/pending, and every row and every layout check of a drawn block not met or not run in "
        "its last run.\n",
        table(["Item", "Reason"], unmet_rows(runs, pending)),
    ]
    return "\n".join(sections)


def build(runs_folder, pending_path, records_path, output, configurations=None, netlist=None, root=ROOT,
          lo_records_path=None, lo_fixture_path=None):
    configurations = configurations or [root / "signoff" / f"{name}.toml" for name in CONFIGURATIONS]
    check_pins(subcircuit_ports(netlist or root / "netlist" / "quetia_rx.spice", "quetia_rx"))
    runs = [read_run(runs_folder, read_configuration(path, root)) for path in configurations]
    lo_records_path = Path(lo_records_path or root / "doc" / "lo_edge_records.csv")
    lo_fixture = read_lo_fixture(lo_fixture_path or ROOT / "bench" / "lo.inc")
    text = render(runs, read_pending(pending_path), read_records(records_path), Path(records_path),
                  Path(output).parent, lo_fixture, read_lo_records(lo_records_path), lo_records_path,
                  lo_capacitance(runs))
    Path(output).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quetia.datasheet")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder of the signoff runs, each NAME/spec/values.csv and table.md")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "model_records.csv")
    parser.add_argument("--lo-records", type=Path, default=ROOT / "doc" / "lo_edge_records.csv")
    parser.add_argument("--lo-fixture", type=Path, default=ROOT / "bench" / "lo.inc")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        build(args.runs, args.pending, args.records, args.output, lo_records_path=args.lo_records,
              lo_fixture_path=args.lo_fixture)
    except DatasheetError as error:
        sys.exit(f"python -m quetia.datasheet: {error}")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
