import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.shape[1] != len(names) or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: {len(names)} names for {rows.shape[1]} columns")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return dict(zip(names, rows.T))


def crossings(time, values, level, rising=True):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("crossings need two equal arrays of two samples or more")
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    return list(time[index] + (level - first) / (second - first) * (time[index + 1] - time[index]))


def mean(time, values, start, stop):
    """Time average over [start, stop] on a grid that need not be uniform."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def level_at(time, values, moment):
    time = np.asarray(time, float)
    if not (time[0] <= moment <= time[-1]):
        raise MeasurementError(f"{moment:g} s lies outside the run")
    return float(np.interp(moment, time, values))


def open_circuit_peak(dbm, source_ohm=50.0):
    """Peak open-circuit voltage of a source that makes dbm available into a matched load."""
    if source_ohm <= 0 or not math.isfinite(dbm):
        raise MeasurementError("a source needs a finite power and a positive resistance")
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))
