from pathlib import Path

import pytest

from shoalfit.sizing import load_sizing, sizing_text
from shoalfit.space import SpaceError, Variable, load_space

ROOT = Path(__file__).parent.parent
SIZING = ROOT / "sizing" / "comparator.toml"
SPACE = ROOT / "sizing" / "comparator.space.toml"
MAX_T_PRE = 40e-9


def load_text(tmp_path, text, name="space.toml"):
    path = tmp_path / name
    path.write_text(text)
    return load_space(path, SIZING, MAX_T_PRE)


def rejected(tmp_path, text):
    with pytest.raises(SpaceError) as caught:
        load_text(tmp_path, text)
    messages = caught.value.messages
    assert messages
    for message in messages:
        assert message.startswith(f"{tmp_path / 'space.toml'}: ")
    return messages


@pytest.fixture(scope="module")
def space():
    return load_space(SPACE, SIZING, MAX_T_PRE)


def test_first_cut_round_trip(space):
    first_cut = load_sizing(SIZING)
    values = space.values_of(first_cut, 20e-9)
    assert values["pair.wf"] == 4.0
    assert values["pair.nf"] == 2
    assert values["cin.side"] == 7.0
    assert values["t_pre"] == 20
    assert space.t_pre(values) == pytest.approx(20e-9)

    groups = space.groups(values)
    assert groups.keys() == first_cut.keys()
    for name, group in first_cut.items():
        for key, value in group.values.items():
            assert groups[name].values[key] == pytest.approx(value, abs=1e-9), f"{group.label}.{key}"


def test_variable_order(space):
    names = [variable.name for variable in space.variables]
    assert names[:3] == ["pair.wf", "pair.l", "pair.nf"]
    assert names[-2:] == ["cin.side", "t_pre"]
    for name in ("pair_dummy", "load_dummy", "cref", "clk_n", "out_nor_p", "latch_pre"):
        assert not any(variable.name.startswith(f"{name}.") for variable in space.variables)


def test_ends_of_every_range(space):
    for end in ("low", "high"):
        values = {variable.name: getattr(variable, end) for variable in space.variables}
        groups = space.groups(values)
        assert space.values_of(groups, space.t_pre(values)) == values


def test_dummy_follows_with_own_fingers(space):
    values = space.values_of(load_sizing(SIZING), 20e-9)
    values.update({"pair.wf": 2.5, "pair.l": 0.35, "pair.nf": 3})
    groups = space.groups(values)
    assert groups["pair"].values["w"] == pytest.approx(7.5)
    assert groups["pair_dummy"].values["nf"] == 1
    assert groups["pair_dummy"].values["w"] == pytest.approx(2.5)
    assert groups["pair_dummy"].values["l"] == pytest.approx(0.35)


def test_cref_follows_cin(space):
    values = space.values_of(load_sizing(SIZING), 20e-9)
    values["cin.side"] = 9.5
    groups = space.groups(values)
    for name in ("cin", "cref"):
        assert groups[name].values["w"] == pytest.approx(9.5)
        assert groups[name].values["l"] == pytest.approx(9.5)


def test_sizing_outside_space(space):
    first_cut = load_sizing(SIZING)
    first_cut["pair_dummy"].values["l"] = 0.6
    first_cut["cref"].values["w"] = 8.0
    with pytest.raises(SpaceError) as caught:
        space.values_of(first_cut, 20e-9)
    text = "\n".join(caught.value.messages)
    assert "mos.pair_dummy.l" in text
    assert "cap.cref.w" in text

    with pytest.raises(SpaceError, match="t_pre"):
        space.values_of(load_sizing(SIZING), 45e-9)


def test_variable_grid():
    variable = Variable("pair.wf", 1.0, 1.1, 0.005, False)
    assert variable.count == 21
    assert variable.value(3) == 1.015
    assert variable.index(1.015) == 3
    for value in (1.012, 0.995, 1.105):
        with pytest.raises(SpaceError, match="pair.wf"):
            variable.index(value)
    with pytest.raises(SpaceError, match="pair.wf"):
        variable.value(21)


def test_fixed_and_separate_sides(tmp_path):
    space = load_text(tmp_path, '[mos.pair]\nl = 0.3\nnf = 3\n[cap.cin]\nw = [4.0, 6.0]\nl = 8.0\n')
    assert [variable.name for variable in space.variables] == ["cin.w"]
    groups = space.groups({"cin.w": 5.0})
    assert groups["pair"].values["l"] == 0.3
    assert groups["pair"].values["nf"] == 3
    assert groups["pair"].values["w"] == pytest.approx(12.0)
    assert (groups["cin"].values["w"], groups["cin"].values["l"]) == (5.0, 8.0)
    assert space.t_pre({}) is None


# space text, fragments of one message
REJECTED = {
    "unknown_table": ("[res.r1]\nw = 1.0\n", ["res", "unknown top-level table"]),
    "unknown_group": ("[mos.spare]\nwf = [1.0, 2.0]\n", ["mos.spare", "no such group"]),
    "wrong_kind": ("[cap.pair]\nside = [5.0, 6.0]\n", ["cap.pair", "mos group"]),
    "unknown_key": ("[mos.pair]\nw = [1.0, 2.0]\n", ["mos.pair.w", "unknown key"]),
    "unknown_timing_key": ("[timing]\nt_post = [1, 2]\n", ["timing.t_post", "unknown key"]),
    "follow_with_keys": ('[mos.pair_dummy]\nfollow = "pair"\nl = 0.5\n', ["mos.pair_dummy.follow", "stand alone"]),
    "follow_missing": ('[mos.pair_dummy]\nfollow = "pairs"\n', ["mos.pair_dummy.follow", "no group pairs"]),
    "follow_other_kind": ('[mos.pair_dummy]\nfollow = "cin"\n', ["mos.pair_dummy.follow", "cap group"]),
    "follow_itself": ('[mos.pair]\nfollow = "pair"\n', ["mos.pair.follow", "itself"]),
    "follow_loop": (
        '[mos.pair]\nfollow = "pair_dummy"\n[mos.pair_dummy]\nfollow = "pair"\n',
        ["mos.pair.follow", "pair -> pair_dummy -> pair", "loops"],
    ),
    "follow_number": ("[mos.pair_dummy]\nfollow = 3\n", ["mos.pair_dummy.follow", "name a group"]),
    "range_of_three": ("[mos.pair]\nwf = [1.0, 2.0, 3.0]\n", ["mos.pair.wf", "two numbers"]),
    "range_of_one": ("[mos.pair]\nwf = [1.0]\n", ["mos.pair.wf", "two numbers"]),
    "low_above_high": ("[mos.pair]\nwf = [2.0, 1.0]\n", ["mos.pair.wf", "above high bound"]),
    "boolean": ("[mos.pair]\nl = true\n", ["mos.pair.l", "must be a number", "true"]),
    "string_bound": ('[mos.pair]\nl = [0.15, "1.0"]\n', ["mos.pair.l", "must be a number"]),
    "infinite": ("[mos.pair]\nwf = [1.0, inf]\n", ["mos.pair.wf", "finite"]),
    "not_a_number": ("[cap.cin]\nside = nan\n", ["cap.cin.side", "finite"]),
    "off_grid": ("[mos.pair]\nl = [0.152, 1.0]\n", ["mos.pair.l", "off the 0.01 um step"]),
    "off_step": ("[mos.pair]\nl = [0.155, 1.0]\n", ["mos.pair.l", "0.155 um is off the 0.01 um step"]),
    "float_fingers": ("[mos.pair]\nnf = [1, 2.5]\n", ["mos.pair.nf", "integer"]),
    "whole_float_fingers": ("[mos.pair]\nnf = 2.0\n", ["mos.pair.nf", "integer"]),
    "float_t_pre": ("[timing]\nt_pre = [10.5, 20]\n", ["timing.t_pre", "integer"]),
    "finger_width": ("[mos.pair]\nwf = [0.41, 2.0]\n", ["mos.pair.wf", "0.41 um", "minimum finger width"]),
    "length": ("[mos.pair]\nl = [0.14, 1.0]\n", ["mos.pair.l", "0.14 um", "minimum length"]),
    "fingers": ("[mos.pair]\nnf = [0, 2]\n", ["mos.pair.nf", "at least 1"]),
    "cap_small": ("[cap.cin]\nside = [1.99, 10.0]\n", ["cap.cin.side", "1.99 um", "2.0 to 30.0"]),
    "cap_large": ("[cap.cin]\nside = [10.0, 30.01]\n", ["cap.cin.side", "30.01", "2.0 to 30.0"]),
    "cap_w_large": ("[cap.cin]\nw = [10.0, 30.01]\n", ["cap.cin.w", "2.0 to 30.0"]),
    "side_with_w": ("[cap.cin]\nside = [5.0, 8.0]\nw = 6.0\n", ["cap.cin.side", "with w"]),
    "t_pre_long": ("[timing]\nt_pre = [10, 41]\n", ["timing.t_pre", "41 ns", "max_t_pre"]),
    "t_pre_zero": ("[timing]\nt_pre = [0, 20]\n", ["timing.t_pre", "positive"]),
    "timing_not_table": ("timing = 20\n", ["timing", "must be a table"]),
    "nothing_to_search": ("[mos.pair]\nl = 0.5\n[timing]\nt_pre = 20\n", ["no variable"]),
    "point_range": ("[mos.pair]\nwf = [2.0, 2.0]\n", ["no variable"]),
}


@pytest.mark.parametrize("name", REJECTED)
def test_rejected(tmp_path, name):
    text, fragments = REJECTED[name]
    messages = rejected(tmp_path, text)
    assert any(all(fragment in message for fragment in fragments) for message in messages), messages


# bounds at each device limit
ACCEPTED = {
    "finger_width": "[mos.pair]\nwf = [0.42, 2.0]\n",
    "length": "[mos.pair]\nl = [0.15, 1.0]\n",
    "fingers": "[mos.pair]\nnf = [1, 2]\n",
    "cap_sides": "[cap.cin]\nside = [2.0, 30.0]\n",
    "t_pre": "[timing]\nt_pre = [1, 40]\n",
}


@pytest.mark.parametrize("name", ACCEPTED)
def test_accepted(tmp_path, name):
    space = load_text(tmp_path, ACCEPTED[name])
    assert len(space.variables) == 1


def test_every_problem_at_once(tmp_path):
    messages = rejected(tmp_path, "[mos.pair]\nwf = [0.415, 2.0]\nm = 2\n[timing]\nt_pre = [10, 41]\n")
    assert len(messages) == 3


def test_missing_file(tmp_path):
    with pytest.raises(SpaceError, match="no such space file"):
        load_space(tmp_path / "none.toml", SIZING, MAX_T_PRE)


def test_garbled_file(tmp_path):
    with pytest.raises(SpaceError) as caught:
        load_text(tmp_path, "[mos.pair]\nwf = = [1.0, 2.0]\n")
    assert caught.value.messages[0].startswith(f"{tmp_path / 'space.toml'}: not valid TOML")


def test_missing_sizing_file(tmp_path):
    path = tmp_path / "space.toml"
    path.write_text("[mos.pair]\nwf = [1.0, 2.0]\n")
    with pytest.raises(SpaceError, match="no such sizing file"):
        load_space(path, tmp_path / "none.toml", MAX_T_PRE)


def test_sizing_text_round_trip(tmp_path, space):
    values = {variable.name: variable.value(variable.count // 3) for variable in space.variables}
    groups = space.groups(values)
    path = tmp_path / "candidate.toml"
    path.write_text(sizing_text(groups, ["candidate of the sizing search", "t_pre = 20 ns"]))

    text = path.read_text()
    assert text.startswith("# candidate of the sizing search\n# t_pre = 20 ns\n\n[mos.clk_n]\nw = ")
    assert text.index("[mos.out_nor_p]") < text.index("[cap.cin]")
    assert "\n\n\n" not in text and text.endswith("\n") and not text.endswith("\n\n")

    read = load_sizing(path)
    assert read.keys() == groups.keys()
    for name, group in groups.items():
        assert read[name].kind == group.kind
        for key, value in group.values.items():
            assert read[name].values[key] == pytest.approx(value, abs=1e-9), f"{group.label}.{key}"


def test_sizing_text_of_first_cut(tmp_path):
    first_cut = load_sizing(SIZING)
    path = tmp_path / "first_cut.toml"
    path.write_text(sizing_text(first_cut, []))
    assert path.read_text().startswith("[mos.clk_n]\nw = 0.42\nl = 0.15\nnf = 1\n\n[mos.clk_p]")
    assert {name: group.values for name, group in load_sizing(path).items()} == {
        name: group.values for name, group in first_cut.items()
    }
