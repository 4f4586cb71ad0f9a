import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest
from conftest import ROOT, source_environment

from shoalfit import search
from shoalfit.cli import main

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
         "--folder", str(folder), "--study", "s", "--sizing", str(ROOT / "tests" / "cases" / "sizing_small_block.toml"),
         "--space", str(ROOT / "tests" / "cases" / "space_small_block.toml")],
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


def test_only_feasible_candidates_are_confirmed_and_the_winner_is_written(tmp_path, monkeypatch, capsys):
    from shoalfit import comparator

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

    monkeypatch.setattr(comparator, "evaluate", evaluate)
    monkeypatch.setattr(comparator, "confirm", confirm)
    monkeypatch.setattr(comparator, "mdac_time_constants", lambda *arguments: {"tt": 4e-9, "ss": 4e-9, "ff": 4e-9})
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
