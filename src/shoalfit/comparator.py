"""Constraints of the comparator, from the figures that a candidate's runs print."""

import math
import statistics
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from shoalfit import aperture, clocks, kickback, offset, spice
from shoalfit.stage import aperture_error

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
OVERDRIVE = 0.01
AC_FREQUENCY = 1e6

# the figure of each row of the limits file in the search; the offset row is taken from the model
ROW_FIGURES = {
    "supply_current": "supply_ua",
    "offset_3sigma": "offset_model_mv",
    "offset_3sigma_extremes": "offset_model_mv",
    "noise": "noise_mv",
    "decision_time": "decision_ns",
    "kickback": "kickback_mv",
    "area": "area_um2",
}
CORNERLESS = ("area_um2",)
CANDIDATE_FIGURES = (
    "pair_id", "pair_gm", "load_id", "load_gm", "bleed_gm", "pair_n_id", "load_n_id", "tail_vds", "tail_vdsat", "az_g",
    "c_summing", "tau_comparator", "settled_fraction", "settling_time",
)
TRANSIENT_FIGURES = ("supply_ua", "decision_ns")
NOISE_FIGURES = ("alpha", "preamp_gain", "noise_frozen_mv", "noise_compare_mv", "noise_mv")


class EvaluationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    limit: float
    unit: str
    corners: tuple = ()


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
    """The binding rows of the limits file, each with its limit less the search margin. The area row has no margin,
    because the area is measured on the drawn layout and extraction does not change it."""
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
        corners = entry.get("corners", [])
        if not isinstance(corners, list) or not all(isinstance(corner, str) and corner for corner in corners):
            raise EvaluationError(f"{path}: row {name}: corners must be a list of corner names, got {corners!r}")
        margin = 0.0 if ROW_FIGURES[name] in CORNERLESS else SPEC_MARGIN
        rows.append(Row(name, entry.get("about", name), ROW_FIGURES[name], high * (1 - margin), entry.get("unit", ""),
                        tuple(corners)))
    if not rows:
        raise EvaluationError(f"{path}: holds no binding row")
    return rows


def timing_with(t_pre, base=None):
    """The clock timing of the benches (the stage's, or benches/clocks.sp) with the candidate's t_pre."""
    try:
        return (base or clocks.read()).with_t_pre(t_pre)
    except clocks.ClockError as error:
        raise EvaluationError(str(error)) from None


def candidate_parameters(stage):
    return {"vcm": stage.common_mode, "threshold": 2 * stage.threshold, "overdrive": OVERDRIVE, "f_ac": AC_FREQUENCY}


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
        if row.figure in CORNERLESS or (row.corners and corner not in row.corners):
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
    area_um2: float | None = None
    seconds: dict = field(default_factory=dict)

    @property
    def feasible(self):
        return self.reason is None and all(constraint.met for constraint in self.constraints)

    @property
    def violations(self):
        return [max(0.0, constraint.violation) for constraint in self.constraints]

    @property
    def objective(self):
        """Worst supply current over the specification corners that ran, in uA, or None when none ran."""
        return max((figures["supply_ua"] for figures in self.figures.values() if "area_um2" in figures), default=None)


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
