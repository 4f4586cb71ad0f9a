import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

GRID = 0.005
GRID_TOLERANCE = 1e-6
MIN_FINGER_WIDTH = 0.42
MIN_LENGTH = 0.15

# cap_mim_m3_1 side limits, um
MIN_CAP_SIDE = 2.0
MAX_CAP_SIDE = 30.0

KEYS = {
    "mos": ("w", "l", "nf"),
    "cap": ("w", "l"),
}

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class SizingError(Exception):
    def __init__(self, messages):
        self.messages = list(messages)
        super().__init__("\n".join(self.messages))


@dataclass
class Group:
    kind: str
    name: str
    values: dict = field(default_factory=dict)

    @property
    def label(self):
        return f"{self.kind}.{self.name}"


def format_value(value):
    if isinstance(value, int):
        return str(value)
    text = f"{round(value, 4):.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def on_grid(value):
    steps = value / GRID
    return abs(value - round(steps) * GRID) <= GRID_TOLERANCE


def _show(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _check_value(label, key, value, errors):
    where = f"{label}.{key}"
    if key == "nf":
        if not isinstance(value, int) or isinstance(value, bool):
            errors.append(f"{where}: finger count must be an integer, got {_show(value)}")
            return False
        if value < 1:
            errors.append(f"{where}: finger count must be at least 1, got {value}")
            return False
        return True
    if not _is_number(value):
        errors.append(f"{where}: must be a number in um, got {_show(value)}")
        return False
    if not math.isfinite(value):
        errors.append(f"{where}: must be finite, got {_show(value)}")
        return False
    if value <= 0:
        errors.append(f"{where}: size must be positive, got {format_value(value)}")
        return False
    return True


def _check_mos(label, values, errors):
    width, length, fingers = values["w"], values["l"], values["nf"]

    if not on_grid(length):
        errors.append(f"{label}.l: {format_value(length)} um is off the {GRID} um grid")
    elif length < MIN_LENGTH - GRID_TOLERANCE:
        errors.append(
            f"{label}.l: {format_value(length)} um is below the {MIN_LENGTH} um minimum"
        )

    finger_width = width / fingers
    if not on_grid(finger_width):
        errors.append(
            f"{label}.w: {format_value(width)} um over nf = {fingers} fingers gives "
            f"{finger_width:.6g} um, which is off the {GRID} um grid"
        )
    elif finger_width < MIN_FINGER_WIDTH - GRID_TOLERANCE:
        errors.append(
            f"{label}.w: finger width {format_value(finger_width)} um "
            f"(w = {format_value(width)}, nf = {fingers}) is below the "
            f"{MIN_FINGER_WIDTH} um minimum"
        )
    values["wf"] = round(finger_width / GRID) * GRID


def _check_cap(label, values, errors):
    for key in ("w", "l"):
        side = values[key]
        if not on_grid(side):
            errors.append(f"{label}.{key}: {format_value(side)} um is off the {GRID} um grid")
        elif not MIN_CAP_SIDE - GRID_TOLERANCE <= side <= MAX_CAP_SIDE + GRID_TOLERANCE:
            errors.append(
                f"{label}.{key}: {format_value(side)} um is outside the cap_mim_m3_1 "
                f"range {MIN_CAP_SIDE} to {MAX_CAP_SIDE} um"
            )


def _check_group(kind, name, table, errors):
    label = f"{kind}.{name}"
    if not NAME_PATTERN.match(name):
        errors.append(f"{label}: group name must be letters, digits and underscores")
        return None
    if not isinstance(table, dict):
        errors.append(f"{label}: must be a table with keys {', '.join(KEYS[kind])}")
        return None

    allowed = KEYS[kind]
    count = len(errors)
    for key in table:
        if key not in allowed:
            errors.append(f"{label}.{key}: unknown key (a {kind} group has {', '.join(allowed)})")
    for key in allowed:
        if key not in table:
            errors.append(f"{label}.{key}: missing key")
        else:
            _check_value(label, key, table[key], errors)
    if len(errors) > count:
        return None

    values = {key: table[key] for key in allowed}
    if kind == "mos":
        _check_mos(label, values, errors)
    else:
        _check_cap(label, values, errors)
    return Group(kind, name, values)


def parse_sizing(data):
    errors = []
    groups = {}
    for kind, tables in data.items():
        if kind not in KEYS:
            if isinstance(tables, dict):
                errors.append(f"{kind}: unknown group kind (expected {' or '.join(KEYS)})")
            else:
                errors.append(f"{kind}: unknown top-level key")
            continue
        if not isinstance(tables, dict):
            errors.append(f"{kind}: must hold tables such as [{kind}.NAME]")
            continue
        for name, table in tables.items():
            group = _check_group(kind, name, table, errors)
            if group is None:
                continue
            if name in groups:
                errors.append(
                    f"{group.label}: name already used by {groups[name].label}, "
                    "and placeholders name groups without their kind"
                )
                continue
            groups[name] = group
    if errors:
        raise SizingError(errors)
    return groups


def load_sizing(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise SizingError([f"{path}: no such sizing file"]) from None
    except OSError as error:
        raise SizingError([f"{path}: {error.strerror}"]) from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError([f"{path}: not valid TOML: {error}"]) from None
    except UnicodeDecodeError as error:
        raise SizingError([f"{path}: not valid TOML: {error}"]) from None
    try:
        return parse_sizing(data)
    except SizingError as error:
        raise SizingError(f"{path}: {message}" for message in error.messages) from None


def sizing_text(groups, comments):
    """TOML text of a sizing in the layout of sizing/comparator.toml, which load_sizing reads back."""
    if isinstance(comments, str):
        comments = [comments]
    header = [f"# {line}".rstrip() for comment in comments for line in str(comment).splitlines()]

    tables = []
    for kind in KEYS:
        for name, group in groups.items():
            if group.kind != kind:
                continue
            lines = [f"[{kind}.{name}]"]
            lines += [f"{key} = {format_value(group.values[key])}" for key in KEYS[kind]]
            tables.append("\n".join(lines))

    blocks = (["\n".join(header)] if header else []) + tables
    return "\n\n".join(blocks) + "\n"
