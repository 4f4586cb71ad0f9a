import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest
from conftest import ROOT

from shoalfit import candidate, search, spice
from shoalfit.sizing import load_sizing
from shoalfit.stage import load_stage

STAGE = load_stage(ROOT / "stages" / "stage_1p5b_2msps.toml")
GROUPS = load_sizing(ROOT / "sizing" / "comparator.toml")
FIRST_CUT = load_sizing(ROOT / "tests" / "cases" / "sizing_first_cut.toml")


def without_comments(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


# area

@pytest.fixture(scope="module")
def signed_off(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signed_off")
    candidate.prepare(folder)
    candidate.render(GROUPS, folder)
    return folder, candidate.draw(folder)


def test_area_of_the_signed_off_cut_is_the_figure_of_signoff(signed_off):
    # make signoff reports comparator.area_um2 = 1465.6 um2 over every layer, where the script's own box leaves out
    # the psdm implant that reaches 0.125 um further
    folder, gds = signed_off
    assert candidate.area(gds, folder) == pytest.approx(1465.6, abs=0.1)


def test_area_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(candidate.StepError, match="area: no layout at"):
        candidate.area(tmp_path / "none.gds")


def test_area_of_a_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 10)
    with pytest.raises(candidate.StepError, match="KLayout can not read"):
        candidate.area(gds, tmp_path)


@pytest.mark.parametrize("names, message", [(["one", "two"], "has 2 top cells"), (["one"], "is empty")])
def test_area_of_a_layout_without_one_drawn_top_cell_fails(tmp_path, names, message):
    import klayout.db

    layout = klayout.db.Layout()
    for name in names:
        layout.create_cell(name)
    gds = tmp_path / "cells.gds"
    layout.write(str(gds))
    with pytest.raises(candidate.StepError, match=message):
        candidate.area(gds)


# draw and extract

def test_signed_off_cut_matches_and_extracts_as_the_project_does(signed_off, tmp_path):
    # the extraction of make extract on the same sizing, with its comment lines left out
    folder, gds = signed_off
    extracted = candidate.extract(folder)
    assert without_comments(extracted) == without_comments(ROOT / "build" / "extracted" / "comparator.spice")


def test_two_candidates_drawn_at_once_give_the_netlists_of_runs_one_at_a_time(tmp_path):
    sizings = {"signed_off": GROUPS, "first_cut": FIRST_CUT}
    alone = {name: candidate.drawn(groups, tmp_path / f"alone_{name}") for name, groups in sizings.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(candidate.drawn, groups, tmp_path / f"together_{name}")
                   for name, groups in sizings.items()}
        together = {name: future.result() for name, future in futures.items()}
    assert without_comments(alone["signed_off"][2]) != without_comments(alone["first_cut"][2])
    for name in sizings:
        netlist, area, extracted = together[name]
        assert without_comments(extracted) == without_comments(alone[name][2]), name
        assert netlist.read_text() == alone[name][0].read_text(), name
        assert area == pytest.approx(alone[name][1], abs=1e-6), name


def test_script_that_stops_gives_its_message_as_the_reason(tmp_path):
    # deliberate test bug: a copy of the layout folder whose script stops before it draws
    layout = tmp_path / "layout"
    shutil.copytree(ROOT / "layout", layout)
    script = layout / "comparator.tcl"
    script.write_text(script.read_text().replace("source layout/cells.tcl", 'error "planted stop"\nsource layout/cells.tcl', 1))
    cell = replace(candidate.COMPARATOR, layout=str(script))
    with pytest.raises(candidate.StepError) as caught:
        candidate.drawn(GROUPS, tmp_path / "trial", cell)
    assert str(caught.value) == "draw: planted stop"


# deliberate test bugs: each edits the p row of a copy of the layout script
@pytest.mark.parametrize("old, new, message", [
    # the left switch well is never closed, so the right one opens inside it
    ("-xsinpp well xonpd", "-xsinpp xonpd", "row r1 opens a well inside another"),
    # the tap of the left switch well stands before the well opens
    ("space well:vinp tap -xsrfpp", "space tap well:vinp -xsrfpp", "row r1 has a tap outside a well"),
    # the left switch well closes before its first device
    ("well:vinp tap -xsrfpp -xsinpp well xonpd", "well:vinp tap well -xsrfpp -xsinpp xonpd",
     "row r1 closes a well that it did not open or fill"),
    # the right switch well is never closed
    ("xsrfnp tap well space", "xsrfnp tap space", "row r1 leaves a well open"),
    # the right switch well takes refp, which is not the twin of vinp
    ("well:vinn xsinnp", "well:refp xsinnp", "the well of vinp in row r1 has no mirror image"),
])
def test_switch_well_that_is_drawn_wrong_stops_the_script(tmp_path, old, new, message):
    layout = tmp_path / "layout"
    shutil.copytree(ROOT / "layout", layout)
    script = layout / "comparator.tcl"
    text = script.read_text()
    assert text.count(old) == 1, old
    script.write_text(text.replace(old, new))
    cell = replace(candidate.COMPARATOR, layout=str(script))
    with pytest.raises(candidate.StepError) as caught:
        candidate.drawn(GROUPS, tmp_path / "trial", cell)
    assert str(caught.value) == f"draw: {message}"


def test_layout_that_does_not_match_gives_the_match_message_as_the_reason(tmp_path):
    # deliberate test bug: a template whose pair is twice as wide as the sizing that the layout draws
    template = tmp_path / "comparator.spice.in"
    template.write_text((ROOT / candidate.COMPARATOR.template).read_text().replace(
        "xpairp dp xp tail vss sky130_fd_pr__nfet_01v8 w={pair.w}", "xpairp dp xp tail vss sky130_fd_pr__nfet_01v8 w=16", 1))
    cell = replace(candidate.COMPARATOR, template=str(template))
    with pytest.raises(candidate.StepError) as caught:
        candidate.drawn(GROUPS, tmp_path / "trial", cell)
    assert str(caught.value).startswith("extract: comparator: the layout does not match the schematic")
    assert "xpairp" in str(caught.value)


@pytest.mark.parametrize("tool", ["magic", "signoff"])
def test_missing_tool_stops_the_search_rather_than_the_candidate(tmp_path, monkeypatch, tool):
    candidate.prepare(tmp_path)
    candidate.render(GROUPS, tmp_path)
    which = shutil.which
    monkeypatch.setattr(candidate.shutil, "which", lambda name: None if name == tool else which(name))
    with pytest.raises(candidate.ToolError, match=f"{tool} is not on PATH"):
        candidate.extract(tmp_path) if tool == "signoff" else candidate.draw(tmp_path)


def test_missing_magic_start_up_file_stops_the_search(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    candidate.prepare(tmp_path / "trial")
    with pytest.raises(candidate.ToolError, match="no Magic start-up file"):
        candidate.draw(tmp_path / "trial")


# simulate

def test_failed_run_makes_the_candidate_infeasible_with_its_reason(tmp_path):
    # deliberate test bug: a noise bench that names a model that no kit has
    noise = tmp_path / "noise.sp"
    noise.write_text((ROOT / "benches" / "noise.sp").read_text() + "xbroken 1 0 1 0 nokit_nfet w=1 l=1\n")
    benches = tuple(str(noise) if bench == "benches/noise.sp" else bench for bench in candidate.COMPARATOR.benches)
    cell = replace(candidate.COMPARATOR, benches=benches)
    result = candidate.evaluate(GROUPS, 25e-9, STAGE, tmp_path / "run", [spice.corner("tt")], {"tt": 4e-9}, jobs=3,
                                cell=cell)
    assert result.reason is not None and result.reason.startswith("simulate: ") and "at tt" in result.reason
    assert not result.feasible
    assert result.area_um2 == pytest.approx(1465.6, abs=0.1)


# sources of a study

def test_study_is_refused_after_one_bench_line_changed(tmp_path):
    bench = tmp_path / "transient.sp"
    shutil.copyfile(ROOT / "benches" / "transient.sp", bench)
    benches = tuple(str(bench) if name == "benches/transient.sp" else name for name in candidate.COMPARATOR.benches)
    cell = replace(candidate.COMPARATOR, benches=benches)
    storage = search.open_storage(f"sqlite:///{tmp_path / 'study.db'}")
    search.load(storage, "s", "tpe", 1, sources=candidate.digest(cell))
    search.load(storage, "s", "tpe", 1, sources=candidate.digest(cell))

    lines = bench.read_text().splitlines(keepends=True)
    bench.write_text("".join([lines[0].rstrip("\n") + " (changed)\n", *lines[1:]]))
    with pytest.raises(search.SearchError, match=f"changed since: {bench}; give another --study name"):
        search.load(storage, "s", "tpe", 1, sources=candidate.digest(cell))


@pytest.mark.parametrize("recorded, current, lines", [
    ({"a": "1", "b": "2"}, {"a": "1", "b": "3"}, ["b"]),
    ({"a": "1"}, {"a": "1", "b": "2"}, ["b (not in the study's record)"]),
    ({"a": "1", "b": "2"}, {"a": "1"}, ["b (gone from the checkout)"]),
    (None, {"a": "1"}, ["a (not in the study's record)"]),
])
def test_changed_sources_in_both_directions(recorded, current, lines):
    assert search.changed_sources(recorded, current) == lines


def test_digest_covers_the_layout_scripts_template_benches_deck_and_clocks():
    files = candidate.digest()
    for path in ("layout/comparator.tcl", "layout/cells.tcl", "layout/routing.tcl",
                 "cells/comparator.spice.in", "benches/transient.sp", "benches/noise.sp", "benches/offset.sp",
                 "benches/kickback.py", "sim/candidate.sp", "benches/clocks.sp", "signoff/comparator.toml",
                 "signoff/comparator.limits.toml"):
        assert path in files, path
    assert all(len(value) == 64 for value in files.values())
