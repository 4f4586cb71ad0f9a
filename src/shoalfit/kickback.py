"""Kickback figures of the transient bench from its waveform file."""

import os
import sys
from pathlib import Path

from shoalfit import waveform
from shoalfit.waveform import WaveformError

COLUMNS = (
    "time", "v(p1e)", "v(p1)", "v(p2)",
    "v(vinpa)", "v(vinna)", "v(sipa)", "v(sina)",
    "v(vinpb)", "v(vinnb)", "v(sipb)", "v(sinb)",
)
INSTANCES = ("a", "b")
EDGE_START = 0.01
SETTLED = 0.1e-3


class KickbackError(RuntimeError):
    pass


def read_waves(path):
    try:
        return waveform.read_table(path, COLUMNS)
    except WaveformError as error:
        raise KickbackError(str(error)) from None


def crossings(time, values, level, rising):
    """Interpolated times at which values cross level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def levels(*clocks):
    """The crossing levels 1% into the falling and the rising edges of the clocks."""
    high = max(max(clock) for clock in clocks)
    if high <= 0:
        raise KickbackError("the clocks never rise")
    return (1 - EDGE_START) * high, EDGE_START * high


def spans(starts, ends, missing):
    """Each start with the first end after it; `missing` names the edge that does not follow."""
    found = []
    for start in starts:
        later = [end for end in ends if end > start]
        if not later:
            raise KickbackError(f"{missing} at {start * 1e9:.3f} ns")
        found.append((start, later[0]))
    return found


def windows(time, p1e, p1, p2):
    """From the start of each fall of p1e to the start of the next fall of p1, and each whole p2 pulse."""
    top, bottom = levels(p1, p1e, p2)
    found = spans(crossings(time, p1e, top, rising=False), crossings(time, p1, top, rising=False),
                  "p1 does not fall after the fall of p1e")
    found += spans(crossings(time, p2, bottom, rising=True), crossings(time, p2, bottom, rising=False),
                   "p2 does not fall after its rise")
    if not found:
        raise KickbackError("no fall of p1e and no p2 pulse in the waveform")
    return sorted(found)


def track_windows(time, p1e, p1):
    """From the start of each rise of p1, which reconnects the Cinf bottom plates to the pins, to the start of the
    next fall of p1e."""
    top, bottom = levels(p1, p1e)
    found = spans(crossings(time, p1, bottom, rising=True), crossings(time, p1e, top, rising=False),
                  "p1e does not fall after the rise of p1")
    if not found:
        raise KickbackError("no rise of p1 in the waveform")
    return found


def settling(time, values, span, within=SETTLED):
    """Time from the start of the span until the magnitude of values stays within `within`, interpolated."""
    start, end = span
    if abs(waveform.value_at(time, values, end)) > within:
        raise KickbackError(f"the pins are still {1e3 * abs(waveform.value_at(time, values, end)):.3g} mV off "
                            f"at {end * 1e9:.3f} ns, outside {1e3 * within:g} mV")
    settled = start
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= end:
            continue
        before, after = abs(values[index - 1]), abs(values[index])
        if before > within >= after:
            settled = time[index - 1] + (before - within) / (before - after) * (time[index] - time[index - 1])
    return max(settled, start) - start


def largest(time, values, spans):
    """Largest magnitude of values inside the spans, with the values at their ends."""
    worst = 0.0
    for start, end in spans:
        if start < time[0] or end > time[-1]:
            raise KickbackError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the waveform")
        inside = [abs(value) for moment, value in zip(time, values) if start <= moment <= end]
        inside += [abs(waveform.value_at(time, values, start)), abs(waveform.value_at(time, values, end))]
        worst = max(worst, max(inside))
    return worst


def figures(waves):
    time = waves["time"]
    spans = windows(time, waves["v(p1e)"], waves["v(p1)"], waves["v(p2)"])
    differential, single = {}, []
    for name in INSTANCES:
        pin_p = [pin - source for pin, source in zip(waves[f"v(vinp{name})"], waves[f"v(sip{name})"])]
        pin_n = [pin - source for pin, source in zip(waves[f"v(vinn{name})"], waves[f"v(sin{name})"])]
        differential[name] = [p - n for p, n in zip(pin_p, pin_n)]
        single += [pin_p, pin_n]
    between = [a - b for a, b in zip(differential["a"], differential["b"])]
    tracks = track_windows(time, waves["v(p1e)"], waves["v(p1)"])
    return {
        "kickback_mv": 1e3 * max(largest(time, differential[name], spans) for name in INSTANCES),
        "kickback_pin_mv": 1e3 * max(largest(time, values, spans) for values in single),
        "kickback_decision_mv": 1e3 * largest(time, between, spans),
        "kickback_track_mv": 1e3 * max(largest(time, differential[name], tracks) for name in INSTANCES),
        "kickback_track_settle_ns": 1e9 * max(settling(time, differential[name], span)
                                              for name in INSTANCES for span in tracks),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "kickback.txt"
    else:
        print("kickback: give the waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(read_waves(path))
    except KickbackError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
