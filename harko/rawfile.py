"""Reader for ngspice raw files, binary or ASCII, real or complex."""

import os

import numpy as np


class RawFileError(Exception):
    pass


def _header_value(line):
    return line.split(":", 1)[1].strip()


def _alias(name):
    name = name.lower()
    if name.endswith("#branch"):
        return "i(" + name[: -len("#branch")] + ")"
    return name


def read_plots(path):
    """Every plot in the file, as a list of dicts of arrays keyed by lower-case name."""
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such file")
    with open(path, "rb") as handle:
        blob = handle.read()
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def read_raw(path, plot=-1):
    """One plot (the last by default) as a dict of arrays."""
    return read_plots(path)[plot]


def _read_plot(blob, position, path):
    fields = {}
    names = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends early")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "variables":
            count = int(fields.get("no. variables", "-1"))
            if count <= 0:
                raise RawFileError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list ends early")
                parts = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 2:
                    raise RawFileError(f"{path}: garbled variable line")
                names.append(_alias(parts[1]))
            continue
        if key in ("binary", "values"):
            break
        if ":" not in line:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        fields[key] = _header_value(line)

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks its sizes") from error
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")
    complex_data = "complex" in fields.get("flags", "").lower()

    if key == "binary":
        width = 16 if complex_data else 8
        size = points * count * width
        if position + size > len(blob):
            raise RawFileError(f"{path}: truncated, {len(blob) - position} of {size} data bytes")
        data = np.frombuffer(blob, dtype="<f8", count=points * count * width // 8, offset=position)
        position += size
        if complex_data:
            data = data[0::2] + 1j * data[1::2]
        table = data.reshape(points, count)
    else:
        table, position = _read_values(blob, position, points, count, complex_data, path)

    plot = {name: table[:, index].copy() for index, name in enumerate(names)}
    if "time" in plot:
        plot["time"] = np.real(plot["time"])
        if points > 1 and np.any(np.diff(plot["time"]) < 0):
            raise RawFileError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds nan or inf")
    plot["__plotname__"] = fields.get("plotname", "")
    return plot, position


def _read_values(blob, position, points, count, complex_data, path):
    dtype = complex if complex_data else float
    table = np.zeros((points, count), dtype=dtype)
    tokens = []
    need = points * (count + 1)
    while len(tokens) < need:
        end = blob.find(b"\n", position)
        if end < 0:
            end = len(blob)
        line = blob[position:end].decode("latin-1").strip()
        if end == len(blob) and not line:
            raise RawFileError(f"{path}: truncated, {len(tokens)} of {need} values")
        position = end + 1
        if line:
            tokens.extend(line.split())
    try:
        for row in range(points):
            chunk = tokens[row * (count + 1): (row + 1) * (count + 1)]
            if int(chunk[0]) != row:
                raise RawFileError(f"{path}: point {row} out of order")
            for column, text in enumerate(chunk[1:]):
                if complex_data:
                    real, imag = text.split(",")
                    table[row, column] = complex(float(real), float(imag))
                else:
                    table[row, column] = float(text)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value") from error
    return table, position


def vector(plot, name):
    """A vector by name, with a clear error where the deck did not save it."""
    key = name.lower()
    if key not in plot:
        known = ", ".join(sorted(k for k in plot if not k.startswith("__")))
        raise RawFileError(f"vector {name} not in the raw file (it holds {known})")
    return np.real(plot[key]) if key == "time" else plot[key]
