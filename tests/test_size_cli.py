import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest
from conftest import ROOT, source_environment

from shoalfit import clocks, search
from shoalfit.cli import main
from shoalfit.sizing import load_sizing
from shoalfit.space import load_space
from shoalfit.stage import load_stage

STAGE = ROOT / "stages" / "stage_1p5b_2msps.toml"
SPACE = ROOT / "sizing" / "comparator.space.toml"
SIZING = ROOT / "sizing" / "comparator.toml"


def size(tmp_path, *arguments):
    return main(["size", *arguments, "--folder", str(tmp_path / "study")])


def test_missing_space_file_exits_2_with_its_name(tmp_path, capsys):
    assert size(tmp_path, str(STAGE), "--space", str(tmp_path / "none.toml")) == 2
    assert "none.toml" in capsys.readouterr().err


def test_garbled_space_file_exits_2(tmp_path, capsys):
    space = tmp_path / "space.toml"
    space.write_text("[mos.pair]\nwf = [1.0, 8.0\n")
    assert size(tmp_path, str(STAGE), "--space", str(space)) == 2
    assert "space.toml" in capsys.readouterr().err


def test_space_key_past_a_device_limit_exits_2_naming_it(tmp_path, capsys):
    space = tmp_path / "space.toml"
    space.write_text(SPACE.read_text().replace("[mos.pair]\nwf = [1.0, 8.0]", "[mos.pair]\nwf = [0.415, 8.0]"))
    assert size(tmp_path, str(STAGE), "--space", str(space)) == 2
    assert "mos.pair.wf" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "[stage]\nbits = 1.5\nsample_rate = 2\n"])
def test_missing_or_garbled_stage_file_exits_2(tmp_path, capsys, text):
    stage = tmp_path / "stage.toml"
    if text is not None:
        stage.write_text(text)
    assert size(tmp_path, str(stage)) == 2
    assert "stage.toml" in capsys.readouterr().err


def test_space_without_t_pre_exits_2(tmp_path, capsys):
    space = tmp_path / "space.toml"
    text = SPACE.read_text()
    space.write_text(text[:text.index("[timing]")])
    assert size(tmp_path, str(STAGE), "--space", str(space)) == 2
    assert "t_pre" in capsys.readouterr().err


@pytest.mark.parametrize("option, value", [("--trials", "0"), ("--confirm", "-1")])
def test_bad_budget_exits_2(tmp_path, capsys, option, value):
    assert size(tmp_path, str(STAGE), option, value) == 2
    assert "shoalfit: error:" in capsys.readouterr().err


def test_unknown_method_exits_2(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        size(tmp_path, str(STAGE), "--method", "nokit")
    assert stop.value.code == 2


def test_bad_limits_file_exits_2(tmp_path, capsys, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "comparator.limits.toml").read_text() + '\n[[spec]]\nname = "jitter"\nmax = 1\n')
    monkeypatch.setattr("shoalfit.spice.LIMITS", limits)
    assert size(tmp_path, str(STAGE)) == 2
    assert "jitter" in capsys.readouterr().err


def ngspice_under(folder):
    """ngspice processes whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and str(folder) in str((entry / "cwd").resolve()):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def test_sigterm_inside_a_trial_leaves_it_to_run_again(tmp_path):
    folder = tmp_path / "study"
    process = subprocess.Popen(
        [sys.executable, "-m", "shoalfit.cli", "size", str(STAGE), "--trials", "1", "--confirm", "0", "--jobs", "2",
         "--folder", str(folder), "--study", "s"],
        cwd=ROOT, env=source_environment(), stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        for poll in range(1200):
            if ngspice_under(folder / "s" / "trial_0"):
                break
            time.sleep(0.1)
        else:
            pytest.fail("trial 0 started no ngspice run")
        process.send_signal(signal.SIGTERM)
        out, err = process.communicate()
    finally:
        process.kill()
    assert process.returncode == 130, err
    assert "interrupted" in err
    assert ngspice_under(folder) == []
    study = search.load(search.open_storage(search.storage_url(None, folder)), "s", "tpe", 1)
    assert [(trial.number, search.interrupted(trial)) for trial in study.trials] == [(0, True)]
    assert search.counted(study) == []


def stand_in(monkeypatch, evaluate, confirm=None):
    from shoalfit import candidate, comparator

    monkeypatch.setattr(candidate, "evaluate", evaluate)
    monkeypatch.setattr(candidate, "confirm", confirm or (
        lambda *arguments: comparator.Confirmation([1.0, -1.0, 0.5], [0.2, 0.2, 0.2], 8.0)))
    monkeypatch.setattr(candidate, "mdac_time_constants", lambda *arguments: {"tt": 4e-9, "ss": 4e-9, "ff": 4e-9})


def test_only_feasible_candidates_are_confirmed_and_the_winner_is_written(tmp_path, monkeypatch, capsys):
    from shoalfit import candidate, comparator

    def evaluate(groups, t_pre, stage, folder, corners, tau_mdac, jobs, limits, margins=()):
        # a candidate is feasible when its t_pre is an even number of nanoseconds
        met = round(t_pre * 1e9) % 2 == 0
        constraint = comparator.Constraint("noise", "tt", 0.7 if met else 0.9, 0.8, "max", "mV")
        result = comparator.Evaluation(figures={"tt": {"supply_ua": 8.0 + t_pre * 1e8, "area_um2": 1200.0}},
                                       constraints=[constraint])
        return result

    confirmed = []

    def confirm(groups, t_pre, stage, folder, samples, jobs):
        confirmed.append(round(t_pre * 1e9))
        return comparator.Confirmation([1.0, -1.0, 0.5], [0.2, 0.2, 0.2], 8.0)

    monkeypatch.setattr(candidate, "evaluate", evaluate)
    monkeypatch.setattr(candidate, "confirm", confirm)
    monkeypatch.setattr(candidate, "mdac_time_constants", lambda *arguments: {"tt": 4e-9, "ss": 4e-9, "ff": 4e-9})
    assert size(tmp_path, str(STAGE), "--method", "random", "--trials", "8", "--confirm", "3", "--samples", "3",
                "--study", "s") == 0
    captured = capsys.readouterr()
    out = captured.out + captured.err
    assert ": feasible" in out and "1 missed" in out
    assert confirmed and all(t_pre % 2 == 0 for t_pre in confirmed)
    assert len(confirmed) <= 3

    # the supply rises with t_pre, so the best confirmed candidate has the least t_pre (10 ns of 10, 16 and 18 ns
    # with this seed), wherever it stands among the confirmations
    assert sorted(confirmed) == [10, 16, 18]
    winner = re.search(r"^winner: trial (\d+), worst supply 9 uA, t_pre 10 ns$", out, re.MULTILINE)
    assert winner, out
    written = (tmp_path / "study" / "s.toml").read_text()
    assert f"trial {winner.group(1)};" in written and "t_pre = 10 ns" in written


def feasible_at_even_t_pre(groups, t_pre, stage, folder, corners, tau_mdac, jobs, limits, margins=()):
    from shoalfit import comparator

    met = round(t_pre * 1e9) % 2 == 0
    constraint = comparator.Constraint("noise", "tt", 0.7 if met else 0.9, 0.8, "max", "mV")
    return comparator.Evaluation(figures={"tt": {"supply_ua": 8.0 + t_pre * 1e8, "area_um2": 1200.0}},
                                 constraints=[constraint], area_um2=1200.0)


def test_write_puts_the_sizes_and_t_pre_of_the_winner_in_both_files(tmp_path, monkeypatch, capsys):
    sizing, clock_file = tmp_path / "comparator.toml", tmp_path / "clocks.sp"
    shutil.copyfile(SIZING, sizing)
    shutil.copyfile(ROOT / "benches" / "clocks.sp", clock_file)
    before = clock_file.read_text()
    stand_in(monkeypatch, feasible_at_even_t_pre)
    assert size(tmp_path, str(STAGE), "--method", "random", "--trials", "8", "--confirm", "3", "--samples", "3",
                "--study", "s", "--sizing", str(sizing), "--clocks", str(clock_file), "--write") == 0
    out = capsys.readouterr().out
    number = int(re.search(r"^winner: trial (\d+),", out, re.MULTILINE).group(1))

    study = search.load(search.open_storage(search.storage_url(None, tmp_path / "study")), "s", "random", 1)
    params = study.trials[number].params
    space = load_space(SPACE, SIZING, load_stage(STAGE).max_t_pre)
    assert load_sizing(sizing) == space.groups(params)
    assert clocks.read(clock_file).t_pre == pytest.approx(params["t_pre"] * 1e-9)
    assert params["t_pre"] == 10
    # every other line of the clock file is kept
    changed = [(old, new) for old, new in zip(before.splitlines(), clock_file.read_text().splitlines()) if old != new]
    assert changed == [(".param tpre=25n", ".param tpre=10n")]


def test_search_in_which_no_candidate_reached_the_typical_corner_fails(tmp_path, monkeypatch, capsys):
    from shoalfit import comparator

    def undrawable(groups, t_pre, stage, folder, corners, tau_mdac, jobs, limits, margins=()):
        return comparator.Evaluation(reason="draw: no room for a column between channels 0 and 2 near 1804")

    stand_in(monkeypatch, undrawable)
    assert size(tmp_path, str(STAGE), "--method", "random", "--trials", "3", "--study", "s") != 0
    captured = capsys.readouterr()
    assert "failed trial 0: draw: no room for a column" in captured.out
    assert "candidates that completed the tt step: 0" in captured.out
    assert "no candidate completed the tt step, so the search has simulated nothing" in captured.err


def test_candidate_stopped_by_its_area_shows_no_supply(tmp_path, monkeypatch, capsys):
    from shoalfit import candidate, comparator

    def area_or_tt(groups, t_pre, stage, folder, corners, tau_mdac, jobs, limits, margins=()):
        # odd t_pre stops at the area, even t_pre runs the typical corner and misses its noise row
        area = comparator.Constraint("area", "layout", 1501.0 if round(t_pre * 1e9) % 2 else 1400.0, 1500.0, "max", "um^2")
        if not area.met:
            return comparator.Evaluation(constraints=[area, candidate.unrun(4)], area_um2=area.value)
        noise = comparator.Constraint("noise", "tt", 0.9, 0.8, "max", "mV")
        return comparator.Evaluation(figures={"tt": {"supply_ua": 7.5, "area_um2": 1400.0}},
                                     constraints=[area, noise, candidate.unrun(3)], area_um2=1400.0)

    stand_in(monkeypatch, area_or_tt)
    assert size(tmp_path, str(STAGE), "--method", "random", "--trials", "6", "--study", "s") == 0
    out = capsys.readouterr().out
    stopped = re.findall(r"^failed trial \d+: (.*)$", out, re.MULTILINE)
    assert stopped and all(reason == "area: 1501 um^2 above the limit of 1500 um^2" for reason in stopped)
    assert re.search(r"^no confirmed feasible candidate; least violation: trial \d+, worst supply 7.5 uA", out, re.MULTILINE)
    assert "1000" not in out and "1e+03" not in out
    study = search.load(search.open_storage(search.storage_url(None, tmp_path / "study")), "s", "random", 1)
    values = [trial.value for trial in study.trials if trial.value is not None]
    assert values and all(value == pytest.approx(7.5) for value in values)
