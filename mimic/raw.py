"""ngspice raw files"""

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not understood."""


class Plot:
    """One plot of a raw file: named vectors over one scale."""

    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data

    def __getitem__(self, key):
        lowered = [n.lower() for n in self.names]
        if key.lower() not in lowered:
            raise RawError(f"no vector '{key}' in plot '{self.name}' (has {', '.join(self.names)})")
        return self.data[lowered.index(key.lower())]

    @property
    def scale(self):
        return self.data[0]


def _header_value(line):
    return line.split(":", 1)[1].strip()


def read(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    if not blob:
        raise RawError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _read_plot(blob, position, path):
    # header lines up to Binary: or Values:
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "variables":
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError) as error:
                raise RawError(f"{path}: no readable variable count before the variable list") from error
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise RawError(f"{path}: unreadable variable line")
                names.append(fields[1])
            continue
        if key in ("binary", "values"):
            break
        if ":" in line:
            header[key] = _header_value(line)

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks variable or point count") from error
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables")
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1

    if key == "binary":
        size = points * count * width * 8
        if position + size > len(blob):
            raise RawError(f"{path}: binary data cut short ({len(blob) - position} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count * width)
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        data = [values[:, k].copy() for k in range(count)]
    else:
        data, position = _read_ascii(blob, position, points, count, complex_data, path)
    return Plot(header.get("plotname", ""), names, data), position


def _read_ascii(blob, position, points, count, complex_data, path):
    values = np.zeros((points, count), dtype=complex if complex_data else float)
    text = blob[position:].decode("latin-1").split("\n")
    line = 0
    consumed = 0
    for point in range(points):
        for variable in range(count):
            while line < len(text) and not text[line].strip():
                consumed += len(text[line]) + 1
                line += 1
            if line >= len(text):
                raise RawError(f"{path}: ASCII data cut short at point {point}")
            fields = text[line].split()
            consumed += len(text[line]) + 1
            line += 1
            token = fields[-1] if variable else fields[1] if len(fields) > 1 else None
            if token is None:
                raise RawError(f"{path}: unreadable ASCII line at point {point}")
            if complex_data:
                real, imaginary = token.split(",")
                values[point, variable] = complex(float(real), float(imaginary))
            else:
                values[point, variable] = float(token)
    return [values[:, k].copy() for k in range(count)], position + consumed


def plot(path, index=0):
    """The plot at an index (negative counts from the end)."""
    plots = read(path)
    try:
        return plots[index]
    except IndexError as error:
        raise RawError(f"{path} has {len(plots)} plots, not {index}") from error
