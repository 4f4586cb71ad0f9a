"""shoalfit size: the comparator's search, its mismatch confirmation, summary, plots and written sizing."""

import shutil
import sys
from pathlib import Path

from shoalfit import candidate, clocks, comparator, search, spice
from shoalfit.aperture import Progress
from shoalfit.comparator import Constraint
from shoalfit.search import SizeError
from shoalfit.sizing import load_sizing, sizing_text
from shoalfit.space import SpaceError, load_space
from shoalfit.stage import load_stage

CONSTRAINT_FIELDS = ("key", "corner", "value", "limit", "sense", "unit", "about")


def as_record(constraint):
    return {name: getattr(constraint, name) for name in CONSTRAINT_FIELDS}


def from_record(record):
    return Constraint(**{name: record[name] for name in CONSTRAINT_FIELDS})


def evaluator(space, stage, folder, corners, tau_mdac, jobs, limits=None):
    def evaluate(values, number):
        groups = space.groups(values)
        t_pre = space.t_pre(values)
        run_folder = Path(folder) / f"trial_{number}"
        result = candidate.evaluate(groups, t_pre, stage, run_folder, corners, tau_mdac, jobs, limits,
                                    margins=stage.margin_corners)
        attributes = {
            "constraints": [as_record(constraint) for constraint in result.constraints],
            "figures": {corner: {name: float(value) for name, value in figures.items()}
                        for corner, figures in result.figures.items()},
        }
        attributes["seconds"] = {step: round(seconds, 3) for step, seconds in result.seconds.items()}
        if result.area_um2 is not None:
            attributes["area_um2"] = float(result.area_um2)
        if result.reason is not None:
            return search.Outcome(reason=result.reason, attributes=attributes)
        # a candidate stopped before its first run has no supply current to score
        if result.objective is None:
            missed = [constraint for constraint in result.constraints if not constraint.met and constraint.key != "unrun"]
            reason = "; ".join(f"{constraint.key}: {number_text(constraint.value, constraint.unit)} above the limit of "
                               f"{number_text(constraint.limit, constraint.unit)}" for constraint in missed)
            return search.Outcome(reason=reason or "stopped before its first run", attributes=attributes)
        # waveforms are read by now and take most of the disk
        for waves in run_folder.glob("*/kickback.txt"):
            waves.unlink()
        return search.Outcome(result.objective, [constraint.violation for constraint in result.constraints], None,
                              attributes)
    return evaluate


def describe(number, outcome):
    if outcome.reason is not None:
        return f"trial {number}: failed, {outcome.reason.splitlines()[0][:120]}"
    constraints = [from_record(record) for record in outcome.attributes.get("constraints", [])]
    missed = [constraint for constraint in constraints if not constraint.met and constraint.key != "unrun"]
    if not missed:
        return f"trial {number}: feasible, supply {outcome.value:.3g} uA"
    worst = max(missed, key=lambda constraint: constraint.violation)
    left = sum(int(constraint.value) for constraint in constraints if constraint.key == "unrun")
    return (f"trial {number}: {len(missed)} missed, worst {worst.key} {number_text(worst.value, worst.unit)} "
            f"at {worst.corner} (limit {number_text(worst.limit, worst.unit)})"
            + (f", {left} corners not run" if left else ""))


def number_text(value, unit):
    return f"{value:.4g}{(' ' + unit) if unit else ''}"


def summary_table(constraints):
    """One line for each constraint: its worst corner, limit and whether it is met."""
    lines = ["| constraint | worst | corner | limit | met |", "| --- | --- | --- | --- | --- |"]
    for key in comparator.keys(constraints):
        chosen = comparator.worst(constraints, key)
        sense = "at most" if chosen.sense == "max" else "at least"
        lines.append(f"| {key} | {number_text(chosen.value, chosen.unit)} | {chosen.corner} | {sense} "
                     f"{number_text(chosen.limit, chosen.unit)} | {'yes' if chosen.met else 'NO'} |")
    return lines


def confirmation_of(storage, name, arguments, entry, space, stage, folder):
    """The mismatch confirmation of a trial, run once for the study whatever the number of workers."""
    def run():
        result = candidate.confirm(space.groups(entry.params), space.t_pre(entry.params), stage,
                                   Path(folder) / f"trial_{entry.number}_mismatch", arguments.samples, arguments.jobs)
        return {"offsets_mv": result.offsets_mv, "diode_shares": result.diode_shares, "limit_mv": result.limit_mv,
                "reason": result.reason}

    stored = search.once(storage, name, arguments.method, arguments.seed,
                         f"confirmation_{entry.number}_s{arguments.samples}", run)
    return comparator.Confirmation(stored["offsets_mv"], stored["diode_shares"], stored["limit_mv"], stored["reason"])


def time_constants(storage, name, arguments, stage, corners, space, folder):
    """The MDAC's time constant at each corner, run once for the study."""
    def run():
        mdac = Path(folder) / "mdac"
        mdac.mkdir(parents=True, exist_ok=True)
        reference = candidate.render(space.base, mdac, sizing_name=str(arguments.sizing))
        return candidate.mdac_time_constants(stage, corners, mdac, reference, arguments.jobs)

    return search.once(storage, name, arguments.method, arguments.seed, "mdac_time_constants", run)


def main(arguments, out=None):
    out = out or sys.stdout
    stage = load_stage(arguments.stage, arguments.clocks)
    space = load_space(arguments.space, arguments.sizing, stage.max_t_pre)
    if space.variable("t_pre") is None and "t_pre" not in space.fixed:
        raise SizeError(f"{arguments.space}: gives no t_pre, which the benches need")
    if arguments.trials < 1:
        raise SizeError(f"--trials must be at least 1, got {arguments.trials}")
    if arguments.confirm < 0:
        raise SizeError(f"--confirm must not be negative, got {arguments.confirm}")
    if arguments.confirm and arguments.samples < 2:
        raise SizeError(f"--samples must be at least 2 for a confirmation, got {arguments.samples}")
    corners = spice.corners()
    comparator.spec_rows()
    name = arguments.study or f"comparator-{arguments.method}-s{arguments.seed}"
    folder = Path(arguments.folder)
    study_folder = folder / name
    study_folder.mkdir(parents=True, exist_ok=True)
    url = search.storage_url(arguments.storage, folder)
    storage = search.open_storage(url)

    # the study's method, seed and sources are checked before any run
    search.load(storage, name, arguments.method, arguments.seed, sources=candidate.digest())
    tau_mdac = time_constants(storage, name, arguments, stage, corners, space, study_folder)
    evaluate = evaluator(space, stage, study_folder, corners, tau_mdac, arguments.jobs)

    # the sizing file and the t_pre of benches/clocks.sp are the analytic first cut, so a new study starts there
    start = None
    try:
        start = space.values_of(load_sizing(arguments.sizing), stage.clocks.t_pre)
    except SpaceError as error:
        print(f"the study starts without {arguments.sizing}: {error.messages[0]}", file=out)

    study = search.load(storage, name, arguments.method, arguments.seed)
    remaining = max(0, arguments.trials - len(search.counted(study)))
    print(f"study {name} in {url}: {len(search.counted(study))} trials held, {remaining} to run "
          f"({arguments.method}, seed {arguments.seed})", file=out)
    progress = Progress(max(1, remaining))
    study = search.run(storage, name, arguments.method, arguments.seed, arguments.trials, space.variables, evaluate,
                       lambda number, outcome: progress.step(describe(number, outcome)), start)

    entries = search.ranked(study)
    failed = search.failures(study)
    first = search.first_feasible(study)
    print(file=out)
    print(f"trials: {len(search.counted(study))}, completed {len(entries)}, failed {len(failed)}, "
          f"feasible {sum(entry.feasible for entry in entries)}", file=out)
    print(f"first feasible candidate: {'none' if first is None else f'trial {first}, after {first + 1} candidates'}", file=out)
    for number, reason in failed:
        print(f"failed trial {number}: {reason.splitlines()[0] if reason else 'no reason kept'}", file=out)
    typical = candidate.first_corner(corners).name
    simulated = [trial for trial in search.counted(study) if typical in trial.user_attrs.get("figures", {})]
    print(f"candidates that completed the {typical} step: {len(simulated)}", file=out)
    if not simulated:
        raise SizeError(f"study {name}: no candidate completed the {typical} step, so the search has simulated nothing")

    winner, confirmations = None, {}
    for entry in [entry for entry in entries if entry.feasible][:arguments.confirm]:
        confirmations[entry.number] = confirmation_of(storage, name, arguments, entry, space, stage, study_folder)
        if winner is None and confirmations[entry.number].met:
            winner = entry
    shown = winner or (entries[0] if entries else None)
    if shown is None:
        print("no trial completed, so there is no candidate to show", file=out)
        return 0

    constraints = [from_record(record) for record in shown.attributes["constraints"]]
    confirmation = confirmations.get(shown.number)
    if confirmation is not None:
        constraints += confirmation.constraints
    label = "winner" if winner else "no confirmed feasible candidate; least violation"
    print(f"\n{label}: trial {shown.number}, worst supply {shown.value:.4g} uA, t_pre {space.t_pre(shown.params) * 1e9:.0f} ns",
          file=out)
    if confirmation is not None and confirmation.reason is not None:
        print(f"mismatch samples: {confirmation.reason}", file=out)
    elif confirmation is not None:
        low, high = confirmation.spread_mv
        print(f"mismatch samples: {len(confirmation.offsets_mv)}, offset mean {confirmation.mean_mv:+.3f} mV, "
              f"3 sigma {low:+.3f} to {high:+.3f} mV", file=out)
    elif shown.feasible:
        print(f"mismatch samples: none, because --confirm {arguments.confirm} reaches no further", file=out)
    else:
        print("mismatch samples: none, because only feasible candidates are confirmed", file=out)
    for line in summary_table(constraints):
        print(line, file=out)

    written, missing = search.plots(study, folder, name)
    for path in written:
        print(f"plot: {path}", file=out)
    for reason in missing:
        print(f"plot not drawn: {reason}", file=out)

    if winner is None:
        if arguments.write:
            raise SizeError(f"study {name} has no confirmed feasible candidate, so {arguments.sizing} is left as it is")
        return 0
    t_pre = space.t_pre(winner.params)
    comments = [
        f"written by shoalfit size from study {name} ({url}), trial {winner.number}; rerun the search to change it",
        f"t_pre = {t_pre * 1e9:.0f} ns, for tpre in {arguments.clocks}",
    ]
    text = sizing_text(space.groups(winner.params), comments)
    target = folder / f"{name}.toml"
    target.write_text(text)
    print(f"sizing: {target}", file=out)
    if arguments.write:
        try:
            clocks.write_t_pre(t_pre, arguments.clocks)
        except clocks.ClockError as error:
            raise SizeError(f"{error}; {arguments.sizing} is left as it is") from None
        shutil.copyfile(target, arguments.sizing)
        print(f"sizing: {arguments.sizing} replaced", file=out)
        print(f"clocks: tpre = {t_pre * 1e9:.0f} ns written into {arguments.clocks}", file=out)
    return 0
