"""Averages of sampled waveforms over time windows, and ngspice wrdata files."""

import numpy as np


def read_wrdata(path, columns, complex_values=False):
    """Vectors of an ngspice wrdata file, each written as x then its value (real and imaginary if complex)."""
    width = 3 if complex_values else 2
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != width * len(columns):
        raise ValueError(f"{path}: expected {width * len(columns)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    values = {}
    for index, name in enumerate(columns):
        first = width * index + 1
        values[name] = data[:, first] + 1j * data[:, first + 1] if complex_values else data[:, first]
    values["x"] = data[:, 0]
    return values


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must rise and match the samples")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def split_runs(time, value):
    """Consecutive transients appended to one file, cut where time starts again."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    starts = np.concatenate(([0], np.nonzero(np.diff(time) < 0)[0] + 1, [time.size]))
    return [(time[a:b], value[a:b]) for a, b in zip(starts[:-1], starts[1:])]
