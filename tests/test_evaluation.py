import os
import signal
import subprocess
import threading
import time
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import ROOT, render_comparator

from shoalfit import candidate, comparator, kickback, search, sizer, spice, symmetry
from shoalfit.sizing import load_sizing
from shoalfit.stage import load_stage

STAGE = load_stage(ROOT / "stages" / "stage_1p5b_2msps.toml")
GROUPS = load_sizing(ROOT / "sizing" / "comparator.toml")
CORNERS = spice.corners()
MARGINS = STAGE.margin_corners
TAUS = {setting.name: 4e-9 for setting in CORNERS}
T_PRE = 20e-9
AREA_LIMIT = 1500.0

# printed figures of a candidate that meets every constraint with room
PRINTED = {
    "candidate": {
        "pair_id": 2.5e-6, "pair_gm": 50e-6, "load_id": 0.5e-6, "load_gm": 5e-6, "bleed_gm": 20e-6, "pair_n_id": 2.5e-6,
        "load_n_id": 0.5e-6, "tail_vds": 0.3,
        "tail_vdsat": 0.1, "az_g": 50e-6, "c_summing": 200e-15, "tau_comparator": 4e-9, "settled_fraction": 1.0,
        "settling_time": 5e-9,
    },
    "transient": {"supply_ua": 8.0, "decision_ns": 30.0, "trip_mv": 125.4},
    "noise": {"alpha": 0.48, "preamp_gain": 10.0, "noise_frozen_mv": 0.4, "noise_compare_mv": 0.3, "noise_mv": 0.5},
}


class Benches:
    """Stands in for ngspice: records each run and prints PRINTED, changed at a corner by `at`."""

    def __init__(self, at=None):
        self.at = at or {}
        self.runs = []
        self.lock = threading.Lock()

    def __call__(self, deck, setting, folder, netlist, **options):
        kind = {"candidate.sp": "candidate", "transient.sp": "transient", "noise.sp": "noise"}[deck.name]
        with self.lock:
            self.runs.append((setting.name, kind))
        change = self.at.get((setting.name, kind))
        if isinstance(change, Exception):
            raise change
        return {**PRINTED[kind], **(change or {})}


@pytest.fixture
def benches(monkeypatch):
    """The steps of a candidate with ngspice, Magic, KLayout and the extraction stood in for; the steps that ran are
    listed with the runs."""
    def install(at=None, area=1196.2, draw=None, extract=None, clock_ff=0.05):
        found = Benches(at)

        def step(name, value):
            def run(*arguments, **options):
                found.runs.append(name)
                if isinstance(value, Exception):
                    raise value
                return value(*arguments) if callable(value) else value
            return run

        monkeypatch.setattr(candidate.spice, "run", found)
        monkeypatch.setattr(candidate, "draw", step("draw", draw or (lambda folder, cell: folder / "comparator.gds")))
        monkeypatch.setattr(candidate, "area", step("area", area))
        monkeypatch.setattr(candidate, "extract", step("extract", extract or (lambda folder, cell: cell.netlist(folder))))
        twins = symmetry.Report({"ap": 10.0, "an": 10.0}, [symmetry.Difference(("ap", "an"), "lat", (0.5, 0.5 + clock_ff),
                                                                               10.0)], symmetry.CLOCKS)
        monkeypatch.setattr(candidate.symmetry, "report", step("symmetry", lambda *arguments: twins))
        monkeypatch.setattr(kickback, "read_waves", lambda path: None)
        monkeypatch.setattr(kickback, "figures", lambda waves: {"kickback_mv": 0.5})
        return found
    return install


def evaluate(folder):
    return candidate.evaluate(GROUPS, T_PRE, STAGE, folder, CORNERS, TAUS, jobs=2, margins=MARGINS)


def simulated(runs):
    return [run for run in runs if isinstance(run, tuple)]


def test_corners_and_margin_corners_of_the_files():
    assert [setting.name for setting in CORNERS] == ["tt", "ss", "ff"]
    assert [setting.name for setting in MARGINS] == ["ss_cold"]


# stages of a candidate

def test_area_just_past_the_row_runs_nothing_more(tmp_path, benches):
    found = benches(area=1500.01)
    result = evaluate(tmp_path)
    assert found.runs == ["draw", "area"]
    assert [(constraint.key, constraint.met) for constraint in result.constraints] == [("area", False), ("unrun", False)]
    assert comparator.worst(result.constraints, "unrun").value == 4
    assert result.objective is None
    assert result.area_um2 == pytest.approx(1500.01)


def test_area_just_inside_the_row_runs_the_steps_in_order(tmp_path, benches):
    found = benches(area=1499.99)
    result = evaluate(tmp_path)
    assert result.feasible
    assert found.runs[:4] == ["draw", "area", "extract", "symmetry"]
    runs = simulated(found.runs)
    assert sorted(runs[:3]) == [("tt", "candidate"), ("tt", "noise"), ("tt", "transient")]
    assert sorted(runs[3:]) == sorted([(corner, kind) for corner in ("ss", "ff") for kind in ("candidate", "transient", "noise")]
                                      + [("ss_cold", "candidate"), ("ss_cold", "transient")])


@pytest.mark.parametrize("clock_ff, met", [(0.0999, True), (0.1001, False)])
def test_clock_coupling_of_the_twins_just_inside_and_past_its_limit(tmp_path, benches, clock_ff, met):
    found = benches(clock_ff=clock_ff)
    result = evaluate(tmp_path)
    coupling = comparator.worst(result.constraints, "clock_coupling")
    assert (coupling.corner, coupling.value, coupling.limit, coupling.met) == ("layout", pytest.approx(clock_ff), 0.1, met)
    if met:
        assert result.feasible
    else:
        assert simulated(found.runs) == []
        assert comparator.worst(result.constraints, "unrun").value == 4
        assert result.objective is None


def test_candidate_that_can_not_be_drawn_is_infeasible_with_the_script_message(tmp_path, benches):
    message = "no room for a column between channels 0 and 2 near 1804"
    found = benches(draw=candidate.StepError("draw", message))
    result = evaluate(tmp_path)
    assert result.reason == f"draw: {message}"
    assert not result.feasible and result.constraints == []
    assert found.runs == ["draw"]


def test_layout_that_does_not_match_is_infeasible_with_the_match_message(tmp_path, benches):
    message = "comparator: the layout does not match the schematic: xpairp is nfet_01v8 W=9 L=0.5 in the schematic"
    found = benches(extract=candidate.StepError("extract", message))
    result = evaluate(tmp_path)
    assert result.reason == f"extract: {message}"
    assert not result.feasible
    assert found.runs == ["draw", "area", "extract"]


def test_benches_run_on_the_extracted_netlist_and_the_candidate_deck_on_the_schematic(tmp_path, monkeypatch, benches):
    found = benches(extract=lambda folder, cell: folder / "extracted.spice")
    netlists = []
    original = found.__call__

    def recording(deck, setting, folder, netlist, **options):
        netlists.append((deck.name, Path(netlist).name))
        return original(deck, setting, folder, netlist, **options)

    monkeypatch.setattr(candidate.spice, "run", recording)
    evaluate(tmp_path)
    assert {name for deck, name in netlists if deck in ("transient.sp", "noise.sp")} == {"extracted.spice"}
    assert {name for deck, name in netlists if deck == "candidate.sp"} == {"ammeters.spice"}


def test_every_corner_runs_the_benches_of_the_cell(tmp_path, monkeypatch, benches):
    found = benches()
    transient = tmp_path / "transient.sp"
    transient.write_text((ROOT / "benches" / "transient.sp").read_text())
    cell = replace(candidate.COMPARATOR, benches=tuple(str(transient) if bench == "benches/transient.sp" else bench
                                                         for bench in candidate.COMPARATOR.benches))
    decks = []
    original = found.__call__

    def recording(deck, setting, folder, netlist, **options):
        decks.append((setting.name, str(deck)))
        return original(deck, setting, folder, netlist, **options)

    monkeypatch.setattr(candidate.spice, "run", recording)
    candidate.evaluate(GROUPS, T_PRE, STAGE, tmp_path / "run", CORNERS, TAUS, jobs=2, margins=MARGINS, cell=cell)
    runs = {(corner, deck) for corner, deck in decks if deck.endswith("transient.sp")}
    assert runs == {(corner, str(transient)) for corner in ("tt", "ss", "ff", "ss_cold")}


def test_miss_at_the_typical_corner_leaves_the_others_unrun(tmp_path, benches):
    found = benches({("tt", "transient"): {"supply_ua": 16.01}})
    result = evaluate(tmp_path)
    assert sorted(simulated(found.runs)) == [("tt", "candidate"), ("tt", "noise"), ("tt", "transient")]
    assert not comparator.worst(result.constraints, "supply_current").met
    assert comparator.worst(result.constraints, "unrun").value == 3
    assert result.objective == pytest.approx(16.01)


def test_miss_at_ss_is_found_after_the_typical_corner(tmp_path, benches):
    benches({("ss", "noise"): {"noise_mv": 0.801}})
    result = evaluate(tmp_path)
    noise = comparator.worst(result.constraints, "noise")
    assert (noise.corner, noise.met) == ("ss", False)
    assert "unrun" not in comparator.keys(result.constraints)


def test_failed_run_is_the_reason_of_an_infeasible_candidate(tmp_path, benches):
    benches({("tt", "noise"): spice.SpiceError("benches/noise.sp at tt: timestep too small")})
    result = evaluate(tmp_path)
    assert result.reason == "simulate: benches/noise.sp at tt: timestep too small"
    assert not result.feasible


def test_settling_noise_is_no_longer_a_constraint(tmp_path, benches):
    benches()
    assert "settling_noise" not in comparator.keys(evaluate(tmp_path).constraints)


# working order at the margin corner

def margin(tmp_path, benches, transient=None, candidate=None, at=None):
    benches({("ss_cold", "transient"): transient, ("ss_cold", "candidate"): candidate, **(at or {})})
    result = evaluate(tmp_path)
    return result, [constraint for constraint in result.constraints if constraint.corner == "ss_cold"]


@pytest.mark.parametrize("worse", ["ss", "ff"])
def test_margin_corner_holds_the_working_order_only(tmp_path, benches, worse):
    # 8 uA at tt, 12 uA at the worse of ss and ff, and 30 uA at ss_cold, whose supply is not the objective
    supplies = {(corner, "transient"): {"supply_ua": 12.0 if corner == worse else 9.0} for corner in ("ss", "ff")}
    result, found = margin(tmp_path, benches, transient={"supply_ua": 30.0}, at=supplies)
    assert [constraint.key for constraint in found] == ["diode_share", "tail_headroom", "decision_1mv", "trip_point"]
    assert all(constraint.met for constraint in found)
    assert result.figures["ss_cold"]["supply_ua"] == pytest.approx(30.0)
    assert result.objective == pytest.approx(12.0)


def test_wrong_decision_at_the_margin_corner_is_a_measured_miss(tmp_path, benches):
    # the first cut on the schematic at ss_cold: trip 136.0 mV, the winning edge of instance B never comes
    error = spice.SpiceError("benches/transient.sp at ss_cold: meas tran b_win ... failed!",
                             {"p2_rise": 7.455e-7, "a_win": 7.72e-7, "trip_mv": 136.0, "supply_ua": 6.14})
    result, found = margin(tmp_path, benches, transient=error)
    assert result.reason is None
    values = {constraint.key: (constraint.value, constraint.met) for constraint in found}
    assert values["decision_1mv"] == (0.0, False)
    assert values["trip_point"] == (pytest.approx(11.0), False)


def test_margin_run_that_printed_no_trip_point_fails_the_candidate(tmp_path, benches):
    result, found = margin(tmp_path, benches, transient=spice.SpiceError("benches/transient.sp at ss_cold: timestep too small"))
    assert "timestep too small" in result.reason


def test_trip_search_without_a_bracket_counts_as_the_search_range():
    figures = {"load_id": 0.5e-6, "pair_id": 2.5e-6, "load_n_id": 0.5e-6, "pair_n_id": 2.5e-6, "tail_vds": 0.3,
               "tail_vdsat": 0.1, "supply_ua": 6.0}
    found = comparator.margin_constraints("ss_cold", figures, STAGE, comparator.spec_rows())
    trip = comparator.worst(found, "trip_point")
    assert (trip.value, trip.met) == (comparator.TRIP_RANGE_MV, False)


@pytest.mark.parametrize("trip_mv, met", [(125 + 7.99, True), (125 + 8.01, False), (125 - 7.99, True), (125 - 8.01, False)])
def test_trip_point_just_inside_and_past_the_offset_row(trip_mv, met):
    figures = {"load_id": 0.5e-6, "pair_id": 2.5e-6, "load_n_id": 0.5e-6, "pair_n_id": 2.5e-6, "tail_vds": 0.3,
               "tail_vdsat": 0.1, "trip_mv": trip_mv, "decision_ns": 30.0}
    found = comparator.margin_constraints("ss_cold", figures, STAGE, comparator.spec_rows())
    assert comparator.worst(found, "trip_point").met is met


@pytest.mark.parametrize("load_id, load_n_id, tail_vds, met", [
    (0.2501e-6, 0.5e-6, 0.1501, True), (0.2499e-6, 0.5e-6, 0.3, False), (0.5e-6, 0.2499e-6, 0.3, False),
    (0.5e-6, 0.5e-6, 0.1499, False)])
def test_diode_share_and_tail_headroom_at_the_margin_corner(tmp_path, benches, load_id, load_n_id, tail_vds, met):
    candidate = {"load_id": load_id, "load_n_id": load_n_id, "tail_vds": tail_vds}
    result, found = margin(tmp_path, benches, candidate=candidate)
    assert all(constraint.met for constraint in found) is met


# the batch of runs

def test_first_failed_run_kills_the_others():
    started = threading.Event()
    codes = []

    def sleeper():
        process = spice._batch.current.start(["sleep", "60"], stdout=subprocess.DEVNULL)
        started.set()
        process.wait()
        codes.append(process.returncode)
        raise spice.SpiceError("stopped")

    def failing():
        started.wait()
        raise spice.SpiceError("sim/x.sp at tt: timestep too small")

    with pytest.raises(spice.SpiceError, match="timestep too small"):
        spice.run_parallel([("sleep", sleeper), ("fail", failing)], 2)
    assert codes == [-signal.SIGKILL]


def test_sigterm_kills_the_runs_and_interrupts_the_search():
    started = []

    def sleeper():
        started.append(spice._batch.current.start(["sleep", "60"], stdout=subprocess.DEVNULL))
        os.kill(os.getpid(), signal.SIGTERM)
        started[0].wait()

    with search.terminated_as_interrupt(), pytest.raises(search.Interrupted):
        spice.run_parallel([("sleep", sleeper)], 1)
    # the interrupt can reach the main thread while it still starts the pool's thread, which the pool then does not
    # join, so the killed process is polled for here
    for poll in range(100):
        if started[0].poll() is not None:
            break
        time.sleep(0.05)
    assert started[0].returncode == -signal.SIGKILL


def test_run_of_a_stopped_batch_is_not_started(tmp_path):
    batch = spice.Batch()
    batch.stop()
    assert batch.start(["sleep", "60"]) is None


# progress line

def test_progress_line_names_the_worst_miss_and_the_corners_not_run():
    constraints = [comparator.Constraint("noise", "tt", 1.2, 0.8, "max", "mV"), candidate.unrun(3)]
    outcome = search.Outcome(8.0, [constraint.violation for constraint in constraints], None,
                             {"constraints": [sizer.as_record(constraint) for constraint in constraints]})
    assert sizer.describe(4, outcome) == "trial 4: 1 missed, worst noise 1.2 mV at tt (limit 0.8 mV), 3 corners not run"


# the margin corner on the real schematic

WORKING = {"load_id": 0.5e-6, "pair_id": 2.5e-6, "load_n_id": 0.5e-6, "pair_n_id": 2.5e-6, "tail_vds": 0.3,
           "tail_vdsat": 0.1}


def test_first_cut_decides_at_ss_cold_on_its_schematic(tmp_path):
    # shoalfit sim benches/transient.sp --corner ss_cold on tests/cases/sizing_first_cut.toml: trip 124.22 mV,
    # decision 30.56 ns with the switch wells on the input pins and the kick neutralisers (54.59 ns without them; with
    # the wells on vdd: trip 136.4 mV and no winning edge of B)
    netlist = render_comparator(ROOT / "tests" / "cases" / "sizing_first_cut.toml", tmp_path)
    figures = candidate.margin_transient(tmp_path, MARGINS[0], netlist, STAGE.clocks)
    assert figures["trip_mv"] == pytest.approx(124.22, abs=0.5)
    assert figures["decision_ns"] == pytest.approx(30.56, abs=0.5)
    found = comparator.margin_constraints("ss_cold", {**figures, **WORKING}, STAGE, comparator.spec_rows())
    assert comparator.worst(found, "decision_1mv").met
    assert comparator.worst(found, "trip_point").met


def candidate_runs(folder, settings):
    """The candidate deck on the signed-off sizing, rendered into folder, at each (corner, seed), run two at a time."""
    ammeters = candidate.write_ammeters(render_comparator(ROOT / "sizing" / "comparator.toml", folder), folder)
    tasks = [((corner.name, seed), lambda c=corner, k=seed: candidate.run_candidate(
        c, folder / f"{c.name}_{k}", ammeters, STAGE, seed=k)) for corner, seed in settings]
    return spice.run_parallel(tasks, 2)


def test_signed_off_bias_holds_the_diode_share_in_every_mismatch_sample(tmp_path):
    # the ten seeds of a confirmation; the least share was 0.105 (seed 7) when the bias was chosen, and is 0.120 since
    # the band capacitor was split in two, which moves the kit's mismatch draws; the nominal netlist gives 0.160, so
    # every sample must differ from the others for the mismatch to have been applied
    seeds = range(1, comparator.CONFIRM_SAMPLES + 1)
    runs = candidate_runs(tmp_path, [(spice.corner("tt"), seed) for seed in seeds])
    shares = {seed: comparator.diode_share(runs[("tt", seed)]) for seed in seeds}
    assert len({round(share, 6) for share in shares.values()}) == len(shares), shares
    least = min(shares, key=shares.get)
    assert (least, shares[least]) == (7, pytest.approx(0.120, abs=0.003)), shares
    assert shares[least] >= comparator.DIODE_SHARE_FLOOR


def test_signed_off_bias_keeps_its_working_order_at_ss_cold(tmp_path):
    figures = candidate_runs(tmp_path, [(MARGINS[0], None)])[("ss_cold", None)]
    found = comparator.working_order("ss_cold", figures)
    assert all(constraint.met for constraint in found), found


def test_signed_off_sizing_decides_at_ss_cold_on_its_schematic(tmp_path):
    # shoalfit sim benches/transient.sp --corner ss_cold on the rendered sizing: trip 124.89 mV, decision 30.08 ns
    netlist = render_comparator(ROOT / "sizing" / "comparator.toml", tmp_path)
    figures = candidate.margin_transient(tmp_path, MARGINS[0], netlist, STAGE.clocks)
    assert figures["trip_mv"] == pytest.approx(124.89, abs=0.5)
    assert figures["decision_ns"] == pytest.approx(30.08, abs=0.5)
    found = comparator.margin_constraints("ss_cold", {**figures, **WORKING}, STAGE, comparator.spec_rows())
    assert comparator.worst(found, "decision_1mv").met
    assert comparator.worst(found, "trip_point").met
