import re
import subprocess

import pytest
from conftest import CASES, ROOT

from shoalfit import clocks, kickback, spice, waveform
from shoalfit.clocks import ClockError

TIMING = clocks.read()
CLOCK_SOURCES = re.compile(r"(?im)^v(p1|p1e|p2|lat)\s.*$")
PULSED = re.compile(r"(?im)^v(p1|p1e|p2|lat)\s.*\b(pulse|pwl)\s*\(")
DECKS = sorted(path for folder in ("benches", "sim") for path in (ROOT / folder).glob("*.sp")
               if PULSED.search(path.read_text()))
# decks whose latch decides; the others hold lat low, so that the preamplifier settles undisturbed
STROBED = {"transient.sp", "offset.sp", "latch_decision.sp", "trip.sp", "sine_decisions.sp"}


def written(tmp_path, old, new):
    text = clocks.CLOCKS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "clocks.sp"
    path.write_text(text.replace(old, new))
    return path


def test_first_cut_timing():
    assert (TIMING.period, TIMING.edge) == (pytest.approx(500e-9), pytest.approx(1e-9))
    assert (TIMING.p1e_fall, TIMING.p1_fall) == (pytest.approx(237e-9), pytest.approx(240e-9))
    assert (TIMING.p2_rise, TIMING.p2_fall) == (pytest.approx(245e-9), pytest.approx(490e-9))
    assert TIMING.lat_rise == pytest.approx(270e-9)


def test_written_timing_reads_back(tmp_path):
    changed = TIMING.with_t_pre(12.5e-9)
    path = tmp_path / "clocks.sp"
    path.write_text(changed.text())
    again = clocks.read(path)
    for field in clocks.NAMES:
        assert getattr(again, field) == pytest.approx(getattr(changed, field), rel=1e-9), field


@pytest.mark.parametrize("old, new, fragment", [
    ("p1_fall=240n", "p1_fall=237.9n", "p1_fall must come at least one edge after p1e_fall"),
    ("p2_rise=245n", "p2_rise=240.9n", "p2_rise must come at least one edge after p1_fall"),
    ("tpre=25n", "tpre=244.1n", "lat must rise before p2 falls"),
    ("p2_fall=490n", "p2_fall=498.1n", "p2 must have fallen before p1 rises"),
    ("tpre=25n", "tpre=0", "tpre must be a positive time"),
])
def test_timing_just_past_each_limit_fails(tmp_path, old, new, fragment):
    with pytest.raises(ClockError, match=fragment):
        clocks.read(written(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("p1_fall=240n", "p1_fall=238n"),
    ("p2_rise=245n", "p2_rise=241n"),
    ("tpre=25n", "tpre=244n"),
    ("p2_fall=490n", "p2_fall=498n"),
])
def test_timing_at_each_limit_is_taken(tmp_path, old, new):
    clocks.read(written(tmp_path, old, new))


@pytest.mark.parametrize("old, new, fragment", [
    ("tpre=25n", "tpre=25x", "tpre must be a time"),
    ("tpre=25n", "tpre={p2_rise}", "tpre must be a time"),
    ("tpre=25n", "tpre=25n lat=3n", "unknown clock parameter lat"),
    ("tpre=25n", "tpre=25n tpre=26n", "tpre given twice"),
    (".param tpre=25n", "", "no tpre"),
    (".param tpre=25n", "vlat lat 0 0", "only .param lines"),
    (".param tpre=25n", ".param tpre 25n", "cannot read"),
])
def test_garbled_clock_file_fails(tmp_path, old, new, fragment):
    with pytest.raises(ClockError, match=fragment):
        clocks.read(written(tmp_path, old, new))


def test_missing_clock_file_fails(tmp_path):
    with pytest.raises(ClockError, match="no clock file"):
        clocks.read(tmp_path / "clocks.sp")


def test_t_pre_written_into_a_clock_file_keeps_every_other_line(tmp_path):
    path = written(tmp_path, "tpre=25n", "tpre=25n")
    before = path.read_text()
    assert clocks.write_t_pre(39e-9, path).t_pre == pytest.approx(39e-9)
    assert path.read_text() == before.replace(".param tpre=25n", ".param tpre=39n")


@pytest.mark.parametrize("t_pre, fragment", [(244.1e-9, "lat must rise before p2 falls"), (0.0, "must be a positive")])
def test_t_pre_past_its_limit_leaves_the_clock_file(tmp_path, t_pre, fragment):
    path = written(tmp_path, "tpre=25n", "tpre=25n")
    before = path.read_text()
    with pytest.raises(ClockError, match=fragment):
        clocks.write_t_pre(t_pre, path)
    assert path.read_text() == before


@pytest.mark.parametrize("old, new, fragment", [("tpre=25n", "tpre=25x", "tpre must be a time"),
                                                (".param tpre=25n", "", "no tpre")])
def test_t_pre_written_into_a_garbled_clock_file_fails(tmp_path, old, new, fragment):
    path = written(tmp_path, old, new)
    before = path.read_text()
    with pytest.raises(ClockError, match=fragment):
        clocks.write_t_pre(30e-9, path)
    assert path.read_text() == before


def test_deck_includes_are_taken_from_the_project():
    text = spice.deck_text("* deck\n.include benches/clocks.sp\n", "tt", CASES / "divider.spice")
    assert f".include {clocks.CLOCKS}" in text
    text = spice.deck_text("* deck\n.include benches/clocks.sp\n", "tt", CASES / "divider.spice",
                           timing=TIMING.with_t_pre(30e-9))
    assert ".param tpre=30n" in text and "benches/clocks.sp" not in text
    with pytest.raises(spice.SpiceError, match="nokit.sp, which is not in"):
        spice.deck_text("* deck\n.include benches/nokit.sp\n", "tt", CASES / "divider.spice")


# every clock of every deck follows the timing file

def test_decks_with_pulsed_clocks_are_found():
    assert {deck.name for deck in DECKS} >= STROBED | {"noise.sp", "candidate.sp", "gain.sp"}


def clock_run(deck, folder, timing, vdd):
    """The deck's clock sources and parameters alone over two periods, without the kit, in ngspice."""
    lines = [line for line in deck.read_text().splitlines()
             if CLOCK_SOURCES.match(line) or line.lower().startswith((".include", ".param"))]
    folder.mkdir(parents=True)
    (folder / "clocks_only.sp").write_text("\n".join([
        f"* clocks of {deck.name}", f".param vdd={vdd}", *spice.project_includes(lines, timing),
        ".csparam run_end={2*period}", ".control", "tran 0.1n $&run_end",
        "wrdata clocks.txt v(p1) v(p1e) v(p2) v(lat)", "quit", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", "clocks_only.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return waveform.read_wrdata(folder / "clocks.txt", 4)


def first_crossing(time, values, level, rising, after=0.0):
    found = [moment for moment in kickback.crossings(time, values, level, rising) if moment > after]
    return found[0] if found else None


@pytest.mark.parametrize("t_pre", [10e-9, 40e-9])
@pytest.mark.parametrize("deck", DECKS, ids=[deck.name for deck in DECKS])
def test_clock_sources_follow_the_timing(tmp_path, deck, t_pre):
    timing = TIMING.with_t_pre(t_pre)
    vdd = spice.corner("tt").vdd
    time, (p1, p1e, p2, lat) = clock_run(deck, tmp_path / "run", timing, vdd)
    half = vdd / 2
    pulsed = [name for name, values in (("p1", p1), ("p1e", p1e), ("p2", p2), ("lat", lat))
              if max(values) - min(values) > half]
    strobed = deck.name in STROBED
    assert pulsed == (["p1", "p1e", "p2", "lat"] if strobed else ["p1", "p1e", "p2"]), pulsed
    if not strobed:
        assert max(lat) < 0.1 * vdd
    # mid-edge times of the clocks that the deck pulses
    expected = {
        "p1": (timing.p1_fall, False), "p1e": (timing.p1e_fall, False),
        "p2": (timing.p2_rise, True), "lat": (timing.lat_rise, True),
    }
    for name, values in (("p1", p1), ("p1e", p1e), ("p2", p2), ("lat", lat)):
        if name not in pulsed:
            continue
        start, rising = expected[name]
        found = first_crossing(time, values, half, rising)
        assert found == pytest.approx(start + timing.edge / 2, abs=0.05e-9), name
        # and the same edge one period later
        again = first_crossing(time, values, half, rising, after=found + timing.edge)
        assert again == pytest.approx(found + timing.period, abs=0.05e-9), name
    if "lat" in pulsed:
        assert first_crossing(time, lat, half, False) == pytest.approx(timing.lat_fall + timing.edge / 2, abs=0.05e-9)
