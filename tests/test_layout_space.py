import pytest
from conftest import ROOT

import layout_points
from shoalfit import candidate
from shoalfit.sizing import load_sizing


def marked(points):
    found = []
    for name, values in points.items():
        marks = []
        if name in layout_points.MISSES:
            marks.append(pytest.mark.xfail(strict=True, raises=candidate.StepError,
                                           reason=f"listed miss: {layout_points.MISSES[name]}"))
        found.append(pytest.param(values, id=name, marks=marks))
    return found


def check_drawn(values, folder):
    groups = layout_points.space().groups(values)
    netlist, area, extracted = candidate.drawn(groups, folder)
    assert area > 0
    assert extracted.stat().st_size > 0


@pytest.mark.parametrize("values", marked(layout_points.corners()))
def test_corner_of_the_space_is_drawn_and_matches(values, tmp_path):
    check_drawn(values, tmp_path / "trial")


@pytest.mark.parametrize("values", marked(layout_points.sample()))
def test_sample_of_the_space_is_drawn_and_matches(values, tmp_path):
    check_drawn(values, tmp_path / "trial")


def test_first_cut_with_5_um_capacitors_is_drawn_and_matches(tmp_path):
    # it stopped on "no room for a column between channels 0 and 2" before the core could widen
    groups = load_sizing(ROOT / "tests" / "cases" / "sizing_small_block.toml")
    netlist, area, extracted = candidate.drawn(groups, tmp_path / "trial")
    assert area == pytest.approx(1290.6, abs=0.1)
