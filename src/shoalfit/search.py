"""The sizing search: Optuna TPE, random search or SciPy differential evolution over a space, kept in an Optuna storage."""

import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import optuna
from optuna.distributions import FloatDistribution, IntDistribution
from optuna.storages import RDBStorage
from optuna.trial import TrialState

METHODS = ("tpe", "random", "de")
STARTUP_TRIALS = 10
SEED_STRIDE = 1_000_003
FAILED_VIOLATION = 1e6
PENALTY = 1e3
DIRECTION = "minimize"


class SearchError(RuntimeError):
    pass


class SizeError(RuntimeError):
    pass


@dataclass
class Outcome:
    """What one candidate gave: its objective, one violation per constraint (at most zero when met), and why it failed."""

    value: float | None = None
    violations: list = field(default_factory=list)
    reason: str | None = None
    attributes: dict = field(default_factory=dict)

    @property
    def feasible(self):
        return self.reason is None and all(violation <= 0 for violation in self.violations)

    @property
    def penalised(self):
        if self.reason is not None or self.value is None:
            return FAILED_VIOLATION
        excess = sum(max(0.0, violation) for violation in self.violations)
        return self.value if excess == 0 else PENALTY * (1.0 + excess)


def distributions(variables):
    found = {}
    for variable in variables:
        if variable.integer:
            found[variable.name] = IntDistribution(int(variable.low), int(variable.high), step=int(variable.step))
        else:
            found[variable.name] = FloatDistribution(variable.low, variable.high, step=variable.step)
    return found


def snap(variables, params):
    """Parameters on the space's grid, so that float steps never leave a trailing digit."""
    return {variable.name: variable.value(variable.index(params[variable.name])) for variable in variables}


def storage_url(storage, folder):
    if storage:
        return storage
    path = Path(folder).resolve() / "comparator.db"
    path.parent.mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{path}"


def open_storage(url, attempts=5):
    # Workers started together race to create the tables, and the losers fail on what the winner made,
    # so the storage is opened again a few times before the error stands.
    for attempt in range(attempts):
        try:
            return RDBStorage(url)
        except Exception as error:
            if attempt + 1 == attempts:
                raise SearchError(f"cannot open the study storage {url}: {error}") from None


def sampler_for(method, seed, number):
    """A sampler seeded from the study's seed and the trial number, so that a resumed study draws what a straight run would."""
    trial_seed = (seed * SEED_STRIDE + number) % 2**32
    if method == "tpe":
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.samplers.TPESampler(seed=trial_seed, n_startup_trials=STARTUP_TRIALS, multivariate=True)
    if method in ("random", "de"):
        return optuna.samplers.RandomSampler(seed=trial_seed)
    raise SearchError(f"unknown method {method!r}; known: {', '.join(METHODS)}")


def load(storage, name, method, seed, number):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        study = optuna.create_study(storage=storage, study_name=name, direction=DIRECTION, load_if_exists=True,
                                    sampler=sampler_for(method, seed, number))
    # one attribute for both, so that a second worker never reads one without the other
    recorded = study.user_attrs.get("search")
    if recorded is None:
        study.set_user_attr("search", {"method": method, "seed": seed})
    elif recorded != {"method": method, "seed": seed}:
        raise SearchError(f"study {name} was run with --method {recorded.get('method')} --seed {recorded.get('seed')}; "
                          "give another --study name to change either")
    return study


def counted(study):
    """Finished trials; a trial left running by a stopped worker is not counted, so a resumed search runs one more."""
    return study.get_trials(deepcopy=False, states=(TrialState.COMPLETE, TrialState.FAIL))


def record(study, trial, outcome):
    violations = [float(violation) for violation in outcome.violations] or [FAILED_VIOLATION]
    trial.set_user_attr("feasible", outcome.feasible)
    trial.set_user_attr("violations", violations)
    for index, violation in enumerate(violations):
        trial.set_constraint(f"c{index:03d}", violation)
    for key, value in outcome.attributes.items():
        trial.set_user_attr(key, value)
    if outcome.reason is not None or outcome.value is None:
        trial.set_user_attr("reason", outcome.reason or "no objective")
        study.tell(trial, state=TrialState.FAIL)
    else:
        study.tell(trial, outcome.value)


def run_trial(storage, name, method, seed, variables, evaluate, params=None):
    number = len(load(storage, name, method, seed, 0).get_trials(deepcopy=False))
    study = load(storage, name, method, seed, number)
    if params is not None:
        study.enqueue_trial(params, skip_if_exists=False)
    trial = study.ask(distributions(variables))
    values = snap(variables, trial.params)
    try:
        outcome = evaluate(values, trial.number)
    except BaseException:
        study.tell(trial, state=TrialState.FAIL)
        raise
    record(study, trial, outcome)
    return trial.number, outcome


class BudgetSpent(Exception):
    pass


def cached_outcome(study, values):
    for trial in study.get_trials(deepcopy=False, states=(TrialState.COMPLETE, TrialState.FAIL)):
        if trial.params == values:
            violations = trial.user_attrs.get("violations", [FAILED_VIOLATION])
            value = trial.value if trial.state == TrialState.COMPLETE else None
            return Outcome(value, violations, trial.user_attrs.get("reason"))
    return None


def run(storage, name, method, seed, trials, variables, evaluate, report=None, start=None):
    """Run trials until the study holds `trials` of them; a study that already does is left as it is.
    A start point, when given, is the first trial of a new study."""
    if trials < 1:
        raise SearchError(f"the budget must be at least one trial, got {trials}")
    report = report or (lambda number, outcome: None)
    fresh = not load(storage, name, method, seed, 0).get_trials(deepcopy=False)
    if method != "de":
        if start is not None and fresh:
            report(*run_trial(storage, name, method, seed, variables, evaluate, params=start))
        while len(counted(load(storage, name, method, seed, 0))) < trials:
            report(*run_trial(storage, name, method, seed, variables, evaluate))
        return load(storage, name, method, seed, 0)

    from scipy.optimize import differential_evolution

    def objective(indices):
        values = {variable.name: variable.value(int(round(index))) for variable, index in zip(variables, indices)}
        study = load(storage, name, method, seed, 0)
        outcome = cached_outcome(study, values)
        if outcome is None:
            if len(counted(study)) >= trials:
                raise BudgetSpent()
            report(*run_trial(storage, name, method, seed, variables, evaluate, params=values))
            outcome = cached_outcome(load(storage, name, method, seed, 0), values)
        return outcome.penalised

    # DE walks the grid indices, so a resumed run repeats its draws and finds them in the study
    bounds = [(0, variable.count - 1) for variable in variables]
    first = None if start is None else [variable.index(start[variable.name]) for variable in variables]
    try:
        differential_evolution(objective, bounds, integrality=[True] * len(variables), seed=seed, popsize=1,
                               maxiter=10**6, tol=0, atol=0, polish=False, init="latinhypercube",
                               updating="immediate", x0=first)
    except BudgetSpent:
        pass
    return load(storage, name, method, seed, 0)


@dataclass(frozen=True)
class Ranked:
    number: int
    feasible: bool
    value: float | None
    excess: float
    params: dict
    attributes: dict


def ranked(study):
    """Finished trials, feasible ones first by objective, then the rest by their summed violation."""
    found = []
    for trial in study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)):
        violations = trial.user_attrs.get("violations", [FAILED_VIOLATION])
        excess = sum(max(0.0, violation) for violation in violations)
        feasible = bool(trial.user_attrs.get("feasible")) and excess == 0
        found.append(Ranked(trial.number, feasible, trial.value, excess, dict(trial.params), dict(trial.user_attrs)))
    return sorted(found, key=lambda entry: (not entry.feasible, entry.value if entry.feasible else entry.excess, entry.number))


def first_feasible(study):
    numbers = [entry.number for entry in ranked(study) if entry.feasible]
    return min(numbers) if numbers else None


def failures(study):
    return [(trial.number, trial.user_attrs.get("reason", "")) for trial in study.get_trials(deepcopy=False, states=(TrialState.FAIL,))]


def plots(study, folder, name):
    """The search history and the most influential variables as PNG; returns the files written and the reasons for any not drawn."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from optuna.visualization import matplotlib as optuna_plots

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written, missing = [], []
    for kind, draw in (("history", optuna_plots.plot_optimization_history),
                       ("importance", optuna_plots.plot_param_importances)):
        path = folder / f"{name}_{kind}.png"
        path.unlink(missing_ok=True)
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                axes = draw(study)
                axes.figure.set_size_inches(9, 6)
                axes.figure.tight_layout()
                axes.figure.savefig(path, dpi=100)
            written.append(path)
        except (ValueError, RuntimeError, ZeroDivisionError) as error:
            missing.append(f"{path.name}: {error}")
        finally:
            pyplot.close("all")
    return written, missing


def is_finite(value):
    return value is not None and math.isfinite(value)
