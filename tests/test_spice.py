from pathlib import Path

import pytest

from shoalfit import spice
from shoalfit.spice import SpiceError

CASES = Path(__file__).parent / "cases"


def test_figures_are_read_and_other_lines_ignored():
    output = "alpha = 4.144458e-01\nNo. of Data Rows : 3029\nnode_uv = 548.29\ntrack                =  5.1e-08\n"
    assert spice.figures(output) == {"alpha": 0.4144458, "node_uv": 548.29, "track": 5.1e-08}


def test_garbled_figure_is_not_read():
    assert spice.figures("alpha = 4.1.4\nbeta = x\n") == {}


def test_header_follows_the_title_line(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt a b\n.ends a\n")
    text = spice.deck_text("* title\nv1 a 0 1\n", "ss", netlist)
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1].endswith("sky130.lib.spice ss")
    assert lines[2:4] == [".temp 100", ".param vdd=1.6"]


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(SpiceError, match="title"):
        spice.deck_text(".param a=1\n", "tt", tmp_path / "n.spice")


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="unknown corner 'nokit'"):
        spice.corner("nokit")


def test_missing_model_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="no sky130A model library"):
        spice.model_library()


def test_flatten_drops_the_subcircuit_lines_only():
    text = "* t\n.subckt c a b\nr1 a b 1k\n.ends c\n"
    assert spice.flatten(text) == "* t\nr1 a b 1k\n"
    with pytest.raises(SpiceError, match="no subcircuit"):
        spice.flatten("* t\nr1 a b 1k\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        spice.run(CASES / "divider.sp", "tt", tmp_path / "run", tmp_path / "none.spice")


def test_divider_prints_its_ratio(tmp_path):
    result = spice.run(CASES / "divider.sp", "tt", tmp_path / "run", CASES / "divider.spice")
    assert result["ratio"] == pytest.approx(0.25, rel=1e-6)
    assert result["supply"] == pytest.approx(1.8, rel=1e-6)


def test_simulator_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nxdut a 0 nosuchcell\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="bad.sp at tt"):
        spice.run(deck, "tt", tmp_path / "run", CASES / "divider.spice")


def test_failed_measure_fails(tmp_path):
    deck = tmp_path / "meas.sp"
    deck.write_text(
        "* measure that never triggers\nvdd vdd 0 {vdd}\nxdut vdd mid 0 divider\n.control\ntran 1n 10n\n"
        "meas tran t when v(mid)=5 rise=1\nquit\n.endc\n.end\n"
    )
    with pytest.raises(SpiceError, match="failed"):
        spice.run(deck, "tt", tmp_path / "run", CASES / "divider.spice")


def test_sim_command_prints_figures(tmp_path, capsys):
    from shoalfit.cli import main

    status = main(["sim", str(CASES / "divider.sp"), "--corner", "ff", "--netlist", str(CASES / "divider.spice"),
                   "--folder", str(tmp_path / "run")])
    assert status == 0
    assert "supply = 1.95" in capsys.readouterr().out


def test_sim_command_fails_on_missing_deck(tmp_path, capsys):
    from shoalfit.cli import main

    status = main(["sim", str(tmp_path / "none.sp"), "--netlist", str(CASES / "divider.spice"),
                   "--folder", str(tmp_path / "run")])
    assert status == 2
    assert "shoalfit: error:" in capsys.readouterr().err


def test_temperature_replaces_the_corner_one(tmp_path):
    text = spice.deck_text("* title\n", "ss", tmp_path / "n.spice", temp=-40)
    assert ".temp -40" in text and ".param vdd=1.6" in text
