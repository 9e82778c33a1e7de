"""Waveform table reading and edge finding for the hansamp benches."""

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata table written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value: {error}") from error
    if values.size == 0 or values.size % len(header):
        raise MeasureError(f"{path}: {values.size} values do not fill {len(header)} columns")
    values = values.reshape(-1, len(header))
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(values[:, 0]) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): values[:, column] for column, name in enumerate(header)}


def crossings(time, value, level, direction):
    """Interpolated times at which value crosses level; direction is 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction!r}")
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    """Linear interpolation of value at the times given."""
    when = np.atleast_1d(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("a requested time lies outside the waveform")
    return np.interp(when, time, value)


def column(table, name):
    if name not in table:
        raise MeasureError(f"vector {name} missing from the table")
    return table[name]
