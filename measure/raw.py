"""ngspice raw file reader."""

from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, empty, truncated or garbled."""


@dataclass
class Raw:
    title: str
    plotname: str
    names: list
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"no vector {name!r}; have {', '.join(self.names)}")
        return self.vectors[key]


def read(path):
    """Read the plots of an ngspice raw file; returns the last plot."""
    plots = read_all(path)
    return plots[-1]


def read_all(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error}") from error
    if not data.strip():
        raise RawError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def _read_plot(data, position, path):
    header = {}
    names = []
    variables_left = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        # Collect variable lines
        if variables_left:
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1].lower())
            variables_left -= 1
            continue

        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = header.get("no. variables")
            if count is None:
                raise RawError(f"{path}: variables before their count")
            variables_left = count
            continue
        if key in ("binary", "values"):
            break
        if key in ("no. variables", "no. points"):
            try:
                header[key] = int(value)
            except ValueError as error:
                raise RawError(f"{path}: garbled {key!r} line {line!r}") from error
        else:
            header[key] = value.strip()

    count = header.get("no. variables")
    points = header.get("no. points")
    if not count or points is None or len(names) != count:
        raise RawError(f"{path}: incomplete header")
    if points == 0:
        raise RawError(f"{path}: no points")
    complex_data = "complex" in header.get("flags", "").lower()

    # Read the values
    if key == "binary":
        width = 16 if complex_data else 8
        size = count * points * width
        block = data[position:position + size]
        if len(block) != size:
            raise RawError(f"{path}: truncated, {len(block)} of {size} bytes")
        values = np.frombuffer(block, dtype="<f8")
        if complex_data:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
        position += size
    else:
        table, position = _read_ascii(data, position, count, points, complex_data, path)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if not complex_data:
        pass
    elif np.allclose(vectors[names[0]].imag, 0):
        vectors[names[0]] = vectors[names[0]].real
    plot = Raw(header.get("title", ""), header.get("plotname", ""), names, vectors)
    return plot, position


def _read_ascii(data, position, count, points, complex_data, path):
    dtype = complex if complex_data else float
    table = np.zeros((points, count), dtype=dtype)
    tokens = []
    end = position
    needed = points * (count + 1)
    lines = data[position:].split(b"\n")
    consumed = 0
    for line in lines:
        consumed += len(line) + 1
        text = line.decode("latin-1").strip()
        if not text:
            if len(tokens) >= needed:
                break
            continue
        if len(tokens) >= needed:
            consumed -= len(line) + 1
            break
        tokens.extend(text.split())
    end = position + consumed
    if len(tokens) < needed:
        raise RawError(f"{path}: truncated, {len(tokens)} of {needed} values")
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        try:
            if int(row[0]) != point:
                raise RawError(f"{path}: point {point} is numbered {row[0]}")
            table[point] = [_number(token, complex_data) for token in row[1:]]
        except ValueError as error:
            raise RawError(f"{path}: garbled value in point {point}") from error
    return table, end


def _number(token, complex_data):
    if complex_data:
        real, _, imaginary = token.partition(",")
        return complex(float(real), float(imaginary or 0.0))
    return float(token)
