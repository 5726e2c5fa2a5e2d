import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class NgspiceDataError(ValueError):
    pass


class WrData(dict):
    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path

    def __missing__(self, name):
        raise NgspiceDataError(f"{self.path}: no column {name!r} (has {', '.join(self)})")


def _column_groups(path, names):
    groups = []
    position = 0
    while position < len(names):
        name = names[position]
        width = 2 if position + 1 < len(names) and names[position + 1] == name else 1
        if width == 2 and position + 2 < len(names) and names[position + 2] == name:
            raise NgspiceDataError(f"{path}: column {name!r} appears more than twice in a row")
        if any(name == seen for seen, _, _ in groups):
            raise NgspiceDataError(f"{path}: column {name!r} appears twice")
        groups.append((name, position, width))
        position += width
    return groups


def _parse_field(path, line_number, field):
    if not NUMBER.fullmatch(field):
        lowered = field.lower()
        if "nan" in lowered or "inf" in lowered:
            raise NgspiceDataError(f"{path}:{line_number}: non-finite value {field!r}")
        raise NgspiceDataError(f"{path}:{line_number}: not a number: {field!r}")
    value = float(field)
    if not math.isfinite(value):
        raise NgspiceDataError(f"{path}:{line_number}: value out of range {field!r}")
    return value


def read_wrdata(path, names=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A name that heads two adjacent columns is returned as one complex array
    (real part first). Every name in `names` must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceDataError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise NgspiceDataError(f"{path}: empty file")

    header = lines[0].split()
    if not header:
        raise NgspiceDataError(f"{path}:1: blank header line")
    if all(NUMBER.fullmatch(field) for field in header):
        raise NgspiceDataError(f"{path}:1: no header line (wr_vecnames not set?)")
    groups = _column_groups(path, header)

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise NgspiceDataError(
                f"{path}:{line_number}: {len(fields)} fields, header has {len(header)}"
            )
        rows.append([_parse_field(path, line_number, field) for field in fields])
    if not rows:
        raise NgspiceDataError(f"{path}: header but no data")
    table = np.array(rows, dtype=float)

    columns = {}
    for name, position, width in groups:
        if width == 2:
            columns[name] = table[:, position] + 1j * table[:, position + 1]
        else:
            columns[name] = table[:, position].copy()
    data = WrData(path, columns)
    missing = [name for name in names if name not in data]
    if missing:
        raise NgspiceDataError(f"{path}: no column {', '.join(missing)} (has {', '.join(data)})")
    return data


def read_params(path, names=()):
    """Read `name = value` lines, one parameter a line; blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceDataError(f"{path}: no such file")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise NgspiceDataError(f"{path}:{line_number}: expected 'name = value': {line!r}")
        if name in values:
            raise NgspiceDataError(f"{path}:{line_number}: {name} given twice")
        values[name] = _parse_field(path, line_number, value.strip())
    if not values:
        raise NgspiceDataError(f"{path}: no parameters")
    for name in names:
        if name not in values:
            raise NgspiceDataError(f"{path}: no parameter {name!r}")
    return values


def read_record(folder, name, columns, params):
    """A bench's wrdata record NAME.txt and its parameters NAME_params.txt, with time increasing."""
    folder = Path(folder)
    data = read_wrdata(folder / f"{name}.txt", columns)
    values = read_params(folder / f"{name}_params.txt", params)
    if np.any(np.diff(data["time"]) <= 0):
        raise NgspiceDataError(f"{folder / name}.txt: time is not increasing")
    return data, values
