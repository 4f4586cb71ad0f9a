"""Aperture matching of the comparator to the MDAC sampling network: switch and preamplifier models, step and sine runs."""

import csv
import math
import os
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from shoalfit import spice, waveform
from shoalfit.stage import FIN_TAU_LIMIT, SETTLING_ACCURACY, StageError, aperture_error
from shoalfit.waveform import WaveformError

SWITCH_DECK = "sim/aperture_switch.sp"
PREAMP_DECK = "sim/aperture_preamp.sp"
NETWORKS_DECK = "sim/aperture_networks.sp"

# hand-formula fit: a lowered gate drive and a source-body bias, in volts
VGS_STEP = 0.5
VSB_FIT = 1.0
PHI2F = 0.8

AC_FREQUENCY = 1e6
STEP = 0.01
STEP_TIME = 10e-9
STEP_EDGE = 0.1e-9
STEP_TIME_CONSTANTS = 60
SINE_TIME_CONSTANTS = 30
DRIFT_LIMIT = 1e-4

AUTOZERO_TIME_CONSTANTS = 10
SINE_AGREEMENT = 0.2

WAVE_COLUMNS = ("time", "i(vswgp)", "i(vswgn)", "i(vazp)", "i(vazn)")


class ApertureError(RuntimeError):
    pass


class Refused(StageError):
    pass


@dataclass(frozen=True)
class HandModel:
    """R = 1/(k (Vgs - Vt0 - gamma (sqrt(2phiF + Vsb) - sqrt(2phiF)))), with k = un Cox W/L."""

    k: float
    vt0: float
    gamma: float
    phi2f: float = PHI2F

    def threshold(self, vsb):
        return self.vt0 + self.gamma * (math.sqrt(self.phi2f + vsb) - math.sqrt(self.phi2f))

    def resistance(self, vgs, vsb):
        overdrive = vgs - self.threshold(vsb)
        return math.inf if overdrive == 0 else 1.0 / (self.k * overdrive)


def fit_hand_model(g_full, g_low, g_fit, vdd, vgs_step=VGS_STEP, vsb_fit=VSB_FIT, phi2f=PHI2F):
    """Fit the Section III switch formula to three triode conductances of one geometry."""
    k = (g_full - g_low) / vgs_step
    if not math.isfinite(k) or k <= 0:
        raise ApertureError(f"triode conductance does not rise with gate drive ({g_low:.4g} S to {g_full:.4g} S)")
    vt0 = vdd - g_full / k
    vt_fit = vdd - g_fit / k
    gamma = (vt_fit - vt0) / (math.sqrt(phi2f + vsb_fit) - math.sqrt(phi2f))
    return HandModel(k, vt0, gamma, phi2f)


def positive_resistance(name, corner, value):
    if not math.isfinite(value) or value <= 0:
        raise ApertureError(f"{name} at {corner} is {value:.4g} ohm; a resistance must be positive and finite")
    return value


def reciprocal(value):
    return math.inf if value == 0 else 1.0 / value


def preamp_impedance(pair_gm, pair_gds, load_gm, load_gds, bleed_gds, az_g):
    """Closed-loop impedance at the summing node of one auto-zeroed half, through its auto-zero switch."""
    load = load_gm + load_gds + pair_gds + bleed_gds
    r_az = 1.0 / az_g
    return (1.0 + load * r_az) / (load + pair_gm)


def autozero_tau(c_x, r_switch, gm_n, gm_p):
    return c_x * (r_switch + 1.0 / (gm_n + gm_p))


def settling_time(tau, accuracy=SETTLING_ACCURACY):
    return tau * math.log(1.0 / accuracy)


@dataclass(frozen=True)
class Check:
    key: str
    corner: str
    value: float
    limit: float
    passed: bool
    text: str

    @property
    def name(self):
        return f"aperture:{self.key}:{self.corner}"


def check_overdrive(switch, corner, vgs, vth):
    overdrive = vgs - vth
    return Check(f"overdrive_{switch}", corner, overdrive, 0.0, overdrive > 0,
                 f"{switch.upper()} overdrive {overdrive * 1e3:.1f} mV (Vgs {vgs:.3f} V, Vth {vth:.3f} V), must be positive")


def check_fin_tau(corner, fin, tau):
    product = fin * tau
    return Check("fin_tau", corner, product, FIN_TAU_LIMIT, product <= FIN_TAU_LIMIT,
                 f"fin tau of the MDAC network {product:.4g}, at most {FIN_TAU_LIMIT:g}")


def check_settling(corner, tau, track_time):
    needed = settling_time(tau)
    return Check("mdac_settling", corner, needed, track_time, needed <= track_time,
                 f"MDAC network settles to 0.1% in {needed * 1e9:.1f} ns, within the {track_time * 1e9:.0f} ns of track")


def check_autozero(corner, tau, p1e_time):
    needed = AUTOZERO_TIME_CONSTANTS * tau
    return Check("autozero", corner, needed, p1e_time, needed <= p1e_time,
                 f"ten auto-zero time constants take {needed * 1e9:.1f} ns, within the {p1e_time * 1e9:.0f} ns of p1e")


def check_epsilon(corner, epsilon, bound):
    return Check("epsilon", corner, epsilon, bound, abs(epsilon) <= bound,
                 f"epsilon {epsilon:+.3f}, magnitude at most {bound:.3f}")


def check_share(corner, error, share):
    return Check("share", corner, error, share, abs(error) <= share,
                 f"equation (2) error {error * 1e3:+.3f} mV, magnitude at most the {share * 1e3:g} mV aperture share")


def check_sine(corner, simulated, predicted):
    if predicted == 0 or not math.isfinite(predicted) or not math.isfinite(simulated):
        agreed = False
        ratio = math.nan
    else:
        ratio = simulated / predicted
        agreed = ratio > 0 and abs(ratio - 1) <= SINE_AGREEMENT
    return Check("sine", corner, ratio, SINE_AGREEMENT, agreed,
                 f"sine error {simulated * 1e3:+.3f} mV against equation (2) {predicted * 1e3:+.3f} mV, "
                 f"same sign and within {SINE_AGREEMENT:.0%}")


def worst(rows, field, largest=True, magnitude=False):
    """The corner whose field is largest (or least); ties keep the first corner."""
    def measure(row):
        value = getattr(row, field)
        return abs(value) if magnitude else value
    chosen = rows[0]
    for row in rows[1:]:
        if (measure(row) > measure(chosen)) if largest else (measure(row) < measure(chosen)):
            chosen = row
    return chosen.corner


def ammeter_netlist(netlist_text):
    """The flat comparator with a 0 V source between each summing node and its auto-zero switches."""
    lines = spice.flatten(netlist_text).splitlines()
    found = {"xp": 0, "xn": 0}
    edited = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0].lower() == "x" and len(fields) >= 6:
            for summing, drain in (("xp", "dp"), ("xn", "dn")):
                if {fields[1], fields[3]} == {summing, drain}:
                    index = 1 if fields[1] == summing else 3
                    fields[index] = f"{summing}_az"
                    found[summing] += 1
                    line = " ".join(fields)
        edited.append(line)
    for summing, count in found.items():
        if count == 0:
            raise ApertureError(f"no auto-zero switch joins {summing} to its pair drain in the netlist")
    edited += ["vazp xp xp_az 0", "vazn xn xn_az 0"]
    return "\n".join(edited) + "\n"


def read_waves(path):
    try:
        return waveform.read_table(path, WAVE_COLUMNS)
    except WaveformError as error:
        raise ApertureError(str(error)) from None


def cumulative_charge(time, current):
    charge = [0.0]
    for index in range(1, len(time)):
        charge.append(charge[-1] + 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1]))
    return charge


def network_charges(waves):
    """Differential charge that has left the MDAC and comparator summing nodes through their sampling switches."""
    time = waves["time"]
    mdac = [p - n for p, n in zip(waves["i(vswgp)"], waves["i(vswgn)"])]
    comparator = [p - n for p, n in zip(waves["i(vazp)"], waves["i(vazn)"])]
    return time, cumulative_charge(time, mdac), cumulative_charge(time, comparator)


def interpolate(time, values, at):
    try:
        return waveform.value_at(time, values, at)
    except WaveformError as error:
        raise ApertureError(str(error)) from None


@dataclass(frozen=True)
class StepResponse:
    tau: float
    gain: float


def step_response(time, charge, start, step, name):
    """First moment of the normalised step response (Elmore delay) and charge per volt."""
    final = charge[-1]
    if not math.isfinite(final) or final * step <= 0:
        raise ApertureError(f"{name}: the step moved no charge through the sampling switch in its own direction")
    late = interpolate(time, charge, time[0] + 0.9 * (time[-1] - time[0]))
    if abs(final - late) > DRIFT_LIMIT * abs(final):
        raise ApertureError(f"{name}: the step response has not settled by the end of the run")
    tau = 0.0
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        left = max(time[index - 1], start)
        before = interpolate(time, charge, left) if left != time[index - 1] else charge[index - 1]
        tau += 0.5 * ((1 - before / final) + (1 - charge[index] / final)) * (time[index] - left)
    return StepResponse(tau, final / step)


@dataclass
class CornerResult:
    corner: str
    vdd: float
    temp: float
    r_swg_op: float
    r_swg_formula: float
    r_swi_op: float
    r_swi_formula: float
    swg_overdrive: float
    swi_overdrive: float
    swi_top_overdrive: float
    r_input: float
    r_autozero: float
    z_preamp_model: float
    z_preamp_ac: float
    c_summing: float
    tau_autozero: float
    tau_mdac_model: float
    tau_mdac: float = math.nan
    tau_comparator_model: float = math.nan
    tau_comparator: float = math.nan
    c_input: float = math.nan
    epsilon: float = math.nan
    fin_tau: float = math.nan
    error_eq2: float = math.nan
    error_sine: float = math.nan


CSV_UNITS = {
    "vdd": "v", "temp": "c", "r_swg_op": "ohm", "r_swg_formula": "ohm", "r_swi_op": "ohm", "r_swi_formula": "ohm",
    "swg_overdrive": "v", "swi_overdrive": "v", "swi_top_overdrive": "v", "r_input": "ohm", "r_autozero": "ohm",
    "z_preamp_model": "ohm", "z_preamp_ac": "ohm", "c_summing": "farad", "tau_autozero": "s", "tau_mdac_model": "s",
    "tau_mdac": "s", "tau_comparator_model": "s", "tau_comparator": "s", "c_input": "farad", "error_eq2": "v",
    "error_sine": "v",
}


class Progress:
    def __init__(self, total, stream=None, width=30):
        self.total = total
        self.done = 0
        self.stream = stream or sys.stderr
        self.width = width

    def step(self, label):
        self.done += 1
        filled = self.width * self.done // self.total
        line = f"[{'#' * filled}{'.' * (self.width - filled)}] {self.done}/{self.total} {label}"
        if self.stream.isatty():
            self.stream.write("\r" + line.ljust(self.width + 40) + ("\n" if self.done == self.total else ""))
        else:
            self.stream.write(line + "\n")
        self.stream.flush()


def switch_parameters(stage):
    return {
        "swg_w": stage.swg.w, "swg_l": stage.swg.l, "swg_boost": int(stage.swg.boosted),
        "swi_w": stage.swi.w, "swi_l": stage.swi.l, "swi_boost": int(stage.swi.boosted),
        "vcm1": stage.summing_common_mode, "vcm": stage.common_mode, "vtop": stage.common_mode + stage.vref / 2,
        "vsb_fit": VSB_FIT, "vgs_step": VGS_STEP,
    }


def network_parameters(stage, mode, t_stop, t_start=0.0):
    return {
        **switch_parameters(stage),
        "threshold": 2 * stage.threshold, "cs": stage.sampling_capacitance,
        "t_step": STEP_TIME, "t_edge": STEP_EDGE, "step": STEP if mode == "step" else 0.0,
        "amplitude": stage.full_scale if mode == "sine" else 0.0, "fin": stage.max_input_frequency,
        "t_start": t_start, "t_stop": t_stop,
    }


def sine_timing(stage, tau):
    """Sampling instant at a fall of p1e and start of the sine, half a sine period (plus whole periods) before it."""
    fin = stage.max_input_frequency
    half = 0.5 / fin
    extra = math.ceil(max(0.0, SINE_TIME_CONSTANTS * tau - half) * fin)
    lead = half + extra / fin
    periods = math.ceil(max(0.0, lead - stage.clocks.p1e_fall) / stage.period - 1e-9)
    sample = stage.clocks.p1e_fall + periods * stage.period
    return sample, sample - lead


def switch_models(stage, corner, figures):
    setting = spice.corner(corner)
    vdd = setting.vdd
    swg_model = fit_hand_model(figures["swg_g_full"], figures["swg_g_low"], figures["swg_g_fit"], vdd)
    swi_model = fit_hand_model(figures["swi_g_full"], figures["swi_g_low"], figures["swi_g_fit"], vdd)
    vcm1, vcm = stage.summing_common_mode, stage.common_mode
    swg_vgs = vdd + (vcm1 if stage.swg.boosted else 0.0) - vcm1
    swi_vgs = vdd + (vcm if stage.swi.boosted else 0.0) - vcm
    top = vcm + stage.vref / 2
    swi_top_vgs = vdd + (top if stage.swi.boosted else 0.0) - top
    return {
        "swg_vgs": swg_vgs, "swi_vgs": swi_vgs, "swi_top_vgs": swi_top_vgs,
        "r_swg_formula": swg_model.resistance(swg_vgs, vcm1),
        "r_swi_formula": swi_model.resistance(swi_vgs, vcm),
    }


def corner_models(stage, corner, switch, preamp):
    """Operating-point models of one corner, and the refusals of the stage at that corner."""
    setting = spice.corner(corner)
    models = switch_models(stage, corner, switch)
    refusals = [
        check_overdrive("swg", corner, models["swg_vgs"], switch["swg_vth"]),
        check_overdrive("swi", corner, models["swi_vgs"], switch["swi_vth"]),
        check_overdrive("swi_top", corner, models["swi_top_vgs"], switch["swi_top_vth"]),
    ]
    failed = [check for check in refusals if not check.passed]
    if failed:
        return None, failed

    r_swg = positive_resistance("R_SWG from .op", corner, switch["swg_r_op"])
    r_swi = positive_resistance("R_SWI from .op", corner, switch["swi_r_op"])
    positive_resistance("R_SWG from the hand formula", corner, models["r_swg_formula"])
    positive_resistance("R_SWI from the hand formula", corner, models["r_swi_formula"])
    r_input = positive_resistance("input switch from .op", corner, reciprocal(preamp["input_g"]))
    r_autozero = positive_resistance("auto-zero switch from .op", corner, reciprocal(preamp["az_g"]))
    z_model = positive_resistance("preamplifier impedance from .op", corner, preamp_impedance(
        preamp["pair_gm"], preamp["pair_gds"], preamp["load_gm"], preamp["load_gds"], preamp["bleed_gds"], preamp["az_g"]))
    z_ac = positive_resistance("preamplifier impedance from .ac", corner, reciprocal(preamp["ac_g"]))
    c_summing = preamp["ac_c"]
    if not math.isfinite(c_summing) or c_summing <= 0:
        raise ApertureError(f"summing-node capacitance from .ac at {corner} is {c_summing:.4g} F; it must be positive")

    tau_mdac_model = stage.sampling_capacitance * (r_swg + r_swi)
    result = CornerResult(
        corner=corner, vdd=setting.vdd, temp=setting.temp,
        r_swg_op=r_swg, r_swg_formula=models["r_swg_formula"], r_swi_op=r_swi, r_swi_formula=models["r_swi_formula"],
        swg_overdrive=refusals[0].value, swi_overdrive=refusals[1].value, swi_top_overdrive=refusals[2].value,
        r_input=r_input, r_autozero=r_autozero, z_preamp_model=z_model, z_preamp_ac=z_ac, c_summing=c_summing,
        tau_autozero=autozero_tau(c_summing, r_autozero, preamp["pair_gm"], preamp["load_gm"]),
        tau_mdac_model=tau_mdac_model,
    )
    stage_checks = [
        check_fin_tau(corner, stage.max_input_frequency, tau_mdac_model),
        check_settling(corner, tau_mdac_model, stage.track_time),
    ]
    return result, [check for check in stage_checks if not check.passed]


def finish_corner(stage, result, step_waves, sine_waves, sample_time):
    """Step and sine figures of one corner from the two network runs."""
    name = result.corner
    time, mdac, comparator = network_charges(step_waves)
    start = STEP_TIME + STEP_EDGE / 2
    mdac_step = step_response(time, mdac, start, STEP, f"MDAC network at {name}")
    comparator_step = step_response(time, comparator, start, STEP, f"comparator network at {name}")
    result.tau_mdac = mdac_step.tau
    result.tau_comparator = comparator_step.tau
    result.c_input = comparator_step.gain
    result.tau_comparator_model = comparator_step.gain * result.r_input + result.c_summing * result.z_preamp_model
    result.epsilon = (comparator_step.tau - mdac_step.tau) / mdac_step.tau
    result.fin_tau = stage.max_input_frequency * mdac_step.tau
    result.error_eq2 = aperture_error(stage.full_scale, stage.max_input_frequency, mdac_step.tau, result.epsilon)

    time, mdac, comparator = network_charges(sine_waves)
    mdac_sample = interpolate(time, mdac, sample_time) / mdac_step.gain
    comparator_sample = interpolate(time, comparator, sample_time) / comparator_step.gain
    result.error_sine = comparator_sample - mdac_sample
    return [
        check_autozero(name, result.tau_autozero, stage.track_time),
        check_share(name, result.error_eq2, stage.aperture_share),
        check_sine(name, result.error_sine, result.error_eq2),
    ] + ([check_epsilon(name, result.epsilon, stage.epsilon_bound)] if name == "tt" else [])


@dataclass
class Study:
    rows: list
    checks: list


def run_study(stage, netlist, folder, jobs, progress_stream=None, corners=None):
    corners = list(corners or [setting.name for setting in spice.corners()])
    # The MDAC's sampling capacitors are ideal in these decks, so the resistor and capacitor corners are left out.
    # They would move the comparator's MIM capacitors alone and show a mismatch that a MIM-built MDAC would not have.
    settings = {name: replace(spice.corner(name), res=None, cap=None) for name in corners}
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ApertureError(f"no netlist at {netlist}")
    for deck in (SWITCH_DECK, PREAMP_DECK, NETWORKS_DECK):
        if not Path(deck).is_file():
            raise ApertureError(f"no deck at {deck}")
    ammeters = ammeter_netlist(netlist.read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ammeter_path = folder / "comparator_ammeters.spice"
    ammeter_path.write_text(ammeters)

    progress = Progress(4 * len(corners), progress_stream)
    first = []
    for corner in corners:
        first.append((f"{corner} switches", lambda c=corner: spice.run(
            SWITCH_DECK, settings[c], folder / f"{c}_switch", netlist, parameters=switch_parameters(stage))))
        first.append((f"{corner} preamplifier", lambda c=corner: spice.run(
            PREAMP_DECK, settings[c], folder / f"{c}_preamp", netlist, flat=True,
            parameters={"vcm": stage.common_mode, "threshold": 2 * stage.threshold, "f_ac": AC_FREQUENCY})))
    figures = spice.run_parallel(first, jobs, progress)

    rows, refusals = [], []
    for corner in corners:
        switch, preamp = figures[f"{corner} switches"], figures[f"{corner} preamplifier"]
        _require(switch, ("swg_r_op", "swi_r_op", "swi_top_r_op", "swg_vth", "swi_vth", "swi_top_vth",
                          "swg_g_full", "swg_g_low", "swg_g_fit", "swi_g_full", "swi_g_low", "swi_g_fit"), SWITCH_DECK, corner)
        _require(preamp, ("pair_gm", "pair_gds", "load_gm", "load_gds", "bleed_gds", "az_g", "input_g", "ac_g", "ac_c"),
                 PREAMP_DECK, corner)
        row, failed = corner_models(stage, corner, switch, preamp)
        refusals += failed
        if row is not None:
            rows.append(row)
    if refusals:
        raise Refused([f"stage refused at {check.corner}: {check.text}" for check in refusals])

    second, timing = [], {}
    for row in rows:
        longest = max(row.tau_mdac_model, row.c_summing * (row.r_input + row.z_preamp_model))
        step_stop = STEP_TIME + max(200e-9, STEP_TIME_CONSTANTS * longest)
        timing[row.corner] = sine_timing(stage, longest)
        sample, start = timing[row.corner]
        second.append((f"{row.corner} step", lambda r=row, s=step_stop: spice.run(
            NETWORKS_DECK, settings[r.corner], folder / f"{r.corner}_step", ammeter_path,
            parameters=network_parameters(stage, "step", s))))
        second.append((f"{row.corner} sine", lambda r=row, a=sample, b=start: spice.run(
            NETWORKS_DECK, settings[r.corner], folder / f"{r.corner}_sine", ammeter_path,
            parameters=network_parameters(stage, "sine", a, b))))
    spice.run_parallel(second, jobs, progress)

    checks = []
    for row in rows:
        step_waves = read_waves(folder / f"{row.corner}_step" / "waves.txt")
        sine_waves = read_waves(folder / f"{row.corner}_sine" / "waves.txt")
        checks += finish_corner(stage, row, step_waves, sine_waves, timing[row.corner][0])
    return Study(rows, checks)


def _require(figures, names, deck, corner):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ApertureError(f"{deck} at {corner} printed no {', '.join(missing)}")


PENDING_PREFIX = "release:"


def read_pending(path):
    """Names of the open aperture checks, listed in a pending list as release:aperture:CHECK:CORNER."""
    if path is None:
        return set()
    path = Path(path)
    if not path.is_file():
        raise ApertureError(f"no pending list at {path}")
    keys = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith(PENDING_PREFIX + "aperture:"):
            keys.add(fields[0][len(PENDING_PREFIX):])
    return keys


def judge(checks, pending):
    """Lines of the verdict and whether the study passes: a miss passes only when listed, a listed row must miss."""
    lines, passed = [], True
    names = {check.name for check in checks}
    for check in checks:
        if check.passed:
            state = "pass"
            if check.name in pending:
                state = "FAIL (listed as open but passes; remove the row)"
                passed = False
        elif check.name in pending:
            state = "open (pending)"
        else:
            state = "FAIL"
            passed = False
        lines.append(f"{check.name}: {state}: {check.text}")
    for key in sorted(pending - names):
        lines.append(f"{key}: FAIL (listed as open but no such check)")
        passed = False
    return lines, passed


def table(rows, share):
    head = ("corner", "R_SWG op (kΩ)", "R_SWG formula (kΩ)", "R_SWI op (Ω)", "R_SWI formula (Ω)", "Z model (kΩ)",
            "Z .ac (kΩ)", "τ MDAC (ns)", "τ comparator (ns)", "epsilon", "eq. (2) (mV)", "sine (mV)",
            "share (mV)", "10 τ auto-zero (ns)")
    lines = ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head)]
    for row in rows:
        cells = (
            row.corner, f"{row.r_swg_op / 1e3:.2f}", f"{row.r_swg_formula / 1e3:.2f}", f"{row.r_swi_op:.0f}",
            f"{row.r_swi_formula:.0f}", f"{row.z_preamp_model / 1e3:.2f}", f"{row.z_preamp_ac / 1e3:.2f}",
            f"{row.tau_mdac * 1e9:.3f}", f"{row.tau_comparator * 1e9:.3f}", f"{row.epsilon:+.3f}",
            f"{row.error_eq2 * 1e3:+.3f}", f"{row.error_sine * 1e3:+.3f}", f"{share * 1e3:g}",
            f"{AUTOZERO_TIME_CONSTANTS * row.tau_autozero * 1e9:.1f}",
        )
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(asdict(rows[0]))
    header = [name if name not in CSV_UNITS else f"{name}_{CSV_UNITS[name]}" for name in names]
    scratch = path.with_suffix(".csv.tmp")
    with open(scratch, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            values = asdict(row)
            writer.writerow([values[name] if isinstance(values[name], str) else f"{values[name]:.6g}" for name in names])
    os.replace(scratch, path)
