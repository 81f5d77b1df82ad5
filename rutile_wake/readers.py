"""Reader for the tables that ngspice 45 writes with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE vec1 vec2 ...

The format, as ngspice 45 writes it:

    line 1     the names: the scale (time or frequency), then one name per column;
               a complex vector has two columns, real then imaginary, under its name twice
    line 2...  one row per point, the same number of fields as names, each a number

     frequency       tl              tl
     1.00000000e+03 -1.00000000e+00 -6.28318531e-03

Anything else is refused with a MeasurementError that names the file and line: a missing or
empty file, a header of numbers (wr_vecnames not set), a scale that repeats (wr_singlescale not
set), no data rows, a row with fewer or more fields than names, text, NaN or inf in a field, and
a scale that does not strictly increase. Eight digits (the default) can print two close time
points alike; `set numdgt=15` in the deck prints them apart.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rutile_wake import MeasurementError

MIN_POINTS = 10  # fewer points than this cannot place a crossing or a mean with any meaning

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z")
_NOT_FINITE = {"nan", "inf", "infinity"}


@dataclass(frozen=True)
class Table:
    """One wrdata table: the scale x and its vectors (float, or complex for a pair of columns)."""

    path: str
    scale: str
    x: np.ndarray
    names: tuple
    vectors: tuple


def _is_number(token):
    return _NUMBER.match(token) is not None


def _vector_columns(path, names):
    """Group the column names after the scale: a name written twice in a row is one complex vector."""
    groups = []  # (name, first column, number of columns)
    i = 0
    while i < len(names):
        width = 2 if i + 1 < len(names) and names[i + 1] == names[i] else 1
        if i + width < len(names) and names[i + width] == names[i]:
            raise MeasurementError(f"{path}: line 1: '{names[i]}' heads more than two columns")
        if any(g[0] == names[i] for g in groups):
            raise MeasurementError(f"{path}: line 1: '{names[i]}' is written twice")
        groups.append((names[i], i + 1, width))
        i += width
    return groups


def read_wrdata(path):
    """Read one wrdata table, refusing anything that is not exactly the format above."""
    path = str(path)
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise MeasurementError(f"{path}: cannot be read as text: {err}") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0].split()
    if not header:
        raise MeasurementError(f"{path}: line 1 is blank, expected the vector names")
    if any(_is_number(name) for name in header):
        raise MeasurementError(f"{path}: line 1 holds numbers, expected names (set wr_vecnames)")
    if len(header) < 2:
        raise MeasurementError(f"{path}: line 1 names a scale and no vector")
    if header[0] in header[1:]:
        raise MeasurementError(f"{path}: line 1 repeats the scale '{header[0]}' (set wr_singlescale)")
    groups = _vector_columns(path, header[1:])

    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {lineno}: {len(fields)} fields, the header names {len(header)}"
                " (a cut or extra column)")
        for field in fields:
            if _is_number(field):
                continue
            if field.lower().lstrip("+-") in _NOT_FINITE:
                raise MeasurementError(f"{path}: line {lineno}: '{field}' is not a finite number")
            raise MeasurementError(f"{path}: line {lineno}: '{field}' is not a number")
        rows.append(fields)
    if not rows:
        raise MeasurementError(f"{path}: header only, no data rows")

    data = np.array(rows, dtype=float)
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}: line {r + 2}: '{rows[r][c]}' overflows to a non-finite number")

    x = data[:, 0]
    step = np.diff(x)
    if (step <= 0).any():
        k = int(np.argmax(step <= 0))
        what = "repeats" if step[k] == 0 else "goes back"
        raise MeasurementError(
            f"{path}: line {k + 3}: {header[0]} {what} ({rows[k][0]} then {rows[k + 1][0]});"
            " it must strictly increase (a repeat may need set numdgt=15)")

    vectors = tuple(data[:, c] if w == 1 else data[:, c] + 1j * data[:, c + 1]
                    for _, c, w in groups)
    return Table(path, header[0], x, tuple(g[0] for g in groups), vectors)


def read_table(path, scale, kinds, min_points=MIN_POINTS):
    """Read a table and hold it to its bench's layout.

    scale: 'time' or 'frequency'; kinds: one of 'real' or 'complex' for each vector, in order.
    """
    table = read_wrdata(path)
    if table.scale != scale:
        raise MeasurementError(f"{table.path}: scale is '{table.scale}', expected '{scale}'")
    found = tuple("complex" if np.iscomplexobj(v) else "real" for v in table.vectors)
    if found != tuple(kinds):
        raise MeasurementError(
            f"{table.path}: vectors {list(zip(table.names, found))}, expected {list(kinds)}")
    if len(table.x) < min_points:
        raise MeasurementError(f"{table.path}: {len(table.x)} points, at least {min_points} needed")
    return table
