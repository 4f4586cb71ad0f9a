import re
from pathlib import Path

import pytest
from conftest import render_comparator

from shoalfit import spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches/offset.sp"
STUB = CASES / "offset_stub.spice"
VDD = 1.8
TOLERANCE_MV = 0.2
FIGURES = ("offset_outp_loaded_mv", "offset_outn_loaded_mv", "offset_mv")


def run_stub(tmp_path, outp_loaded_mv, outn_loaded_mv, level_high=VDD, level_low=0.0, netlist=STUB):
    parameters = {
        "shift_outp_loaded": outp_loaded_mv / 1000,
        "shift_outn_loaded": outn_loaded_mv / 1000,
        "level_high": level_high,
        "level_low": level_low,
    }
    return spice.run(DECK, "tt", tmp_path / "run", netlist, parameters=parameters)


# search logic, on the stand-in

@pytest.mark.parametrize("outp_loaded_mv, outn_loaded_mv, worse_mv", [(3.0, -1.0, 3.0), (1.0, -3.0, -3.0)])
def test_worse_load_case_is_picked_with_its_sign(tmp_path, outp_loaded_mv, outn_loaded_mv, worse_mv):
    result = run_stub(tmp_path, outp_loaded_mv, outn_loaded_mv)
    assert result["offset_outp_loaded_mv"] == pytest.approx(outp_loaded_mv, abs=0.05)
    assert result["offset_outn_loaded_mv"] == pytest.approx(outn_loaded_mv, abs=0.05)
    assert result["offset_mv"] == pytest.approx(worse_mv, abs=0.05)


# Each run puts one load case just inside one end of the search range and the
# other just outside the other end, so a search without a trip comes in both orders.
@pytest.mark.parametrize("outp_loaded_mv, outn_loaded_mv, kept, value", [
    (374.0, -626.0, "offset_outp_loaded_mv", 374.0),
    (376.0, -624.0, "offset_outn_loaded_mv", -624.0),
])
def test_trip_just_inside_the_range_is_found_and_one_just_outside_leaves_no_offset(
    tmp_path, outp_loaded_mv, outn_loaded_mv, kept, value
):
    result = run_stub(tmp_path, outp_loaded_mv, outn_loaded_mv)
    assert [name for name in FIGURES if name in result] == [kept]
    assert result[kept] == pytest.approx(value, abs=0.05)


@pytest.mark.parametrize("level_high, level_low, found", [
    (0.51 * VDD, 0.099 * VDD, True),
    (0.49 * VDD, 0.0, False),
    (VDD, 0.101 * VDD, False),
])
def test_output_levels_at_the_edges_of_a_clean_decision(tmp_path, level_high, level_low, found):
    result = run_stub(tmp_path, 2.0, 2.0, level_high, level_low)
    assert ("offset_mv" in result) is found
    if found:
        assert result["offset_mv"] == pytest.approx(2.0, abs=0.05)


def transients(tmp_path):
    """Transients of each load order's search, from the bench's log."""
    found = re.findall(r"search (\d): (\d+) transients", (tmp_path / "run" / "run.log").read_text())
    return {int(side): int(count) for side, count in found}


# The first order tries the edges of a 31.25 mV window around the threshold, the second those of a 0.5 mV
# window around the first order's trip point, and each halves its bracket to 0.05 mV.

def test_trip_inside_the_window_costs_twelve_and_six_transients(tmp_path):
    result = run_stub(tmp_path, 2.0, 2.0)
    assert result["offset_mv"] == pytest.approx(2.0, abs=0.05)
    assert transients(tmp_path) == {0: 12, 1: 6}


# Each doubling step outward adds one transient and one halving, so a trip 40 mV off costs 13 and one
# 200 mV off 17, against 15 for a search over the whole range.
@pytest.mark.parametrize("shift_mv, count", [(40.0, 13), (-40.0, 13), (200.0, 17), (-200.0, 17)])
def test_trip_outside_the_window_is_bracketed_outward(tmp_path, shift_mv, count):
    result = run_stub(tmp_path, shift_mv, shift_mv)
    assert result["offset_mv"] == pytest.approx(shift_mv, abs=0.05)
    assert transients(tmp_path) == {0: count, 1: 6}


@pytest.mark.parametrize("outp_loaded_mv, outn_loaded_mv", [(2.0, 40.0), (40.0, 2.0)])
def test_second_order_widens_when_the_orders_disagree(tmp_path, outp_loaded_mv, outn_loaded_mv):
    result = run_stub(tmp_path, outp_loaded_mv, outn_loaded_mv)
    assert result["offset_outp_loaded_mv"] == pytest.approx(outp_loaded_mv, abs=0.05)
    assert result["offset_outn_loaded_mv"] == pytest.approx(outn_loaded_mv, abs=0.05)
    assert result["offset_mv"] == pytest.approx(40.0, abs=0.05)
    assert transients(tmp_path)[1] > 6


def test_decisions_the_wrong_way_round_leave_no_offset(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(STUB.read_text().replace(".subckt comparator vinp vinn refp refn p1 p1e p2 lat outp outn",
                                                ".subckt comparator vinp vinn refp refn p1 p1e p2 lat outn outp"))
    result = run_stub(tmp_path, 2.0, 2.0, netlist=swapped)
    assert not any(name in result for name in FIGURES)
    assert "decide the wrong way round" in (tmp_path / "run" / "run.log").read_text()


def test_netlist_without_the_comparator_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        run_stub(tmp_path, 0.0, 0.0, netlist=CASES / "divider.spice")


def test_garbled_comparator_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(STUB.read_text().replace(".ends comparator\n", ""))
    with pytest.raises(spice.SpiceError, match="Mismatch of .subckt"):
        run_stub(tmp_path, 0.0, 0.0, netlist=garbled)


# known offsets on the comparator

# The known offset is a step in series with the bottom plate of Cinf on the xp
# side, between the opening of the input switches and the rise of p2.  The
# summing node is floating by then, so the auto-zero can not store the step,
# and because the source lies outside the summing node its shift at the pins
# is exactly its own value, whatever alpha, the parasitics, the preamplifier
# and the latch are.  A step in series with a pair gate shares its charge with
# the gate capacitance instead, which on the first cut left its shift 17%
# below its value over alpha.
def known_offset_copy(netlist, folder, outp_loaded_mv, outn_loaded_mv):
    text = netlist.read_text()
    header = re.search(r"(?im)^\.subckt\s+comparator\b.*$", text).group(0)
    body = spice.flatten(text)
    assert body.count("\nxcinp xp ap ") == 1
    body = body.replace("\nxcinp xp ap ", "\nxcinp xp ap_plate ")
    value = f"{{load_outp > 0 ? {outp_loaded_mv / 1000:.6g} : {outn_loaded_mv / 1000:.6g}}}"
    step = f"vknown ap_plate ap pwl(0 0 242n 0 243n {value})\n"
    copy = folder / "known.spice"
    copy.write_text(f"{header}\n{body}{step}.ends comparator\n")
    return copy


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return render_comparator(ROOT / "sizing/comparator.toml", tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module")
def plain(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    return spice.run(DECK, "tt", folder / "run", known_offset_copy(netlist, folder, 0.0, 0.0))


@pytest.mark.parametrize("outp_loaded_mv, outn_loaded_mv", [(3.0, -1.0), (1.0, -3.0)])
def test_known_offset_after_sampling_is_found(tmp_path, netlist, plain, outp_loaded_mv, outn_loaded_mv):
    copy = known_offset_copy(netlist, tmp_path, outp_loaded_mv, outn_loaded_mv)
    result = spice.run(DECK, "tt", tmp_path / "run", copy)
    expected = {
        "offset_outp_loaded_mv": plain["offset_outp_loaded_mv"] + outp_loaded_mv,
        "offset_outn_loaded_mv": plain["offset_outn_loaded_mv"] + outn_loaded_mv,
    }
    worse = max(expected.values(), key=abs)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=TOLERANCE_MV)
    assert result["offset_mv"] == pytest.approx(worse, abs=TOLERANCE_MV)
