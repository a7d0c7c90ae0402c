"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

SCALES = ("frequency", "time", "i-sweep", "v-sweep")


class DataError(ValueError):
    """A wrdata file that is missing, empty or malformed."""


def read_wrdata(path, falling=False):
    """Read a wrdata file into an ordered mapping of vector name to array.

    The scale comes first under its own name, and must rise from row to row
    (or fall, for a sweep run downwards with falling=True). A name given in two
    adjacent columns is a complex vector (real, then imaginary) and is returned
    as a complex array. Every other vector is real.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    names = lines[0].split()
    columns = _column_groups(path, names)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise DataError(f"{path}: header but no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0]) + 2
        raise DataError(f"{path}:{row}: NaN or infinite value")

    scale = table[:, 0]
    steps = -np.diff(scale) if falling else np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.nonzero(steps <= 0)[0][0]) + 3
        raise DataError(f"{path}:{row}: {names[0]} does not {'decrease' if falling else 'increase'}")

    data = {names[0]: scale}
    for name, (first, width) in columns.items():
        if width == 2:
            data[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            data[name] = table[:, first]
    return data


def _column_groups(path, names):
    """Map each vector after the scale to its first column and its width."""
    if not names or names[0] not in SCALES:
        raise DataError(f"{path}: header has no scale ({' or '.join(SCALES)}) in its first column")
    if any(_is_number(name) for name in names):
        raise DataError(f"{path}: header holds numbers (wr_vecnames not set)")
    if len(names) < 2:
        raise DataError(f"{path}: no vector besides the scale")

    groups = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name == names[0]:
            raise DataError(f"{path}: scale repeated in the header (wr_singlescale not set)")
        if name in groups:
            raise DataError(f"{path}: vector '{name}' appears twice")
        width = 2 if column + 1 < len(names) and names[column + 1] == name else 1
        groups[name] = (column, width)
        column += width
    return groups


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
