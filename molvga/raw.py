from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points",
               "dimensions", "option", "variables", "binary", "values"}


class RawError(Exception):
    """A raw file, or the sweep in it, that cannot give figures."""


@dataclass
class Plot:
    name: str
    vectors: dict  # keyed by the name as written


def read_raw(path):
    """Every plot in an ngspice raw file, binary or ASCII, real or complex."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None

    plots, position = [], 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty file")
    return plots


def _read_plot(data, position, path):
    header, names = {}, []
    while True:
        line, position = _next_line(data, position, path, "the header")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key not in HEADER_KEYS:
            found = repr(line[:40]) if line.isprintable() else "binary data (does No. Points match the data?)"
            raise RawError(f"{path}: {found} where a header line should be")
        if key in ("binary", "values"):
            break
        if key == "variables":
            names, position = _read_names(data, position, _count(header, "no. variables", path), path)
        else:
            header[key] = value.strip()

    flags = set(header.get("flags", "").lower().split())
    if "plotname" not in header or not names or not flags <= {"real", "complex", "padded"}:
        raise RawError(f"{path}: header lacks a plot name or variables, or has flags {sorted(flags)}")
    points = _count(header, "no. points", path)
    width = 2 if "complex" in flags else 1
    if key == "binary":
        values, position = _binary_values(data, position, points, len(names) * width, path)
    else:
        values, position = _ascii_values(data, position, points, len(names), width, path)
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return Plot(header["plotname"], dict(zip(names, values.T))), position


def _next_line(data, position, path, part):
    if position >= len(data):
        raise RawError(f"{path}: file ends inside {part}")
    end = data.find(b"\n", position)
    end = len(data) if end < 0 else end
    return data[position:end].decode("latin-1"), end + 1


def _count(header, key, path):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no usable '{key}' line before the data") from None
    if count < 0:
        raise RawError(f"{path}: negative {key}")
    return count


def _read_names(data, position, count, path):
    names = []
    for index in range(count):
        line, position = _next_line(data, position, path, "the variables")
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: variable {index} is malformed: {line[:40]!r}")
        names.append(fields[1])
    return names, position


def _binary_values(data, position, points, columns, path):
    size = points * columns * 8
    if position + size > len(data):
        raise RawError(f"{path}: {len(data) - position} bytes of data where the header promises {size}")
    values = np.frombuffer(data, "<f8", points * columns, position).reshape(points, columns)
    return values, position + size


def _ascii_values(data, position, points, variables, width, path):
    values = np.empty((points, variables * width))
    for point in range(points):
        line = ""
        while not line.strip():
            line, position = _next_line(data, position, path, "the values")
        fields = line.split()
        for _ in range(variables - 1):
            line, position = _next_line(data, position, path, "the values")
            fields.append(line.strip())
        parts = [part for field in fields[1:] for part in field.split(",")]
        try:
            if fields[0] != str(point) or len(parts) != variables * width:
                raise ValueError
            values[point] = [float(part) for part in parts]
        except ValueError:
            raise RawError(f"{path}: ASCII values of point {point} are malformed") from None

    # blank lines up to the next plot
    while position < len(data):
        line, after = _next_line(data, position, path, "the values")
        if line.strip():
            break
        position = after
    return values, position


def bare_name(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def vector(plot, name):
    """The plot's vector called name, matched without case, with or without v(...)."""
    found = [values for written, values in plot.vectors.items() if bare_name(written) == bare_name(name)]
    if len(found) != 1:
        raise RawError(f"plot '{plot.name}' has {len(found)} vectors named {name}")
    return found[0]
