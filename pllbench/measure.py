"""Edge times, frequency, settling and averages from transient waveforms."""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or table that can't give the figure asked for."""


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        rows = stream.read()
    if not header or not rows.strip():
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.loadtxt(rows.splitlines(), ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.size == 0:
        raise MeasureError(f"{path} holds no data")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under a header of {len(header)}")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return {name: columns[name.lower()] for name in names}


def crossings(time, voltage, level, rising=True):
    """Times at which the voltage crosses the level, linearly interpolated between samples."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more samples of time and voltage")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    below = voltage < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start, stop):
    """Mean frequency of the edges that fall in [start, stop], from the first to the last of them."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"only {inside.size} edges between {start:.4g} s and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ppm(value, target):
    """Distance of value from target in parts per million, always positive."""
    if not target:
        raise MeasureError("the target is zero")
    return abs(value / target - 1) * 1e6


def settle_time(edges, start, target, tolerance_ppm, window):
    """Time after start from which the frequency, averaged over the window before each edge, stays in tolerance.

    Returns nan when it never settles, and 0 when it is in tolerance from the first full window on."""
    edges = np.asarray(edges, float)
    edges = edges[edges >= start]
    if edges.size < 3 or edges[-1] - edges[0] < 2 * window:
        raise MeasureError("too few edges after the start for a settling time")
    first = np.searchsorted(edges, edges - window)
    full = edges - edges[0] >= window
    count = np.arange(edges.size) - first
    span = edges - edges[first]
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.abs(count / span / target - 1) * 1e6
    outside = np.nonzero(full & ~(error <= tolerance_ppm))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == edges.size - 1:
        return math.nan
    return edges[outside[-1] + 1] - start


def preset_time(time, voltage, target, tolerance, start):
    """Time after start from which the voltage stays within tolerance of target to the end of the record."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more samples of time and voltage")
    after = time >= start
    t, v = time[after], voltage[after]
    if t.size == 0:
        raise MeasureError("no samples after the start")
    outside = np.nonzero(np.abs(v - target) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        return math.nan
    # Interpolate the last crossing into the band
    i = outside[-1]
    edge = target + math.copysign(tolerance, v[i] - target)
    return t[i] + (edge - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) - start


def average(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if stop <= start:
        raise MeasureError("the averaging window is empty")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record does not span {start:.4g} s to {stop:.4g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def sample_at(time, value, instants):
    """The waveform's values at the given instants, linearly interpolated."""
    time = np.asarray(time, float)
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, np.asarray(value, float))
