import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import render_comparator

from shoalfit import clocks, spice, waveform

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches/noise.sp"
SIZING = ROOT / "sizing/comparator.toml"
EXTRACTED = ROOT / "build/extracted/comparator.spice"
TIMING = clocks.read()
SHORT = TIMING.t_pre / 2
BOLTZMANN = 1.380649e-23
OUTPUTS = ("time", "v(xdut.dp)", "v(xdut.dn)", "v(xreversed.dp)", "v(xreversed.dn)")
IMPULSE = 0.5e-6
GRID = 0.05e-9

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
    at_node_mv = figures["noise_compare_settled_mv"] * figures["alpha"]
    assert at_node_mv == pytest.approx(design["out_uv"] / design["preamp_gain"] / 1e3, rel=0.1)


def test_total_is_the_root_sum_of_squares_of_the_parts(figures):
    parts = math.hypot(figures["noise_frozen_mv"], figures["noise_compare_mv"])
    assert figures["noise_mv"] == pytest.approx(parts, rel=1e-5)
    assert figures["noise_mv"] > max(figures["noise_frozen_mv"], figures["noise_compare_mv"])


@pytest.mark.parametrize("old, new, kept", [
    ("meas tran x_compare find x at=$&compare_read", "meas tran x_compare find x at=980n", []),
    ("meas tran qrefp integ irefp", "meas tran qrefp integ irefq", ["noise_compare_mv"]),
    ("noise v(charge) vip", "noise v(charge) vin", ["noise_compare_mv"]),
    ("noise v(xdut.dp, xdut.dn) vip", "noise v(xdut.dp, xdut.dn) vin", ["noise_frozen_mv"]),
    ("dd=$&dd_tau cross=1", "dd=$&dd_tau cross=9", ["noise_frozen_mv"]),
], ids=["gain-measure", "charge-measure", "frozen-noise", "compare-noise", "tau-measure"])
def test_part_that_can_not_be_measured_leaves_no_total(tmp_path, netlist, old, new, kept):
    deck = variant(tmp_path, old, new)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, "tt", tmp_path / "run", netlist)
    printed = spice.figures((tmp_path / "run" / "run.log").read_text())
    assert "noise_mv" not in printed
    assert sorted(name for name in ("noise_frozen_mv", "noise_compare_mv") if name in printed) == kept


# compare part at the rise of lat

def factor(t_pre, tau):
    return math.sqrt(1 - math.exp(-2 * t_pre / tau)) / (1 - math.exp(-t_pre / tau))


def test_factor_is_one_at_a_t_pre_far_longer_than_tau(netlist, tmp_path):
    # run at a t_pre of 100 ns, because the band capacitor on the preamplifier outputs gives a tau of
    # about 8 ns, which the clock file's own t_pre does not leave far behind
    timing = TIMING.with_t_pre(100e-9)

    # lat rises before the deck reads the settled outputs, 10 ns ahead of the fall of p2
    assert timing.lat_rise + timing.edge < timing.p2_fall - 10e-9

    figures = spice.run(DECK, "tt", tmp_path / "run", netlist, timing=timing)
    assert figures["preamp_tau_ns"] < timing.t_pre * 1e9 / 5
    assert figures["noise_compare_factor"] == pytest.approx(1.0, abs=0.02)
    assert figures["noise_compare_factor"] == pytest.approx(factor(timing.t_pre * 1e9, figures["preamp_tau_ns"]), rel=1e-4)
    assert figures["noise_compare_mv"] == pytest.approx(figures["noise_compare_settled_mv"] * figures["noise_compare_factor"],
                                                        rel=1e-4)


def impulse_deck(folder):
    """The bench with a short differential current pulse into the preamplifier outputs, 5 ns into compare, and the
    outputs of both instances written out."""
    text = DECK.read_text()
    hold = "rholdn_r xreversed.xn xreversed.dn 1e9 noisy=0\n"
    run = "tran 1n $&compare_read\n"
    assert text.count(hold) == 1 and text.count(run) == 1
    text = text.replace(hold, hold + "iimpulse xdut.dp xdut.dn pulse(0 {impulse} {p2_rise+5*edge} 0.1n 0.1n 0.2n {2*period})\n")
    text = text.replace(run, run + "set wr_singlescale\nset wr_vecnames\nwrdata outputs.txt " + " ".join(OUTPUTS[1:]) + "\n")
    deck = folder / "noise_impulse.sp"
    deck.write_text(text)
    return deck


@pytest.fixture(scope="module")
def extracted_runs(tmp_path_factory):
    """The bench on the extracted layout at tt: half the clock file's t_pre, with and without the current pulse, and the
    clock file's t_pre."""
    assert EXTRACTED.is_file(), f"no {EXTRACTED}; make test extracts the layout first"
    folder = tmp_path_factory.mktemp("noise_extracted")
    deck = impulse_deck(folder)
    runs = {"short": (0.0, SHORT), "pulse": (IMPULSE, SHORT), "clocks": (0.0, TIMING.t_pre)}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(spice.run, deck, "tt", folder / name, EXTRACTED, parameters={"impulse": amplitude},
                                     timing=TIMING.with_t_pre(t_pre))
                   for name, (amplitude, t_pre) in runs.items()}
    return {name: future.result() for name, future in futures.items()}, folder


def test_compare_part_grows_by_the_predicted_factor_when_t_pre_is_halved(extracted_runs):
    printed, _ = extracted_runs
    short, long = printed["short"], printed["clocks"]
    assert short["preamp_tau_ns"] == pytest.approx(long["preamp_tau_ns"], rel=1e-6)
    assert short["noise_compare_settled_mv"] == pytest.approx(long["noise_compare_settled_mv"], rel=1e-6)
    predicted = factor(SHORT * 1e9, long["preamp_tau_ns"]) / factor(TIMING.t_pre * 1e9, long["preamp_tau_ns"])
    assert predicted > 1.2
    assert short["noise_compare_mv"] / long["noise_compare_mv"] == pytest.approx(predicted, rel=1e-3)


def differential(waves, instance, at):
    positive, negative = waves[f"v({instance}.dp)"], waves[f"v({instance}.dn)"]
    at = min(at, waves["time"][-1])
    return waveform.value_at(waves["time"], positive, at) - waveform.value_at(waves["time"], negative, at)


def test_factor_against_the_impulse_response_at_t_pre_below_tau(extracted_runs):
    """Second method: the output noise power that a white current into the preamplifier outputs builds up by the
    rise of lat, as the integral of the squared response to a short current pulse (Campbell's theorem), over the
    signal reached by then, read from the step of the same run."""
    printed, folder = extracted_runs
    timing = TIMING.with_t_pre(SHORT)
    tau = printed["short"]["preamp_tau_ns"] * 1e-9
    assert timing.t_pre <= tau
    plain = waveform.read_table(folder / "short" / "outputs.txt", OUTPUTS)
    pulsed = waveform.read_table(folder / "pulse" / "outputs.txt", OUTPUTS)

    start = timing.p2_rise + 5 * timing.edge
    stop = timing.p2_fall - 10 * timing.edge
    grid = [start + index * GRID for index in range(int((stop - start) / GRID))]
    response = [differential(pulsed, "xdut", at) - differential(plain, "xdut", at) for at in grid]
    assert max(abs(value) for value in response) < 0.02, "the pulse must stay small against the output swing"
    power = [0.0]
    for index in range(1, len(grid)):
        power.append(power[-1] + 0.5 * (response[index] ** 2 + response[index - 1] ** 2) * GRID)
    noise_share = power[round(timing.t_pre / GRID)] / power[-1]

    def step(at):
        return differential(plain, "xdut", at) - differential(plain, "xreversed", at)
    before = step(timing.p1e_fall - timing.edge)
    signal_share = (step(timing.lat_rise) - before) / (step(stop) - before)
    # tau as printed gives the signal reached by the rise of lat
    assert signal_share == pytest.approx(1 - math.exp(-timing.t_pre / tau), rel=0.05)
    second = math.sqrt(noise_share) / signal_share
    assert printed["short"]["noise_compare_factor"] == pytest.approx(second, rel=0.2), (
        f"first-order factor {printed['short']['noise_compare_factor']:.3f}, impulse response {second:.3f}")
