import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quetia import rawfile


class TableError(ValueError):
    pass


# SWEEP
# pfet_01v8_lvt has no model below L = 0.35 um.
DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.5, 1, 2, 4)),
    "nfet_01v8_lvt": ("n", (0.15, 0.5, 1, 2, 4)),
    "pfet_01v8": ("p", (0.15, 0.5, 1, 2, 4)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1, 2, 4)),
}
WIDTH = 10.0  # um
DIFFUSION = 0.29  # um, source and drain extension of a single finger
DRAIN_SOURCE = 0.9
GATE_STOP = 1.8
GATE_STEP = 0.01
PARALLEL = 2
TIMEOUT = 600

FOLDER = Path(__file__).resolve().parent.parent / "build" / "tables"
COLUMNS = ("l_um", "vgs_v", "id_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz")
SUMMARY_GM_ID = (10, 15)

DECK = """{device} L {length} um at tt, 27 C
.lib {library} tt
.temp 27
xdut drain gate 0 0 sky130_fd_pr__{device} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
vdrain drain 0 {drain}
vgate gate 0 0
.control
save {saves}
dc vgate 0 {gate_stop} {gate_step}
write sweep.raw
.endc
.end
"""


def deck(device, length):
    polarity, _ = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    model = f"@m.xdut.msky130_fd_pr__{device}"
    return DECK.format(
        device=device,
        length=length,
        library=Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice",
        width=WIDTH,
        area=f"{WIDTH * DIFFUSION:.4g}",
        perimeter=f"{2 * (WIDTH + DIFFUSION):.4g}",
        drain=sign * DRAIN_SOURCE,
        saves=" ".join(f"{model}[{name}]" for name in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")),
        gate_stop=sign * GATE_STOP,
        gate_step=sign * GATE_STEP,
    )


def sweep(device, length, folder):
    run = folder / "run" / f"{device}_l{length:g}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "sweep.raw").unlink(missing_ok=True)
    (run / "sweep.sp").write_text(deck(device, length))
    with open(run / "sweep.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "sweep.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, timeout=TIMEOUT,
        )
    if result.returncode != 0:
        raise TableError(f"ngspice failed for {device} L {length} um, see {run / 'sweep.log'}")

    plot = rawfile.read_plot(run / "sweep.raw", "dc")
    expected = round(GATE_STOP / GATE_STEP) + 1
    if plot.points != expected:
        raise TableError(f"{device} L {length} um: {plot.points} sweep points, expected {expected}")
    model = f"@m.xdut.msky130_fd_pr__{device}"
    gate = np.abs(plot.scale)
    current = np.abs(plot[f"{model}[id]"])
    transconductance = np.abs(plot[f"{model}[gm]"])
    output = np.abs(plot[f"{model}[gds]"])
    # The kit's cgg leaves out the overlap capacitances; with them the sum matches an AC gate current.
    capacitance = sum(np.abs(plot[f"{model}[{name}]"]) for name in ("cgg", "cgso", "cgdo", "cgbo"))
    rows = np.column_stack((
        np.full_like(gate, length),
        gate,
        current / WIDTH * 1e6,
        transconductance / current,
        transconductance / output,
        transconductance / (2 * math.pi * capacitance) / 1e9,
    ))
    if not np.all(np.isfinite(rows)):
        raise TableError(f"{device} L {length} um: the sweep holds values that are not finite")
    return rows


def write(device, rows, folder):
    path = folder / f"{device}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])
    return path


# LOOKUP

@dataclass
class Table:
    device: str
    columns: dict  # name to array, rows of every length

    @property
    def lengths(self):
        return sorted(set(self.columns["l_um"].tolist()))

    def at_length(self, length):
        match = np.isclose(self.columns["l_um"], length, rtol=1e-6, atol=0)
        if not np.any(match):
            raise TableError(f"{self.device} has no table at L {length} um; it has {self.lengths}")
        return {name: values[match] for name, values in self.columns.items()}


def load(device, folder=FOLDER):
    path = Path(folder) / f"{device}.csv"
    if not path.is_file():
        raise TableError(f"{path}: no table, run python -m quetia.tables")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS:
            raise TableError(f"{path}: unexpected columns {header}")
        try:
            rows = np.array([[float(value) for value in row] for row in reader])
        except ValueError:
            raise TableError(f"{path}: a value is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(COLUMNS) or len(rows) == 0:
        raise TableError(f"{path}: no rows")
    return Table(device, {name: rows[:, index] for index, name in enumerate(COLUMNS)})


def lookup(table, length, gm_id, quantity):
    """A column at a given gm/ID and length, at the highest V_GS that gives that gm/ID."""
    columns = table.at_length(length)
    if quantity not in columns:
        raise TableError(f"no column {quantity!r}; the tables hold {', '.join(COLUMNS)}")
    order = np.argsort(columns["vgs_v"])
    efficiency = columns["gm_id_per_v"][order]
    values = columns[quantity][order]

    # gm/ID of pfet_01v8 has a small hump in moderate inversion, so it can reach one value
    # at three V_GS. The crossing at the highest V_GS is the densest device and is the one taken.
    above = np.flatnonzero(efficiency >= gm_id)
    if len(above) == 0 or above[-1] == len(efficiency) - 1:
        raise TableError(
            f"{table.device} L {length} um: gm/ID {gm_id} lies outside "
            f"{efficiency.min():.3g} to {efficiency.max():.3g}"
        )
    index = above[-1]
    fraction = (efficiency[index] - gm_id) / (efficiency[index] - efficiency[index + 1])
    return float(values[index] + fraction * (values[index + 1] - values[index]))


def width(table, length, gm_id, current):
    """Width in um that carries current (A) at the given gm/ID and length."""
    return current * 1e6 / lookup(table, length, gm_id, "id_w_ua_um")


# SUMMARY

def summary(tables):
    lines = [
        f"{'device':<15}{'L um':>6}{'gm/ID':>7}{'ID/W uA/um':>12}{'gm/gds':>9}{'fT GHz':>9}",
    ]
    for table in tables:
        for length in table.lengths:
            for gm_id in SUMMARY_GM_ID:
                try:
                    figures = [lookup(table, length, gm_id, name) for name in ("id_w_ua_um", "gm_gds", "ft_ghz")]
                    text = f"{figures[0]:12.3g}{figures[1]:9.4g}{figures[2]:9.3g}"
                except TableError:
                    text = f"{'out of range':>30}"
                lines.append(f"{table.device:<15}{length:>6g}{gm_id:>7g}{text}")
    return "\n".join(lines)


def main():
    folder = FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    runs = [(device, length) for device, (_, lengths) in DEVICES.items() for length in lengths]
    try:
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            results = list(pool.map(lambda run: sweep(*run, folder), runs))
    except (OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"quetia.tables: {error}", file=sys.stderr)
        return 1

    tables = []
    for device in DEVICES:
        rows = np.vstack([rows for (name, _), rows in zip(runs, results) if name == device])
        print(f"wrote {write(device, rows, folder)}")
        tables.append(load(device, folder))
    print(summary(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
