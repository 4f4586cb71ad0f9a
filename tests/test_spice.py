from pathlib import Path

import pytest
from conftest import ROOT

from shoalfit import spice
from shoalfit.spice import Corner, SpiceError
from shoalfit.stage import load_stage

CASES = Path(__file__).parent / "cases"
STAGE = ROOT / "stages" / "stage_1p5b_2msps.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"


def test_figures_are_read_and_other_lines_ignored():
    output = "alpha = 4.144458e-01\nNo. of Data Rows : 3029\nnode_uv = 548.29\ntrack                =  5.1e-08\n"
    assert spice.figures(output) == {"alpha": 0.4144458, "node_uv": 548.29, "track": 5.1e-08}


def test_garbled_figure_is_not_read():
    assert spice.figures("alpha = 4.1.4\nbeta = x\n") == {}


def test_header_follows_the_title_line(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt a b\n.ends a\n")
    text = spice.deck_text("* title\nv1 a 0 1\n", "tt", netlist)
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1].endswith("sky130.lib.spice tt")
    assert lines[2:4] == [".temp 25", ".param vdd=1.8"]
    assert lines[4] == f".include {netlist.resolve()}"
    assert lines[5] == "v1 a 0 1"


def test_header_of_a_passive_corner_swaps_the_typical_files(tmp_path):
    text = spice.deck_text("* title\n", "ss", tmp_path / "n.spice")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert not any(line.startswith(".lib") for line in lines)
    includes = [Path(line.split()[1]).name for line in lines if line.startswith(".include")]
    assert {"parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
            "res_high__cap_high.spice", "res_high__cap_high__lin.spice"} <= set(includes)
    assert not [name for name in includes if "nom" in name or "typical" in name]
    assert lines[-3:-1] == [".temp 100", ".param vdd=1.6"]


def test_header_of_a_process_corner_without_passives(tmp_path):
    text = spice.deck_text("* title\n", Corner("ss_plain", "ss", 1.6, 100.0), tmp_path / "n.spice")
    assert text.splitlines()[1].endswith("sky130.lib.spice ss")


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(SpiceError, match="title"):
        spice.deck_text(".param a=1\n", "tt", tmp_path / "n.spice")


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="unknown corner 'nokit'; known: tt, ss, ff"):
        spice.corner("nokit")


def test_corners_are_read_from_the_limits_file_in_its_order():
    assert spice.corners() == [
        Corner("tt", "tt", 1.80, 25.0),
        Corner("ss", "ss", 1.60, 100.0, "high", "high"),
        Corner("ff", "ff", 1.95, -40.0, "low", "low"),
    ]
    assert spice.corner("ff") == spice.corners()[2]
    assert spice.LIMITS == LIMITS


def limits_with(tmp_path, old, new):
    text = LIMITS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


def test_missing_limits_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "LIMITS", tmp_path / "none.toml")
    with pytest.raises(SpiceError, match="no limits file at .*none.toml"):
        spice.corner("tt")


def test_garbled_limits_file_fails(tmp_path, monkeypatch):
    path = limits_with(tmp_path, 'name = "ss"', 'name = "ss')
    monkeypatch.setattr(spice, "LIMITS", path)
    with pytest.raises(SpiceError, match="limits.toml: not valid TOML"):
        spice.corner("tt")
    with pytest.raises(SpiceError, match="not valid TOML"):
        spice.deck_text("* title\n", "tt", tmp_path / "n.spice")


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 1.60\n", "", "corner ss: vdd: missing"),
    ("temp = -40\n", "", "corner ff: temp: missing"),
    ('process = "ff"\n', "", "corner ff: process: must be one of tt, ss, ff, sf, fs, got None"),
    ('process = "ff"', 'process = "nokit"', "corner ff: process: must be one of"),
    ("vdd = 1.80", 'vdd = "1.80"', "corner tt: vdd: must be a number"),
    ("vdd = 1.80", "vdd = 0", "corner tt: vdd: must be positive"),
    ("temp = 25", "temp = true", "corner tt: temp: must be a number"),
    ('name = "tt"', 'name = "t t"', "corner 1: name: must be made of letters, digits"),
    ('name = "ff"', 'name = "ss"', "corner ss: named twice"),
    ('res = "high"\n', "", "corner ss: res and cap: the kit moves them together"),
    ('res = "low"', 'res = "medium"', "corner ff: res: must be one of typ, low, high"),
    ("temp = 25\n", 'temp = 25\nparams = {vddio = 3.0}\n', "corner tt: params: not applied by design runs"),
])
def test_bad_corner_in_the_limits_file_fails(tmp_path, old, new, message):
    with pytest.raises(SpiceError, match=message):
        spice.corners(limits_with(tmp_path, old, new))


def test_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(SpiceError, match="holds no \\[\\[corner\\]\\] table"):
        spice.corners(path)


def test_typical_passives_written_out_read_as_a_process_corner(tmp_path):
    path = limits_with(tmp_path, 'name = "tt"\nprocess = "tt"\n', 'name = "tt"\nprocess = "tt"\nres = "typ"\ncap = "typ"\n')
    assert spice.corners(path)[0] == Corner("tt", "tt", 1.80, 25.0)


def fake_kit(tmp_path, monkeypatch, section):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(section)
    (folder / "parameters_res_high.spice").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize("section, name, message", [
    (".lib ss\n.include parameters_res_nom.spice\n.endl ss\n", "ss",
     "section ss loads no parameters_cap_nom, res_typical__cap_typical to swap for ss"),
    (".lib tt\n.endl tt\n", "ss", "has no section ss"),
    (".lib ff\n.include parameters_res_nom.spice\n.endl ff\n", "ff", "no file .*parameters_res_low.spice"),
    (".lib ss\n.lib other.spice ss\n.endl ss\n", "ss", "section ss calls another section"),
    (".lib ss\n.include parameters_res_nom.spice extra\n.endl ss\n", "ss", "section ss: cannot read"),
])
def test_kit_section_that_can_not_be_written_out_fails(tmp_path, monkeypatch, section, name, message):
    fake_kit(tmp_path, monkeypatch, section)
    with pytest.raises(SpiceError, match=message):
        spice.deck_text("* title\n", name, tmp_path / "n.spice")


@pytest.fixture(scope="module")
def kit_devices(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    settings = [spice.corner("tt"), spice.corner("ss"), Corner("ss_plain", "ss", 1.6, 100.0),
                spice.corner("ff"), Corner("ff_plain", "ff", 1.95, -40.0)]
    return {setting.name: spice.run(CASES / "kit_devices.sp", setting, folder / setting.name, CASES / "kit_devices.spice")
            for setting in settings}


@pytest.mark.parametrize("name, plain, area_capacitance, edge", [
    ("ss", "ss_plain", 2.23e-15, 0.245),
    ("ff", "ff_plain", 1.78e-15, 0.055),
])
def test_passive_corner_moves_the_mim_capacitor_only(kit_devices, name, plain, area_capacitance, edge):
    # cap_mim_m3_1 is (w + dw)(l + dw) times the area capacitance, and is 2 fF/um2 with dw = 0.15 um when typical
    assert kit_devices["tt"]["mim_ff"] == pytest.approx(2e-15 * 10.15**2 * 1e15, rel=1e-5)
    assert kit_devices[plain]["mim_ff"] == pytest.approx(kit_devices["tt"]["mim_ff"], rel=1e-6)
    assert kit_devices[name]["mim_ff"] == pytest.approx(area_capacitance * (10 + edge) ** 2 * 1e15, rel=1e-5)
    for figure in ("nfet_ua", "pfet_ua"):
        assert kit_devices[name][figure] == kit_devices[plain][figure]
        assert kit_devices[name][figure] != kit_devices["tt"][figure]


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


def test_design_run_at_a_margin_corner(tmp_path):
    cold = load_stage(STAGE).margin_corners[0]
    assert cold.name == "ss_cold"
    result = spice.run(CASES / "divider.sp", cold, tmp_path / "run", CASES / "divider.spice")
    assert result["ratio"] == pytest.approx(0.25, rel=1e-6)
    assert result["supply"] == pytest.approx(1.6, rel=1e-6)
    header = (tmp_path / "run" / "deck.sp").read_text().splitlines()[1:4]
    assert header[0].endswith("sky130.lib.spice ss")
    assert header[1:] == [".temp -40", ".param vdd=1.6"]


def test_sim_command_reaches_the_margin_corners_of_a_stage(tmp_path, capsys):
    from shoalfit.cli import main

    status = main(["sim", str(CASES / "divider.sp"), "--corner", "ss_cold", "--stage", str(STAGE),
                   "--netlist", str(CASES / "divider.spice"), "--folder", str(tmp_path / "run")])
    assert status == 0
    assert "supply = 1.6" in capsys.readouterr().out
    assert ".temp -40" in (tmp_path / "run" / "deck.sp").read_text()


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "ss_cold"], "unknown corner 'ss_cold'; known: tt, ss, ff"),
    (["--corner", "nokit", "--stage", str(STAGE)], "unknown corner 'nokit'; known: tt, ss, ff, ss_cold"),
    (["--corner", "ss_cold", "--stage", "none.toml"], "none.toml: no such stage file"),
])
def test_sim_command_refuses_an_unknown_corner(tmp_path, capsys, arguments, message):
    from shoalfit.cli import main

    status = main(["sim", str(CASES / "divider.sp"), *arguments, "--netlist", str(CASES / "divider.spice"),
                   "--folder", str(tmp_path / "run")])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_sim_command_fails_on_missing_deck(tmp_path, capsys):
    from shoalfit.cli import main

    status = main(["sim", str(tmp_path / "none.sp"), "--netlist", str(CASES / "divider.spice"),
                   "--folder", str(tmp_path / "run")])
    assert status == 2
    assert "shoalfit: error:" in capsys.readouterr().err


def test_temperature_replaces_the_corner_one(tmp_path):
    text = spice.deck_text("* title\n", "ss", tmp_path / "n.spice", temp=-40)
    assert ".temp -40" in text and ".param vdd=1.6" in text


def test_runs_take_the_kit_settings_and_one_thread(tmp_path):
    spice.run(CASES / "divider.sp", "tt", tmp_path / "run", CASES / "divider.spice")
    settings = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert settings == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


# mismatch samples

def test_header_with_a_seed_turns_on_the_kit_mismatch(tmp_path):
    lines = spice.deck_text("* title\n", "tt", tmp_path / "n.spice", seed=7).splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".option seed=7"
    assert ".param MC_MM_SWITCH=1" in lines
    assert not [line for line in lines if line.startswith(".lib") or "MC_MM_SWITCH=0" in line]
    assert "parameters_fet_tt.spice" in {Path(line.split()[1]).name for line in lines if line.startswith(".include")}


def test_seed_and_passive_corner_apply_together(tmp_path):
    lines = spice.deck_text("* title\n", "ss", tmp_path / "n.spice", seed=3).splitlines()
    includes = {Path(line.split()[1]).name for line in lines if line.startswith(".include")}
    assert ".param MC_MM_SWITCH=1" in lines
    assert {"parameters_fet_ss.spice", "parameters_cap_high.spice", "res_high__cap_high.spice"} <= includes


def test_without_a_seed_the_library_is_loaded_as_before(tmp_path):
    assert spice.deck_text("* title\n", "tt", tmp_path / "n.spice", seed=None) == spice.deck_text(
        "* title\n", "tt", tmp_path / "n.spice")


def test_section_without_the_mismatch_switch_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".lib tt\n.param MC_PR_SWITCH=0\n.endl tt\n")
    with pytest.raises(SpiceError, match="section tt has no line .param MC_MM_SWITCH=0"):
        spice.deck_text("* title\n", "tt", tmp_path / "n.spice", seed=1)


@pytest.mark.parametrize("seed", [-1, 1.5, "7", True])
def test_bad_seed_fails(tmp_path, seed):
    with pytest.raises(SpiceError, match="seed: must be a whole number"):
        spice.deck_text("* title\n", "tt", tmp_path / "n.spice", seed=seed)


def test_seed_gives_a_repeatable_mismatch_sample(tmp_path):
    def difference(seed, name):
        result = spice.run(CASES / "matched_pair.sp", "tt", tmp_path / name, CASES / "matched_pair.spice", seed=seed)
        return result["vgs_difference_mv"]

    assert difference(None, "plain") == pytest.approx(0, abs=1e-6)
    first, again, other = difference(11, "first"), difference(11, "again"), difference(12, "other")
    assert abs(first) > 1 and abs(other) > 1
    assert first == again
    assert first != other
