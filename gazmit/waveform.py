"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input is missing, garbled, or never reaches the state being measured."""


def read_wrdata(path, columns=None, min_rows=10):
    """Returns {name: array}, with the scale under 'time'. columns lists names that must be present."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header = lines[0]
    try:
        float(header[0])
        raise MeasureError(f"{path}: no vector names in the first line (set wr_vecnames)")
    except ValueError:
        pass
    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    names = ["time"] + [name.lower() for name in header[1:]]
    table = dict(zip(names, data.T))
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    for name in columns or []:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no vector {name} (found {', '.join(names[1:])})")
    return table


def column(table, *candidates):
    """The first of several possible vector names that the table holds."""
    for name in candidates:
        if name.lower() in table:
            return table[name.lower()]
    raise MeasureError(f"none of {', '.join(candidates)} in the record")


def uniform(time, values, step):
    """Resamples a record on a uniform grid, as FFTs and correlations need."""
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def cubic(time, values, points):
    """Cubic Hermite interpolation, with slopes from three-point differences on uneven steps."""
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasureError("repeated time points")
    slope = np.diff(values) / step
    tangent = np.empty_like(values)
    tangent[1:-1] = (step[:-1] * slope[1:] + step[1:] * slope[:-1]) / (step[:-1] + step[1:])
    tangent[0], tangent[-1] = slope[0], slope[-1]
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    h = step[index]
    u = (points - time[index]) / h
    return ((2 * u ** 3 - 3 * u ** 2 + 1) * values[index] + (u ** 3 - 2 * u ** 2 + u) * h * tangent[index]
            + (-2 * u ** 3 + 3 * u ** 2) * values[index + 1] + (u ** 3 - u ** 2) * h * tangent[index + 1])

