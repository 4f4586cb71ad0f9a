from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import ROOT, latch_that_never_fires, render_comparator

from shoalfit import clocks, kickback, latch, spice, waveform
from shoalfit.spice import SpiceError

BENCH = ROOT / "benches" / "transient.sp"
TIMING = clocks.read()


def variant(folder, name, old, new, count=1):
    text = BENCH.read_text()
    assert text.count(old) == count, old
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace(old, new))
    return deck


def run(deck, netlist, folder):
    """Figures of a run, or None when ngspice stops on a failed measure."""
    try:
        return spice.run(deck, "tt", folder, netlist)
    except SpiceError as error:
        return {"error": str(error)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transient")
    netlist = render_comparator(ROOT / "sizing" / "comparator.toml", folder)
    decks = {
        "loaded": BENCH,
        "unloaded": variant(folder, "unloaded", " 30f\n", " 1e-18\n", count=4),
        # instance B's outputs swapped, so that the output that must fall is the one that rises
        "swapped": variant(folder, "swapped", "p1 p1e p2 lat outpb outnb ibb", "p1 p1e p2 lat outnb outpb ibb"),
    }
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(run, deck, netlist, folder / name) for name, deck in decks.items()}
    results = {name: future.result() for name, future in futures.items()}
    results["folder"] = folder
    results["netlist"] = netlist
    return results


def test_bench_prints_every_figure(runs):
    figures = runs["loaded"]
    for name in ("supply_ua", "decision_ns", "trip_mv"):
        assert name in figures, figures
    found = kickback.figures(kickback.read_waves(runs["folder"] / "loaded" / "kickback.txt"))
    assert set(found) == {"kickback_mv", "kickback_pin_mv", "kickback_decision_mv", "kickback_track_mv",
                          "kickback_track_settle_ns"}


def test_decision_time_with_30_ff_is_longer_than_unloaded(runs):
    assert runs["loaded"]["decision_ns"] > runs["unloaded"]["decision_ns"] + 0.5


def test_wrong_output_rising_prints_no_decision_time(runs):
    assert "decision_ns" not in runs["swapped"]
    assert "decision_ns" not in (runs["folder"] / "swapped" / "run.log").read_text()


def test_supply_against_the_branch_currents(runs):
    branches = spice.run(ROOT / "sim" / "bias.sp", "tt", runs["folder"] / "branches", runs["netlist"], flat=True)
    static = branches["tail_ua"] + branches["bias_ua"] + 1.0
    assert branches["supply_ua"] == pytest.approx(static, rel=0.02)
    # the latch, the output stage and the clock buffers draw only switching current at 2 MS/s
    assert static < runs["loaded"]["supply_ua"] < 1.15 * static


def decisions(folder, timing=TIMING):
    """The output that decided in each of the three periods, for instances A and B."""
    columns = ("time", "v(lat)", "v(outpa)", "v(outna)", "v(outpb)", "v(outnb)")
    waves = waveform.read_table(folder / "outputs.txt", columns)
    vdd = spice.corner("tt").vdd
    return [latch.winners(waves["time"], waves[f"v(outp{name})"], waves[f"v(outn{name})"], vdd, 3, timing)
            for name in ("a", "b")]


def test_each_decision_at_1_mv_follows_an_opposite_one(runs):
    # A sees the trip less 20 mV, plus 1 mV, less 20 mV; B the mirror
    assert decisions(runs["folder"] / "loaded") == [["outn", "outp", "outn"], ["outp", "outn", "outp"]]


def test_kickback_windows_against_fixed_bench_times(runs):
    waves = kickback.read_waves(runs["folder"] / "loaded" / "kickback.txt")
    time = waves["time"]
    fixed = []
    for period in range(3):
        start = period * TIMING.period
        fixed += [(start + TIMING.p1e_fall, start + TIMING.p1_fall),
                  (start + TIMING.p2_rise, start + TIMING.p2_fall + TIMING.edge)]
    worst = 0.0
    for name in ("a", "b"):
        deviation = [(p - sp) - (n - sn) for p, n, sp, sn in zip(
            waves[f"v(vinp{name})"], waves[f"v(vinn{name})"], waves[f"v(sip{name})"], waves[f"v(sin{name})"])]
        worst = max(worst, max(abs(value) for moment, value in zip(time, deviation)
                               if any(start <= moment <= end for start, end in fixed)))
    assert kickback.figures(waves)["kickback_mv"] == pytest.approx(1e3 * worst, rel=0.02)


def coupling(netlist_text, node, clock):
    total = 0.0
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "Cc" and {fields[1], fields[2]} == {node, clock}:
            total += float(fields[3])
    return total


def sampling_kicks(folder, netlist):
    """The largest deviation in mV of each input pin of instance A from its source after the first fall of p1e that
    the bench runs, until p1 starts to fall, with its sign, and the bench's single-pin figure."""
    spice.run(BENCH, "tt", folder, netlist)
    waves = kickback.read_waves(folder / "kickback.txt")
    start = TIMING.period + TIMING.p1e_fall
    kicks = {}
    for pin, source in (("v(vinpa)", "v(sipa)"), ("v(vinna)", "v(sina)")):
        deviations = [value - reference for moment, value, reference in zip(waves["time"], waves[pin], waves[source])
                      if start <= moment <= start + TIMING.p1_fall - TIMING.p1e_fall]
        kicks[pin] = 1e3 * max(deviations, key=abs)
    return kicks, kickback.figures(waves)["kickback_pin_mv"]


def test_sampling_kick_on_the_extracted_layout_against_a_planted_clock_coupling(tmp_path):
    # make test extracts the built layout with signoff extract first
    netlist = ROOT / "build" / "extracted" / "comparator.spice"
    assert netlist.is_file(), f"no {netlist}"
    text = netlist.read_text()
    # the shield leaves well under a femtofarad between p1e_d and each Cinf bottom plate
    assert coupling(text, "ap", "p1e_d") < 1e-15 and coupling(text, "an", "p1e_d") < 1e-15
    planted = tmp_path / "planted.spice"
    assert text.count(".ends") == 1
    planted.write_text(text.replace(".ends", "cplanted ap p1e_d 3f\n.ends"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        built = pool.submit(sampling_kicks, tmp_path / "built", netlist)
        added = pool.submit(sampling_kicks, tmp_path / "planted", planted)
        (kicks, pin_mv), (planted_kicks, _) = built.result(), added.result()
    assert pin_mv < 2.0

    # 3 fF from the falling p1e_d moves a 1 pF pin by at most -5.4 mV, less what drains through 1 kohm during the
    # edge; the old route's 2.8 fF gave 0.41 and 0.59 of that bound (doc/benches.rst)
    bound = -1e3 * 3e-15 * spice.corner("tt").vdd / 1e-12
    change = planted_kicks["v(vinpa)"] - kicks["v(vinpa)"]
    assert 0.3 * bound > change > 0.8 * bound, (change, bound)
    assert abs(planted_kicks["v(vinna)"] - kicks["v(vinna)"]) < 0.1 * abs(change)


def test_latch_that_never_fires_prints_no_trip_point(runs, tmp_path):
    # both outputs stay at 0 V, which the search once took for a decision of outn in every trial
    figures = run(BENCH, latch_that_never_fires(runs["netlist"]), tmp_path / "run")
    assert figures == {}
    log = (tmp_path / "run" / "run.log").read_text()
    assert "decides neither way" in log and "trip search: 1 transients, phase 6" in log


@pytest.mark.parametrize("t_pre", [10e-9, 40e-9])
def test_bench_follows_t_pre(runs, tmp_path, t_pre):
    timing = TIMING.with_t_pre(t_pre)
    figures = spice.run(BENCH, "tt", tmp_path / "run", runs["netlist"], timing=timing)
    # the latch decides a fixed time after lat rises, whatever t_pre is
    shift = figures["decision_ns"] - runs["loaded"]["decision_ns"]
    assert shift == pytest.approx((t_pre - TIMING.t_pre) * 1e9, abs=2.0)
    assert decisions(tmp_path / "run", timing) == [["outn", "outp", "outn"], ["outp", "outn", "outp"]]
