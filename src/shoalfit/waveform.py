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
