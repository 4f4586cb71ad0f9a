import dataclasses
import math

import pytest
from decision_samples import EXTRACTED, STAGE, decide_within_range, samples

from shoalfit import candidate, decisions, spice
from shoalfit.cli import main

VDD = 1.6


def figures(*periods):
    """Printed figures of the deck, one (sample_mv, a decides high, b decides high) a period."""
    found = {"periods": len(periods)}
    for k, (sample, a_high, b_high) in enumerate(periods, 1):
        found[f"sample_mv_{k}"] = sample
        for instance, high in (("a", a_high), ("b", b_high)):
            found[f"{instance}_outp_{k}"] = VDD if high else 0.0
            found[f"{instance}_outn_{k}"] = 0.0 if high else VDD
    return found


def judged(*periods):
    return decisions.judge(figures(*periods), VDD, 125.0, 125.0)


def test_right_decisions_leave_nothing_out_of_range():
    found = judged((-20.0, False, True), (20.0, False, True))
    assert found.out_of_range == ()
    assert found.worst_mv == 0.0
    assert len(found.decisions) == 4


def test_a_wrong_decision_just_past_the_correction_range_is_out_of_range():
    found = judged((-0.01, True, True))
    assert [(d.instance, d.period) for d in found.out_of_range] == [("a", 1)]
    assert found.worst_mv == pytest.approx(125.01)


def test_a_wrong_decision_just_inside_the_correction_range_is_not():
    found = judged((0.01, True, True))
    assert found.out_of_range == ()
    assert found.worst_mv == pytest.approx(124.99)


def test_instance_b_judges_against_the_lower_threshold():
    found = judged((0.01, False, False))
    assert [(d.instance, d.threshold_mv) for d in found.out_of_range] == [("b", -125.0)]
    assert found.worst_mv == pytest.approx(125.01)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_wrong_decision_is_the_farthest_in_either_order(order):
    periods = [(-10.0, True, True), (-30.0, True, True)][::order]
    assert judged(*periods).worst_mv == pytest.approx(155.0)


@pytest.mark.parametrize("up, down, expected", [
    (0.81, 0.15, 1), (0.79, 0.15, 0), (0.81, 0.17, 0), (0.15, 0.81, -1), (0.17, 0.81, 0), (0.15, 0.79, 0)])
def test_a_decision_needs_one_output_above_half_vdd_and_the_other_below_a_tenth(up, down, expected):
    assert decisions.decided(up, down, VDD) == expected


def test_a_missing_decision_is_wrong():
    found = figures((-10.0, False, True))
    found["a_outp_1"] = found["a_outn_1"] = 0.0
    judgement = decisions.judge(found, VDD, 125.0, 125.0)
    assert [d.decided for d in judgement.decisions if d.instance == "a"] == [0]
    assert judgement.worst_mv == pytest.approx(135.0)


@pytest.mark.parametrize("change, message", [
    (lambda f: f.pop("periods"), "no whole number of periods"),
    (lambda f: f.update(periods=1.5), "no whole number of periods"),
    (lambda f: f.pop("sample_mv_2"), "periods [1], not 1 to 2"),
    (lambda f: f.update(sample_mv_3=1.0), "periods [1, 2, 3], not 1 to 2"),
    (lambda f: f.pop("b_outn_2"), "printed no b_outn_2"),
])
def test_missing_or_extra_figures_fail(change, message):
    found = figures((-10.0, False, True), (10.0, False, True))
    change(found)
    with pytest.raises(decisions.DecisionError, match=message.replace("[", r"\[").replace("]", r"\]")):
        decisions.judge(found, VDD, 125.0, 125.0)


def test_every_margin_corner_runs_with_typical_and_high_passives():
    assert [(c.name, c.res, c.cap) for c in decisions.corners(STAGE)] == [
        ("ss_cold", None, None), ("ss_cold_rc_high", "high", "high")]
    with pytest.raises(decisions.DecisionError, match="no margin corner"):
        decisions.corners(dataclasses.replace(STAGE, margin_corners=()))


def test_a_stage_that_the_deck_does_not_draw_is_refused():
    swi = dataclasses.replace(STAGE.swi, boosted=False)
    with pytest.raises(decisions.DecisionError, match="boosted gate"):
        decisions.parameters(dataclasses.replace(STAGE, swi=swi))
    swg = dataclasses.replace(STAGE.swg, device="nokit_nfet")
    with pytest.raises(decisions.DecisionError, match="not nokit_nfet"):
        decisions.parameters(dataclasses.replace(STAGE, swg=swg))
    with pytest.raises(decisions.DecisionError, match="not 2 pF"):
        decisions.run(dataclasses.replace(STAGE, sampling_capacitance=2e-12), spice.corner("tt"), None, EXTRACTED, 1)


def test_the_table_names_the_samples_out_of_range_and_the_worst():
    right, wrong = judged((-20.0, False, True)), judged((-12.0, True, True))
    lines = decisions.table({("ss_cold", 1): wrong, ("ss_cold", 2): right, ("ss_cold_rc_high", 1): right}, 125.0)
    assert lines[2] == "| ss_cold | 2 | 1 | 137.0 mV (sample 1) |"
    assert lines[3] == "| ss_cold_rc_high | 1 | none | none |"


def test_the_mdac_sample_at_tt_follows_its_time_constant(tmp_path):
    """Hand calculation: a first-order network of time constant tau = Cs (R_SWG + R_SWI + 1 kohm) holds
    -+0.5 V sin(w (d - tau)) / sqrt(1 + (w tau)^2) when the sine crosses zero d before the fall of p1e."""
    setting = spice.corner("tt")
    tau = candidate.mdac_time_constants(STAGE, [setting], tmp_path, EXTRACTED)["tt"] + STAGE.sampling_capacitance * 1e3
    found = spice.run(decisions.DECK, setting, tmp_path / "sine", EXTRACTED, parameters=decisions.parameters(STAGE),
                      timing=STAGE.clocks)
    w = math.pi / (STAGE.period + 2e-9)
    for k in range(1, int(found["periods"]) + 1):
        delay = 22e-9 - 2e-9 * (k - 1)
        slope = -1 if k % 2 else 1
        expected = slope * STAGE.full_scale * math.sin(w * (delay - tau)) / math.sqrt(1 + (w * tau) ** 2)
        assert found[f"sample_mv_{k}"] == pytest.approx(expected * 1e3, abs=1.5)


@pytest.mark.parametrize("seed, listed_mv", samples("ss_cold"))
def test_extracted_layout_decides_within_the_correction_range_at_ss_cold(tmp_path, seed, listed_mv):
    decide_within_range(tmp_path, "ss_cold", seed, listed_mv)


def test_the_command_exits_1_when_a_decision_is_out_of_range(tmp_path, monkeypatch, capsys):
    wrong = judged((-12.0, True, True))
    monkeypatch.setattr(decisions, "sweep", lambda *args: {("ss_cold", 1): wrong})
    assert main(["decisions", str(EXTRACTED), "--folder", str(tmp_path)]) == 1
    assert "| ss_cold | 1 | 1 | 137.0 mV (sample 1) |" in capsys.readouterr().out


def test_the_command_fails_on_a_missing_netlist(tmp_path):
    assert main(["decisions", str(tmp_path / "none.spice"), "--samples", "1", "--jobs", "1",
                 "--folder", str(tmp_path)]) == 2
