import subprocess
import sys
from pathlib import Path

import pytest

from conftest import render_comparator
from shoalfit import clocks, latch

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
STEP = 0.1e-9
VDD = 1.6


TIMING = clocks.read()


def waveforms(events, timing=TIMING):
    """outp and outn sampled every 0.1 ns over four periods; events maps (signal, period) to a list of (ns after lat, volts)."""
    count = int(4 * timing.period / STEP) + 1
    time = [index * STEP for index in range(count)]
    signals = {"outp": [0.0] * count, "outn": [0.0] * count}
    for (name, period), steps in events.items():
        for offset_ns, volts in steps:
            first = int(round((period * timing.period + timing.lat_rise + offset_ns * 1e-9) / STEP))
            last = int(round((period * timing.period + timing.lat_fall) / STEP))
            for index in range(first, last + 1):
                signals[name][index] = volts
    return time, signals["outp"], signals["outn"]


def clean_events():
    return {(winner, period): [(2.0, VDD)] for period, winner in enumerate(latch.EXPECTED)}


def test_clean_decisions():
    rows = latch.decisions(*waveforms(clean_events()), VDD)
    assert all(row["clean"] and row["edges"] == 1 for row in rows)
    assert rows[1]["decision_ns"] == pytest.approx(TIMING.t_pre * 1e9 + 2.0, abs=0.1)


def test_winner_rising_twice_is_not_clean_and_is_timed_at_its_last_edge():
    events = clean_events()
    events[("outp", 1)] = [(2.0, VDD), (2.5, 0.0), (3.0, VDD)]
    rows = latch.decisions(*waveforms(events), VDD)
    assert rows[1]["edges"] == 2 and not rows[1]["clean"]
    assert rows[1]["decision_ns"] == pytest.approx(TIMING.t_pre * 1e9 + 3.0, abs=0.1)


@pytest.mark.parametrize("peak, clean", [(0.099 * VDD, True), (0.101 * VDD, False)])
def test_loser_just_under_and_just_over_a_valid_low(peak, clean):
    events = clean_events()
    events[("outn", 1)] = [(1.0, peak), (1.5, 0.0)]
    rows = latch.decisions(*waveforms(events), VDD)
    assert rows[1]["clean"] is clean


@pytest.mark.parametrize("t_pre", [10e-9, 40e-9])
def test_reader_follows_t_pre(t_pre):
    timing = TIMING.with_t_pre(t_pre)
    rows = latch.decisions(*waveforms(clean_events(), timing), VDD, timing=timing)
    assert all(row["clean"] for row in rows)
    assert rows[1]["decision_ns"] == pytest.approx(t_pre * 1e9 + 2.0, abs=0.1)
    # read with the first cut's timing, an output that rose 10 ns after p2 is not seen
    if t_pre < TIMING.t_pre:
        assert not any(row["clean"] for row in latch.decisions(*waveforms(clean_events(), timing), VDD))


def test_winners_of_each_period():
    events = clean_events()
    events[("outp", 2)] = [(2.0, VDD)]
    del events[("outp", 3)]
    assert latch.winners(*waveforms(events), VDD, 4) == ["outn", "outp", None, None]


def test_wrong_output_rising_leaves_no_decision():
    events = clean_events()
    del events[("outp", 3)]
    events[("outn", 3)] = [(2.0, VDD)]
    rows = latch.decisions(*waveforms(events), VDD)
    assert rows[3]["decision_ns"] is None and not rows[3]["clean"]


def decide(netlist, tmp_path, corner):
    return subprocess.run(
        [sys.executable, "-m", "shoalfit.latch", "--corner", corner, "--netlist", str(netlist),
         "--folder", str(tmp_path / "run")],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_first_cut_decides_once_at_ss(tmp_path):
    result = decide(render_comparator(ROOT / "sizing/comparator.toml", tmp_path), tmp_path, "ss")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("| yes |") == 4


def test_unskewed_output_stage_rises_twice_at_ss(tmp_path):
    result = decide(render_comparator(CASES / "even_output_stage.toml", tmp_path), tmp_path, "ss")
    assert result.returncode == 1, result.stdout + result.stderr
    # the rising edges of the winner, the third column of each period's row
    edges = [row.split("|")[3].strip() for row in result.stdout.splitlines() if row.startswith("| ") and "period" not in row]
    assert "2" in edges, result.stdout


def inverter_outputs(netlist):
    """Replace the gated output stage by plain inverters on the latch nodes, the usual return-to-zero latch."""
    lines = [line for line in netlist.read_text().splitlines() if not line.startswith(("xoiv", "xon"))]
    inverters = [
        "xoutpn outp sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1",
        "xoutpp outp sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1",
        "xoutnn outn sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1",
        "xoutnp outn sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1",
    ]
    end = lines.index(".ends comparator")
    netlist.write_text("\n".join(lines[:end] + inverters + lines[end:]) + "\n")


def test_plain_inverter_outputs_raise_both_outputs_at_ss(tmp_path):
    netlist = render_comparator(ROOT / "sizing/comparator.toml", tmp_path)
    inverter_outputs(netlist)
    assert "xoivp" not in netlist.read_text() and "xoutpn" in netlist.read_text()
    result = decide(netlist, tmp_path, "ss")
    assert result.returncode == 1, result.stdout + result.stderr
    peaks = [float(line.split("|")[5]) for line in result.stdout.splitlines() if line.startswith("| 1 ") or line.startswith("| 2 ")]
    assert len(peaks) == 2 and min(peaks) > VDD / 2
