import multiprocessing
import os
import signal
import time
from pathlib import Path

import pytest

from shoalfit import search
from shoalfit.search import Outcome, SearchError
from shoalfit.space import load_space

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def variables():
    return load_space(CASES / "space_small.toml", CASES / "small.toml", 40e-9).variables


# cheap bench: the objective falls with t_pre and the pair width, and the candidate is feasible
# only with enough capacitor and pair area
def cheap(values, number):
    area = values["pair.wf"] * values["pair.nf"]
    objective = 100.0 / values["t_pre"] + area
    violations = [(40.0 - values["cin.side"] ** 2) / 40.0, (4.0 - area) / 4.0]
    return Outcome(objective, violations, None, {"area": area})


def study_in(folder, name, method, seed, trials, variables, evaluate=cheap):
    storage = search.open_storage(search.storage_url(None, folder))
    return search.run(storage, name, method, seed, trials, variables, evaluate)


def params_of(study):
    return [trial.params for trial in sorted(study.trials, key=lambda trial: trial.number)]


@pytest.mark.parametrize("method", search.METHODS)
def test_same_seed_gives_the_same_trials(tmp_path, variables, method):
    first = study_in(tmp_path / "a", "s", method, 3, 12, variables)
    second = study_in(tmp_path / "b", "s", method, 3, 12, variables)
    other = study_in(tmp_path / "c", "s", method, 4, 3, variables)
    assert params_of(first) == params_of(second)
    assert params_of(first)[:3] != params_of(other)
    assert len(first.trials) == 12


def evaluated_params(study):
    """Grid points of the trials that ran, in order, without the trailing digits of float steps."""
    variables = load_space(CASES / "space_small.toml", CASES / "small.toml", 40e-9).variables
    return [search.snap(variables, trial.params) for trial in sorted(search.counted(study), key=lambda trial: trial.number)]


def best_of(study):
    variables = load_space(CASES / "space_small.toml", CASES / "small.toml", 40e-9).variables
    best = search.ranked(study)[0]
    return search.snap(variables, best.params), best.value


@pytest.mark.parametrize("method", search.METHODS)
def test_stopped_and_resumed_study_ends_as_a_straight_run(tmp_path, variables, method):
    straight = study_in(tmp_path / "straight", "s", method, 5, 14, variables)
    study_in(tmp_path / "resumed", "s", method, 5, 6, variables)
    resumed = study_in(tmp_path / "resumed", "s", method, 5, 14, variables)
    assert params_of(resumed) == params_of(straight)
    assert search.ranked(resumed)[0].number == search.ranked(straight)[0].number
    assert search.ranked(resumed)[0].params == search.ranked(straight)[0].params


def interrupting(number, stop):
    """The cheap bench, stopped inside trial `number` by `stop` the first time it gets there."""
    state = {"stopped": False}

    def evaluate(values, trial):
        if trial == number and not state["stopped"]:
            state["stopped"] = True
            stop()
        return cheap(values, trial)
    return evaluate


def keyboard():
    raise KeyboardInterrupt


def terminate():
    os.kill(os.getpid(), signal.SIGTERM)
    raise AssertionError("SIGTERM did not stop the trial")


@pytest.mark.parametrize("method", search.METHODS)
@pytest.mark.parametrize("stop, caught", [(keyboard, KeyboardInterrupt), (terminate, search.Interrupted)])
def test_study_interrupted_inside_a_trial_resumes_as_a_straight_run(tmp_path, variables, method, stop, caught):
    start = {"pair.wf": 2.5, "pair.nf": 2, "cin.side": 6.5, "t_pre": 15}
    straight = search.run(search.open_storage(search.storage_url(None, tmp_path / "straight")), "s", method, 5, 14,
                          variables, cheap, start=start)
    storage = search.open_storage(search.storage_url(None, tmp_path / "resumed"))
    with pytest.raises(caught):
        search.run(storage, "s", method, 5, 14, variables, interrupting(6, stop), start=start)
    stopped = search.load(storage, "s", method, 5)
    assert len(search.counted(stopped)) == 6
    assert [trial.number for trial in stopped.trials if search.interrupted(trial)] == [6]
    resumed = search.run(storage, "s", method, 5, 14, variables, cheap, start=start)
    assert len(search.counted(resumed)) == 14
    assert evaluated_params(resumed) == evaluated_params(straight)
    assert best_of(resumed) == best_of(straight)
    assert search.failures(resumed) == []


def killed_worker(folder, variables, method, number):
    def evaluate(values, trial):
        if trial == number:
            os.kill(os.getpid(), signal.SIGKILL)
        return cheap(values, trial)
    storage = search.open_storage(search.storage_url(None, folder))
    search.run(storage, "s", method, 5, 14, variables, evaluate, start=START)


START = {"pair.wf": 2.5, "pair.nf": 2, "cin.side": 6.5, "t_pre": 15}


@pytest.mark.parametrize("method", search.METHODS)
@pytest.mark.parametrize("number", [0, 6])
def test_trial_left_running_by_a_killed_worker_runs_again(tmp_path, variables, method, number):
    straight = search.run(search.open_storage(search.storage_url(None, tmp_path / "straight")), "s", method, 5, 14,
                          variables, cheap, start=START)
    process = multiprocessing.get_context("spawn").Process(target=killed_worker,
                                                           args=(tmp_path / "resumed", variables, method, number))
    process.start()
    process.join(120)
    assert process.exitcode == -signal.SIGKILL
    storage = search.open_storage(search.storage_url(None, tmp_path / "resumed"))
    left = search.load(storage, "s", method, 5)
    assert [trial.number for trial in left.trials if trial.state.name == "RUNNING"] == [number]
    resumed = search.run(storage, "s", method, 5, 14, variables, cheap, start=START)
    assert evaluated_params(resumed)[0] == START
    assert evaluated_params(resumed) == evaluated_params(straight)
    assert best_of(resumed) == best_of(straight)


def test_a_running_trial_of_a_live_worker_is_left_alone(tmp_path, variables):
    storage = search.open_storage(search.storage_url(None, tmp_path))
    study = search.load(storage, "s", "random", 1)
    trial = study.ask(search.distributions(variables))
    trial.set_user_attr(search.WORKER, search.identity())
    search.recover(search.load(storage, "s", "random", 1), variables)
    assert [trial.state.name for trial in search.load(storage, "s", "random", 1).trials] == ["RUNNING"]


def test_a_queued_trial_that_another_worker_claimed_is_left_to_it(tmp_path, variables):
    # two workers that pop one queued trial from SQLite: the parent process, alive, has claimed it first
    storage = search.open_storage(search.storage_url(None, tmp_path))
    study = search.load(storage, "s", "random", 1)
    study.enqueue_trial(search.snap(variables, START))
    other = {"host": search.identity()["host"], "pid": os.getppid(), "start": search.started(os.getppid())}
    assert search.claims.claim(storage, "s", "trial 0", other, search.dead)
    ran = []
    number, outcome = search.run_trial(storage, "s", "random", 1, variables,
                                       lambda values, number: ran.append(number) or cheap(values, number))
    assert (number, outcome, ran) == (0, None, [])
    trial = search.load(storage, "s", "random", 1).trials[0]
    assert trial.state.name == "RUNNING" and search.WORKER not in trial.user_attrs


@pytest.mark.parametrize("worker, judged", [
    ({"host": "elsewhere", "pid": 1, "start": 1}, False),
    ({"pid": 1, "start": 1}, False),
    (None, False),
])
def test_a_worker_that_can_not_be_judged_is_not_dead(worker, judged):
    assert search.dead(worker) is judged


def test_a_worker_of_this_machine_is_dead_when_its_process_is_gone_or_reused():
    me = search.identity()
    assert not search.dead(me)
    assert search.dead({**me, "start": me["start"] + 1})
    assert search.dead({**me, "pid": 2**22 + 1})


def test_candidates_are_evaluated_on_the_grid(tmp_path, variables):
    seen = []

    def recording(values, number):
        seen.append(values)
        return cheap(values, number)

    study_in(tmp_path, "s", "tpe", 1, 15, variables, recording)
    assert len(seen) == 15
    for values in seen:
        for variable in variables:
            assert variable.value(variable.index(values[variable.name])) == values[variable.name]


def test_failed_candidate_is_kept_with_its_reason_and_never_ranked(tmp_path, variables):
    def failing(values, number):
        if number == 1:
            return Outcome(reason="benches/transient.sp at ss: timestep too small")
        return cheap(values, number)

    study = study_in(tmp_path, "s", "random", 1, 4, variables, failing)
    assert search.failures(study) == [(1, "benches/transient.sp at ss: timestep too small")]
    assert 1 not in [entry.number for entry in search.ranked(study)]
    assert Outcome(reason="x").penalised == search.FAILED_VIOLATION


def test_an_evaluation_that_raises_leaves_a_failed_trial(tmp_path, variables):
    def broken(values, number):
        raise RuntimeError("ngspice crashed")

    storage = search.open_storage(search.storage_url(None, tmp_path))
    with pytest.raises(RuntimeError):
        search.run(storage, "s", "tpe", 1, 2, variables, broken)
    study = search.load(storage, "s", "tpe", 1)
    assert [trial.state.name for trial in study.trials] == ["FAIL"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ranking_puts_feasible_first_and_then_the_least_violation(tmp_path, variables, order):
    outcomes = [
        [Outcome(5.0, [0.2], None), Outcome(9.0, [-0.1], None)],
        [Outcome(6.0, [0.5], None), Outcome(3.0, [0.1], None)],
    ]
    for case, expected in zip(outcomes, (1, 1)):
        chosen = [case[index] for index in order]
        study = study_in(tmp_path / f"{order}{expected}{id(case)}", "s", "random", 1, 2, variables,
                         lambda values, number, chosen=chosen: chosen[number])
        best = search.ranked(study)[0]
        assert best.number == order.index(expected)


def test_penalty_orders_feasible_below_infeasible():
    assert Outcome(15.0, [-0.1], None).penalised < Outcome(1.0, [0.01], None).penalised
    assert Outcome(1.0, [0.01], None).penalised < Outcome(1.0, [0.02], None).penalised


def test_a_study_is_not_resumed_with_another_method(tmp_path, variables):
    study_in(tmp_path, "s", "tpe", 1, 2, variables)
    with pytest.raises(SearchError, match="--method tpe --seed 1"):
        study_in(tmp_path, "s", "random", 1, 3, variables)
    with pytest.raises(SearchError, match="--method tpe --seed 1"):
        study_in(tmp_path, "s", "tpe", 2, 3, variables)


@pytest.mark.parametrize("trials", [0, -1])
def test_a_budget_below_one_trial_fails(tmp_path, variables, trials):
    with pytest.raises(SearchError, match="at least one trial"):
        study_in(tmp_path, "s", "tpe", 1, trials, variables)


def test_unknown_method_fails():
    with pytest.raises(SearchError, match="unknown method"):
        search.sampler_for("nokit", 1, 0)


def test_unreadable_storage_fails(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(SearchError, match="cannot open the study storage"):
        search.open_storage(f"sqlite:///{tmp_path}/file/inside/comparator.db")


def pacing(folder):
    """The cheap bench, slowed so that two workers overlap, writing each trial's run folder once."""
    def evaluate(values, number):
        run = Path(folder) / f"trial_{number}"
        run.mkdir(parents=True)
        (run / "values").write_text(repr(sorted(values.items())))
        time.sleep(0.05)
        return cheap(values, number)
    return evaluate


def worker(url, name, folder, variables, method, trials):
    search.run(search.open_storage(url), name, method, 2, trials, variables, pacing(folder), start=START)


def shared_study(url, name, folder, variables, method, trials=16):
    context = multiprocessing.get_context("spawn")
    workers = [context.Process(target=worker, args=(url, name, folder, variables, method, trials)) for _ in range(2)]
    for process in workers:
        process.start()
    for process in workers:
        process.join(300)
    assert [process.exitcode for process in workers] == [0, 0]
    return search.load(search.open_storage(url), name, method, 2)


def audit(study):
    """Repeated parameter sets among the trials that ran, and trials lost or failed."""
    points = [tuple(sorted(trial.params.items())) for trial in search.counted(study)]
    repeats = len(points) - len(set(points))
    lost = [trial.number for trial in study.trials if trial.state.name not in ("COMPLETE", "FAIL")
            or search.interrupted(trial) or (trial.state.name == "FAIL" and not search.repeated(trial))]
    return repeats, lost


@pytest.mark.parametrize("method", search.METHODS)
@pytest.mark.parametrize("storage", ["sqlite", "postgresql"])
def test_two_workers_never_run_a_candidate_twice(tmp_path, request, variables, method, storage):
    url = request.getfixturevalue("postgres_url") if storage == "postgresql" else search.storage_url(None, tmp_path)
    name = f"shared-{method}-{tmp_path.name}"
    study = shared_study(url, name, tmp_path / "runs", variables, method)
    repeats, lost = audit(study)
    assert (repeats, lost) == (0, [])
    assert 16 <= len(search.counted(study)) <= 17
    assert sum(trial.params == START for trial in search.counted(study)) == 1
    assert len(list((tmp_path / "runs").iterdir())) == len(search.counted(study))


def test_plots_are_written(tmp_path, variables):
    study = study_in(tmp_path, "s", "tpe", 1, 12, variables)
    written, missing = search.plots(study, tmp_path / "plots", "s")
    assert missing == []
    assert sorted(path.name for path in written) == ["s_history.png", "s_importance.png"]
    assert all(path.stat().st_size > 1000 for path in written)


@pytest.mark.parametrize("method", search.METHODS)
def test_start_point_is_the_first_trial_and_a_resumed_study_keeps_it(tmp_path, variables, method):
    start = START
    storage = search.open_storage(search.storage_url(None, tmp_path / "straight"))
    straight = search.run(storage, "s", method, 1, 12, variables, cheap, start=start)
    assert params_of(straight)[0] == start
    storage = search.open_storage(search.storage_url(None, tmp_path / "resumed"))
    search.run(storage, "s", method, 1, 5, variables, cheap, start=start)
    resumed = search.run(storage, "s", method, 1, 12, variables, cheap, start=start)
    assert params_of(resumed) == params_of(straight)
