"""Edges and extremes of sampled waveforms written by ngspice's wrdata."""

import math
from pathlib import Path


class WaveformError(ValueError):
    pass


def read_wrdata(path, count):
    """Read `count` signals from a wrdata file, which repeats the time column before each signal."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file at {path}")
    time, signals = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise WaveformError(f"{path}:{number}: expected {2 * count} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        time.append(values[0])
        for index in range(count):
            signals[index].append(values[2 * index + 1])
    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return time, signals


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, whose header names `columns`."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file at {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise WaveformError(f"{path}: header is not {' '.join(columns)}")
    table = [[] for _ in columns]
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: unreadable row {line.strip()!r}")
        if table[0] and values[0] <= table[0][-1]:
            raise WaveformError(f"{path}:{number}: time does not increase")
        for column, value in zip(table, values):
            column.append(value)
    if len(table[0]) < 3:
        raise WaveformError(f"{path}: fewer than three rows")
    return dict(zip(columns, table))


def value_at(time, values, at):
    """The signal at `at`, linearly interpolated between samples."""
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:.4g} s lies outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    for index in range(1, len(time)):
        if time[index] >= at:
            left, right = time[index - 1], time[index]
            share = (at - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def _window(time, start, stop):
    if stop <= start:
        raise WaveformError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start} to {stop} lies outside the waveform")
    return [index for index, moment in enumerate(time) if start <= moment <= stop]


def rising_crossings(time, values, level, start, stop):
    """Times at which the signal rises through `level` inside the window, linearly interpolated."""
    indices = _window(time, start, stop)
    found = []
    for before, after in zip(indices, indices[1:]):
        low, high = values[before], values[after]
        if low < level <= high:
            fraction = (level - low) / (high - low)
            found.append(time[before] + fraction * (time[after] - time[before]))
    return found


def highest(time, values, start, stop):
    """The greatest sample inside the window."""
    indices = _window(time, start, stop)
    return max(values[index] for index in indices)
