"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from meas.errors import MeasError


class Table:
    """The vectors of one wrdata file, by name; the first is the scale."""

    def __init__(self, path, names, values):
        self.path = Path(path)
        self.names = list(names)
        self.values = values

    def __getitem__(self, name):
        if name not in self.names:
            raise MeasError(f"{self.path.name}: no column {name!r}")
        return self.values[:, self.names.index(name)]

    def __contains__(self, name):
        return name in self.names


def read_wrdata(path, scale="time", min_rows=2):
    """Read a wrdata file whose first column is `scale`; refuse anything short of clean."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path.name}: missing")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasError(f"{path.name}: {error.strerror}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasError(f"{path.name}: empty")
    if not text.endswith("\n"):
        raise MeasError(f"{path.name}: the last line has no newline, the file was cut short")
    _, names = lines[0]
    if names[0] != scale:
        raise MeasError(f"{path.name}: first column is {names[0]!r}, expected {scale!r}")
    if len(set(names)) != len(names):
        raise MeasError(f"{path.name}: repeated column name in the header")
    if len(lines) == 1:
        raise MeasError(f"{path.name}: header without data")

    # PARSE
    numbers, rows = [], []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasError(f"{path.name}: line {number} has {len(fields)} fields, "
                            f"the header {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasError(f"{path.name}: line {number} is not numeric") from None
        numbers.append(number)
    values = np.array(rows)
    bad = ~np.isfinite(values).all(axis=1)
    if bad.any():
        raise MeasError(f"{path.name}: line {numbers[np.argmax(bad)]} holds a NaN or inf")

    # SCALE
    step = np.diff(values[:, 0])
    if (step < 0).any():
        raise MeasError(f"{path.name}: {scale} decreases at line {numbers[np.argmax(step < 0) + 1]}")
    # ngspice repeats a time point at breakpoints; keep the last row of each repeat
    values = values[np.append(step > 0, True)]
    if len(values) < min_rows:
        raise MeasError(f"{path.name}: {len(values)} rows, at least {min_rows} needed")
    return Table(path, names, values)
