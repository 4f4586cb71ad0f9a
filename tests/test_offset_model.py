import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import ROOT, render_comparator

from shoalfit import clocks, offset, spice
from shoalfit.comparator import timing_with
from shoalfit.offset import OffsetError, OffsetTerms, delta_vt_sigma, latch_referred, offset_model
from shoalfit.sizing import Group

OFFSET_DECK = ROOT / "benches/offset.sp"
NOISE_DECK = ROOT / "benches/noise.sp"
SOURCE = 0.030
TOLERANCE = 0.2


def mos(name, w, l, nf=1):
    return Group("mos", name, {"w": w, "l": l, "nf": nf})


GROUPS = {
    "latch_in": mos("latch_in", 2.0, 0.5),
    "pair": mos("pair", 8.0, 0.5, 2),
    "load": mos("load", 0.5, 0.5),
    "bleed": mos("bleed", 2.0, 1.0, 2),
    "az_n": mos("az_n", 0.42, 0.15),
    "az_p": mos("az_p", 0.84, 0.15),
}
INPUTS = {"gain": 10.0, "alpha": 0.4, "pair_gm": 40e-6, "load_gm": 10e-6, "bleed_gm": 20e-6, "c_summing": 200e-15}


# threshold difference

def nfet_factor(w, l):
    # the kit's scaling of the nfet_01v8 threshold shift, read off its delvto line
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def test_delta_vt_sigma_of_an_nfet():
    # 3.356 mV x sqrt(2/1) = 4.746 mV, times 1.12 x 1.0875 x 1.055
    assert delta_vt_sigma("nfet_01v8", 2.0, 0.5) == pytest.approx(6.099e-3, rel=1e-3)


def test_kit_scaling_grows_at_small_nfets_and_leaves_the_pfet():
    assert offset.geometry_factor("nfet_01v8", 0.42, 0.15) == pytest.approx(nfet_factor(0.42, 0.15), rel=1e-12)
    assert offset.geometry_factor("nfet_01v8", 0.42, 0.15) == pytest.approx(4.147, rel=1e-3)
    assert offset.geometry_factor("pfet_01v8", 0.42, 0.15) == 1.0


def test_delta_vt_sigma_of_a_pfet_counts_every_finger():
    # 4 um in two fingers of 2 um at 1 um: 5.856 mV x sqrt(2/4)
    assert delta_vt_sigma("pfet_01v8", 4.0, 1.0) == pytest.approx(4.141e-3, rel=1e-3)


def test_oxide_capacitance_of_the_kit():
    assert offset.oxide_capacitance("nfet_01v8") == pytest.approx(8.325e-15, rel=1e-3)
    assert offset.oxide_capacitance("pfet_01v8") == pytest.approx(8.163e-15, rel=1e-3)


# terms of the model

def test_latch_term_against_a_hand_calculation():
    # 2 by 0.5 um: 3.356 mV x sqrt(2/1) x 1.285 = 6.099 mV, over A 10 and alpha 0.4
    terms = offset_model(GROUPS, **INPUTS)
    assert terms.latch == pytest.approx(1.5247e-3, rel=1e-3)


def test_pair_term_against_a_hand_calculation():
    # pair, 8 by 0.5 um: 3.356 mV x sqrt(2/4) x 1.12 x 0.9956 x 1.013 = 2.681 mV
    # load, 0.5 by 0.5 um: 5.856 mV x sqrt(2/0.25) = 16.563 mV, x 10 uS / 40 uS = 4.141 mV
    # bleed, 2 by 1 um: 5.856 mV x sqrt(2/2) = 5.856 mV, x 20 uS / 40 uS = 2.928 mV
    # sqrt(2.681^2 + 4.141^2 + 2.928^2) = 5.736 mV, over (1 + 10) x 0.4
    terms = offset_model(GROUPS, **INPUTS)
    assert terms.pair == pytest.approx(1.3037e-3, rel=1e-3)


def test_injection_term_against_a_hand_calculation():
    # az_n, 0.42 by 0.15 um: half of 0.063 um2 x 8.325 fF/um2 = 0.2622 fF,
    # 3.356 mV x 4.147 x sqrt(2/0.063) = 78.41 mV, 20.56 aC
    # az_p, 0.84 by 0.15 um: half of 0.126 um2 x 8.163 fF/um2 = 0.5143 fF, 5.856 mV x sqrt(2/0.126) = 23.33 mV, 12.00 aC
    # sqrt(20.56^2 + 12.00^2) = 23.81 aC over 200 fF = 0.1190 mV, over alpha 0.4 = 0.2976 mV
    terms = offset_model(GROUPS, **INPUTS)
    assert terms.injection == pytest.approx(0.2976e-3, rel=1e-3)


def test_total_is_the_root_sum_of_squares():
    terms = OffsetTerms(3e-3, 4e-3, 12e-3)
    assert terms.total == pytest.approx(13e-3)
    assert terms.three_sigma == pytest.approx(39e-3)


# bad inputs

@pytest.mark.parametrize("name, value", [
    ("gain", 0.0),
    ("alpha", -0.4),
    ("pair_gm", math.nan),
    ("load_gm", -1e-6),
    ("bleed_gm", math.inf),
    ("c_summing", 0),
])
def test_model_refuses_a_value_that_is_not_positive_and_finite(name, value):
    with pytest.raises(ValueError, match=f"{name} must be a positive, finite number"):
        offset_model(GROUPS, **{**INPUTS, name: value})


@pytest.mark.parametrize("offset_volts, gain, alpha, message", [
    (0.03, 0.0, 0.4, "gain"),
    (0.03, 10.0, -0.4, "alpha"),
    (0.03, math.nan, 0.4, "gain"),
    (math.nan, 10.0, 0.4, "offset_volts"),
])
def test_latch_referred_refuses_bad_values(offset_volts, gain, alpha, message):
    with pytest.raises(ValueError, match=message):
        latch_referred(offset_volts, gain, alpha)


def test_unknown_device_and_bad_size_are_refused():
    with pytest.raises(ValueError, match="device must be one of nfet_01v8, pfet_01v8"):
        delta_vt_sigma("nfet_01v8_lvt", 1.0, 1.0)
    with pytest.raises(ValueError, match="w_um"):
        delta_vt_sigma("nfet_01v8", 0.0, 1.0)


def test_missing_group_is_refused():
    groups = {name: group for name, group in GROUPS.items() if name != "bleed"}
    with pytest.raises(ValueError, match="no group bleed"):
        offset_model(groups, **INPUTS)


def fake_kit(tmp_path, monkeypatch, global_text=None):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text("* empty\n")
    if global_text is not None:
        (folder / "continuous" / "models_global.spice").write_text(global_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(OffsetError, match="no kit file at .*models_global.spice"):
        delta_vt_sigma("nfet_01v8", 2.0, 0.5)


def test_missing_matching_constant_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n")
    with pytest.raises(OffsetError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8 is set 0 times"):
        delta_vt_sigma("nfet_01v8", 2.0, 0.5)


def test_missing_oxide_thickness_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    models.write_text(".subckt sky130_fd_pr__pfet_01v8 d g s b\n.model pshort_model.1 pmos\n+ epsrox = 3.9\n.ends\n")
    with pytest.raises(OffsetError, match="sky130_fd_pr__pfet_01v8 sets no toxe"):
        offset.oxide_capacitance("pfet_01v8")


# known offset at the latch input, simulated

def shifted_copy(netlist, source_volts):
    """The netlist with a DC source in series with the gate of the latch input device on dp."""
    text = netlist.read_text()
    assert text.count("\nxlinp qp dp lt ") == 1
    text = text.replace("\nxlinp qp dp lt ", "\nxlinp qp dp_os lt ")
    text = re.sub(r"(?m)^\.ends comparator$", f"vos dp_os dp {source_volts * 1000:g}m\n.ends comparator", text)
    copy = netlist.with_name("shifted.spice")
    copy.write_text(text)
    return copy


CASES_R2 = {
    "signed_off": (ROOT / "sizing/comparator.toml", clocks.read().t_pre),
    "large_output": (ROOT / "tests/cases/sizing_large_output.toml", 38e-9),
}


@pytest.fixture(scope="module", params=list(CASES_R2))
def latch_offset(request, tmp_path_factory):
    sizing, t_pre = CASES_R2[request.param]
    folder = tmp_path_factory.mktemp(f"latch_offset_{request.param}")
    clean = render_comparator(sizing, folder)
    shifted = shifted_copy(clean, SOURCE)
    timing = timing_with(t_pre)
    with ThreadPoolExecutor(max_workers=2) as pool:
        clean_run = pool.submit(spice.run, OFFSET_DECK, "tt", folder / "clean", clean, timing=timing)
        shifted_run = pool.submit(spice.run, OFFSET_DECK, "tt", folder / "shifted", shifted, timing=timing)
        noise_run = pool.submit(spice.run, NOISE_DECK, "tt", folder / "noise", clean, timing=timing)
        clean_figures, shifted_figures, noise = clean_run.result(), shifted_run.result(), noise_run.result()
    simulated = (shifted_figures["offset_mv"] - clean_figures["offset_mv"]) / 1000
    return request.param, simulated, noise["preamp_gain"], noise["alpha"]


def prediction(gain, alpha):
    # A positive source raises the gate of xlinp, so the latch leans to outp and the trip point falls.
    return -latch_referred(SOURCE, gain, alpha)


def test_known_latch_offset_comes_back_at_the_pins(latch_offset):
    # signed-off sizing: -9.25 mV simulated against -8.94 mV from gain and alpha, since the kick neutralisers (-11.9
    # against -8.9 mV without them); tests/cases/sizing_large_output.toml: -7.45 against -7.88 mV
    case, simulated, gain, alpha = latch_offset
    predicted = prediction(gain, alpha)
    assert simulated < 0
    if case == "signed_off":
        assert simulated == pytest.approx(-9.25e-3, abs=0.5e-3)
        assert predicted == pytest.approx(-8.94e-3, abs=0.5e-3)
    assert abs(predicted - simulated) <= TOLERANCE * abs(simulated), (
        f"{case}: simulated {simulated * 1000:.2f} mV, predicted {predicted * 1000:.2f} mV "
        f"from gain {gain:.3f} and alpha {alpha:.4f}"
    )


@pytest.mark.parametrize("gain_factor, alpha_factor", [(1, 2), (2, 1)])
def test_factor_of_two_in_the_model_is_caught(latch_offset, gain_factor, alpha_factor):
    _, simulated, gain, alpha = latch_offset
    predicted = prediction(gain * gain_factor, alpha * alpha_factor)
    assert abs(predicted - simulated) > TOLERANCE * abs(simulated)


@pytest.mark.parametrize("delvto", [
    "{swx_vth*(0.008*8/l+0.992)*(0.035*7/w)}",
    "{swx_vth*1.2}",
])
def test_unreadable_kit_scaling_fails(tmp_path, monkeypatch, delvto):
    fake_kit(tmp_path, monkeypatch, "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    models.write_text(f".subckt sky130_fd_pr__nfet_01v8 d g s b\n+ delvto = {delvto}\n.ends\n")
    with pytest.raises(OffsetError, match="cannot read how sky130_fd_pr__nfet_01v8 scales its mismatch"):
        delta_vt_sigma("nfet_01v8", 2.0, 0.5)


def test_kit_scaling_set_twice_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    models.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n+ delvto = {swx_vth}\n+ delvto = {swx_vth}\n.ends\n")
    with pytest.raises(OffsetError, match="sets delvto 2 times"):
        delta_vt_sigma("nfet_01v8", 2.0, 0.5)
