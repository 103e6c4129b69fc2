import math
from pathlib import Path

import numpy as np

from . import MeasurementError


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two samples")

    names = lines[0]
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        rows.append(row)

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasurementError(f"no column {name!r}, only {sorted(table)}")
    return table[name]


def supply(table):
    """The supply level that logic thresholds are taken from: the median of v(vdd)."""
    level = float(np.median(column(table, "v(vdd)")))
    if level <= 0:
        raise MeasurementError(f"supply level {level:g} V is not positive")
    return level
