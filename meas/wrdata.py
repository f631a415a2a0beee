"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A bench output that cannot be measured."""


def read(path):
    """Return (names, columns) of a wrdata file, one numpy array a column.

    A complex vector takes two columns under the same name, which come back
    as NAME (real part) and NAME.imag.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = lines[0]
    names = []
    for name in header:
        names.append(f"{name}.imag" if names and names[-1] == name else name)

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not a finite number")
        rows.append(row)

    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path="data"):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"{path}: no column {name}") from None


def complex_column(table, name, path="data"):
    return column(table, name, path) + 1j * column(table, f"{name}.imag", path)


def band(frequency, values, low, high):
    """Values whose frequency lies in [low, high]; the band must be covered."""
    if frequency.size == 0 or frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise MeasureError(f"sweep does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return values[inside]


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")
