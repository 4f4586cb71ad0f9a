"""shoalfit size: the comparator's search, its mismatch confirmation, summary, plots and written sizing."""

import shutil
import sys
from pathlib import Path

from shoalfit import comparator, search, spice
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
        result = comparator.evaluate(groups, t_pre, stage, run_folder, corners, tau_mdac, jobs, limits)
        attributes = {
            "constraints": [as_record(constraint) for constraint in result.constraints],
            "figures": {corner: {name: float(value) for name, value in figures.items()}
                        for corner, figures in result.figures.items()},
        }
        if result.reason is not None:
            return search.Outcome(reason=result.reason, attributes=attributes)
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
    missed = [constraint for constraint in constraints if not constraint.met]
    if not missed:
        return f"trial {number}: feasible, supply {outcome.value:.3g} uA"
    worst = max(missed, key=lambda constraint: constraint.violation)
    return (f"trial {number}: {len(missed)} missed, worst {worst.key} {number_text(worst.value, worst.unit)} "
            f"at {worst.corner} (limit {number_text(worst.limit, worst.unit)})")


def number_text(value, unit):
    return f"{value:.4g}{(' ' + unit) if unit else ''}"


def summary_table(constraints, margin=None, margin_name=None):
    """One line for each constraint: its worst corner, limit and whether it is met, with the margin corner beside it."""
    head = "| constraint | worst | corner | limit | met |"
    rule = "| --- | --- | --- | --- | --- |"
    if margin is not None:
        head += f" {margin_name} (gates nothing) |"
        rule += " --- |"
    lines = [head, rule]
    for key in comparator.keys(constraints):
        chosen = comparator.worst(constraints, key)
        sense = "at most" if chosen.sense == "max" else "at least"
        line = (f"| {key} | {number_text(chosen.value, chosen.unit)} | {chosen.corner} | {sense} "
                f"{number_text(chosen.limit, chosen.unit)} | {'yes' if chosen.met else 'NO'} |")
        if margin is not None:
            matching = [constraint for constraint in margin if constraint.key == key]
            if matching:
                other = comparator.worst(matching, key)
                line += f" {number_text(other.value, other.unit)}{'' if other.met else ' (missed)'} |"
            else:
                line += " |"
        lines.append(line)
    return lines


def confirmation_of(study, entry, space, stage, folder, samples, jobs):
    key = f"confirmation_{entry.number}"
    stored = study.user_attrs.get(key)
    if stored is not None and stored.get("samples") == samples:
        result = comparator.Confirmation(stored["offsets_mv"], stored["diode_shares"], stored["limit_mv"], stored["reason"])
    else:
        result = comparator.confirm(space.groups(entry.params), space.t_pre(entry.params), stage,
                                    Path(folder) / f"trial_{entry.number}_mismatch", samples, jobs)
        study.set_user_attr(key, {"samples": samples, "offsets_mv": result.offsets_mv,
                                  "diode_shares": result.diode_shares, "limit_mv": result.limit_mv, "reason": result.reason})
    return result


def main(arguments, out=None):
    out = out or sys.stdout
    stage = load_stage(arguments.stage)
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

    reference = comparator.render_candidate(space.base, study_folder)
    tau_mdac = comparator.mdac_time_constants(stage, corners, study_folder / "mdac", reference, arguments.jobs)
    evaluate = evaluator(space, stage, study_folder, corners, tau_mdac, arguments.jobs)

    # the sizing file and the t_pre of benches/clocks.sp are the analytic first cut, so a new study starts there
    start = None
    try:
        start = space.values_of(load_sizing(arguments.sizing), stage.clocks.t_pre)
    except SpaceError as error:
        print(f"the study starts without {arguments.sizing}: {error.messages[0]}", file=out)

    study = search.load(storage, name, arguments.method, arguments.seed, 0)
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

    winner, confirmations = None, {}
    for entry in entries[:arguments.confirm]:
        confirmations[entry.number] = confirmation_of(study, entry, space, stage, study_folder, arguments.samples,
                                                      arguments.jobs)
        if winner is None and entry.feasible and confirmations[entry.number].met:
            winner = entry
    shown = winner or (entries[0] if entries else None)
    if shown is None:
        print("no trial completed, so there is no candidate to show", file=out)
        return 0

    margin, margin_name = None, None
    if stage.margin_corners:
        margin_taus = comparator.mdac_time_constants(stage, stage.margin_corners, study_folder / "mdac_margin",
                                                     reference, arguments.jobs)
        margin_result = comparator.evaluate(space.groups(shown.params), space.t_pre(shown.params), stage,
                                            study_folder / f"trial_{shown.number}_margin", stage.margin_corners,
                                            margin_taus, arguments.jobs)
        margin_name = ", ".join(setting.name for setting in stage.margin_corners)
        margin = margin_result.constraints
        if margin_result.reason is not None:
            print(f"margin corners {margin_name}: {margin_result.reason}", file=out)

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
    for line in summary_table(constraints, margin, margin_name):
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
    comments = [
        f"written by shoalfit size from study {name} ({url}), trial {winner.number}; rerun the search to change it",
        f"t_pre = {space.t_pre(winner.params) * 1e9:.0f} ns, which benches/clocks.sp must hold",
    ]
    text = sizing_text(space.groups(winner.params), comments)
    target = folder / f"{name}.toml"
    target.write_text(text)
    print(f"sizing: {target}", file=out)
    if arguments.write:
        shutil.copyfile(target, arguments.sizing)
        print(f"sizing: {arguments.sizing} replaced", file=out)
    return 0
