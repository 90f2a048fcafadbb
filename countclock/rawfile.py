"""Reader for ngspice raw files, binary and ASCII."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


_NEEDED = ("Plotname", "Flags", "No. Variables", "No. Points")


def _parse_header(lines, path):
    header = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: header line without a key: {line!r}")
        header[key.strip()] = value.strip()
    else:
        raise RawFileError(f"{path}: header has no Variables section")

    for key in _NEEDED:
        if key not in header:
            raise RawFileError(f"{path}: header lacks '{key}'")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError as error:
        raise RawFileError(f"{path}: bad count in header: {error}") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: {count} variables and {points} points")

    for _ in range(count):
        if index >= len(lines):
            raise RawFileError(f"{path}: variable list ends early")
        fields = lines[index].split()
        index += 1
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise RawFileError(f"{path}: bad variable line {lines[index - 1]!r}")
        names.append(fields[1].lower())
    return header, names, points, index


def read_raw(path):
    """Return {name: array} for the first plot of an ngspice raw file.

    Names are lower case as ngspice writes them (time, v(clk), ...). Complex
    plots give complex arrays. A missing, garbled or truncated file raises.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None

    binary_mark = data.find(b"\nBinary:\n")
    values_mark = data.find(b"\nValues:\n")
    marks = [mark for mark in (binary_mark, values_mark) if mark >= 0]
    if not marks:
        raise RawFileError(f"{path}: no Binary or Values section")
    mark = min(marks)
    binary = mark == binary_mark

    try:
        text = data[:mark].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header is not text") from None
    header, names, points, _ = _parse_header(text.split("\n"), path)
    flags = header["Flags"].lower().split()
    complex_data = "complex" in flags
    if not complex_data and "real" not in flags:
        raise RawFileError(f"{path}: unknown flags {header['Flags']!r}")

    width = 2 if complex_data else 1
    body = data[mark + len(b"\nBinary:\n") if binary else mark + len(b"\nValues:\n"):]
    if binary:
        needed = points * len(names) * width * 8
        if len(body) < needed:
            raise RawFileError(f"{path}: truncated, {len(body)} of {needed} data bytes")
        table = np.frombuffer(body[:needed], dtype="<f8").reshape(points, len(names) * width)
    else:
        table = _parse_values(body.decode("ascii", "replace"), points, len(names), complex_data, path)

    if complex_data:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _parse_values(text, points, count, complex_data, path):
    tokens = text.split()
    per_point = count + 1
    if len(tokens) < points * per_point:
        raise RawFileError(f"{path}: truncated, {len(tokens) // per_point} of {points} points")
    width = 2 if complex_data else 1
    table = np.empty((points, count * width))
    for point in range(points):
        row = tokens[point * per_point:(point + 1) * per_point]
        if not row[0].isdigit() or int(row[0]) != point:
            raise RawFileError(f"{path}: point {point} is out of order")
        try:
            if complex_data:
                pairs = [value.split(",") for value in row[1:]]
                table[point] = [float(part) for pair in pairs for part in pair]
            else:
                table[point] = [float(value) for value in row[1:]]
        except ValueError:
            raise RawFileError(f"{path}: unreadable value at point {point}") from None
    return table
