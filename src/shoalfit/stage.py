"""Pipeline stage file, correction range, shares and the aperture bound of the reference paper."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from shoalfit import clocks, spice
from shoalfit.clocks import Clocks
from shoalfit.sizing import GRID, MIN_FINGER_WIDTH, MIN_LENGTH, on_grid

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnuµmkMG]?)(V|F|Hz|s|m)\s*\Z")
TEMPERATURE = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*°C\s*\Z")

# bound of the reference paper, Section III: eight comparators and fin tau = 0.1
PAPER_COMPARATORS = 8
FIN_TAU_LIMIT = 0.1
SETTLING_ACCURACY = 1e-3
SHARE_TOLERANCE = 1e-9

SWITCH_DEVICES = ("nfet_01v8",)
GATE_DRIVES = ("vdd", "boosted")

SCHEMA = {
    "stage": {
        "bits": ("number", None),
        "sample_rate": ("quantity", "Hz"),
        "vdd": ("quantity", "V"),
        "vref": ("quantity", "V"),
        "common_mode": ("quantity", "V"),
        "threshold": ("quantity", "V"),
        "max_input_frequency": ("quantity", "Hz"),
    },
    "shares": {
        "aperture": ("quantity", "V"),
        "comparator": ("quantity", "V"),
        "mdac": ("quantity", "V"),
    },
    "timing": {
        "max_t_pre": ("quantity", "s"),
    },
    "mdac": {
        "sampling_capacitance": ("quantity", "F"),
        "summing_common_mode": ("quantity", "V"),
    },
    "mdac.swg": {
        "device": ("choice", SWITCH_DEVICES),
        "w": ("quantity", "m"),
        "l": ("quantity", "m"),
        "gate": ("choice", GATE_DRIVES),
    },
    "mdac.swi": {
        "device": ("choice", SWITCH_DEVICES),
        "w": ("quantity", "m"),
        "l": ("quantity", "m"),
        "gate": ("choice", GATE_DRIVES),
    },
}

UNIT_NAMES = {"V": "a voltage", "F": "a capacitance", "Hz": "a frequency", "s": "a time", "m": "a length"}

# margin corners, which gate nothing
MARGIN_CORNER = "margin_corner"
MARGIN_KEYS = ("name", "process", "vdd", "temp")


class StageError(Exception):
    def __init__(self, messages):
        self.messages = list(messages)
        super().__init__("\n".join(self.messages))


@dataclass(frozen=True)
class Switch:
    device: str
    w: float
    l: float
    boosted: bool


@dataclass(frozen=True)
class Stage:
    path: str
    bits: float
    sample_rate: float
    vdd: float
    vref: float
    common_mode: float
    threshold: float
    max_input_frequency: float
    aperture_share: float
    comparator_share: float
    mdac_share: float
    clocks: Clocks
    max_t_pre: float
    sampling_capacitance: float
    summing_common_mode: float
    swg: Switch
    swi: Switch
    margin_corners: tuple = ()

    @property
    def period(self):
        return 1.0 / self.sample_rate

    @property
    def full_scale(self):
        """Differential amplitude V of a full-scale sine."""
        return self.vref

    @property
    def correction_range(self):
        return correction_range_1p5b(self.vref)

    @property
    def track_time(self):
        """From the end of the p1e rise to the start of its fall, when SWG and the auto-zero switches open."""
        return self.clocks.p1e_fall - self.clocks.edge

    @property
    def epsilon_bound(self):
        return epsilon_bound(self.aperture_share, self.full_scale, FIN_TAU_LIMIT)


def parse_quantity(text, unit):
    """Value in base units of a string such as '62.5 mV'; None when it is not a quantity in unit."""
    match = QUANTITY.match(text)
    if not match or match.group(3) != unit:
        return None
    return float(match.group(1)) * PREFIXES[match.group(2)]


def correction_range_1p5b(vref):
    """Half-width of the correction range of a 1.5-bit stage with thresholds at +-vref/4."""
    return vref / 4


def paper_correction_range(amplitude, comparators=PAPER_COMPARATORS):
    return amplitude / comparators


def aperture_error(amplitude, fin, tau, epsilon):
    """Equation (2): the error of a full-scale sine of amplitude V at fin for a time-constant mismatch epsilon."""
    return amplitude * 2 * math.pi * fin * tau * epsilon


def epsilon_bound(share, amplitude, fin_tau):
    """Equation (3): the mismatch at which equation (2) takes the whole share."""
    return share / (amplitude * 2 * math.pi * fin_tau)


def paper_epsilon_bound():
    amplitude = 1.0
    return epsilon_bound(paper_correction_range(amplitude), amplitude, FIN_TAU_LIMIT)


def parse_temperature(text):
    """Degrees Celsius of a string such as '-40 °C'; None when it is not one."""
    match = TEMPERATURE.match(text)
    return float(match.group(1)) if match and math.isfinite(float(match.group(1))) else None


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise StageError([f"{path}: no such stage file"])
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StageError([f"{path}: not valid TOML ({error})"]) from None


def _section(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            return None
        node = node[part]
    return node


def _describe(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def _value(where, value, kind, detail, errors):
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            errors.append(f"{where}: must be a number, got {_describe(value)}")
            return None
        if value <= 0:
            errors.append(f"{where}: must be positive, got {value}")
            return None
        return float(value)
    if kind == "choice":
        if value not in detail:
            errors.append(f"{where}: must be one of {', '.join(detail)}, got {_describe(value)}")
            return None
        return value
    if not isinstance(value, str):
        errors.append(f"{where}: must be {UNIT_NAMES[detail]} written with its unit, such as \"1 {detail}\", got {_describe(value)}")
        return None
    parsed = parse_quantity(value, detail)
    if parsed is None:
        errors.append(f"{where}: must be {UNIT_NAMES[detail]} in {detail}, got {_describe(value)}")
        return None
    if not math.isfinite(parsed) or parsed <= 0:
        errors.append(f"{where}: must be positive, got {_describe(value)}")
        return None
    return parsed


def _unknown_keys(path, dotted, value, errors):
    if dotted not in SCHEMA:
        errors.append(f"{path}: {dotted}: unknown key")
        return
    if not isinstance(value, dict):
        errors.append(f"{path}: {dotted}: must be a table")
        return
    for key, inner in value.items():
        if f"{dotted}.{key}" in SCHEMA:
            _unknown_keys(path, f"{dotted}.{key}", inner, errors)
        elif key not in SCHEMA[dotted]:
            errors.append(f"{path}: {dotted}.{key}: unknown key")


def _read_values(data, path, errors):
    for key, value in data.items():
        if key != MARGIN_CORNER:
            _unknown_keys(path, key, value, errors)
    values = {}
    for section, keys in SCHEMA.items():
        table = _section(data, section)
        if table is None:
            errors.append(f"{path}: {section}: missing table")
            continue
        if not isinstance(table, dict):
            continue
        for key, (kind, detail) in keys.items():
            where = f"{path}: {section}.{key}"
            if key not in table:
                errors.append(f"{where}: missing key")
                continue
            values[f"{section}.{key}"] = _value(where, table[key], kind, detail, errors)
    return values


def _margin_corner(path, ordinal, entry, errors):
    """One margin corner as a spice.Corner, or None after adding its problems to errors."""
    if not isinstance(entry, dict):
        errors.append(f"{path}: {MARGIN_CORNER} {ordinal}: must be a table")
        return None
    name = entry.get("name")
    named = isinstance(name, str) and spice.CORNER_NAME.match(name)
    where = f"{path}: {MARGIN_CORNER}.{name if named else ordinal}"
    before = len(errors)
    for key in entry:
        if key not in MARGIN_KEYS:
            errors.append(f"{where}.{key}: unknown key")
    for key in MARGIN_KEYS:
        if key not in entry:
            errors.append(f"{where}.{key}: missing key")
    if "name" in entry and not named:
        errors.append(f"{where}.name: must be made of letters, digits and _ . + -, got {_describe(name)}")
    if "process" in entry and entry["process"] not in spice.PROCESSES:
        errors.append(f"{where}.process: must be one of {', '.join(spice.PROCESSES)}, got {_describe(entry['process'])}")
    vdd = _value(f"{where}.vdd", entry["vdd"], "quantity", "V", errors) if "vdd" in entry else None
    temp = None
    if "temp" in entry:
        value = entry["temp"]
        temp = parse_temperature(value) if isinstance(value, str) else None
        if temp is None:
            errors.append(f"{where}.temp: must be a temperature written with its unit, such as \"-40 °C\", got {_describe(value)}")
    if len(errors) > before:
        return None
    return spice.Corner(name, entry["process"], vdd, temp)


def _read_margin_corners(data, path, errors):
    entries = data.get(MARGIN_CORNER, [])
    if not isinstance(entries, list):
        errors.append(f"{path}: {MARGIN_CORNER}: must be an array of tables, written [[{MARGIN_CORNER}]]")
        return ()
    found = [_margin_corner(path, ordinal, entry, errors) for ordinal, entry in enumerate(entries, 1)]
    found = [setting for setting in found if setting is not None]
    if not found:
        return ()
    try:
        taken = [setting.name for setting in spice.corners()]
    except spice.SpiceError as error:
        errors.append(f"{path}: {MARGIN_CORNER}: the specification corners can not be read to check the names ({error})")
        return ()
    for index, setting in enumerate(found):
        if setting.name in taken:
            errors.append(f"{path}: {MARGIN_CORNER}.{setting.name}: clashes with a specification corner of {spice.LIMITS.name}")
        elif setting.name in [other.name for other in found[:index]]:
            errors.append(f"{path}: {MARGIN_CORNER}.{setting.name}: named twice")
    return tuple(found)


def _check_switch(path, name, values, errors):
    for key, limit in (("w", MIN_FINGER_WIDTH), ("l", MIN_LENGTH)):
        value = values.get(f"mdac.{name}.{key}")
        if value is None:
            continue
        microns = value * 1e6
        if microns < limit - 1e-9:
            errors.append(f"{path}: mdac.{name}.{key}: {microns:g} um is below the nfet_01v8 limit of {limit:g} um")
        elif not on_grid(microns):
            errors.append(f"{path}: mdac.{name}.{key}: {microns:g} um is off the {GRID:g} um grid")


def _check_stage(path, values, errors):
    get = values.get
    if get("stage.bits") is not None and get("stage.bits") != 1.5:
        errors.append(f"{path}: stage.bits: only 1.5-bit stages are modelled, got {get('stage.bits'):g}")
    vref, threshold = get("stage.vref"), get("stage.threshold")
    if vref is not None and threshold is not None and not math.isclose(threshold, vref / 4, rel_tol=SHARE_TOLERANCE):
        errors.append(f"{path}: stage.threshold: a 1.5-bit stage has its thresholds at vref/4 = {vref / 4 * 1e3:g} mV, got {threshold * 1e3:g} mV")
    shares = [get(f"shares.{key}") for key in ("aperture", "comparator", "mdac")]
    if vref is not None and None not in shares:
        total = sum(shares)
        correction = correction_range_1p5b(vref)
        if not math.isclose(total, correction, rel_tol=SHARE_TOLERANCE):
            errors.append(
                f"{path}: shares: aperture, comparator and mdac add up to {total * 1e3:g} mV, "
                f"not to the correction range vref/4 = {correction * 1e3:g} mV"
            )
    rate, fin = get("stage.sample_rate"), get("stage.max_input_frequency")
    if rate is not None and fin is not None and fin > rate / 2 * (1 + SHARE_TOLERANCE):
        errors.append(f"{path}: stage.max_input_frequency: {fin:g} Hz is above half the sample rate")
    vdd = get("stage.vdd")
    for key in ("stage.common_mode", "mdac.summing_common_mode"):
        if vdd is not None and get(key) is not None and get(key) >= vdd:
            errors.append(f"{path}: {key}: must lie below vdd")
    _check_switch(path, "swg", values, errors)
    _check_switch(path, "swi", values, errors)


def _check_clocks(path, values, timing, errors):
    rate, t_pre = values.get("stage.sample_rate"), values.get("timing.max_t_pre")
    if rate is not None and not math.isclose(timing.period * rate, 1.0, rel_tol=1e-6):
        errors.append(f"{path}: stage.sample_rate: gives a period of {1e9 / rate:g} ns, where the clocks have "
                      f"{timing.period * 1e9:g} ns")
    if t_pre is not None:
        if timing.p2_rise + t_pre + timing.edge > timing.p2_fall:
            errors.append(f"{path}: timing.max_t_pre: lat would not rise within p2, which lasts "
                          f"{(timing.p2_fall - timing.p2_rise) * 1e9:g} ns")
        if timing.t_pre > t_pre * (1 + 1e-9):
            errors.append(f"{path}: timing.max_t_pre: the clocks' tpre of {timing.t_pre * 1e9:g} ns is above "
                          f"{t_pre * 1e9:g} ns")


def load_stage(path, clock_file=None):
    """Read and check a stage file and its clock timing (benches/clocks.sp unless another is given); every
    problem is reported at once, naming its key."""
    data = _read_toml(path)
    errors = []
    values = _read_values(data, path, errors)
    margin_corners = _read_margin_corners(data, path, errors)
    timing = None
    try:
        timing = clocks.read(clock_file or clocks.CLOCKS)
    except clocks.ClockError as error:
        errors.append(str(error))
    if not errors:
        _check_stage(path, values, errors)
        _check_clocks(path, values, timing, errors)
    if errors:
        raise StageError(errors)

    def switch(name):
        return Switch(
            device=values[f"mdac.{name}.device"],
            w=round(values[f"mdac.{name}.w"] * 1e6, 6),
            l=round(values[f"mdac.{name}.l"] * 1e6, 6),
            boosted=values[f"mdac.{name}.gate"] == "boosted",
        )

    return Stage(
        path=str(path),
        bits=values["stage.bits"],
        sample_rate=values["stage.sample_rate"],
        vdd=values["stage.vdd"],
        vref=values["stage.vref"],
        common_mode=values["stage.common_mode"],
        threshold=values["stage.threshold"],
        max_input_frequency=values["stage.max_input_frequency"],
        aperture_share=values["shares.aperture"],
        comparator_share=values["shares.comparator"],
        mdac_share=values["shares.mdac"],
        clocks=timing,
        max_t_pre=values["timing.max_t_pre"],
        sampling_capacitance=values["mdac.sampling_capacitance"],
        summing_common_mode=values["mdac.summing_common_mode"],
        swg=switch("swg"),
        swi=switch("swi"),
        margin_corners=margin_corners,
    )
