import math
import tomllib
from pathlib import Path

import pytest
from conftest import render_comparator

from shoalfit import spice

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches/noise.sp"
SIZING = ROOT / "sizing/comparator.toml"
BOLTZMANN = 1.380649e-23

# MIM capacitance per area and per perimeter, and the track-state summing-node capacitance C_X of the
# aperture study at tt (doc/aperture.rst, make study at commit 597545b)
MIM_AREA = 2e-15
MIM_PERIMETER = 0.19e-15
SUMMING_NODE_TT = 219e-15


def capacitor(name):
    size = tomllib.loads(SIZING.read_text())["cap"][name]
    return MIM_AREA * size["w"] * size["l"] + MIM_PERIMETER * 2 * (size["w"] + size["l"])


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return render_comparator(SIZING, tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module")
def figures(netlist, tmp_path_factory):
    return spice.run(DECK, "tt", tmp_path_factory.mktemp("noise") / "run", netlist)


def variant(tmp_path, old, new):
    text = DECK.read_text()
    assert text.count(old) == 1, f"{old!r} not once in {DECK.name}"
    deck = tmp_path / "noise.sp"
    deck.write_text(text.replace(old, new))
    return deck


def test_alpha_against_the_capacitor_divider(figures):
    cin, cref = capacitor("cin"), capacitor("cref")
    parasitic = SUMMING_NODE_TT - cin - cref
    assert 0 < parasitic < 40e-15
    # in compare the pair's gate-drain capacitance is multiplied by the preamplifier gain, which the
    # track-state C_X leaves out, so the bench reads about a tenth below the hand figure
    assert figures["alpha"] == pytest.approx(cin / (cin + cref + parasitic), rel=0.2)


def test_frozen_part_against_kt_over_c(figures):
    alpha = figures["alpha"]
    total = capacitor("cin") / alpha
    kelvin = spice.corner("tt").temp + 273.15
    hand_mv = math.sqrt(2 * BOLTZMANN * kelvin / total) / alpha * 1e3
    # the auto-zero loop adds about a third to the charge that the switch alone would leave
    assert 1.0 < figures["noise_frozen_mv"] / hand_mv < 1.6


def test_compare_part_against_the_design_deck(figures, netlist, tmp_path):
    design = spice.run(ROOT / "sim/noise_compare.sp", "tt", tmp_path / "run", netlist, flat=True)
    # the design deck holds the summing nodes at the outputs through 1 Gohm and grounds them for ac,
    # while the bench leaves them floating at the operating point of the open switches
    assert figures["preamp_gain"] == pytest.approx(design["preamp_gain"], rel=0.05)
    at_node_mv = figures["noise_compare_mv"] * figures["alpha"]
    assert at_node_mv == pytest.approx(design["out_uv"] / design["preamp_gain"] / 1e3, rel=0.1)


def test_total_is_the_root_sum_of_squares_of_the_parts(figures):
    parts = math.hypot(figures["noise_frozen_mv"], figures["noise_compare_mv"])
    assert figures["noise_mv"] == pytest.approx(parts, rel=1e-5)
    assert figures["noise_mv"] > max(figures["noise_frozen_mv"], figures["noise_compare_mv"])


@pytest.mark.parametrize("old, new, kept", [
    ("meas tran x_compare find x at=480n", "meas tran x_compare find x at=980n", []),
    ("meas tran qrefp integ irefp", "meas tran qrefp integ irefq", ["noise_compare_mv"]),
    ("noise v(charge) vip", "noise v(charge) vin", ["noise_compare_mv"]),
    ("noise v(xdut.dp, xdut.dn) vip", "noise v(xdut.dp, xdut.dn) vin", ["noise_frozen_mv"]),
], ids=["gain-measure", "charge-measure", "frozen-noise", "compare-noise"])
def test_part_that_can_not_be_measured_leaves_no_total(tmp_path, netlist, old, new, kept):
    deck = variant(tmp_path, old, new)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, "tt", tmp_path / "run", netlist)
    printed = spice.figures((tmp_path / "run" / "run.log").read_text())
    assert "noise_mv" not in printed
    assert sorted(name for name in ("noise_frozen_mv", "noise_compare_mv") if name in printed) == kept
