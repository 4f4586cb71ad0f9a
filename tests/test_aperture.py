import io
import math
import os
import subprocess
import sys

import pytest
from conftest import CASES, ROOT, render_comparator, source_environment

from shoalfit import aperture, spice
from shoalfit.aperture import ApertureError, CornerResult, HandModel
from shoalfit.stage import FIN_TAU_LIMIT, load_stage

STAGE = ROOT / "stages" / "stage_1p5b_2msps.toml"


def row(corner, **values):
    fields = {name: 1.0 for name in CornerResult.__dataclass_fields__ if name != "corner"}
    fields.update(values)
    return CornerResult(corner=corner, **fields)


def test_fin_tau_just_above_the_limit_is_refused():
    assert aperture.check_fin_tau("tt", 1e6, 100e-9).passed
    assert not aperture.check_fin_tau("tt", 1e6, 100.1e-9).passed
    assert FIN_TAU_LIMIT == 0.1


def test_epsilon_just_above_the_bound_fails_on_either_side():
    bound = load_stage(STAGE).epsilon_bound
    assert aperture.check_epsilon("tt", 0.198, bound).passed
    assert aperture.check_epsilon("tt", -0.198, bound).passed
    assert not aperture.check_epsilon("tt", 0.2, bound).passed
    assert not aperture.check_epsilon("tt", -0.2, bound).passed


def test_overdrive_just_below_zero_is_refused():
    assert aperture.check_overdrive("swg", "ss", 1.1, 1.099).passed
    assert not aperture.check_overdrive("swg", "ss", 1.1, 1.101).passed
    assert not aperture.check_overdrive("swg", "ss", 1.1, 1.1).passed


def test_settling_just_short_of_a_thousandth_is_refused():
    tau = 10e-9
    needed = tau * math.log(1000)
    assert aperture.check_settling("ss", tau, needed * 1.001).passed
    assert not aperture.check_settling("ss", tau, needed * 0.999).passed


def test_autozero_loop_just_past_ten_time_constants_fails():
    assert aperture.check_autozero("ss", 23.6e-9, 236e-9).passed
    assert not aperture.check_autozero("ss", 23.61e-9, 236e-9).passed


def test_error_just_past_the_share_fails_on_either_side():
    assert aperture.check_share("ff", 0.0625, 0.0625).passed
    assert not aperture.check_share("ff", 0.06251, 0.0625).passed
    assert not aperture.check_share("ff", -0.06251, 0.0625).passed


def test_sine_must_agree_in_sign_and_within_a_fifth():
    assert aperture.check_sine("tt", 1.199e-3, 1e-3).passed
    assert aperture.check_sine("tt", -0.801e-3, -1e-3).passed
    assert not aperture.check_sine("tt", 1.201e-3, 1e-3).passed
    assert not aperture.check_sine("tt", 0.799e-3, 1e-3).passed
    assert not aperture.check_sine("tt", -1e-3, 1e-3).passed
    assert not aperture.check_sine("tt", 1e-3, 0.0).passed
    assert not aperture.check_sine("tt", math.nan, 1e-3).passed


@pytest.mark.parametrize("values, largest, magnitude, expected", [
    ((1.0, 2.0), True, False, "ss"),
    ((2.0, 1.0), True, False, "tt"),
    ((1.0, 2.0), False, False, "tt"),
    ((2.0, 1.0), False, False, "ss"),
    ((-3.0, 2.0), True, True, "tt"),
    ((2.0, -3.0), True, True, "ss"),
    ((-3.0, 2.0), True, False, "ss"),
])
def test_worst_corner_in_both_orders(values, largest, magnitude, expected):
    rows = [row("tt", epsilon=values[0]), row("ss", epsilon=values[1])]
    assert aperture.worst(rows, "epsilon", largest, magnitude) == expected


def test_hand_model_fit_recovers_its_parameters():
    model = HandModel(k=3e-4, vt0=0.45, gamma=0.5)
    vdd = 1.8
    g_full = 1 / model.resistance(vdd, 0.0)
    g_low = 1 / model.resistance(vdd - aperture.VGS_STEP, 0.0)
    g_fit = 1 / model.resistance(vdd, aperture.VSB_FIT)
    fitted = aperture.fit_hand_model(g_full, g_low, g_fit, vdd)
    assert fitted.k == pytest.approx(3e-4)
    assert fitted.vt0 == pytest.approx(0.45)
    assert fitted.gamma == pytest.approx(0.5)


def test_hand_model_against_a_hand_figure():
    # Vt at Vsb = 0.5 V: 0.45 + 0.5 (sqrt(1.3) - sqrt(0.8)) = 0.5729 V, so R = 1/(3e-4 * 0.7271) = 4585 ohm
    model = HandModel(k=3e-4, vt0=0.45, gamma=0.5)
    assert model.threshold(0.5) == pytest.approx(0.5729, abs=1e-4)
    assert model.resistance(1.3, 0.5) == pytest.approx(4585, rel=1e-3)


def test_conductance_that_does_not_rise_fails():
    with pytest.raises(ApertureError, match="does not rise"):
        aperture.fit_hand_model(1e-4, 2e-4, 1e-4, 1.8)


@pytest.mark.parametrize("value", [-1.0, 0.0, math.inf, math.nan])
def test_negative_or_non_finite_resistance_stops(value):
    with pytest.raises(ApertureError, match="positive and finite"):
        aperture.positive_resistance("R_SWG", "ss", value)


def test_hand_formula_below_threshold_gives_a_negative_resistance():
    model = HandModel(k=3e-4, vt0=0.45, gamma=0.5)
    with pytest.raises(ApertureError):
        aperture.positive_resistance("R_SWG", "ss", model.resistance(0.4, 0.9))


def test_preamplifier_impedance_against_a_hand_figure():
    # without an auto-zero resistance the impedance is 1/(gm_n + gm_p + the output conductances)
    assert aperture.preamp_impedance(50e-6, 1e-6, 5e-6, 1e-6, 3e-6, math.inf) == pytest.approx(1 / 60e-6)
    # with 20 kohm: (1 + 10e-6 * 20e3) / 60e-6 = 20 kohm
    assert aperture.preamp_impedance(50e-6, 1e-6, 5e-6, 1e-6, 3e-6, 50e-6) == pytest.approx(20e3)
    assert aperture.autozero_tau(200e-15, 20e3, 50e-6, 5e-6) == pytest.approx(200e-15 * (20e3 + 1 / 55e-6))


def write_waves(path, rows, header=" ".join(aperture.WAVE_COLUMNS)):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in values) for values in rows) + "\n")
    return path


def exponential_waves(tau_mdac, tau_comparator, stop=400e-9, points=20001):
    rows = []
    start = aperture.STEP_TIME
    for index in range(points):
        time = stop * index / (points - 1)
        currents = []
        for tau, gain in ((tau_mdac, 1e-12), (tau_comparator, 1e-13)):
            current = 0.0 if time < start else gain * aperture.STEP / tau * math.exp(-(time - start) / tau)
            currents += [current / 2, -current / 2]
        rows.append((time, *currents))
    return rows


def test_step_response_gives_the_time_constant_and_the_capacitance(tmp_path):
    waves = aperture.read_waves(write_waves(tmp_path / "waves.txt", exponential_waves(4e-9, 6e-9)))
    time, mdac, comparator = aperture.network_charges(waves)
    mdac_step = aperture.step_response(time, mdac, aperture.STEP_TIME, aperture.STEP, "mdac")
    comparator_step = aperture.step_response(time, comparator, aperture.STEP_TIME, aperture.STEP, "comparator")
    assert mdac_step.tau == pytest.approx(4e-9, rel=5e-3)
    assert comparator_step.tau == pytest.approx(6e-9, rel=5e-3)
    assert mdac_step.gain == pytest.approx(1e-12, rel=1e-3)
    assert comparator_step.gain == pytest.approx(1e-13, rel=1e-3)


def test_step_response_that_has_not_settled_fails(tmp_path):
    waves = aperture.read_waves(write_waves(tmp_path / "waves.txt", exponential_waves(4e-9, 60e-9, stop=100e-9)))
    time, _, comparator = aperture.network_charges(waves)
    with pytest.raises(ApertureError, match="not settled"):
        aperture.step_response(time, comparator, aperture.STEP_TIME, aperture.STEP, "comparator")


def test_step_that_moves_no_charge_fails(tmp_path):
    rows = [(index * 1e-9, 0.0, 0.0, 0.0, 0.0) for index in range(10)]
    time, mdac, _ = aperture.network_charges(aperture.read_waves(write_waves(tmp_path / "w.txt", rows)))
    with pytest.raises(ApertureError, match="no charge"):
        aperture.step_response(time, mdac, 0.0, aperture.STEP, "mdac")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ApertureError, match="no waveform file"):
        aperture.read_waves(tmp_path / "waves.txt")


@pytest.mark.parametrize("text, fragment", [
    ("time i(vswgp) i(vswgn) i(vazp)\n0 0 0 0\n", "header"),
    ("time i(vswgp) i(vswgn) i(vazp) i(vazn)\n0 0 0 0 0\n1e-9 0 0 x 0\n2e-9 0 0 0 0\n", ":3: unreadable row"),
    ("time i(vswgp) i(vswgn) i(vazp) i(vazn)\n0 0 0 0 0\n1e-9 0 0 0\n2e-9 0 0 0 0\n", ":3: unreadable row"),
    ("time i(vswgp) i(vswgn) i(vazp) i(vazn)\n0 0 0 0 0\n1e-9 0 0 nan 0\n2e-9 0 0 0 0\n", ":3: unreadable row"),
    ("time i(vswgp) i(vswgn) i(vazp) i(vazn)\n0 0 0 0 0\n2e-9 0 0 0 0\n1e-9 0 0 0 0\n", "does not increase"),
    ("time i(vswgp) i(vswgn) i(vazp) i(vazn)\n0 0 0 0 0\n", "fewer than three rows"),
    ("", "header"),
])
def test_garbled_waveform_fails(tmp_path, text, fragment):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(ApertureError, match=fragment.replace("(", r"\(")):
        aperture.read_waves(path)


def test_sampled_error_of_two_lagged_sines_follows_equation_2(tmp_path):
    # charge that a first-order network passes on a falling zero crossing of a 1 MHz sine, sampled at 737 ns
    fin, amplitude, sample = 1e6, 0.5, 737e-9
    rows = []
    for index in range(2001):
        time = 600e-9 + 150e-9 * index / 2000
        currents = []
        for tau, gain in ((4e-9, 1e-12), (5e-9, 1e-13)):
            slope = amplitude * 2 * math.pi * fin * math.cos(2 * math.pi * fin * (time - tau - 237e-9))
            currents += [gain * slope / 2, -gain * slope / 2]
        rows.append((time, *currents))
    time, mdac, comparator = aperture.network_charges(aperture.read_waves(write_waves(tmp_path / "w.txt", rows)))
    start = aperture.interpolate(time, mdac, 600e-9)
    reference = [amplitude * math.sin(2 * math.pi * fin * (600e-9 - tau - 237e-9)) for tau in (4e-9, 5e-9)]
    mdac_sample = reference[0] + (aperture.interpolate(time, mdac, sample) - start) / 1e-12
    comparator_sample = reference[1] + aperture.interpolate(time, comparator, sample) / 1e-13
    predicted = aperture.aperture_error(amplitude, fin, 4e-9, 0.25)
    assert comparator_sample - mdac_sample == pytest.approx(predicted, rel=1e-3)
    assert predicted > 0


def test_sine_timing_samples_at_a_fall_of_p1e():
    stage = load_stage(STAGE)
    sample, start = aperture.sine_timing(stage, 12e-9)
    assert sample == pytest.approx(737e-9)
    assert start == pytest.approx(237e-9)
    sample, start = aperture.sine_timing(stage, 20e-9)
    assert (sample - start) * stage.max_input_frequency == pytest.approx(1.5)
    assert (sample - stage.clocks.p1e_fall) / stage.period == pytest.approx(round((sample - stage.clocks.p1e_fall) / stage.period))


def test_ammeters_join_the_summing_nodes_to_their_auto_zero_switches(tmp_path):
    netlist = render_comparator(ROOT / "sizing" / "comparator.toml", tmp_path)
    text = aperture.ammeter_netlist(netlist.read_text())
    switches = [line for line in text.splitlines() if line.startswith("xaz")]
    assert len(switches) == 4
    assert all(line.split()[1] in ("xp_az", "xn_az") for line in switches)
    assert "vazp xp xp_az 0" in text and "vazn xn xn_az 0" in text
    assert ".subckt" not in text


def test_netlist_without_an_auto_zero_switch_fails():
    text = ".subckt c xp xn dp dn\nm1 dp xp 0 0 n\n.ends c\n"
    with pytest.raises(ApertureError, match="no auto-zero switch"):
        aperture.ammeter_netlist(text)


def checks():
    return [
        aperture.check_epsilon("tt", 0.25, 0.199),
        aperture.check_share("tt", 3e-3, 0.0625),
    ]


def test_listed_miss_is_open_and_unlisted_miss_fails():
    lines, passed = aperture.judge(checks(), {"aperture:epsilon:tt"})
    assert passed and "aperture:epsilon:tt: open (pending)" in lines[0]
    lines, passed = aperture.judge(checks(), set())
    assert not passed and "aperture:epsilon:tt: FAIL" in lines[0]


def test_listed_row_that_passes_or_names_no_check_fails():
    _, passed = aperture.judge(checks(), {"aperture:epsilon:tt", "aperture:share:tt"})
    assert not passed
    lines, passed = aperture.judge(checks(), {"aperture:epsilon:tt", "aperture:epsilon:nokit"})
    assert not passed and any("no such check" in line for line in lines)


def test_pending_list_is_read_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("comparator:spec:noise  no bench\naperture:share:tt  not a release row\nrelease:aperture:epsilon:tt  first cut\n")
    assert aperture.read_pending(path) == {"aperture:epsilon:tt"}
    with pytest.raises(ApertureError, match="no pending list"):
        aperture.read_pending(tmp_path / "none")


def test_progress_prints_a_line_a_run_off_a_terminal():
    stream = io.StringIO()
    progress = aperture.Progress(2, stream, width=4)
    progress.step("tt switches")
    progress.step("tt preamplifier")
    assert stream.getvalue().splitlines() == ["[##..] 1/2 tt switches", "[####] 2/2 tt preamplifier"]


def study_of(sizing, folder):
    netlist = render_comparator(sizing, folder)
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        return aperture.run_study(load_stage(STAGE), netlist, folder / "runs", 4, io.StringIO(), corners=["tt"])
    finally:
        os.chdir(here)


@pytest.fixture(scope="module")
def study_tt(tmp_path_factory):
    return study_of(ROOT / "tests" / "cases" / "sizing_first_cut.toml", tmp_path_factory.mktemp("aperture"))


def test_hand_formula_against_the_operating_point(study_tt):
    result = study_tt.rows[0]
    assert 0.75 < result.r_swg_formula / result.r_swg_op < 1.33
    assert 0.75 < result.r_swi_formula / result.r_swi_op < 1.33


def test_preamplifier_model_against_the_ac_impedance(study_tt):
    result = study_tt.rows[0]
    assert result.z_preamp_model == pytest.approx(result.z_preamp_ac, rel=0.05)
    assert result.tau_autozero > result.c_summing * result.z_preamp_ac
    # Crf equals Cinf in the first cut, and the pair gate and switches add some tens of fF
    assert 2 * result.c_input < result.c_summing < 2 * result.c_input + 40e-15


def test_step_time_constants_against_the_models(study_tt):
    result = study_tt.rows[0]
    assert result.tau_mdac == pytest.approx(result.tau_mdac_model, rel=0.1)
    assert result.tau_comparator == pytest.approx(result.tau_comparator_model, rel=0.1)
    assert result.c_input == pytest.approx(100e-15, rel=0.1)


@pytest.fixture(scope="module")
def signed_off_tt(tmp_path_factory):
    return study_of(ROOT / "sizing" / "comparator.toml", tmp_path_factory.mktemp("aperture_signed_off")).rows[0]


def test_listed_figures_of_the_signed_off_sizing(signed_off_tt):
    # the figures that the listed miss below names, so that a change of them is seen; 3.95 ns, 4.54 ns and 261.1 fF
    # in the aperture study at tt with the switch wells on the input pins, the kick neutralisers and the 5 um latch pair
    assert signed_off_tt.tau_comparator == pytest.approx(3.95e-9, rel=0.03)
    assert signed_off_tt.tau_comparator_model == pytest.approx(4.54e-9, rel=0.03)
    assert signed_off_tt.c_summing == pytest.approx(261.1e-15, rel=0.03)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (release:aperture-models:signed-off): on the signed-off sizing the step gives 3.95 ns against 4.54 ns "
    "from the model (-13%), and the summing node carries 261.1 fF, 56.6 fF above its two capacitors, where the first "
    "cut's bound allows 40 fF"))
def test_models_of_the_signed_off_sizing(signed_off_tt):
    assert signed_off_tt.tau_comparator == pytest.approx(signed_off_tt.tau_comparator_model, rel=0.1)
    assert 2 * signed_off_tt.c_input < signed_off_tt.c_summing < 2 * signed_off_tt.c_input + 40e-15


def test_equation_2_against_the_simulated_sine(study_tt):
    result = study_tt.rows[0]
    assert result.error_sine * result.error_eq2 > 0
    assert result.error_sine == pytest.approx(result.error_eq2, rel=0.2)
    assert {check.key for check in study_tt.checks} == {"autozero", "share", "sine", "epsilon"}


def test_switch_without_overdrive_is_refused(tmp_path):
    netlist = render_comparator(ROOT / "sizing" / "comparator.toml", tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "shoalfit", "study", "aperture", str(CASES / "stage_r1_swg.toml"),
         "--netlist", str(netlist), "--folder", str(tmp_path / "runs"), "--csv", str(tmp_path / "aperture.csv")],
        cwd=ROOT, env=source_environment(), capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 2, result.stdout + result.stderr
    assert "stage refused at ss: SWG overdrive" in result.stderr
    assert not (tmp_path / "aperture.csv").exists()


class Stopped(Exception):
    pass


TWO_CORNERS = """
[[corner]]
name = "ff"
process = "ff"
vdd = 1.95
temp = -40

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25
"""


@pytest.mark.parametrize("limits, expected", [
    (None, ["tt", "ss", "ff"]),
    (TWO_CORNERS, ["ff", "tt"]),
])
def test_study_runs_the_corners_of_the_limits_file_by_default(tmp_path, monkeypatch, limits, expected):
    if limits:
        (tmp_path / "limits.toml").write_text(limits)
        monkeypatch.setattr(spice, "LIMITS", tmp_path / "limits.toml")
    labels, settings = [], []

    def record(tasks, jobs, progress):
        for label, function in tasks:
            labels.append(label)
            function()
        raise Stopped

    monkeypatch.setattr(spice, "run_parallel", record)
    monkeypatch.setattr(spice, "run", lambda deck, corner, *arguments, **options: settings.append(corner))
    netlist = render_comparator(ROOT / "sizing" / "comparator.toml", tmp_path)
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        with pytest.raises(Stopped):
            aperture.run_study(load_stage(STAGE), netlist, tmp_path / "runs", 1, io.StringIO())
    finally:
        os.chdir(here)
    assert labels == [f"{name} {part}" for name in expected for part in ("switches", "preamplifier")]
    # process, supply and temperature of the limits file, without its resistor and capacitor corners
    assert [setting.name for setting in settings] == [name for name in expected for _ in range(2)]
    for setting in settings:
        specified = spice.corner(setting.name)
        assert (setting.process, setting.vdd, setting.temp) == (specified.process, specified.vdd, specified.temp)
        assert (setting.res, setting.cap) == (None, None)


def test_deck_parameters_follow_the_corner_header(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt a b\n.ends a\n")
    text = spice.deck_text("* title\n", "tt", netlist, parameters={"cs": 1e-12, "swg_w": 0.42})
    lines = text.splitlines()
    assert lines[3:6] == [".param vdd=1.8", ".param cs=1e-12", ".param swg_w=0.42"]
    assert lines[6].startswith(".include")


def test_mdac_network_that_does_not_settle_is_refused(tmp_path):
    netlist = render_comparator(ROOT / "sizing" / "comparator.toml", tmp_path)
    stage = tmp_path / "stage.toml"
    stage.write_text(STAGE.read_text().replace('sampling_capacitance = "1 pF"', 'sampling_capacitance = "5 pF"'))
    result = subprocess.run(
        [sys.executable, "-m", "shoalfit", "study", "aperture", str(stage),
         "--netlist", str(netlist), "--folder", str(tmp_path / "runs"), "--csv", str(tmp_path / "aperture.csv")],
        cwd=ROOT, env=source_environment(), capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 2, result.stdout + result.stderr
    refusals = [line for line in result.stderr.splitlines() if "refused" in line]
    assert len(refusals) == 1 and "stage refused at ss: MDAC network settles to 0.1%" in refusals[0]


SWITCH_TT = {
    "swg_r_op": 4050.82, "swi_r_op": 210.26, "swi_top_r_op": 214.17, "swg_vth": 0.8678, "swi_vth": 0.8483,
    "swi_top_vth": 0.8721, "swg_g_full": 4.352e-4, "swg_g_low": 2.947e-4, "swg_g_fit": 3.767e-4,
    "swi_g_full": 5.278e-3, "swi_g_low": 3.533e-3, "swi_g_fit": 4.719e-3,
}
PREAMP_TT = {
    "pair_gm": 5.292e-5, "pair_gds": 4.87e-7, "load_gm": 4.956e-6, "load_gds": 3.6e-8, "bleed_gds": 4.2e-8,
    "az_g": 5.088e-5, "input_g": 9.92e-5, "ac_g": 5.261e-5, "ac_c": 2.194e-13,
}


def test_operating_point_figures_of_tt_give_the_models():
    result, refusals = aperture.corner_models(load_stage(STAGE), "tt", SWITCH_TT, PREAMP_TT)
    assert refusals == []
    assert result.tau_mdac_model == pytest.approx(1e-12 * (4050.82 + 210.26))
    assert result.r_swg_formula == pytest.approx(3809, rel=2e-3)
    assert result.swg_overdrive == pytest.approx(1.3 - 0.8678)


@pytest.mark.parametrize("figures, name, value, fragment", [
    ("preamp", "ac_g", -5e-5, "from .ac at tt"),
    ("preamp", "az_g", 0.0, "auto-zero switch from .op at tt is inf"),
    ("preamp", "input_g", math.nan, "input switch"),
    ("switch", "swg_r_op", -4050.0, "R_SWG from .op"),
])
def test_operating_point_that_gives_no_positive_resistance_stops(figures, name, value, fragment):
    switch, preamp = dict(SWITCH_TT), dict(PREAMP_TT)
    (switch if figures == "switch" else preamp)[name] = value
    with pytest.raises(ApertureError, match=fragment.replace("(", r"\(").replace(".", r"\.")):
        aperture.corner_models(load_stage(STAGE), "tt", switch, preamp)


def test_switch_threshold_above_its_gate_drive_is_refused_before_any_resistance():
    switch = dict(SWITCH_TT, swg_vth=1.301, swg_r_op=-1.0)
    result, refusals = aperture.corner_models(load_stage(STAGE), "tt", switch, PREAMP_TT)
    assert result is None
    assert [check.key for check in refusals] == ["overdrive_swg"]
