"""Offset of the comparator at its input pins, from the kit's Pelgrom constants and the sizing."""

import math
import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from shoalfit import spice

VACUUM_PERMITTIVITY = 8.8541878128e-18  # F/um
DEVICES = ("nfet_01v8", "pfet_01v8")

# groups that carry an offset term, and the kit device each one is drawn with
GROUP_DEVICES = {
    "latch_in": "nfet_01v8",
    "pair": "nfet_01v8",
    "load": "pfet_01v8",
    "bleed": "pfet_01v8",
    "az_n": "nfet_01v8",
    "az_p": "pfet_01v8",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OffsetError(RuntimeError):
    pass


@dataclass(frozen=True)
class OffsetTerms:
    latch: float
    pair: float
    injection: float

    @property
    def total(self):
        return math.sqrt(self.latch**2 + self.pair**2 + self.injection**2)

    @property
    def three_sigma(self):
        return 3 * self.total


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive, finite number, got {value!r}")
    return float(value)


def _device(device):
    if device not in DEVICES:
        raise ValueError(f"device must be one of {', '.join(DEVICES)}, got {device!r}")
    return device


def _kit_file(name):
    try:
        folder = spice.model_library().parent / "continuous"
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from None
    path = folder / name
    if not path.is_file():
        raise OffsetError(f"no kit file at {path}")
    return path


# kit constants

@cache
def _matching_constant(path, device):
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    found = re.findall(rf"(?m)^\+?\s*{name}\s*=\s*({NUMBER})(?=[\s;]|$)", Path(path).read_text())
    if len(found) != 1:
        raise OffsetError(f"{path}: {name} is set {len(found)} times, expected once")
    return float(found[0])


@cache
def _subcircuit(path, device):
    block = re.search(rf"(?ms)^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends\b", Path(path).read_text())
    if not block:
        raise OffsetError(f"{path}: no subcircuit sky130_fd_pr__{device}")
    return block.group(0)


@cache
def _oxide(path, device):
    block = _subcircuit(path, device)
    values = {}
    for key in ("toxe", "epsrox"):
        found = set(re.findall(rf"(?i)\b{key}\s*=\s*(\S+)", block))
        if not found:
            raise OffsetError(f"{path}: sky130_fd_pr__{device} sets no {key}")
        if len(found) != 1 or not re.fullmatch(NUMBER, next(iter(found))):
            raise OffsetError(f"{path}: sky130_fd_pr__{device} sets {key} to {', '.join(sorted(found))}, expected one number")
        values[key] = float(found.pop())
    return values["toxe"], values["epsrox"]


@cache
def _geometry_factor_terms(path, device):
    """The kit's nfet scales its whole threshold shift, mismatch included, by three factors of l and w; the pfet does not."""
    lines = re.findall(r"(?m)^\+\s*delvto\s*=\s*\{(.*)\}\s*$", _subcircuit(path, device))
    if len(lines) != 1:
        raise OffsetError(f"{path}: sky130_fd_pr__{device} sets delvto {len(lines)} times, expected once")
    number = r"(\d+\.?\d*)"
    scaled = re.fullmatch(
        rf"swx_vth\*\({number}\*{number}/l\+{number}\)\*\({number}\*{number}/w\+{number}\)"
        rf"\*\({number}\*{number}/\(w\*l\)\+{number}\)", lines[0].replace(" ", ""))
    if scaled:
        return tuple(float(value) for value in scaled.groups())
    if lines[0].replace(" ", "").endswith(
            f"+sw_mm_vth0_sky130_fd_pr__{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"):
        return None
    raise OffsetError(f"{path}: cannot read how sky130_fd_pr__{device} scales its mismatch: {lines[0]}")


def geometry_factor(device, w_um, l_um):
    """The factor by which the kit scales the mismatch of one device of width w (all fingers) and length l."""
    terms = _geometry_factor_terms(str(_kit_file("models_fet.spice")), _device(device))
    if terms is None:
        return 1.0
    a, b, c, d, e, f, g, h, k = terms
    return (a * b / l_um + c) * (d * e / w_um + f) * (g * h / (w_um * l_um) + k)


def matching_constant(device):
    """A_VT of the kit in V um, the sigma of the Vt difference of two devices being A_VT sqrt(2/(W L))."""
    return _matching_constant(str(_kit_file("models_global.spice")), _device(device))


def oxide_capacitance(device):
    """Gate capacitance per area in F/um2, from the toxe and epsrox of the kit's model cards."""
    toxe, epsrox = _oxide(str(_kit_file("models_fet.spice")), _device(device))
    return epsrox * VACUUM_PERMITTIVITY / (toxe * 1e6)


def delta_vt_sigma(device, w_um, l_um):
    """Sigma of the threshold difference of two equal devices, in volts, with w the total width of all fingers."""
    area = _positive("w_um", w_um) * _positive("l_um", l_um)
    return matching_constant(device) * geometry_factor(device, w_um, l_um) * math.sqrt(2 / area)


# model

def _size(groups, name):
    group = groups.get(name)
    if group is None:
        raise ValueError(f"the sizing has no group {name}")
    if group.kind != "mos":
        raise ValueError(f"{group.label}: must be a transistor group")
    return _positive(f"{group.label}.w", group.values.get("w")), _positive(f"{group.label}.l", group.values.get("l"))


def _group_sigma(groups, name):
    return delta_vt_sigma(GROUP_DEVICES[name], *_size(groups, name))


def latch_referred(offset_volts, gain, alpha):
    """An offset at the latch input, referred to the pins."""
    if isinstance(offset_volts, bool) or not isinstance(offset_volts, (int, float)) or not math.isfinite(offset_volts):
        raise ValueError(f"offset_volts must be a finite number, got {offset_volts!r}")
    return offset_volts / (_positive("gain", gain) * _positive("alpha", alpha))


def offset_model(groups, gain, alpha, pair_gm, load_gm, bleed_gm, c_summing):
    """Sigma of each offset term at the pins, in volts."""
    gain = _positive("gain", gain)
    alpha = _positive("alpha", alpha)
    pair_gm = _positive("pair_gm", pair_gm)
    load_gm = _positive("load_gm", load_gm)
    bleed_gm = _positive("bleed_gm", bleed_gm)
    c_summing = _positive("c_summing", c_summing)

    latch = latch_referred(_group_sigma(groups, "latch_in"), gain, alpha)

    # The auto-zero stores the pair side's offset on the summing nodes, and only the part
    # that the preamplifier gain can not hold is left.
    pair_side = math.hypot(
        _group_sigma(groups, "pair"),
        _group_sigma(groups, "load") * load_gm / pair_gm,
        _group_sigma(groups, "bleed") * bleed_gm / pair_gm,
    )
    pair = pair_side / ((1 + gain) * alpha)

    # half the channel charge of each auto-zero switch goes to its summing node when it opens
    charges = []
    for name in ("az_n", "az_p"):
        w, l = _size(groups, name)
        charges.append(0.5 * w * l * oxide_capacitance(GROUP_DEVICES[name]) * _group_sigma(groups, name))
    injection = math.hypot(*charges) / c_summing / alpha

    return OffsetTerms(latch, pair, injection)
