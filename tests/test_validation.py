import pytest

# file, old text, new text, error fragments
REJECTED = {
    "missing_key": ("sizing", "l = 0.5\n", "", ["mos.pair.l", "missing key"]),
    "string_value": ("sizing", "[mos.pair]\nw = 4.0", '[mos.pair]\nw = "4.0"', ["mos.pair.w", "must be a number"]),
    "boolean_value": ("sizing", "nf = 2", "nf = true", ["mos.pair.nf", "integer"]),
    "float_finger_count": ("sizing", "nf = 2", "nf = 2.0", ["mos.pair.nf", "integer"]),
    "zero_finger_count": ("sizing", "nf = 2", "nf = 0", ["mos.pair.nf", "at least 1"]),
    "infinite_value": ("sizing", "[mos.pair]\nw = 4.0", "[mos.pair]\nw = inf", ["mos.pair.w", "finite"]),
    "garbled_toml": ("sizing", "[mos.pair]\nw = 4.0", "[mos.pair]\nw = = 4.0", ["small.toml", "not valid TOML"]),
    "zero_size": ("sizing", "[mos.pair]\nw = 4.0", "[mos.pair]\nw = 0.0", ["mos.pair.w", "positive"]),
    "negative_size": ("sizing", "l = 0.5", "l = -0.5", ["mos.pair.l", "positive"]),
    "fingers_off_grid": (
        "sizing", "w = 4.0\nl = 0.5\nnf = 2", "w = 1.0\nl = 0.5\nnf = 3",
        ["mos.pair.w", "nf = 3", "off the 0.005 um grid"],
    ),
    "finger_under_minimum": ("sizing", "w = 1.26", "w = 1.245", ["mos.tail.w", "0.415", "below the 0.42"]),
    "length_under_minimum": ("sizing", "l = 0.15", "l = 0.145", ["mos.tail.l", "below the 0.15"]),
    "length_off_grid": ("sizing", "l = 0.5", "l = 0.502", ["mos.pair.l", "off the 0.005 um grid"]),
    "cap_under_minimum": ("sizing", "[cap.cin]\nw = 7.0", "[cap.cin]\nw = 1.995", ["cap.cin.w", "2.0 to 30.0"]),
    "cap_over_maximum": ("sizing", "[cap.cin]\nw = 7.0\nl = 7.0", "[cap.cin]\nw = 7.0\nl = 30.005", ["cap.cin.l", "2.0 to 30.0"]),
    "cap_off_grid": ("sizing", "[cap.cin]\nw = 7.0", "[cap.cin]\nw = 7.001", ["cap.cin.w", "off the 0.005 um grid"]),
    "unknown_key": ("sizing", "nf = 2\n", "nf = 2\nm = 2\n", ["mos.pair.m", "unknown key"]),
    "unknown_cap_key": ("sizing", "[cap.cin]\n", "[cap.cin]\nnf = 1\n", ["cap.cin.nf", "unknown key"]),
    "unknown_kind": ("sizing", "[cap.cin]", "[res.load]\nw = 1.0\nl = 2.0\n\n[cap.cin]", ["res", "unknown group kind"]),
    "unknown_top_level_key": ("sizing", "[mos.pair]", "scale = 1.0\n\n[mos.pair]", ["scale", "unknown top-level key"]),
    "name_in_both_kinds": ("sizing", "[cap.cin]", "[cap.pair]\nw = 7.0\nl = 7.0\n\n[cap.cin]", ["cap.pair", "already used"]),
    "placeholder_without_group": (
        "template", ".ends", "XM4 outp bias vdd vdd sky130_fd_pr__pfet_01v8 w={load.w} l=0.5\n.ends",
        ["{load.w}", "load", "lacks"],
    ),
    "placeholder_without_key": ("template", "l={cin.l}", "l={cin.nf}", ["{cin.nf}", "cap.cin", "lacks"]),
    "unused_group": ("sizing", "[cap.cin]", "[mos.spare]\nw = 1.0\nl = 0.5\nnf = 1\n\n[cap.cin]", ["mos.spare", "never used"]),
    "stray_brace": ("template", ".ends", "* {bias current}\n.ends", ["small.spice.in:7", "brace outside"]),
}


def assert_rejected(case, capsys, fragments):
    assert case.render() == 2
    error = capsys.readouterr().err
    assert error.startswith("shoalfit: error: ")
    for fragment in fragments:
        assert fragment in error
    assert not case.output.exists()

    # an earlier good render must survive a failed one
    old = {case.netlist: "old netlist\n", case.tcl: "old sizes\n"}
    for path, text in old.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    assert case.render() == 2
    capsys.readouterr()
    for path, text in old.items():
        assert path.read_text() == text
        assert sorted(path.parent.iterdir()) == [path]


@pytest.mark.parametrize("name", REJECTED)
def test_rejected(case, capsys, name):
    target, old, new, fragments = REJECTED[name]
    case.edit(case.sizing if target == "sizing" else case.template, old, new)
    assert_rejected(case, capsys, fragments)


def test_missing_sizing_file(case, capsys):
    case.sizing.unlink()
    assert_rejected(case, capsys, ["small.toml", "no such sizing file"])


def test_missing_template_file(case, capsys):
    case.template.unlink()
    assert_rejected(case, capsys, ["small.spice.in", "no such template file"])


def test_finger_width_at_minimum(case, capsys):
    case.edit(case.sizing, "w = 4.0\nl = 0.5\nnf = 2", "w = 0.84\nl = 0.5\nnf = 2")
    assert case.render() == 0
    assert capsys.readouterr().err == ""
    sizes = case.tcl.read_text().splitlines()
    assert "set size(pair.w) 0.84" in sizes
    assert "set size(pair.wf) 0.42" in sizes


def test_output_as_input(case, capsys):
    case.netlist = case.template
    text = case.template.read_text()
    assert case.render() == 2
    assert "shoalfit: error: " in capsys.readouterr().err
    assert case.template.read_text() == text
    assert not case.tcl.exists()
