from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import ROOT, render_comparator

from shoalfit import aperture, candidate, comparator, offset, spice
from shoalfit.comparator import Constraint, EvaluationError
from shoalfit.sizing import load_sizing
from shoalfit.stage import load_stage

STAGE = load_stage(ROOT / "stages" / "stage_1p5b_2msps.toml")
SIZING = ROOT / "sizing" / "comparator.toml"
GROUPS = load_sizing(SIZING)
FIRST_CUT = ROOT / "tests" / "cases" / "sizing_first_cut.toml"
ROWS = comparator.spec_rows()
TAU_MDAC = 4e-9
T_PRE = 20e-9

# a corner at which every constraint is met with room
BASE = {
    "alpha": 0.48, "preamp_gain": 10.0, "pair_gm": 50e-6, "load_gm": 5e-6, "bleed_gm": 20e-6, "c_summing": 200e-15,
    "tau_comparator": TAU_MDAC, "az_g": 50e-6, "pair_id": 2.5e-6, "load_id": 0.5e-6, "pair_n_id": 2.4e-6,
    "load_n_id": 0.45e-6, "tail_vds": 0.3,
    "tail_vdsat": 0.1, "settled_fraction": 1.0, "settling_time": 5e-9, "noise_frozen_mv": 0.4,
    "noise_compare_mv": 0.3, "noise_mv": 0.5, "supply_ua": 8.0, "decision_ns": 30.0, "kickback_mv": 0.5,
}


def constraint(key, corner="ss", tau_mdac=TAU_MDAC, **changes):
    figures = {**BASE, **changes}
    found = comparator.corner_constraints(corner, figures, STAGE, ROWS, GROUPS, T_PRE, tau_mdac)
    return comparator.worst(found, key)


def met(key, corner="ss", tau_mdac=TAU_MDAC, **changes):
    return constraint(key, corner, tau_mdac, **changes).met


def test_base_corner_meets_every_constraint():
    found = comparator.corner_constraints("tt", dict(BASE), STAGE, ROWS, GROUPS, T_PRE, TAU_MDAC)
    assert [constraint.key for constraint in found if not constraint.met] == []
    assert {constraint.key for constraint in found} >= {
        "supply_current", "offset_3sigma", "noise", "decision_time", "kickback", "comparator_share", "gain",
        "diode_share", "tail_headroom", "autozero", "aperture_share", "settling", "epsilon"}


# each limit from just inside and just outside; the spec rows carry the 20% search margin
@pytest.mark.parametrize("key, figure, inside, outside", [
    ("supply_current", "supply_ua", 15.99, 16.01),
    ("noise", "noise_mv", 0.799, 0.801),
    ("decision_time", "decision_ns", 39.99, 40.01),
    ("kickback", "kickback_mv", 1.599, 1.601),
    ("gain", "preamp_gain", 8.001, 7.999),
    ("settling", "settled_fraction", 0.9501, 0.9499),
])
def test_limit_of_a_figure(key, figure, inside, outside):
    assert met(key, **{figure: inside})
    assert not met(key, **{figure: outside})


# the smaller half decides, with either half the smaller
@pytest.mark.parametrize("half", ["p", "n"])
def test_diode_share_floor(half):
    pair, load = ("pair_id", "load_id") if half == "p" else ("pair_n_id", "load_n_id")
    assert met("diode_share", **{load: 0.1001 * BASE[pair]})
    assert not met("diode_share", **{load: 0.0999 * BASE[pair]})
    assert constraint("diode_share", **{load: 0.12 * BASE[pair]}).value == pytest.approx(0.12)


def test_tail_headroom_floor():
    assert met("tail_headroom", tail_vds=BASE["tail_vdsat"] + 0.0501)
    assert not met("tail_headroom", tail_vds=BASE["tail_vdsat"] + 0.0499)


def test_autozero_takes_ten_time_constants_within_p1e():
    # 1/50 uS = 20 kohm and 1/(50 uS + 5 uS) = 18.18 kohm, 38.18 kohm in all
    # 10 x 200 fF x 38.18 kohm = 76.36 ns, against p1e from 1 ns to 237 ns
    found = constraint("autozero")
    assert found.value == pytest.approx(76.36, rel=1e-3)
    assert found.limit == pytest.approx(236.0, rel=1e-6)

    # largest summing node, 236 ns / 10 / 38.18 kohm
    capacitance = 618.10e-15
    assert met("autozero", c_summing=capacitance * 0.999)
    assert not met("autozero", c_summing=capacitance * 1.001)


# equation (2) at 0.5 V and 1 MHz: 0.5 V x 2 pi x 1 MHz x tau_MDAC for each unit of epsilon, which is
# 12.566 mV at 4 ns and 157.08 mV at 50 ns, so the 62.5 mV share is taken at epsilon 4.9736 and 0.39789
@pytest.mark.parametrize("tau_mdac, epsilon", [(4e-9, 4.9736), (50e-9, 0.39789), (50e-9, -0.39789)])
def test_aperture_share_by_equation_2(tau_mdac, epsilon):
    assert met("aperture_share", tau_mdac=tau_mdac, tau_comparator=tau_mdac * (1 + epsilon * 0.999))
    assert not met("aperture_share", tau_mdac=tau_mdac, tau_comparator=tau_mdac * (1 + epsilon * 1.001))


# 157.08 mV x 0.2 at 60 ns and at 40 ns against 50 ns, 12.566 mV x 0.5 at 2 ns against 4 ns
@pytest.mark.parametrize("tau_mdac, tau_comparator, error_mv", [
    (50e-9, 60e-9, 31.416), (50e-9, 40e-9, 31.416), (4e-9, 2e-9, 6.2832),
])
def test_aperture_error_of_equation_2(tau_mdac, tau_comparator, error_mv):
    found = constraint("aperture_share", tau_mdac=tau_mdac, tau_comparator=tau_comparator)
    assert found.value == pytest.approx(error_mv, rel=1e-3)
    assert found.limit == pytest.approx(62.5, rel=1e-6)


def test_faster_comparator_stays_within_the_aperture_share_at_4_ns():
    # A comparator faster than a 4 ns MDAC has epsilon above -1, so its error stays below 12.566 mV and never
    # reaches the share. This sign meets its limit through the epsilon bound only.
    assert constraint("aperture_share", tau_comparator=1e-12).value == pytest.approx(12.563, rel=1e-3)


# equation (3): 62.5 mV / (0.5 V x 2 pi x 0.1) = 0.19894, tau_comparator 4.7958 ns or 3.2042 ns at 4 ns
@pytest.mark.parametrize("epsilon", [0.19894, -0.19894])
def test_epsilon_bound_at_tt_only(epsilon):
    assert STAGE.epsilon_bound == pytest.approx(0.19894, rel=1e-4)
    assert met("epsilon", "tt", tau_comparator=TAU_MDAC * (1 + epsilon * 0.999))
    assert not met("epsilon", "tt", tau_comparator=TAU_MDAC * (1 + epsilon * 1.001))
    found = comparator.corner_constraints("ss", dict(BASE), STAGE, ROWS, GROUPS, T_PRE, TAU_MDAC)
    assert "epsilon" not in comparator.keys(found)


def test_offset_row_and_comparator_share_follow_the_model(monkeypatch):
    def model(three_sigma):
        return lambda *arguments: offset.OffsetTerms(three_sigma / 3, 0.0, 0.0)

    monkeypatch.setattr(comparator.offset, "offset_model", model(7.99e-3))
    assert met("offset_3sigma")
    monkeypatch.setattr(comparator.offset, "offset_model", model(8.01e-3))
    assert not met("offset_3sigma")
    # 3 x 0.5 mV of noise and 0.5 mV of kickback leave 48 mV of the 50 mV share for the offset
    monkeypatch.setattr(comparator.offset, "offset_model", model(47.99e-3))
    assert met("comparator_share")
    monkeypatch.setattr(comparator.offset, "offset_model", model(48.01e-3))
    assert not met("comparator_share")


# worst corner

@pytest.mark.parametrize("sense, values, worst", [
    ("max", (3.0, 5.0), "b"), ("max", (5.0, 3.0), "a"),
    ("min", (3.0, 5.0), "a"), ("min", (5.0, 3.0), "b"),
])
def test_worst_corner_in_both_orders(sense, values, worst):
    found = [Constraint("x", corner, value, 4.0, sense, "") for corner, value in zip("ab", values)]
    assert comparator.worst(found, "x").corner == worst


def test_worst_of_an_unknown_key_fails():
    with pytest.raises(EvaluationError, match="no constraint y"):
        comparator.worst([Constraint("x", "a", 1.0, 2.0, "max", "")], "y")


def test_violation_is_a_fraction_of_the_limit():
    assert Constraint("x", "a", 12.0, 10.0, "max", "").violation == pytest.approx(0.2)
    assert Constraint("x", "a", 8.0, 10.0, "min", "").violation == pytest.approx(0.2)
    assert not Constraint("x", "a", float("nan"), 10.0, "max", "").met


# limits file

def test_spec_rows_carry_the_margin_and_leave_the_stretch_row():
    # the area row is held to the row itself, because the area is measured on the drawn layout
    limits = {row.name: row.limit for row in ROWS}
    assert limits == pytest.approx({"supply_current": 16.0, "offset_3sigma": 8.0, "offset_3sigma_extremes": 8.0,
                                    "noise": 0.8, "decision_time": 40.0, "kickback": 1.6, "area": 1500.0}, abs=1e-9)
    assert {row.name: row.corners for row in ROWS}["offset_3sigma_extremes"] == ("ss", "ff")


@pytest.mark.parametrize("corner, judged", [("tt", False), ("ss", True), ("ff", True)])
def test_row_with_corners_is_judged_at_those_corners_only(monkeypatch, corner, judged):
    monkeypatch.setattr(comparator.offset, "offset_model", lambda *arguments: offset.OffsetTerms(8.01e-3 / 3, 0.0, 0.0))
    found = comparator.corner_constraints(corner, dict(BASE), STAGE, ROWS, GROUPS, T_PRE, TAU_MDAC)
    extremes = [item for item in found if item.key == "offset_3sigma_extremes"]
    assert len(extremes) == int(judged)
    assert all(not item.met for item in extremes)
    assert not comparator.worst(found, "offset_3sigma").met


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "jitter"\nmax = 1\n', "has no figure in the sizing search"),
    ('[[spec]]\nname = "noise"\nmin = 1\n', "takes a positive max"),
    ('[[spec]]\nname = "offset_3sigma"\nmin = -5\nmax = 10\n', "must mirror the max"),
    ('[[spec]]\nname = "noise"\nmax = "1"\n', "takes a positive max"),
    ('[[spec]]\nname = "noise"\nmax = 1\ncorners = "ss"\n', "corners must be a list of corner names"),
    ('[[spec]]\nname = "noise"\nmax = 1\ncorners = ["ss", 3]\n', "corners must be a list of corner names"),
    ("kind = 'analog'\n", "holds no binding row"),
    ("[[spec]\n", "cannot read the limits"),
])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(EvaluationError, match=message):
        comparator.spec_rows(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(EvaluationError, match="cannot read the limits"):
        comparator.spec_rows(tmp_path / "none.toml")


# decks

def test_t_pre_reaches_the_clocks_of_every_bench(tmp_path):
    timing = comparator.timing_with(27e-9)
    assert timing.t_pre == pytest.approx(27e-9)
    for deck in (*candidate.COMPARATOR.benches, *candidate.COMPARATOR.decks):
        if not deck.endswith(".sp"):
            continue
        text = spice.deck_text((ROOT / deck).read_text(), "tt", tmp_path / "comparator.spice", timing=timing)
        assert ".param tpre=27n\n" in text and ".param tpre=20n" not in text, deck


def test_t_pre_past_the_fall_of_p2_fails():
    with pytest.raises(EvaluationError, match="lat must rise before p2 falls"):
        comparator.timing_with(244.1e-9)


# mismatch confirmation

def test_confirmation_spread_is_mean_plus_and_minus_three_sigma():
    # mean 1 mV, sample sigma sqrt((0 + 4 + 4 + 0) / 3) = 1.633 mV, 3 sigma 4.899 mV
    result = comparator.Confirmation([1.0, 3.0, -1.0, 1.0], [0.2, 0.15, 0.3, 0.12], 8.0)
    assert result.spread_mv == pytest.approx((-3.899, 5.899), abs=1e-3)
    offset_samples, diode = result.constraints
    assert offset_samples.value == pytest.approx(5.899, abs=1e-3)
    assert diode.value == pytest.approx(0.12)
    assert result.met


@pytest.mark.parametrize("offsets, shares, passes", [
    ([2.0, -2.0, 2.0, -2.0], [0.2] * 4, True),
    ([4.0, -4.0, 4.0, -4.0], [0.2] * 4, False),
    ([2.0, -2.0, 2.0, -2.0], [0.2, 0.099, 0.2, 0.2], False),
])
def test_confirmation_limits(offsets, shares, passes):
    # sigma of +-2 mV alternating is 2.31 mV, so 3 sigma is 6.9 mV; +-4 mV gives 13.9 mV
    assert comparator.Confirmation(offsets, shares, 8.0).met is passes


def test_confirmation_with_a_failed_run_is_not_met():
    result = comparator.Confirmation([], [], 8.0, "offset bench, sample 3 printed no offset_mv")
    assert not result.met
    assert result.constraints == []


def test_confirmation_needs_two_samples(tmp_path):
    with pytest.raises(EvaluationError, match="at least two"):
        candidate.confirm(GROUPS, T_PRE, STAGE, tmp_path, samples=1)


# candidate deck against hand calculations and a second simulation, first cut at tt

@pytest.fixture(scope="module")
def first_cut(tmp_path_factory):
    folder = tmp_path_factory.mktemp("candidate")
    netlist = render_comparator(FIRST_CUT, folder)
    ammeters = candidate.write_ammeters(netlist, folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        deck = pool.submit(candidate.run_candidate, "tt", folder / "candidate", ammeters, STAGE)
        preamp = pool.submit(spice.run, ROOT / aperture.PREAMP_DECK, "tt", folder / "preamp", netlist, flat=True,
                             parameters={"vcm": STAGE.common_mode, "threshold": 2 * STAGE.threshold,
                                         "f_ac": aperture.AC_FREQUENCY})
        figures, preamp_figures = deck.result(), preamp.result()
    settling = figures["settling_time"]
    again = candidate.run_candidate("tt", folder / "again", ammeters, STAGE, comparator.timing_with(settling))
    return figures, preamp_figures, again


def test_branch_currents_add_up(first_cut):
    figures, _, _ = first_cut
    assert figures["load_id"] > 0 and figures["pair_id"] > 0
    # the pair current is the diode's plus the bleed's, and the tail carries both halves
    assert figures["load_id"] + figures["bleed_id"] == pytest.approx(figures["pair_id"], rel=0.01)
    assert figures["tail_id"] == pytest.approx(2 * figures["pair_id"], rel=0.01)
    # tail 10/1 against the 2/1 mirror of the 1 uA bias
    assert figures["tail_id"] == pytest.approx(5e-6, rel=0.1)


def test_sampling_delay_against_the_hand_model(first_cut):
    figures, _, _ = first_cut
    impedance = aperture.preamp_impedance(figures["pair_gm"], figures["pair_gds"], figures["load_gm"],
                                          figures["load_gds"], figures["bleed_gds"], figures["az_g"])
    hand = figures["c_input"] / figures["input_g"] + figures["c_summing"] * impedance
    assert figures["tau_comparator"] == pytest.approx(hand, rel=0.1)
    # the step of sim/aperture_networks.sp gave 5.107 ns at tt for these sizes in this test's run with the switch
    # wells on the input pins, 5.515 ns with the wells on vdd (make study at 18a39e7)
    assert figures["tau_comparator"] == pytest.approx(5.107e-9, rel=0.05)


def test_autozero_time_constant_against_the_aperture_deck(first_cut):
    figures, preamp, _ = first_cut
    ours = aperture.autozero_tau(figures["c_summing"], 1 / figures["az_g"], figures["pair_gm"], figures["load_gm"])
    theirs = aperture.autozero_tau(preamp["ac_c"], 1 / preamp["az_g"], preamp["pair_gm"], preamp["load_gm"])
    assert ours == pytest.approx(theirs, rel=0.02)
    # the first cut at tt prints 219.1 fF, 46.38 uS and 51.32 + 4.33 uS,
    # 219.1 fF x (21.56 kohm + 17.97 kohm) = 8.662 ns
    assert ours == pytest.approx(8.662e-9, rel=0.02)


def test_settling_time_is_where_the_output_reaches_95_percent(first_cut):
    # 33.1 ns at tt with the band capacitor of the case in two 2 by 2 um halves and the kick neutralisers, whose
    # channels load dp and dn until lat rises (29.7 ns without them)
    figures, _, again = first_cut
    assert figures["settling_time"] == pytest.approx(33.10e-9, rel=0.02)
    assert again["settled_fraction"] == pytest.approx(0.95, abs=0.01)
