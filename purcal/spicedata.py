"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import re
from pathlib import Path

import numpy as np

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class SpiceDataError(ValueError):
    pass


class SpiceData(dict):
    """Columns of one wrdata file by vector name, the scale first."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = Path(path)

    def __missing__(self, name):
        raise KeyError(f"{self.path}: no vector {name!r} (has {', '.join(self)})")

    @property
    def scale(self):
        return next(iter(self.values()))


def _group_names(path, names):
    # ngspice writes a complex vector as two columns under the same name, so a name
    # repeated in adjacent columns is one complex vector. A real vector written twice
    # in a row reads the same way, so never list a vector twice.
    groups = []
    seen = set()
    index = 0
    while index < len(names):
        name = names[index]
        if name in seen:
            raise SpiceDataError(
                f"{path}:1: vector {name!r} appears twice "
                "(written without wr_singlescale, or listed twice)"
            )
        seen.add(name)
        if index + 1 < len(names) and names[index + 1] == name:
            groups.append((name, index, True))
            index += 2
        else:
            groups.append((name, index, False))
            index += 1
    return groups


def _parse_row(path, number, fields):
    values = []
    for field in fields:
        if _NUMBER.fullmatch(field):
            values.append(float(field))
        elif _NOT_FINITE.fullmatch(field):
            raise SpiceDataError(f"{path}:{number}: value {field!r} is not finite")
        else:
            raise SpiceDataError(f"{path}:{number}: {field!r} is not a number")
    return values


def read_wrdata(path):
    """Read a wrdata file and return its vectors by name as numpy arrays.

    Complex vectors come back complex. Every fault in the file raises
    SpiceDataError with the file and line.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceDataError(f"{path}: cannot read ({error.strerror})") from error

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SpiceDataError(f"{path}: empty file")

    names = lines[0].split()
    if not names or _NUMBER.fullmatch(names[0]):
        raise SpiceDataError(f"{path}:1: no header of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise SpiceDataError(f"{path}: header but no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise SpiceDataError(f"{path}:{number}: blank line inside the data")
        if len(fields) != len(names):
            raise SpiceDataError(
                f"{path}:{number}: {len(fields)} values, header has {len(names)} names"
            )
        rows.append(_parse_row(path, number, fields))
    table = np.array(rows, dtype=float)

    groups = _group_names(path, names)
    if groups[0][2]:
        raise SpiceDataError(f"{path}:1: the scale {names[0]!r} has two columns")

    columns = {}
    for name, index, is_complex in groups:
        if is_complex:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            columns[name] = table[:, index].copy()
    return SpiceData(path, columns)
