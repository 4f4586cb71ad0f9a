"""Constraints of the comparator and the evaluation of one candidate sizing on its schematic netlist."""

import functools
import math
import re
import shutil
import statistics
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from shoalfit import aperture, clocks, kickback, offset, spice
from shoalfit.render import RenderError, read_template, render_netlist
from shoalfit.sizing import SizingError, load_sizing
from shoalfit.stage import aperture_error

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "cells" / "comparator.spice.in"
CANDIDATE_DECK = ROOT / "sim" / "candidate.sp"
TRANSIENT_BENCH = ROOT / "benches" / "transient.sp"
NOISE_BENCH = ROOT / "benches" / "noise.sp"
OFFSET_BENCH = ROOT / "benches" / "offset.sp"

# the signed-off layout with the band capacitor: its sizing and its bounding box from make signoff
AREA_DRAWN = ROOT / "sizing" / "area_drawn.toml"
AREA_REFERENCE_SIZING = ROOT / "sizing" / "area_reference.toml"
AREA_REFERENCE_BOX = (37.925, 37.675)
AREA_POINTS = 5

SPEC_MARGIN = 0.2
GAIN_FLOOR = 8.0
DIODE_SHARE_FLOOR = 0.1
HEADROOM_FLOOR = 0.05
SETTLING_FRACTION = 0.95
AUTOZERO_TIME_CONSTANTS = 10
EPSILON_CORNER = "tt"
OFFSET_CORNER = "tt"
CONFIRM_SAMPLES = 10
TRIP_RANGE_MV = 500.0
UNRUN_SUPPLY_UA = 1e3
OVERDRIVE = 0.01
AC_FREQUENCY = 1e6

# the figure of each row of the limits file in the search; the offset row is taken from the model
ROW_FIGURES = {
    "supply_current": "supply_ua",
    "offset_3sigma": "offset_model_mv",
    "noise": "noise_mv",
    "decision_time": "decision_ns",
    "kickback": "kickback_mv",
    "area": "area_um2",
}
CORNERLESS = ("area_um2",)
BAND_CAPACITOR = "xcband"
PREAMP_ROWS = {
    "pair": ("xazpn", "xaznn", "xtail", "xpairp", "xpairn", "xpaird1", "xpaird2", "xbias", "xbiasn"),
    "load": ("xazpp", "xaznp", "xbleedp", "xbleedn", "xloadp", "xloadn", "xloadd1", "xloadd2", "xbiasp"),
}

CANDIDATE_FIGURES = (
    "pair_id", "pair_gm", "load_id", "load_gm", "bleed_gm", "pair_n_id", "load_n_id", "tail_vds", "tail_vdsat", "az_g",
    "c_summing", "tau_comparator", "settled_fraction", "settling_time",
)
TRANSIENT_FIGURES = ("supply_ua", "decision_ns")
NOISE_FIGURES = ("alpha", "preamp_gain", "noise_frozen_mv", "noise_compare_mv", "noise_mv")

DEVICE = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1)\b(.*)$")
SIZE = re.compile(r"\b(w|l|nf)=([0-9.eE+-]+)")


class EvaluationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    limit: float
    unit: str


@dataclass(frozen=True)
class Constraint:
    key: str
    corner: str
    value: float
    limit: float
    sense: str
    unit: str
    about: str = ""

    @property
    def violation(self):
        """Excess over the limit as a fraction of it; at most zero when met."""
        excess = self.value - self.limit if self.sense == "max" else self.limit - self.value
        return excess / (abs(self.limit) or 1.0)

    @property
    def met(self):
        return self.violation <= 0


def worst(constraints, key):
    """The constraint of that key with the largest violation; ties keep the first."""
    chosen = None
    for constraint in constraints:
        if constraint.key == key and (chosen is None or constraint.violation > chosen.violation):
            chosen = constraint
    if chosen is None:
        raise EvaluationError(f"no constraint {key}")
    return chosen


def keys(constraints):
    return list(dict.fromkeys(constraint.key for constraint in constraints))


def spec_rows(limits=None):
    """The binding rows of the limits file, each with its limit less the search margin."""
    path = Path(limits or spice.LIMITS)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EvaluationError(f"{path}: cannot read the limits ({error})") from None
    rows = []
    for entry in data.get("spec", []):
        name = entry.get("name")
        if entry.get("stretch"):
            continue
        if name not in ROW_FIGURES:
            raise EvaluationError(f"{path}: row {name!r} has no figure in the sizing search")
        high, low = entry.get("max"), entry.get("min")
        if not isinstance(high, (int, float)) or isinstance(high, bool) or high <= 0:
            raise EvaluationError(f"{path}: row {name}: the search takes a positive max, got {high!r}")
        if low is not None and low != -high:
            raise EvaluationError(f"{path}: row {name}: a min must mirror the max, got {low!r}")
        margin = area_shortfall() if ROW_FIGURES[name] in CORNERLESS else SPEC_MARGIN
        rows.append(Row(name, entry.get("about", name), ROW_FIGURES[name], high * (1 - margin), entry.get("unit", "")))
    if not rows:
        raise EvaluationError(f"{path}: holds no binding row")
    return rows


def timing_with(t_pre, base=None):
    """The clock timing of the benches (the stage's, or benches/clocks.sp) with the candidate's t_pre."""
    try:
        return (base or clocks.read()).with_t_pre(t_pre)
    except clocks.ClockError as error:
        raise EvaluationError(str(error)) from None


def named_instances(netlist_text):
    """The name, the kind (nfet_01v8, pfet_01v8 or cap_mim_m3_1) and the sizes of every device instance of a netlist."""
    for line in netlist_text.splitlines():
        match = DEVICE.search(line)
        if match and line.lstrip().lower().startswith("x"):
            yield line.split()[0].lower(), match.group(1), {key: float(value) for key, value in SIZE.findall(match.group(2))}


def instances(netlist_text, skip=(), only=None):
    """The kind and the sizes of every device instance of a netlist, or of the instances named in only, less those
    named in skip."""
    for name, kind, sizes in named_instances(netlist_text):
        if name not in skip and (only is None or name in only):
            yield kind, sizes


def footprints(netlist_text):
    """Transistor and capacitor footprints in um2, and the number of capacitors: each finger (wf + 0.5) by (l + 0.8),
    each capacitor (w + 1) by (l + 1)."""
    devices = capacitors = 0.0
    count = 0
    for kind, sizes in instances(netlist_text):
        if kind == "cap_mim_m3_1":
            capacitors += (sizes["w"] + 1.0) * (sizes["l"] + 1.0)
            count += 1
        else:
            fingers = sizes.get("nf", 1.0)
            devices += fingers * (sizes["w"] / fingers + 0.5) * (sizes["l"] + 0.8)
    if devices <= 0 or capacitors <= 0:
        raise EvaluationError("the netlist holds no transistor or no capacitor to estimate the area from")
    return devices, capacitors, count


def capacitor_sides(netlist_text):
    """The largest width and length in um of the capacitors of the two-by-two block, the band capacitor left out."""
    sides = [(sizes["w"], sizes["l"]) for kind, sizes in instances(netlist_text, skip=(BAND_CAPACITOR,))
             if kind == "cap_mim_m3_1"]
    if not sides:
        raise EvaluationError("the netlist holds no capacitor to estimate the area from")
    return max(width for width, length in sides), max(length for width, length in sides)


def band_length(netlist_text):
    """The length of the band capacitor in um, which the layout lays across the gap of the block, or 0 without one."""
    lengths = [sizes["l"] for kind, sizes in instances(netlist_text, only=(BAND_CAPACITOR,))]
    if len(lengths) > 1:
        raise EvaluationError(f"the netlist holds {len(lengths)} instances named {BAND_CAPACITOR}")
    return lengths[0] if lengths else 0.0


def row_runs(netlist_text):
    """The summed pitch of the transistor fingers of each device row, l + 0.8 um each. The pair row and the load row
    hold the devices of PREAMP_ROWS, as the layout script places them, and the two switch rows hold every other nfet
    and pfet."""
    runs = {}
    for name, kind, sizes in named_instances(netlist_text):
        if kind == "cap_mim_m3_1":
            continue
        row = next((row for row, names in PREAMP_ROWS.items() if name in names), kind)
        runs[row] = runs.get(row, 0.0) + sizes.get("nf", 1.0) * (sizes["l"] + 0.8)
    return runs


def finger_run(netlist_text):
    """The summed pitch of every transistor finger of the netlist."""
    return sum(row_runs(netlist_text).values())


@dataclass(frozen=True)
class Shape:
    """What the outline of a sizing depends on, in um: the finger run of the longest row, the mean finger height
    (wf + 0.5, weighted by pitch), the capacitor sides and the length of the band capacitor, which widens the gap of
    the block."""
    run: float
    finger_height: float
    capacitor_width: float
    capacitor_length: float
    band_length: float = 0.0


def shape_of(netlist_text):
    devices, _, _ = footprints(netlist_text)
    return Shape(max(row_runs(netlist_text).values()), devices / finger_run(netlist_text), *capacitor_sides(netlist_text),
                 band_length(netlist_text))


@dataclass(frozen=True)
class AreaModel:
    width_per_run: float
    block_width: float
    height: tuple

    def box(self, shape):
        width = max(self.width_per_run * shape.run, 2 * shape.capacitor_width + shape.band_length + self.block_width)
        constant, per_finger_height, per_length = self.height
        return width, constant + per_finger_height * shape.finger_height + per_length * shape.capacitor_length

    def area(self, shape):
        width, height = self.box(shape)
        return width * height


def fit_area(points):
    """The outline model of drawn (shape, width, height) points. The width is the larger of the device rows and the
    two-by-two capacitor block with the band capacitor across its gap: the block is the narrowest outline less two
    capacitor widths and the band length, and the rows take the widest ratio to the finger run among the layouts that
    the block does not set. The height is fitted by least squares to the finger height and the capacitor length."""
    block = min(width - 2 * shape.capacitor_width - shape.band_length for shape, width, height in points)
    rows = [(shape, width) for shape, width, height in points
            if width - 2 * shape.capacitor_width - shape.band_length > block + 0.01]
    if not rows:
        raise EvaluationError("no drawn layout has an outline that its transistors set, so the rows can not be scaled")
    per_run = max(width / shape.run for shape, width in rows)
    terms = numpy.array([[1.0, shape.finger_height, shape.capacitor_length] for shape, width, height in points])
    heights = numpy.array([height for shape, width, height in points])
    coefficients = numpy.linalg.lstsq(terms, heights, rcond=None)[0]
    return AreaModel(per_run, block, tuple(float(value) for value in coefficients))


def drawn_points(drawn, template):
    path = Path(drawn)
    try:
        layouts = tomllib.loads(path.read_text()).get("layout")
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EvaluationError(f"{path}: cannot read the drawn layouts ({error})") from None
    if not isinstance(layouts, list) or not layouts:
        raise EvaluationError(f"{path}: holds no [[layout]] table")
    points = []
    for index, layout in enumerate(layouts):
        for key in ("width_um", "height_um"):
            value = layout.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise EvaluationError(f"{path}: layout {index}: {key} must be a positive number, got {value!r}")
        sizing = layout.get("sizing")
        if not isinstance(sizing, str):
            raise EvaluationError(f"{path}: layout {index}: sizing must name a sizing file")
        try:
            groups = load_sizing(ROOT / sizing)
        except SizingError as error:
            raise EvaluationError(f"{path}: layout {index}: {error.messages[0]}") from None
        netlist = render_netlist(read_template(template), groups, str(template), sizing)
        points.append((shape_of(netlist), float(layout["width_um"]), float(layout["height_um"])))
    if len(points) < AREA_POINTS:
        raise EvaluationError(f"{path}: {len(points)} drawn layouts, and the estimate needs {AREA_POINTS} to be fitted "
                              "and held against each one left out")
    return points


@functools.cache
def area_model(drawn=AREA_DRAWN, template=TEMPLATE):
    return fit_area(drawn_points(drawn, template))


@functools.cache
def held_out_errors(drawn=AREA_DRAWN, template=TEMPLATE):
    """The error of the estimate at each drawn layout when fitted to the others, as estimate / drawn - 1."""
    points = drawn_points(drawn, template)
    errors = []
    for index, (shape, width, height) in enumerate(points):
        model = fit_area(points[:index] + points[index + 1:])
        errors.append(model.area(shape) / (width * height) - 1.0)
    return errors


def area_shortfall(drawn=AREA_DRAWN, template=TEMPLATE):
    """The largest shortfall of the estimate below a drawn bounding box, each layout left out of the fit in turn, as
    a fraction of that box. The search holds the estimate to the area row less this fraction, because extraction does
    not change the area, and an estimate above the drawn box only rejects candidates that would fit."""
    return max(0.0, *(-error for error in held_out_errors(drawn, template)))


def area_estimate(netlist_text, template=TEMPLATE, drawn=AREA_DRAWN):
    """The bounding box in um2 from the outline model of the drawn layouts."""
    return area_model(drawn, template).area(shape_of(netlist_text))


def candidate_parameters(stage):
    return {"vcm": stage.common_mode, "threshold": 2 * stage.threshold, "overdrive": OVERDRIVE, "f_ac": AC_FREQUENCY}


def mdac_time_constants(stage, corners, folder, netlist, jobs=1):
    """Cs (R_SWG + R_SWI) from .op at each corner; the MDAC does not depend on the candidate."""
    def run(setting):
        figures = spice.run(ROOT / aperture.SWITCH_DECK, setting, Path(folder) / f"{setting.name}_switch", netlist,
                            parameters=aperture.switch_parameters(stage))
        for name in ("swg_r_op", "swi_r_op"):
            if name not in figures:
                raise EvaluationError(f"{aperture.SWITCH_DECK} at {setting.name} printed no {name}")
            aperture.positive_resistance(name, setting.name, figures[name])
        return stage.sampling_capacitance * (figures["swg_r_op"] + figures["swi_r_op"])

    taus = spice.run_parallel([(setting.name, lambda s=setting: run(s)) for setting in corners], jobs)
    return {setting.name: taus[setting.name] for setting in corners}


def require(figures, names, what):
    for name in names:
        value = figures.get(name)
        if value is None:
            raise EvaluationError(f"{what} printed no {name}")
        if not math.isfinite(value):
            raise EvaluationError(f"{what} printed {name} = {value}")


def diode_share(figures):
    """The smaller of the two halves' diode-load current over its pair current."""
    return min(figures["load_id"] / figures["pair_id"], figures["load_n_id"] / figures["pair_n_id"])


def working_order(corner, figures):
    figures["diode_share"] = diode_share(figures)
    figures["tail_headroom_v"] = figures["tail_vds"] - figures["tail_vdsat"]
    return [
        Constraint("diode_share", corner, figures["diode_share"], DIODE_SHARE_FLOOR, "min", "",
                   "diode-load current over the pair current, the smaller half"),
        Constraint("tail_headroom", corner, figures["tail_headroom_v"], HEADROOM_FLOOR, "min", "V",
                   "tail Vds above its Vdsat in auto-zero"),
    ]


def margin_constraints(corner, figures, stage, rows):
    """The working order at a margin corner: diode share, tail headroom, a correct decision at 1 mV and a nominal
    trip point within the offset row."""
    limit = next(row.limit for row in rows if row.figure == "offset_model_mv")
    figures["decided"] = 1.0 if "decision_ns" in figures else 0.0
    trip = figures.get("trip_mv")
    figures["trip_error_mv"] = abs(trip - 1e3 * stage.threshold) if trip is not None else TRIP_RANGE_MV
    return working_order(corner, figures) + [
        Constraint("decision_1mv", corner, figures["decided"], 1.0, "min", "", "a correct decision at 1 mV"),
        Constraint("trip_point", corner, figures["trip_error_mv"], limit, "max", "mV",
                   "nominal trip point from the threshold"),
    ]


def corner_constraints(corner, figures, stage, rows, groups, t_pre, tau_mdac):
    """Every constraint of one corner, from the printed figures of its runs."""
    alpha, gain = figures["alpha"], figures["preamp_gain"]
    terms = offset.offset_model(groups, gain, alpha, figures["pair_gm"], figures["load_gm"], figures["bleed_gm"],
                                figures["c_summing"])
    figures["offset_model_mv"] = 1e3 * terms.three_sigma
    figures["offset_latch_mv"] = 1e3 * terms.latch
    figures["offset_pair_mv"] = 1e3 * terms.pair
    figures["offset_injection_mv"] = 1e3 * terms.injection

    epsilon = figures["tau_comparator"] / tau_mdac - 1.0
    figures["epsilon"] = epsilon
    figures["aperture_error_mv"] = 1e3 * aperture_error(stage.full_scale, stage.max_input_frequency, tau_mdac, epsilon)
    tau_autozero = aperture.autozero_tau(figures["c_summing"], 1.0 / figures["az_g"], figures["pair_gm"], figures["load_gm"])
    figures["autozero_ns"] = 1e9 * AUTOZERO_TIME_CONSTANTS * tau_autozero

    found = []
    for row in rows:
        if row.figure in CORNERLESS:
            continue
        found.append(Constraint(row.name, corner, figures[row.figure], row.limit, "max", row.unit, row.about))
    budget = figures["offset_model_mv"] + 3 * figures["noise_mv"] + figures["kickback_mv"]
    share_mv = 1e3 * stage.comparator_share
    found += [
        Constraint("comparator_share", corner, budget, share_mv, "max", "mV",
                   "3 sigma offset (model), 3 sigma noise and kickback within the comparator's share"),
        Constraint("gain", corner, gain, GAIN_FLOOR, "min", "", "preamplifier gain in compare"),
        *working_order(corner, figures),
        Constraint("autozero", corner, figures["autozero_ns"], 1e9 * stage.track_time, "max", "ns",
                   "ten auto-zero time constants within p1e"),
        Constraint("aperture_share", corner, abs(figures["aperture_error_mv"]), 1e3 * stage.aperture_share, "max", "mV",
                   "equation (2) error within the aperture share"),
        Constraint("settling", corner, figures["settled_fraction"], SETTLING_FRACTION, "min", "",
                   "preamplifier output at the rise of lat over its final value"),
    ]
    if corner == EPSILON_CORNER:
        found.append(Constraint("epsilon", corner, abs(epsilon), stage.epsilon_bound, "max", "",
                                "aperture time-constant mismatch"))
    return found


@dataclass
class Evaluation:
    figures: dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)
    reason: str | None = None

    @property
    def feasible(self):
        return self.reason is None and all(constraint.met for constraint in self.constraints)

    @property
    def violations(self):
        return [max(0.0, constraint.violation) for constraint in self.constraints]

    @property
    def objective(self):
        """Worst supply current over the specification corners that ran, in uA; a candidate stopped by its area has
        none and scores UNRUN_SUPPLY_UA."""
        return max((figures["supply_ua"] for figures in self.figures.values() if "area_um2" in figures),
                   default=UNRUN_SUPPLY_UA)


def render_candidate(groups, folder, template=TEMPLATE):
    netlist = Path(folder) / "comparator.spice"
    netlist.write_text(render_netlist(read_template(template), groups, str(template), "the candidate"))
    return netlist


def write_ammeters(netlist, folder):
    """The netlist with the summing-node ammeters that the candidate deck reads, written into folder."""
    ammeters = Path(folder) / "ammeters.spice"
    ammeters.write_text(aperture.ammeter_netlist(Path(netlist).read_text()))
    return ammeters


def run_candidate(setting, folder, ammeters, stage, timing=None, seed=None):
    """The candidate deck at one corner, on a netlist from write_ammeters."""
    return spice.run(CANDIDATE_DECK, setting, folder, ammeters, parameters=candidate_parameters(stage), timing=timing,
                     seed=seed)


def first_corner(corners):
    """The typical corner, which a candidate must pass before the others are run."""
    return next((setting for setting in corners if setting.name == EPSILON_CORNER), corners[0])


def unrun(count):
    return Constraint("unrun", "", float(count), 0.0, "max", "", "corners left unrun after an earlier miss")


def margin_transient(folder, setting, netlist, timing):
    """The transient bench at a margin corner, where a wrong decision is a measured miss: its failed measurement of
    the winning edge leaves the trip point printed and no decision time."""
    try:
        return spice.run(TRANSIENT_BENCH, setting, folder / f"{setting.name}_transient", netlist, timing=timing)
    except spice.SpiceError as error:
        if "trip_mv" not in error.figures:
            raise
        return {name: value for name, value in error.figures.items() if name != "decision_ns"}


def evaluate(groups, t_pre, stage, folder, corners, tau_mdac, jobs=1, limits=None, template=TEMPLATE, margins=()):
    """Render a candidate, check its area, then run the candidate deck and the benches at the typical corner, and at
    the other corners and the margin corners only when every constraint of the typical corner is met. A failed run
    stops the candidate's other runs and makes it infeasible."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    rows = spec_rows(limits)
    try:
        netlist = render_candidate(groups, folder, template)
        timing = timing_with(t_pre, stage.clocks)
        area = area_estimate(netlist.read_text(), template)
    except RenderError as error:
        return Evaluation(reason="; ".join(error.messages))
    except EvaluationError as error:
        return Evaluation(reason=str(error))
    ammeters = write_ammeters(netlist, folder)

    result = Evaluation()
    result.constraints = [Constraint(row.name, "layout", area, row.limit, "max", row.unit, row.about)
                          for row in rows if row.figure in CORNERLESS]
    first = first_corner(corners)
    stages = [[first], [setting for setting in corners if setting is not first] + list(margins)]
    left = len(corners) + len(margins)
    for settings in stages:
        if not all(constraint.met for constraint in result.constraints):
            result.constraints.append(unrun(left))
            break
        left -= len(settings)
        if not settings:
            continue
        tasks = []
        for setting in settings:
            tasks.append(((setting.name, "candidate"), lambda s=setting: run_candidate(
                s, folder / f"{s.name}_candidate", ammeters, stage, timing)))
            if setting in margins:
                tasks.append(((setting.name, "transient"), lambda s=setting: margin_transient(folder, s, netlist, timing)))
                continue
            tasks += [
                ((setting.name, "transient"), lambda s=setting: spice.run(
                    TRANSIENT_BENCH, s, folder / f"{s.name}_transient", netlist, timing=timing)),
                ((setting.name, "noise"), lambda s=setting: spice.run(
                    NOISE_BENCH, s, folder / f"{s.name}_noise", netlist, timing=timing)),
            ]
        try:
            printed = spice.run_parallel(tasks, jobs)
        except spice.SpiceError as error:
            return Evaluation(figures=result.figures, reason=str(error))
        try:
            for setting in settings:
                result.constraints += settled_corner(setting, setting in margins, printed, folder, stage, rows, groups,
                                                     t_pre, tau_mdac, area, result.figures)
        except (EvaluationError, ValueError, ZeroDivisionError) as error:
            return Evaluation(figures=result.figures, reason=str(error))
    return result


def settled_corner(setting, margin, printed, folder, stage, rows, groups, t_pre, tau_mdac, area, found):
    """The constraints of one corner from its printed figures, which are kept in found."""
    name = setting.name
    figures = {}
    if margin:
        require(printed[(name, "candidate")], ("load_id", "pair_id", "load_n_id", "pair_n_id", "tail_vds", "tail_vdsat"),
                f"candidate at {name}")
        figures.update(printed[(name, "candidate")])
        figures.update(printed[(name, "transient")])
        found[name] = figures
        return margin_constraints(name, figures, stage, rows)
    for deck, names in (("candidate", CANDIDATE_FIGURES), ("transient", TRANSIENT_FIGURES), ("noise", NOISE_FIGURES)):
        require(printed[(name, deck)], names, f"{deck} at {name}")
        figures.update(printed[(name, deck)])
    try:
        figures.update(kickback.figures(kickback.read_waves(Path(folder) / f"{name}_transient" / "kickback.txt")))
    except kickback.KickbackError as error:
        raise EvaluationError(f"kickback at {name}: {error}") from None
    figures["area_um2"] = area
    found[name] = figures
    return corner_constraints(name, figures, stage, rows, groups, t_pre, tau_mdac[name])


@dataclass
class Confirmation:
    offsets_mv: list = field(default_factory=list)
    diode_shares: list = field(default_factory=list)
    limit_mv: float = 0.0
    reason: str | None = None

    @property
    def mean_mv(self):
        return statistics.fmean(self.offsets_mv)

    @property
    def sigma_mv(self):
        return statistics.stdev(self.offsets_mv)

    @property
    def spread_mv(self):
        """mean - 3 sigma and mean + 3 sigma over the samples"""
        return self.mean_mv - 3 * self.sigma_mv, self.mean_mv + 3 * self.sigma_mv

    @property
    def constraints(self):
        if self.reason is not None:
            return []
        low, high = self.spread_mv
        return [
            Constraint("offset_samples", OFFSET_CORNER, max(abs(low), abs(high)), self.limit_mv, "max", "mV",
                       f"mean ± 3 sigma of {len(self.offsets_mv)} mismatch samples"),
            Constraint("diode_share_samples", OFFSET_CORNER, min(self.diode_shares), DIODE_SHARE_FLOOR, "min", "",
                       "least diode-load share over the mismatch samples"),
        ]

    @property
    def met(self):
        return self.reason is None and all(constraint.met for constraint in self.constraints)


def confirm(groups, t_pre, stage, folder, samples=CONFIRM_SAMPLES, jobs=1, limits=None, template=TEMPLATE):
    """The offset bench and the candidate deck over fixed-seed mismatch samples at the typical corner."""
    if samples < 2:
        raise EvaluationError(f"a confirmation needs at least two mismatch samples, got {samples}")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    limit = next(row.limit for row in spec_rows(limits) if row.figure == "offset_model_mv")
    netlist = render_candidate(groups, folder, template)
    ammeters = write_ammeters(netlist, folder)
    timing = timing_with(t_pre, stage.clocks)
    setting = spice.corner(OFFSET_CORNER, limits)
    tasks = []
    for seed in range(1, samples + 1):
        tasks += [
            (("offset", seed), lambda k=seed: spice.run(
                OFFSET_BENCH, setting, folder / f"offset_{k}", netlist, seed=k, timing=timing)),
            (("candidate", seed), lambda k=seed: run_candidate(
                setting, folder / f"candidate_{k}", ammeters, stage, timing, seed=k)),
        ]
    try:
        printed = spice.run_parallel(tasks, jobs)
        result = Confirmation(limit_mv=limit)
        for seed in range(1, samples + 1):
            require(printed[("offset", seed)], ("offset_mv",), f"offset bench, sample {seed}")
            require(printed[("candidate", seed)], ("load_id", "pair_id", "load_n_id", "pair_n_id"),
                    f"candidate deck, sample {seed}")
            result.offsets_mv.append(printed[("offset", seed)]["offset_mv"])
            result.diode_shares.append(diode_share(printed[("candidate", seed)]))
    except (spice.SpiceError, EvaluationError) as error:
        return Confirmation(limit_mv=limit, reason=str(error))
    return result
