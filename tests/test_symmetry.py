import pytest
from conftest import ROOT

from shoalfit import symmetry
from shoalfit.cli import main

TWINS = (("ap", "an"), ("xp", "xn"), ("bp", "bn"))


def netlist(tmp_path, *capacitors):
    """A one-cell extracted netlist with equal wiring on both twins and the given couplings added, in fF."""
    lines = [
        "* test netlist",
        ".subckt cell ap an bp bn xp xn lat vss",
        "X0 xp lat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "Cw0 ap vss 10f", "Cw1 an vss 10f", "Cw2 xp vss 8f", "Cw3 xn vss 8f",
        "Cw4 ap xp 2f", "Cw5 an xn 2f", "Cw6 ap lat 0.5f", "Cw7 an lat 0.5f",
        "Cw8 bp vss 10.5f", "Cw9 bn vss 10.5f", "Cw10 bp lat 0.5f", "Cw11 bn lat 0.5f",
    ]
    lines += [f"Ct{index} {first} {second} {value}f" for index, (first, second, value) in enumerate(capacitors)]
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(lines + [".ends cell", ""]))
    return path


def report(tmp_path, *capacitors):
    return symmetry.report(netlist(tmp_path, *capacitors), twins=TWINS)


def test_equal_wiring_has_no_difference(tmp_path):
    found = report(tmp_path)
    assert found.clock_difference_ff == 0.0
    assert found.worst().difference_ff == 0.0
    assert found.met


@pytest.mark.parametrize("extra_ff, met", [(0.0999, True), (0.1001, False)])
def test_clock_coupling_just_inside_and_past_the_limit(tmp_path, extra_ff, met):
    found = report(tmp_path, ("an", "lat", extra_ff))
    assert found.clock_difference_ff == pytest.approx(extra_ff)
    worst = found.worst(clock_only=True)
    assert (worst.pair, worst.net, worst.coupling_ff) == (("ap", "an"), "lat", (0.5, pytest.approx(0.5 + extra_ff)))
    assert found.met is met


def test_buffered_phase_counts_as_a_clock(tmp_path):
    found = report(tmp_path, ("ap", "lat_b", 0.2))
    assert found.worst(clock_only=True).net == "lat_b"
    assert not found.met


@pytest.mark.parametrize("extra_ff, met", [(0.199, True), (0.201, False)])
def test_total_just_inside_and_past_two_percent(tmp_path, extra_ff, met):
    # xp and xn carry 10 fF each, so 2% is 0.2 fF, which a coupling from xp to vdd adds to xp alone
    found = report(tmp_path, ("xp", "vdd", extra_ff))
    pair, (first, second, share) = found.worst_total()
    assert (pair, first, second) == (("xp", "xn"), pytest.approx(10.0 + extra_ff), pytest.approx(10.0))
    assert share == pytest.approx(extra_ff / 10.0)
    assert found.clock_difference_ff == 0.0
    assert found.met is met


def test_twin_of_a_twin_is_compared(tmp_path):
    # ap to xp against an to xn: an extra 0.3 fF from an to xp is a difference, seen from both pairs
    found = report(tmp_path, ("an", "xp", 0.3))
    differences = {(difference.pair, difference.net): difference.coupling_ff for difference in found.differences}
    assert differences[(("ap", "an"), "xn")] == (0.0, pytest.approx(0.3))
    assert differences[(("xp", "xn"), "an")] == (pytest.approx(0.3), 0.0)
    assert differences[(("ap", "an"), "xp")] == (2.0, 2.0)


@pytest.mark.parametrize("order", [0, 1])
def test_larger_difference_is_picked_in_both_orders(tmp_path, order):
    added = [("ap", "lat", 0.3), ("xn", "p1", 0.7)]
    found = report(tmp_path, *(added if order == 0 else added[::-1]))
    worst = found.worst()
    assert (worst.pair, worst.net, worst.difference_ff) == (("xp", "xn"), "p1", pytest.approx(0.7))
    assert found.clock_difference_ff == pytest.approx(0.7)


def test_values_with_and_without_a_unit_prefix_agree(tmp_path):
    path = netlist(tmp_path, ("an", "lat", 0.25))
    plain = path.read_text().replace("Ct0 an lat 0.25f", "Ct0 an lat 2.5e-16")
    path.write_text(plain)
    assert symmetry.report(path, twins=TWINS).clock_difference_ff == pytest.approx(0.25)


def test_matched_pairs_start_balanced(tmp_path):
    assert report(tmp_path).worst_balance() == ("lat", 1.0, 1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_larger_imbalance_between_matched_pairs_is_picked_in_both_orders(tmp_path, order):
    # p1_d on both reference plates, 0.6 fF each, and 0.2 fF more lat on both input plates
    added = [("bp", "p1_d", 0.6), ("bn", "p1_d", 0.6), ("ap", "lat", 0.1), ("an", "lat", 0.1)]
    found = report(tmp_path, *(added if order == 0 else added[::-1]))
    net, inputs, references = found.worst_balance()
    assert (net, inputs, references) == ("p1_d", 0.0, pytest.approx(1.2))
    # the twins of each pair stay equal, so the twin limit is met
    assert found.clock_difference_ff == pytest.approx(0.0)
    assert "| largest clock coupling difference between matched pairs | 1.200 fF | ap/an and bp/bn | p1_d |" in "\n".join(found.lines())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(symmetry.SymmetryError, match="cannot read"):
        symmetry.report(tmp_path / "none.spice", twins=TWINS)


@pytest.mark.parametrize("old, new, message", [
    ("Cw7 an lat 0.5f", "Cw7 an lat half", "cannot read the value"),
    ("Cw7 an lat 0.5f", "Cw7 an lat", "two nets and a value"),
    ("Cw7 an lat 0.5f", "Cw7 an lat -0.5f", "negative or not finite"),
    (".subckt cell ap an bp bn xp xn lat vss", "", "holds 0 subcircuits"),
    ("Cw5 an xn 2f", "Cw5 an xn 2f\n.subckt other a b\n.ends other", "holds 2 subcircuits"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    path = netlist(tmp_path)
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(symmetry.SymmetryError, match=message):
        symmetry.report(path, twins=TWINS)


def test_netlist_without_a_twin_fails(tmp_path):
    path = netlist(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                               if line.startswith(".subckt") or " xn " not in f" {line} "))
    with pytest.raises(symmetry.SymmetryError, match="no wiring capacitance on xn"):
        symmetry.report(path, twins=TWINS)


def test_signed_off_cut_meets_the_limits(capsys):
    # make extract on the layout with the kick neutralisers: twin clock couplings at most 0.081 fF (bp/bn to p2_d),
    # totals within 1.53% (dp/dn, 30.26 and 29.80 fF, with the band capacitor in two antiparallel halves)
    found = symmetry.report(ROOT / "build" / "extracted" / "comparator.spice")
    clock = found.worst(clock_only=True)
    assert (clock.pair, clock.net, clock.difference_ff) == (("bp", "bn"), "p2_d", pytest.approx(0.081, abs=0.002))
    pair, (first, second, share) = found.worst_total()
    assert (pair, share) == (("dp", "dn"), pytest.approx(0.0153, abs=0.0005))
    assert main(["symmetry", str(ROOT / "build" / "extracted" / "comparator.spice")]) == 0
    assert "| largest clock coupling difference | 0.081 fF" in capsys.readouterr().out


def test_command_exits_1_when_a_clock_coupling_differs(tmp_path, capsys):
    # the signed-off extraction with 0.2 fF more from bn to p2_d: 0.156 against 0.437 fF
    text = (ROOT / "build" / "extracted" / "comparator.spice").read_text()
    path = tmp_path / "comparator.spice"
    path.write_text(text.replace(".ends", "Cplanted bn p2_d 0.2f\n.ends", 1))
    assert main(["symmetry", str(path)]) == 1
    assert "| largest clock coupling difference | 0.281 fF" in capsys.readouterr().out


def test_command_exits_2_on_a_missing_netlist(tmp_path, capsys):
    assert main(["symmetry", str(tmp_path / "none.spice")]) == 2
    assert "cannot read the extracted netlist" in capsys.readouterr().err
