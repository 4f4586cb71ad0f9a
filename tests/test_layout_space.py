import pytest
from conftest import ROOT

import layout_points
from shoalfit import candidate, symmetry
from shoalfit.sizing import load_sizing


def marked(points):
    found = []
    for name, values in points.items():
        marks = []
        if name in layout_points.MISSES:
            marks.append(pytest.mark.xfail(strict=True, raises=candidate.StepError,
                                           reason=f"listed miss: {layout_points.MISSES[name]}"))
        elif name in layout_points.UNEVEN:
            marks.append(pytest.mark.xfail(strict=True, raises=AssertionError,
                                           reason=f"listed miss: {layout_points.UNEVEN[name]}"))
        found.append(pytest.param(values, id=name, marks=marks))
    return found


def check_drawn(groups, folder):
    """Draw, measure and extract a sizing; the layout must match, and its twins must see the same wiring."""
    netlist, area, extracted = candidate.drawn(groups, folder)
    assert area > 0
    twins = symmetry.report(extracted)
    clock = twins.worst(clock_only=True)
    pair, (first, second, share) = twins.worst_total()
    assert twins.met, (f"clock coupling {clock.difference_ff:.3f} fF ({'/'.join(clock.pair)} to {clock.net}), "
                       f"totals {100 * share:.2f}% ({'/'.join(pair)})")
    return area


@pytest.mark.parametrize("values", marked(layout_points.corners()))
def test_corner_of_the_space_is_drawn_matched_and_even(values, tmp_path):
    check_drawn(layout_points.space().groups(values), tmp_path / "trial")


@pytest.mark.parametrize("values", marked(layout_points.sample()))
def test_sample_of_the_space_is_drawn_matched_and_even(values, tmp_path):
    check_drawn(layout_points.space().groups(values), tmp_path / "trial")


def test_first_cut_with_5_um_capacitors_is_drawn_and_matches(tmp_path):
    # it stopped on "no room for a column between channels 0 and 2" before the core could widen; 1488.7 um2 with the
    # switch wells and the kick neutralisers, whose latch clock takes the track next to the n switch row (1470.0 um2
    # with that track between the plate twists, 1468.5 um2 without the neutralisers, 1422.4 um2 before the wells), in
    # the runs of this test
    groups = load_sizing(ROOT / "tests" / "cases" / "sizing_small_block.toml")
    netlist, area, extracted = candidate.drawn(groups, tmp_path / "trial")
    assert area == pytest.approx(1488.7, abs=0.1)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: totals 3.42% (bp/bn)")
def test_first_cut_with_5_um_capacitors_is_even(tmp_path):
    check_drawn(load_sizing(ROOT / "tests" / "cases" / "sizing_small_block.toml"), tmp_path / "trial")
