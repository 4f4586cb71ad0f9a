from pathlib import Path

import pytest
from conftest import latch_that_never_fires, render_comparator

from shoalfit import spice

ROOT = Path(__file__).parent.parent
DECK = ROOT / "sim/trip.sp"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return render_comparator(ROOT / "sizing/comparator.toml", tmp_path_factory.mktemp("netlist"))


def variant(tmp_path, old, new):
    text = DECK.read_text()
    assert text.count(old) == 1
    deck = tmp_path / "trip.sp"
    deck.write_text(text.replace(old, new))
    return deck


def trip(deck, netlist, folder):
    return spice.run(deck, "tt", folder, netlist)


def test_known_input_offset_moves_the_trip_point(tmp_path, netlist):
    plain = trip(DECK, netlist, tmp_path / "plain")
    shifted = trip(variant(tmp_path, "vip sip 0 ", "vos sip sip0 3m\nvip sip0 0 "), netlist, tmp_path / "shifted")
    assert shifted["offset_mv"] - plain["offset_mv"] == pytest.approx(-3.0, abs=0.2)


def test_threshold_just_inside_the_search_range_is_found(tmp_path, netlist):
    deck = variant(tmp_path, "vrp srp 0 0.9625\nvrn srn 0 0.8375", "vrp srp 0 1.1495\nvrn srn 0 0.6505")
    result = trip(deck, netlist, tmp_path / "run")
    assert result["trip_mv"] == pytest.approx(499.0, abs=1.0)


def test_threshold_just_outside_the_search_range_prints_no_trip(tmp_path, netlist):
    deck = variant(tmp_path, "vrp srp 0 0.9625\nvrn srn 0 0.8375", "vrp srp 0 1.1508\nvrn srn 0 0.6492")
    result = trip(deck, netlist, tmp_path / "run")
    assert "trip_mv" not in result and "offset_mv" not in result
    assert result["decided_high"] == 0 and result["decided_low"] == 15


def test_latch_that_never_fires_prints_no_trip(tmp_path, netlist):
    result = trip(DECK, latch_that_never_fires(netlist), tmp_path / "run")
    assert "trip_mv" not in result and "offset_mv" not in result
    assert result["decided_high"] == 0 and result["decided_low"] == 0
    assert "trial at 0 decides neither way" in (tmp_path / "run" / "run.log").read_text()
