"""The sizing search: Optuna TPE, random search or SciPy differential evolution over a space, kept in an Optuna storage."""

import math
import os
import signal
import socket
import threading
import time
import warnings
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import optuna
from optuna.distributions import FloatDistribution, IntDistribution
from optuna.samplers import BaseSampler
from optuna.storages import RDBStorage
from optuna.trial import TrialState

from shoalfit import claims

METHODS = ("tpe", "random", "de")
STARTUP_TRIALS = 10
SEED_STRIDE = 1_000_003
FAILED_VIOLATION = 1e6
PENALTY = 1e3
DIRECTION = "minimize"
INTERRUPTED = "interrupted"
REPEAT = "repeat_of"
WORKER = "worker"
MAX_WORKERS = 64
REPEATS_IN_A_ROW = 200
PARAM_POLLS = 50
HOLDER_POLLS = 36000
POLL_SECONDS = 0.1


class SearchError(RuntimeError):
    pass


class SizeError(RuntimeError):
    pass


class Interrupted(BaseException):
    """SIGTERM during a search, raised like KeyboardInterrupt."""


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


def sampler_for(method, seed, position):
    """A sampler seeded from the study's seed and the trial's position, so that a resumed study draws what a straight
    run would."""
    trial_seed = (seed * SEED_STRIDE + position) % 2**32
    if method == "tpe":
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.samplers.TPESampler(seed=trial_seed, n_startup_trials=STARTUP_TRIALS, multivariate=True)
    if method in ("random", "de"):
        return optuna.samplers.RandomSampler(seed=trial_seed)
    raise SearchError(f"unknown method {method!r}; known: {', '.join(METHODS)}")


class TrialSeeded(BaseSampler):
    """A fresh sampler for every trial, seeded from its position: the trial number less the interrupted trials before
    it. Trial numbers are unique in a study, so two workers that ask at the same time draw with different seeds."""

    def __init__(self, method, seed):
        self.method, self.seed = method, seed
        self.inner = sampler_for(method, seed, 0)

    def before_trial(self, study, trial):
        lost = sum(1 for other in study.get_trials(deepcopy=False) if other.number < trial.number and interrupted(other))
        self.inner = sampler_for(self.method, self.seed, trial.number - lost)
        self.inner.before_trial(study, trial)

    def infer_relative_search_space(self, study, trial):
        return self.inner.infer_relative_search_space(study, trial)

    def sample_relative(self, study, trial, search_space):
        return self.inner.sample_relative(study, trial, search_space)

    def sample_independent(self, study, trial, param_name, param_distribution):
        return self.inner.sample_independent(study, trial, param_name, param_distribution)

    def after_trial(self, study, trial, state, values):
        self.inner.after_trial(study, trial, state, values)


def changed_sources(recorded, sources):
    """The files whose digest differs between a study's record and the checkout, as sorted lines."""
    recorded = recorded if isinstance(recorded, dict) else {}
    lines = []
    for path in sorted(set(recorded) | set(sources)):
        if path not in sources:
            lines.append(f"{path} (gone from the checkout)")
        elif path not in recorded:
            lines.append(f"{path} (not in the study's record)")
        elif recorded[path] != sources[path]:
            lines.append(path)
    return lines


def load(storage, name, method, seed, sources=None):
    """The study, made with its method, seed and the digest of each source file when new. A study made with another
    method or seed is refused, and so is one whose sources differ from the given ones, because its trials were drawn
    and simulated by other files."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        study = optuna.create_study(storage=storage, study_name=name, direction=DIRECTION, load_if_exists=True,
                                    sampler=TrialSeeded(method, seed))
    # one attribute for all, so that a second worker never reads one part without the others
    recorded = study.user_attrs.get("search")
    if recorded is None:
        record = {"method": method, "seed": seed}
        if sources is not None:
            record["sources"] = dict(sources)
        study.set_user_attr("search", record)
        return study
    if (recorded.get("method"), recorded.get("seed")) != (method, seed):
        raise SearchError(f"study {name} was run with --method {recorded.get('method')} --seed {recorded.get('seed')}; "
                          "give another --study name to change either")
    if sources is not None:
        changed = changed_sources(recorded.get("sources"), sources)
        if changed:
            raise SearchError(f"study {name} was drawn and simulated by other sources; changed since: "
                              f"{', '.join(changed)}; give another --study name to start afresh")
    return study


# workers

def started(pid):
    """The start time of a process in clock ticks since boot, or None when it is gone or can not be read."""
    try:
        fields = Path(f"/proc/{int(pid)}/stat").read_text().rsplit(")", 1)[1].split()
        return int(fields[19])
    except (OSError, ValueError, TypeError, IndexError):
        return None


def identity():
    return {"host": socket.gethostname(), "pid": os.getpid(), "start": started(os.getpid())}


def dead(worker):
    """True only for a worker of this machine whose process has ended; a worker elsewhere can not be judged."""
    if not isinstance(worker, dict) or worker.get("host") != socket.gethostname() or worker.get("start") is None:
        return False
    return started(worker.get("pid")) != worker["start"]


@contextmanager
def terminated_as_interrupt():
    """SIGTERM raises Interrupted in the main thread while a search runs, so that its trial is left to run again."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    def raise_interrupt(number, frame):
        raise Interrupted(f"signal {number}")

    previous = signal.signal(signal.SIGTERM, raise_interrupt)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, previous)


# trials

def interrupted(trial):
    return trial.state == TrialState.FAIL and bool(trial.user_attrs.get(INTERRUPTED))


def repeated(trial):
    return trial.state == TrialState.FAIL and REPEAT in trial.user_attrs


def evaluated(trial):
    """A trial whose candidate ran to an outcome: complete, or failed with its reason."""
    return trial.state == TrialState.COMPLETE or (trial.state == TrialState.FAIL and not interrupted(trial)
                                                   and not repeated(trial))


def holds(trial):
    return evaluated(trial) or trial.state in (TrialState.RUNNING, TrialState.WAITING)


def params_of(trial):
    return trial.system_attrs.get("fixed_params", trial.params) if trial.state == TrialState.WAITING else trial.params


def grid_point(variables, params):
    """The grid point of a full set of parameters, or None for a trial whose parameters are not all written yet."""
    if any(variable.name not in params for variable in variables):
        return None
    return snap(variables, params)


def is_held(study, variables, point):
    return any(holds(trial) and grid_point(variables, params_of(trial)) == point for trial in study.get_trials(deepcopy=False))


def counted(study):
    """Trials that ran to an outcome; interrupted trials and repeats of a held grid point are not counted."""
    return [trial for trial in study.get_trials(deepcopy=False) if evaluated(trial)]


def running(study):
    return study.get_trials(deepcopy=False, states=(TrialState.RUNNING,))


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


def holder(study, number, variables, values):
    """The lowest-numbered other trial that holds the same grid point, waiting a fixed number of polls for lower
    trials whose parameters are still being written."""
    for poll in range(PARAM_POLLS):
        unwritten = False
        for other in sorted(study.get_trials(deepcopy=False), key=lambda trial: trial.number):
            if other.number >= number or not holds(other):
                continue
            point = grid_point(variables, params_of(other))
            if point is None:
                unwritten = unwritten or other.state == TrialState.RUNNING
            elif point == values:
                return other.number
        if not unwritten:
            return None
        time.sleep(POLL_SECONDS)
    return None


def recover(study, variables, queue=True):
    """Trials left running by a dead worker of this machine are marked interrupted, and every interrupted grid point
    that no trial holds is queued to run again."""
    storage = study._storage
    for trial in running(study):
        if dead(trial.user_attrs.get(WORKER)):
            try:
                storage.set_trial_user_attr(trial._trial_id, INTERRUPTED, True)
                storage.set_trial_state_values(trial._trial_id, TrialState.FAIL)
            except optuna.exceptions.UpdateFinishedTrialError:
                pass
    if not queue:
        return
    for trial in sorted(study.get_trials(deepcopy=False), key=lambda trial: trial.number):
        point = grid_point(variables, trial.params) if interrupted(trial) else None
        if point is not None and not is_held(study, variables, point):
            study.enqueue_trial(point, skip_if_exists=False)


def ask_at(study, variables, params):
    """A running trial at given parameters, made directly rather than through the queue, which any worker pops."""
    template = optuna.trial.create_trial(state=TrialState.RUNNING, params=snap(variables, params),
                                         distributions=distributions(variables))
    return optuna.trial.Trial(study, study._storage.create_new_trial(study._study_id, template_trial=template))


def run_trial(storage, name, method, seed, variables, evaluate, params=None):
    """Ask for a trial and run its candidate. A grid point that a lower-numbered trial holds is not run again: the
    trial is kept as a repeat of that one, and no outcome is returned. No outcome is returned either for a trial that
    another worker has claimed, which that worker runs and records."""
    study = load(storage, name, method, seed)
    trial = study.ask(distributions(variables)) if params is None else ask_at(study, variables, params)
    # SQLite locks no row, so two workers can pop the same queued trial; the one that claims it first runs it
    if not claims.claim(storage, name, f"trial {trial.number}", identity(), dead):
        return trial.number, None
    trial.set_user_attr(WORKER, identity())
    values = snap(variables, trial.params)
    earlier = holder(study, trial.number, variables, values)
    if earlier is not None:
        trial.set_user_attr(REPEAT, earlier)
        study.tell(trial, state=TrialState.FAIL)
        return trial.number, None
    try:
        outcome = evaluate(values, trial.number)
    except (KeyboardInterrupt, Interrupted, SystemExit):
        trial.set_user_attr(INTERRUPTED, True)
        study.tell(trial, state=TrialState.FAIL)
        raise
    except BaseException as error:
        trial.set_user_attr("reason", f"{type(error).__name__}: {error}")
        study.tell(trial, state=TrialState.FAIL)
        raise
    record(study, trial, outcome)
    return trial.number, outcome


class BudgetSpent(Exception):
    pass


def outcome_of(trial):
    violations = trial.user_attrs.get("violations", [FAILED_VIOLATION])
    value = trial.value if trial.state == TrialState.COMPLETE else None
    return Outcome(value, violations, trial.user_attrs.get("reason"))


def cached_outcome(study, variables, values):
    for trial in study.get_trials(deepcopy=False):
        if evaluated(trial) and grid_point(variables, trial.params) == values:
            return outcome_of(trial)
    return None


def awaited_outcome(storage, name, method, seed, variables, values):
    """The outcome of a grid point that another worker runs, once it has one; None when that worker's trial was
    interrupted, so that the point is run here."""
    for poll in range(HOLDER_POLLS):
        study = load(storage, name, method, seed)
        outcome = cached_outcome(study, variables, values)
        if outcome is not None:
            return outcome
        if not is_held(study, variables, values):
            return None
        time.sleep(POLL_SECONDS)
    raise SearchError(f"no outcome for {values} after {HOLDER_POLLS} polls of the worker that runs it")


def once(storage, name, method, seed, key, compute):
    """The study's stored result under key, computed by one worker only while the others wait for it."""
    for poll in range(HOLDER_POLLS):
        study = load(storage, name, method, seed)
        if key in study.user_attrs:
            return study.user_attrs[key]
        if claims.claim(storage, name, key, identity(), dead):
            try:
                # another worker may have stored it between the look and the claim
                if key not in load(storage, name, method, seed).user_attrs:
                    study.set_user_attr(key, compute())
                return load(storage, name, method, seed).user_attrs[key]
            finally:
                claims.release(storage, name, key, identity())
        time.sleep(POLL_SECONDS)
    raise SearchError(f"study {name}: no {key} after {HOLDER_POLLS} polls of the worker that computes it")


def spent(study, trials):
    return len(counted(study)) + len(running(study)) >= trials


def worker_number(storage, name):
    """The lowest worker number that no live worker of the study holds, claimed until the search ends."""
    for number in range(MAX_WORKERS):
        if claims.claim(storage, name, f"worker:{number}", identity(), dead):
            return number
    raise SearchError(f"study {name}: {MAX_WORKERS} workers already hold a worker number")


def run(storage, name, method, seed, trials, variables, evaluate, report=None, start=None):
    """Run trials until the study holds `trials` of them; a study that already does is left as it is.
    A start point, when given, is the first trial of a new study."""
    if trials < 1:
        raise SearchError(f"the budget must be at least one trial, got {trials}")
    report = report or (lambda number, outcome: None)
    with terminated_as_interrupt():
        recover(load(storage, name, method, seed), variables, queue=method != "de")
        if method != "de":
            return run_sampled(storage, name, method, seed, trials, variables, evaluate, report, start)
        number = worker_number(storage, name)
        try:
            return run_evolution(storage, name, method, seed, trials, variables, evaluate, report, start, number)
        finally:
            claims.release(storage, name, f"worker:{number}", identity())


def run_sampled(storage, name, method, seed, trials, variables, evaluate, report, start):
    study = load(storage, name, method, seed)
    if start is not None:
        point = snap(variables, start)
        if not is_held(study, variables, point):
            study.enqueue_trial(point, skip_if_exists=False)
    repeats = 0
    while not spent(load(storage, name, method, seed), trials):
        number, outcome = run_trial(storage, name, method, seed, variables, evaluate)
        if outcome is None:
            repeats += 1
            if repeats >= REPEATS_IN_A_ROW:
                raise SearchError(f"study {name}: {repeats} draws in a row hit grid points already held; "
                                  "the space may be exhausted")
            continue
        repeats = 0
        report(number, outcome)
    return load(storage, name, method, seed)


def run_evolution(storage, name, method, seed, trials, variables, evaluate, report, start, worker):
    from scipy.optimize import differential_evolution

    def objective(indices):
        values = {variable.name: variable.value(int(round(index))) for variable, index in zip(variables, indices)}
        while True:
            outcome = awaited_outcome(storage, name, method, seed, variables, values)
            if outcome is not None:
                return outcome.penalised
            if spent(load(storage, name, method, seed), trials):
                raise BudgetSpent()
            number, outcome = run_trial(storage, name, method, seed, variables, evaluate, params=values)
            if outcome is not None:
                report(number, outcome)

    # DE walks the grid indices, so a resumed run repeats its draws and finds them in the study; a second worker
    # walks from a seed of its own
    bounds = [(0, variable.count - 1) for variable in variables]
    first = None if start is None else [variable.index(start[variable.name]) for variable in variables]
    evolution_seed = seed if worker == 0 else (seed * SEED_STRIDE + worker) % 2**32
    try:
        differential_evolution(objective, bounds, integrality=[True] * len(variables), seed=evolution_seed, popsize=1,
                               maxiter=10**6, tol=0, atol=0, polish=False, init="latinhypercube",
                               updating="immediate", x0=first)
    except BudgetSpent:
        pass
    return load(storage, name, method, seed)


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
    """Trials whose candidate failed, with the reason; interrupted trials and repeats are not failures."""
    return [(trial.number, trial.user_attrs.get("reason", "")) for trial in study.get_trials(deepcopy=False, states=(TrialState.FAIL,))
            if evaluated(trial)]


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
