from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


HEADER_KEYS = {
    "title", "date", "command", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "option",
}
FLAGS = {"real", "complex", "padded", "double"}


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: tuple
    variables: list
    kinds: list
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return len(self.scale)

    @property
    def scale(self):
        return self.data[self.variables[0]]

    def __contains__(self, name):
        return self._resolve(name) is not None

    def __getitem__(self, name):
        key = self._resolve(name)
        if key is None:
            raise KeyError(
                f"no vector {name!r} in plot {self.name!r}; it holds {', '.join(self.variables)}"
            )
        return self.data[key]

    def _resolve(self, name):
        # ngspice writes a node as v(node) and a vector made by let from i() as i(vector)
        name = name.lower()
        if name in self.data:
            return name
        if name[:2] in ("v(", "i(") and name.endswith(")"):
            candidates = [name[2:-1]]
        else:
            candidates = [f"v({name})", f"i({name})"]
        found = [candidate for candidate in candidates if candidate in self.data]
        return found[0] if len(found) == 1 else None


def read(path):
    """Every plot of an ngspice raw file, binary or ascii."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    content = path.read_bytes()
    if not content:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    offset = 0
    while offset < len(content):
        plot, offset = _read_plot(path, content, offset)
        plots.append(plot)
        offset = _skip_blank(content, offset)
        if offset < len(content) and not content.startswith(b"Title:", offset):
            raise RawFileError(
                f"{path}: data beyond the {plot.points} points that plot {plot.name!r} declares"
            )
    return plots


def read_plot(path, prefix):
    """The one plot whose name begins with prefix, for example 'transient'."""
    plots = [plot for plot in read(path) if plot.name.lower().startswith(prefix.lower())]
    if len(plots) != 1:
        raise RawFileError(f"{path}: {len(plots)} plots named {prefix!r}, expected one")
    return plots[0]


def _skip_blank(content, offset):
    while offset < len(content) and content[offset:offset + 1] in (b"\n", b"\r", b" ", b"\t"):
        offset += 1
    return offset


def _next_line(path, content, offset):
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: header ends without Binary: or Values:")
    return content[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path, content, offset):
    header = {}
    variables = []
    kinds = []
    while True:
        line, offset = _next_line(path, content, offset)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        if key in ("binary", "values"):
            encoding = key
            break
        if key == "variables":
            count = _header_count(path, header, "no. variables")
            for index in range(count):
                line, offset = _next_line(path, content, offset)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line {line!r}")
                variables.append(fields[1].lower())
                kinds.append(fields[2].lower())
            continue
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no {key!r} line")
    count = _header_count(path, header, "no. variables")
    points = _header_count(path, header, "no. points")
    if count < 1 or len(variables) != count:
        raise RawFileError(f"{path}: header declares {count} variables and lists {len(variables)}")
    if len(set(variables)) != count:
        raise RawFileError(f"{path}: repeated variable names in plot {header['plotname']!r}")

    flags = tuple(header["flags"].lower().split())
    unknown = [flag for flag in flags if flag not in FLAGS]
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: unknown plot type, flags {header['flags']!r}")
    is_complex = "complex" in flags

    if encoding == "binary":
        columns, offset = _binary_values(path, content, offset, points, count, is_complex)
    else:
        columns, offset = _ascii_values(path, content, offset, points, count, is_complex)

    plot = Plot(
        title=header.get("title", ""),
        date=header.get("date", ""),
        name=header["plotname"],
        flags=flags,
        variables=variables,
        kinds=kinds,
        data=dict(zip(variables, columns)),
    )
    return plot, offset


def _header_count(path, header, key):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header line {key!r} is missing or not a whole number") from None
    if value < 0:
        raise RawFileError(f"{path}: header line {key!r} is negative")
    return value


def _binary_values(path, content, offset, points, count, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(content) - offset < size:
        raise RawFileError(
            f"{path}: truncated binary data, {len(content) - offset} bytes where "
            f"{points} points of {count} variables need {size}"
        )
    values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(points, count)
    return [table[:, index].copy() for index in range(count)], offset + size


def _ascii_values(path, content, offset, points, count, is_complex):
    # Points are separated by blank lines; the first line of each begins with the point's index.
    table = np.empty((points, count), dtype=complex if is_complex else float)
    point = 0
    column = 0
    while point < points:
        if offset >= len(content):
            raise RawFileError(
                f"{path}: truncated ascii data, {point} of {points} points read"
            )
        end = content.find(b"\n", offset)
        end = len(content) if end < 0 else end
        line = content[offset:end].decode("latin-1").strip()
        offset = end + 1
        if not line:
            continue
        fields = line.split()
        if column == 0:
            if len(fields) != 2 or fields[0] != str(point):
                raise RawFileError(f"{path}: garbled ascii data at point {point}: {line!r}")
            text = fields[1]
        else:
            if len(fields) != 1:
                raise RawFileError(f"{path}: garbled ascii data at point {point}: {line!r}")
            text = fields[0]
        table[point, column] = _ascii_number(path, text, is_complex)
        column += 1
        if column == count:
            column = 0
            point += 1
    return [table[:, index].copy() for index in range(count)], min(offset, len(content))


def _ascii_number(path, text, is_complex):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: garbled number {text!r}") from None
