import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from shoalfit import sizing
from shoalfit.sizing import (
    GRID_TOLERANCE,
    MAX_CAP_SIDE,
    MIN_CAP_SIDE,
    MIN_FINGER_WIDTH,
    MIN_LENGTH,
    SizingError,
    format_value,
)

KEYS = {
    "mos": ("wf", "l", "nf"),
    "cap": ("side", "w", "l"),
}
FOLLOW = "follow"
TIMING = "timing"
T_PRE = "t_pre"
INTEGER_KEYS = ("nf", T_PRE)
NANOSECOND = 1e-9
# the kit's generator centres a gate on the 5 nm grid and draws an odd multiple of 5 nm one grid step longer, which
# LVS refuses, so the space steps lengths, finger widths and capacitor sides by 10 nm
STEP = 0.01


class SpaceError(Exception):
    def __init__(self, messages):
        self.messages = list(messages)
        super().__init__("\n".join(self.messages))


def _show(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return repr(value) if value.is_integer() else f"{value:.6g}"
    return repr(value)


def _unit(name):
    if name == T_PRE:
        return " ns"
    return "" if name.endswith(".nf") else " um"


def on_step(value):
    return abs(value - round(value / STEP) * STEP) <= GRID_TOLERANCE


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float
    integer: bool

    @property
    def count(self):
        return round((self.high - self.low) / self.step) + 1

    def value(self, index):
        if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < self.count:
            raise SpaceError([f"{self.name}: index {_show(index)} is outside 0 to {self.count - 1}"])
        if self.integer:
            return int(self.low + index * self.step)
        return round(self.low + index * self.step, 4)

    def index(self, value):
        unit = _unit(self.name)
        if not _is_number(value) or not math.isfinite(value):
            raise SpaceError([f"{self.name}: must be a finite number, got {_show(value)}"])
        steps = (value - self.low) / self.step
        index = round(steps)
        if abs(steps - index) * self.step > GRID_TOLERANCE:
            if self.integer:
                raise SpaceError([f"{self.name}: must be a whole number, got {_show(value)}"])
            raise SpaceError([f"{self.name}: {_show(value)} um is off the {format_value(self.step)} um step of the space"])
        if not 0 <= index < self.count:
            raise SpaceError([
                f"{self.name}: {_show(value)}{unit} is outside the range "
                f"{_show(self.low)} to {_show(self.high)}{unit}"
            ])
        return index


@dataclass
class Space:
    path: str
    variables: list
    base: dict
    follows: dict
    fixed: dict = field(default_factory=dict)

    def variable(self, name):
        for variable in self.variables:
            if variable.name == name:
                return variable
        return None

    def groups(self, values):
        chosen = self._chosen(values, [v.name for v in self.variables if v.name != T_PRE])
        tables = {}
        for name in self.base:
            self._table(name, chosen, tables)

        data = {kind: {} for kind in sizing.KEYS}
        for name, group in self.base.items():
            table = tables[name]
            if group.kind == "mos":
                table = {"w": round(table["wf"] * table["nf"], 4), "l": table["l"], "nf": table["nf"]}
            data[group.kind][name] = table
        try:
            return sizing.parse_sizing(data)
        except SizingError as error:
            raise SpaceError(f"{self.path}: {message}" for message in error.messages) from None

    def t_pre(self, values):
        if self.variable(T_PRE) is not None:
            return self._chosen(values, [T_PRE])[T_PRE] * NANOSECOND
        if T_PRE in self.fixed:
            return self.fixed[T_PRE] * NANOSECOND
        return None

    def values_of(self, groups, t_pre_seconds):
        errors = []
        values = {}
        for variable in self.variables:
            measured = self._measure(variable.name, groups, t_pre_seconds, errors)
            if measured is None:
                continue
            try:
                values[variable.name] = variable.value(variable.index(measured))
            except SpaceError as error:
                errors.extend(f"{self.path}: {message}" for message in error.messages)
        if errors:
            raise SpaceError(errors)

        # fixed sizes, followers and groups outside the space
        expected = self.groups(values)
        for name, group in groups.items():
            if name not in expected:
                errors.append(f"{self.path}: {group.label}: no such group in the sizing of the space")
                continue
            if group.kind != expected[name].kind:
                errors.append(f"{self.path}: {group.label}: is a {expected[name].kind} group in the space")
                continue
            for key in sizing.KEYS[group.kind]:
                have, want = group.values[key], expected[name].values[key]
                if abs(have - want) > GRID_TOLERANCE:
                    unit = "" if key == "nf" else " um"
                    errors.append(
                        f"{self.path}: {group.label}.{key}: {format_value(have)}{unit} where the space "
                        f"gives {format_value(want)}{unit}"
                    )
        for name, group in expected.items():
            if name not in groups:
                errors.append(f"{self.path}: {group.label}: missing from the sizing")
        if T_PRE in self.fixed and t_pre_seconds is not None:
            if abs(t_pre_seconds / NANOSECOND - self.fixed[T_PRE]) > GRID_TOLERANCE:
                errors.append(
                    f"{self.path}: timing.t_pre: {t_pre_seconds / NANOSECOND:.6g} ns where the space "
                    f"fixes {self.fixed[T_PRE]} ns"
                )
        if errors:
            raise SpaceError(errors)
        return values

    def _chosen(self, values, needed):
        errors = []
        chosen = {}
        known = {variable.name for variable in self.variables}
        for name in values:
            if name not in known:
                errors.append(f"{self.path}: {name}: not a variable of the space")
        for name in needed:
            if name not in values:
                errors.append(f"{self.path}: {name}: no value given")
                continue
            variable = self.variable(name)
            try:
                chosen[name] = variable.value(variable.index(values[name]))
            except SpaceError as error:
                errors.extend(f"{self.path}: {message}" for message in error.messages)
        if errors:
            raise SpaceError(errors)
        return chosen

    def _table(self, name, chosen, tables):
        if name in tables:
            return tables[name]
        group = self.base[name]
        if name in self.follows:
            leader = self._table(self.follows[name], chosen, tables)
            if group.kind == "mos":
                table = {"wf": leader["wf"], "l": leader["l"], "nf": group.values["nf"]}
            else:
                table = {"w": leader["w"], "l": leader["l"]}
            tables[name] = table
            return table

        def pick(key, default):
            setting = f"{name}.{key}"
            return chosen.get(setting, self.fixed.get(setting, default))

        if group.kind == "mos":
            table = {
                "wf": pick("wf", round(group.values["wf"], 4)),
                "l": pick("l", group.values["l"]),
                "nf": pick("nf", group.values["nf"]),
            }
        else:
            side = pick("side", None)
            if side is not None:
                table = {"w": side, "l": side}
            else:
                table = {"w": pick("w", group.values["w"]), "l": pick("l", group.values["l"])}
        tables[name] = table
        return table

    def _measure(self, name, groups, t_pre_seconds, errors):
        if name == T_PRE:
            if t_pre_seconds is None:
                errors.append(f"{self.path}: timing.t_pre: no t_pre given")
                return None
            return t_pre_seconds / NANOSECOND

        group_name, key = name.split(".")
        group = groups.get(group_name)
        label = self.base[group_name].label
        if group is None:
            errors.append(f"{self.path}: {label}: missing from the sizing")
            return None
        if group.kind != self.base[group_name].kind:
            errors.append(f"{self.path}: {group.label}: is a {self.base[group_name].kind} group in the space")
            return None
        if key == "wf":
            return group.values["w"] / group.values["nf"]
        if key == "side":
            width, length = group.values["w"], group.values["l"]
            if abs(width - length) > GRID_TOLERANCE:
                errors.append(
                    f"{self.path}: {label}.side: w = {format_value(width)} and l = {format_value(length)} "
                    "differ, and the space sets one side"
                )
                return None
            return width
        return group.values[key]


def _read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SpaceError([f"{path}: no such space file"]) from None
    except OSError as error:
        raise SpaceError([f"{path}: {error.strerror}"]) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpaceError([f"{path}: not valid TOML: {error}"]) from None


def _limit_problem(kind, key, bound, max_ns):
    if key == T_PRE:
        if bound <= 0:
            return f"must be positive, got {bound}"
        if bound > max_ns + GRID_TOLERANCE:
            return f"{bound} ns is above the stage's max_t_pre of {max_ns:g} ns"
        return None
    if key == "nf":
        return None if bound >= 1 else f"finger count must be at least 1, got {bound}"
    if kind == "cap":
        if MIN_CAP_SIDE - GRID_TOLERANCE <= bound <= MAX_CAP_SIDE + GRID_TOLERANCE:
            return None
        return f"{_show(bound)} um is outside the cap_mim_m3_1 range {MIN_CAP_SIDE} to {MAX_CAP_SIDE} um"
    if key == "wf" and bound < MIN_FINGER_WIDTH - GRID_TOLERANCE:
        return f"{_show(bound)} um is below the {MIN_FINGER_WIDTH} um minimum finger width"
    if key == "l" and bound < MIN_LENGTH - GRID_TOLERANCE:
        return f"{_show(bound)} um is below the {MIN_LENGTH} um minimum length"
    return None


def _read_setting(where, kind, key, value, max_ns, errors):
    """A Variable for a range, the value for a single number, or None after adding its problems to errors."""
    integer = key in INTEGER_KEYS
    if isinstance(value, list):
        if len(value) != 2:
            errors.append(f"{where}: a range must be two numbers [low, high], this one has {len(value)}")
            return None
        bounds = value
    else:
        bounds = [value]

    count = len(errors)
    for bound in bounds:
        if not _is_number(bound):
            errors.append(f"{where}: must be a number or a range [low, high], got {_show(bound)}")
        elif not math.isfinite(bound):
            errors.append(f"{where}: must be finite, got {_show(bound)}")
        elif integer and not isinstance(bound, int):
            errors.append(f"{where}: must be an integer, got {_show(bound)}")
        elif not integer and not on_step(bound):
            errors.append(f"{where}: {_show(bound)} um is off the {STEP} um step of the space")
        else:
            problem = _limit_problem(kind, key, bound, max_ns)
            if problem:
                errors.append(f"{where}: {problem}")
    if len(errors) > count:
        return None

    bounds = bounds if integer else [round(bound, 4) for bound in bounds]
    if len(bounds) == 2 and bounds[0] > bounds[1]:
        errors.append(f"{where}: low bound {_show(bounds[0])} is above high bound {_show(bounds[1])}")
        return None
    if len(bounds) == 1 or bounds[0] == bounds[1]:
        return bounds[0]
    return bounds


def _read_group(path, kind, name, table, base, sizing_path, max_ns, space, errors):
    label = f"{kind}.{name}"
    where = f"{path}: {label}"
    group = base.get(name)
    if group is None:
        errors.append(f"{where}: no such group in {sizing_path}")
        return
    if group.kind != kind:
        errors.append(f"{where}: {name} is a {group.kind} group in {sizing_path}")
        return
    if not isinstance(table, dict):
        errors.append(f"{where}: must be a table")
        return

    allowed = KEYS[kind] + (FOLLOW,)
    for key in table:
        if key not in allowed:
            errors.append(f"{where}.{key}: unknown key (a {kind} group takes {', '.join(allowed)})")

    if FOLLOW in table:
        others = [key for key in table if key != FOLLOW]
        if others:
            errors.append(f"{where}.{FOLLOW}: must stand alone, but the group also sets {', '.join(others)}")
        leader = table[FOLLOW]
        if isinstance(leader, str):
            space.follows[name] = leader
        else:
            errors.append(f"{where}.{FOLLOW}: must name a group, got {_show(leader)}")
        return

    if kind == "cap" and "side" in table:
        both = [key for key in ("w", "l") if key in table]
        if both:
            errors.append(f"{where}.side: sets w and l together, so it can not be given with {' or '.join(both)}")

    for key, value in table.items():
        if key not in KEYS[kind]:
            continue
        setting = _read_setting(f"{where}.{key}", kind, key, value, max_ns, errors)
        if isinstance(setting, list):
            step = 1 if key == "nf" else STEP
            space.variables.append(Variable(f"{name}.{key}", setting[0], setting[1], step, key == "nf"))
        elif setting is not None:
            space.fixed[f"{name}.{key}"] = setting


def _check_follows(path, space, sizing_path, errors):
    valid = {}
    for name, leader in space.follows.items():
        group = space.base[name]
        where = f"{path}: {group.label}.{FOLLOW}"
        if leader == name:
            errors.append(f"{where}: the group follows itself")
        elif leader not in space.base:
            errors.append(f"{where}: no group {leader} in {sizing_path}")
        elif space.base[leader].kind != group.kind:
            errors.append(f"{where}: {leader} is a {space.base[leader].kind} group, not a {group.kind} group")
        else:
            valid[name] = leader

    # each loop once, named at its first group in file order
    seen = set()
    for start in valid:
        chain = []
        name = start
        while name in valid and name not in chain and name not in seen:
            chain.append(name)
            name = valid[name]
        seen.update(chain)
        if name in chain:
            loop = chain[chain.index(name):]
            errors.append(
                f"{path}: {space.base[loop[0]].label}.{FOLLOW}: the chain "
                f"{' -> '.join(loop + loop[:1])} loops"
            )


def load_space(path, sizing_path, max_t_pre):
    """Read a space file against its sizing file; every problem is reported at once, naming its key."""
    try:
        base = sizing.load_sizing(sizing_path)
    except SizingError as error:
        raise SpaceError(error.messages) from None
    data = _read_toml(path)

    errors = []
    space = Space(str(path), [], base, {})
    max_ns = max_t_pre / NANOSECOND
    for top, tables in data.items():
        if top == TIMING:
            continue
        if top not in KEYS:
            errors.append(f"{path}: {top}: unknown top-level table (a space has mos, cap and timing)")
            continue
        if not isinstance(tables, dict):
            errors.append(f"{path}: {top}: must hold tables such as [{top}.NAME]")
            continue
        for name, table in tables.items():
            _read_group(path, top, name, table, base, sizing_path, max_ns, space, errors)
    _check_follows(path, space, sizing_path, errors)

    # t_pre last
    timing = data.get(TIMING)
    if isinstance(timing, dict):
        for key in timing:
            if key != T_PRE:
                errors.append(f"{path}: {TIMING}.{key}: unknown key (timing takes {T_PRE})")
        if T_PRE in timing:
            setting = _read_setting(f"{path}: {TIMING}.{T_PRE}", TIMING, T_PRE, timing[T_PRE], max_ns, errors)
            if isinstance(setting, list):
                space.variables.append(Variable(T_PRE, setting[0], setting[1], 1, True))
            elif setting is not None:
                space.fixed[T_PRE] = setting
    elif timing is not None:
        errors.append(f"{path}: {TIMING}: must be a table")

    if not errors and not space.variables:
        errors.append(f"{path}: no variable to search, every key is fixed or left out")
    if errors:
        raise SpaceError(errors)
    return space
