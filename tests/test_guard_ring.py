import subprocess
import sys

import pytest

from conftest import ROOT, source_environment
from shoalfit.cli import main
from shoalfit.guard_ring import CATEGORIES, GuardRingError, read_report, run_deck

GDS = ROOT / "build" / "gds" / "comparator.gds"
RULES = ROOT / "rules" / "guard_ring.drc"
CASE_SCRIPT = ROOT / "tests" / "cases" / "guard_ring_cases.py"

# markers expected on each planted case of tests/cases/guard_ring_cases.py
PLANTED = {
    "ring_removed": {"ring": 1},
    "ring_moved_aside": {"ring": 1},
    "dummy_outside": {"ring": 1},
    "dummy_at_reach": {"ring": 1},
    "dummy_past_reach": {},
    "tap_gap": {"tap": 1},
    "tap_gaps_two_sides": {"tap": 2},
    "tap_gap_3p000": {"tap": 1},
    "tap_gap_3p005": {"ring": 1},
    "tap_corner_removed": {"tap": 1},
    "psdm_gap": {"tap": 1},
    "li_gap": {"li": 1},
    "li_removed": {"li": 1},
    "met1_side_removed": {"met1": 1},
    "met1_corner_removed": {"met1": 1},
    "met1_cut": {"met1": 1},
    "licon_side_removed": {"licon": 1},
    "mcon_side_removed": {"mcon": 1},
    "licon_gap_0p700": {},
    "licon_gap_0p705": {"licon": 1},
}


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    assert GDS.is_file(), f"{GDS} is missing; run make layout first"
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    result = write_cases(GDS, folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def write_cases(layout, folder):
    return subprocess.run(
        ["klayout", "-b", "-r", str(CASE_SCRIPT), "-rd", f"input={layout}", "-rd", f"output={folder}"],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
    )


def guard_ring(layout, folder):
    return main(["guard-ring", str(layout), "--report", str(folder / "report.lyrdb"), "--rules", str(RULES)])


def counts(markers):
    return {category: len(found) for category, found in markers.items() if found}


def test_the_comparator_has_no_marker(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing; run make layout first"
    assert counts(run_deck(GDS, tmp_path / "report.lyrdb", RULES)) == {}


@pytest.mark.parametrize("case", list(PLANTED))
def test_planted_case(planted, tmp_path, case):
    assert counts(run_deck(planted / f"{case}.gds", tmp_path / "report.lyrdb", RULES)) == PLANTED[case]


def test_markers_fail_the_command(planted, tmp_path, capsys):
    status = guard_ring(planted / "tap_gap.gds", tmp_path)
    out = capsys.readouterr().out
    assert status == 1
    assert "| tap | 1 |" in out
    assert "tap: polygon: " in out
    assert "guard ring: 1 marker in" in out


def test_a_layout_without_summing_node_labels_stops_the_deck(planted, tmp_path):
    with pytest.raises(GuardRingError, match="no transistor gate on net xp"):
        run_deck(planted / "labels_removed.gds", tmp_path / "report.lyrdb", RULES)


def test_a_missing_layout_fails(tmp_path, capsys):
    status = guard_ring(tmp_path / "absent.gds", tmp_path)
    assert status == 2
    assert "absent.gds: no such layout" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_a_garbled_layout_fails(tmp_path, capsys, garble):
    layout = tmp_path / "garbled.gds"
    if garble == "text":
        layout.write_text("this is not a layout\n")
    else:
        layout.write_bytes(GDS.read_bytes()[:5000])
    status = guard_ring(layout, tmp_path)
    assert status == 2
    assert "klayout stopped with exit status 1" in capsys.readouterr().err
    assert not (tmp_path / "report.lyrdb").exists()


def test_a_missing_klayout_fails(tmp_path):
    with pytest.raises(GuardRingError, match="not found"):
        run_deck(GDS, tmp_path / "report.lyrdb", RULES, klayout=str(tmp_path / "klayout"))


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(GuardRingError, match="no such rule deck"):
        run_deck(GDS, tmp_path / "report.lyrdb", tmp_path / "guard_ring.drc")


def test_a_deck_that_writes_no_report_fails(tmp_path):
    deck = tmp_path / "silent.drc"
    deck.write_text("source($input)\n")
    with pytest.raises(GuardRingError, match="no report was written"):
        run_deck(GDS, tmp_path / "report.lyrdb", deck)


@pytest.mark.parametrize("layout", ["absent", "garbled"])
def test_make_guard_ring_fails_on_a_bad_layout(tmp_path, layout):
    gds = tmp_path / f"{layout}.gds"
    if layout == "garbled":
        gds.write_text("this is not a layout\n")
    # -o keeps make from rebuilding the layout in place of the given one
    result = subprocess.run(
        ["make", "-C", str(ROOT), "-o", str(gds), "guard-ring", f"GDS={gds}",
         f"GUARD_RING_REPORT={tmp_path / 'report.lyrdb'}", f"SHOALFIT={sys.executable} -m shoalfit"],
        env=source_environment(), stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode != 0
    assert f"{layout}.gds" in result.stderr


def report_text(categories=CATEGORIES, items=()):
    names = "".join(f"<category><name>{name}</name><description/></category>" for name in categories)
    entries = "".join(
        f"<item><category>{category}</category><cell>comparator</cell><values>{value}</values></item>"
        for category, value in items
    )
    return (
        '<?xml version="1.0" encoding="utf-8"?>\n<report-database><description>t</description>'
        f"<categories>{names}</categories><items>{entries}</items></report-database>\n"
    )


def test_a_report_is_counted_by_category(tmp_path):
    report = tmp_path / "report.lyrdb"
    report.write_text(report_text(items=[
        ("tap", "<value>polygon: (0,0;0,1;1,1;1,0)</value>"),
        ("met1", "<value>polygon: (2,0;2,1;3,1;3,0)</value>"),
        ("tap", "<value>polygon: (4,0;4,1;5,1;5,0)</value>"),
    ]))
    assert counts(read_report(report)) == {"tap": 2, "met1": 1}


def test_a_report_with_quoted_categories_is_read(tmp_path):
    report = tmp_path / "report.lyrdb"
    report.write_text(report_text(items=[("'li'", "<value>polygon: (0,0;0,1;1,1;1,0)</value>")]))
    assert counts(read_report(report)) == {"li": 1}


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(GuardRingError, match="no report was written"):
        read_report(tmp_path / "report.lyrdb")


@pytest.mark.parametrize("text, message", [
    ("<report-database><categories>", "not a report database"),
    ("", "not a report database"),
    ('<?xml version="1.0"?><netlist/>', "root element netlist"),
    (report_text(categories=CATEGORIES[:-1]), "no category met1"),
    (report_text().replace("<items></items>", ""), "no items section"),
    (report_text(items=[("poly", "<value>polygon: (0,0;0,1;1,1;1,0)</value>")]), "unknown category 'poly'"),
    (report_text(items=[("tap", "")]), r"item 1 \(tap\) has no shape"),
])
def test_a_garbled_report_fails(tmp_path, text, message):
    report = tmp_path / "report.lyrdb"
    report.write_text(text)
    with pytest.raises(GuardRingError, match=message):
        read_report(report)


def test_the_case_script_refuses_a_layout_without_a_ring(tmp_path, planted):
    result = write_cases(planted / "ring_removed.gds", tmp_path)
    assert result.returncode != 0
    assert "expected one p-tap ring" in result.stdout + result.stderr
