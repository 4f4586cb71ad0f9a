"""Clock timing of the stage, kept in benches/clocks.sp, which every deck includes."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CLOCKS = ROOT / "benches" / "clocks.sp"

# deck parameter of each field, in the order that the file gives them
NAMES = {
    "period": "period",
    "edge": "edge",
    "p1e_fall": "p1e_fall",
    "p1_fall": "p1_fall",
    "p2_rise": "p2_rise",
    "p2_fall": "p2_fall",
    "t_pre": "tpre",
}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
PARAM = re.compile(r"(?i)^\s*\.param\s+(.*)$")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")
# rounding of times written in ns, far below any edge
SLACK = 1e-15
TPRE = re.compile(r"(?i)(^\s*\.param\b.*?\btpre\s*=\s*)(\S+)", re.MULTILINE)
NUMBER = re.compile(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)\Z")


class ClockError(ValueError):
    pass


@dataclass(frozen=True)
class Clocks:
    period: float
    edge: float
    p1e_fall: float
    p1_fall: float
    p2_rise: float
    p2_fall: float
    t_pre: float

    @property
    def lat_rise(self):
        return self.p2_rise + self.t_pre

    @property
    def lat_fall(self):
        return self.p2_fall

    @property
    def p1_rise(self):
        """Start of the rise of p1, which ends at the end of the period."""
        return self.period - self.edge

    def with_t_pre(self, t_pre):
        changed = replace(self, t_pre=t_pre)
        changed.check("t_pre given")
        return changed

    def check(self, where):
        problems = []
        for field, name in NAMES.items():
            value = getattr(self, field)
            if not math.isfinite(value) or value <= 0:
                problems.append(f"{name} must be a positive time, got {value!r}")
        if not problems:
            if self.p1_fall < self.p1e_fall + self.edge - SLACK:
                problems.append("p1_fall must come at least one edge after p1e_fall")
            if self.p2_rise < self.p1_fall + self.edge - SLACK:
                problems.append("p2_rise must come at least one edge after p1_fall, so that p1 and p2 do not overlap")
            if self.lat_rise + self.edge > self.p2_fall + SLACK:
                problems.append(f"lat must rise before p2 falls, but p2_rise + tpre + edge is {1e9 * (self.lat_rise + self.edge):g} ns "
                                f"against p2_fall at {1e9 * self.p2_fall:g} ns")
            if self.p2_fall + self.edge > self.p1_rise + SLACK:
                problems.append("p2 must have fallen before p1 rises at the end of the period")
        if problems:
            raise ClockError(f"{where}: " + "; ".join(problems))

    def text(self):
        """The clock file with these values, which a deck takes in place of benches/clocks.sp."""
        values = {name: getattr(self, field) for field, name in NAMES.items()}
        lines = ["* clock timing written by shoalfit.clocks"]
        lines += [f".param {name}={value * 1e9:.6g}n" for name, value in values.items()]
        return "\n".join(lines) + "\n"


def parse_time(text):
    """Seconds of a SPICE number with an optional prefix (240n, 2.4e-7); None when it is not one."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def read(path=CLOCKS):
    """The clock timing in a clock file; a missing, unknown, repeated or garbled parameter stops with its line."""
    path = Path(path)
    if not path.is_file():
        raise ClockError(f"no clock file at {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = PARAM.match(line)
        if not match:
            raise ClockError(f"{path}:{number}: only .param lines belong in a clock file, got {line.strip()!r}")
        pairs = ASSIGNMENT.findall(match.group(1))
        if not pairs or ASSIGNMENT.sub("", match.group(1)).strip():
            raise ClockError(f"{path}:{number}: cannot read {line.strip()!r}")
        for name, value in pairs:
            if name not in NAMES.values():
                raise ClockError(f"{path}:{number}: unknown clock parameter {name}")
            if name in found:
                raise ClockError(f"{path}:{number}: {name} given twice")
            seconds = parse_time(value)
            if seconds is None:
                raise ClockError(f"{path}:{number}: {name} must be a time such as 240n, got {value!r}")
            found[name] = seconds
    missing = [name for name in NAMES.values() if name not in found]
    if missing:
        raise ClockError(f"{path}: no {', '.join(missing)}")
    clocks = Clocks(**{field: found[name] for field, name in NAMES.items()})
    clocks.check(str(path))
    return clocks


def write_t_pre(t_pre, path=CLOCKS):
    """Set tpre in a clock file, leaving every other line as it is, and return the timing read back."""
    path = Path(path)
    timing = read(path).with_t_pre(t_pre)
    path.write_text(TPRE.sub(lambda match: f"{match.group(1)}{t_pre * 1e9:.6g}n", path.read_text()))
    written = read(path)
    if abs(written.t_pre - timing.t_pre) > SLACK:
        raise ClockError(f"{path}: reads tpre = {written.t_pre * 1e9:g} ns after {t_pre * 1e9:g} ns was written")
    return written
