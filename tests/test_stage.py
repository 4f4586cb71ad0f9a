import math
from pathlib import Path

import pytest
from conftest import CASES, ROOT

from shoalfit import clocks, spice, stage
from shoalfit.cli import main
from shoalfit.spice import Corner
from shoalfit.stage import StageError, load_stage

STAGE = ROOT / "stages" / "stage_1p5b_2msps.toml"


def edited(tmp_path, old, new):
    text = STAGE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "stage.toml"
    path.write_text(text.replace(old, new))
    return path


def rejected(path, *fragments):
    with pytest.raises(StageError) as caught:
        load_stage(path)
    text = "\n".join(caught.value.messages)
    for fragment in fragments:
        assert fragment in text, text
    return text


def test_paper_bound_is_reproduced_to_three_digits():
    assert round(stage.paper_epsilon_bound(), 3) == 0.199
    assert stage.paper_correction_range(1.0) == 1.0 / 8


def test_stage_bound_follows_from_the_aperture_share():
    loaded = load_stage(STAGE)
    assert loaded.correction_range == pytest.approx(0.125)
    assert loaded.epsilon_bound == pytest.approx(0.0625 / (0.5 * 2 * math.pi * 0.1))
    assert round(loaded.epsilon_bound, 3) == 0.199


def test_equation_2_against_a_hand_figure():
    # 0.5 V at 1 MHz, 4 ns and epsilon 0.1: 0.5 * 6.2832e6 * 4e-9 * 0.1 = 1.2566 mV
    assert stage.aperture_error(0.5, 1e6, 4e-9, 0.1) == pytest.approx(1.2566e-3, rel=1e-4)
    assert stage.aperture_error(0.5, 1e6, 4e-9, -0.1) == pytest.approx(-1.2566e-3, rel=1e-4)


def test_stage_values_are_read_with_their_units():
    loaded = load_stage(STAGE)
    assert loaded.sample_rate == 2e6 and loaded.period == pytest.approx(500e-9)
    assert loaded.aperture_share == pytest.approx(0.0625)
    assert loaded.sampling_capacitance == pytest.approx(1e-12)
    assert (loaded.swg.w, loaded.swg.l, loaded.swg.boosted) == (0.42, 0.15, False)
    assert (loaded.swi.w, loaded.swi.boosted) == (4.0, True)
    assert loaded.track_time == pytest.approx(236e-9)


@pytest.mark.parametrize("text, unit, value", [
    ("62.5 mV", "V", 0.0625), ("0.42 um", "m", 0.42e-6), ("1 m", "m", 1.0), ("2 MHz", "Hz", 2e6),
    ("1e-12 F", "F", 1e-12), ("1 pF", "V", None), ("1.5", "V", None), ("1 mm V", "V", None),
])
def test_quantities(text, unit, value):
    parsed = stage.parse_quantity(text, unit)
    assert parsed == (None if value is None else pytest.approx(value))


def test_shares_just_past_the_correction_range_fail(tmp_path):
    rejected(edited(tmp_path, 'aperture = "62.5 mV"', 'aperture = "62.6 mV"'), "shares", "125.1 mV")


def test_shares_just_short_of_the_correction_range_fail(tmp_path):
    rejected(edited(tmp_path, 'mdac = "12.5 mV"', 'mdac = "12.4 mV"'), "shares", "124.9 mV")


def test_missing_stage_file_fails(tmp_path):
    rejected(tmp_path / "none.toml", "no such stage file")


def test_garbled_stage_file_fails(tmp_path):
    path = tmp_path / "stage.toml"
    path.write_text(STAGE.read_text().replace('vref = "0.5 V"', 'vref = "0.5 V'))
    rejected(path, "not valid TOML")


@pytest.mark.parametrize("old, new, fragments", [
    ('vref = "0.5 V"', 'vref = "0.5 V"\nvrfe = "0.5 V"', ["stage.vrfe: unknown key"]),
    ('gate = "vdd"', 'gate = "vdd"\nbody = "vss"', ["mdac.swg.body: unknown key"]),
    ("[mdac]\n", "[mdac]\nextra = 1\n", ["mdac.extra: unknown key"]),
    ("[shares]\n", "[share]\nx = 1\n[shares]\n", ["share: unknown key"]),
    ('vref = "0.5 V"\n', "", ["stage.vref: missing key"]),
    ('vref = "0.5 V"', "vref = 0.5", ["stage.vref", "with its unit"]),
    ('vref = "0.5 V"', 'vref = "0.5 pF"', ["stage.vref", "a voltage in V"]),
    ('vref = "0.5 V"', 'vref = "-0.5 V"', ["stage.vref: must be positive"]),
    ('sampling_capacitance = "1 pF"', 'sampling_capacitance = "1 pV"', ["mdac.sampling_capacitance"]),
    ("bits = 1.5", 'bits = "1.5"', ["stage.bits: must be a number"]),
    ("bits = 1.5", "bits = 2.5", ["only 1.5-bit"]),
    ('threshold = "125 mV"', 'threshold = "120 mV"', ["stage.threshold", "vref/4"]),
    ('gate = "boosted"', 'gate = "bootstrapped"', ["mdac.swi.gate: must be one of vdd, boosted"]),
    ('device = "nfet_01v8"\nw = "0.42 um"', 'device = "pfet_01v8"\nw = "0.42 um"', ["mdac.swg.device"]),
    ('w = "0.42 um"', 'w = "0.415 um"', ["mdac.swg.w", "below the nfet_01v8 limit"]),
    ('w = "4 um"', 'w = "4.002 um"', ["mdac.swi.w", "grid"]),
    ('sample_rate = "2 MHz"', 'sample_rate = "2.001 MHz"', ["stage.sample_rate", "499.75 ns", "500 ns"]),
    ('max_t_pre = "40 ns"', 'max_t_pre = "24.9 ns"', ["timing.max_t_pre", "tpre of 25 ns"]),
    ('max_t_pre = "40 ns"', 'max_t_pre = "244.1 ns"', ["timing.max_t_pre", "within p2"]),
    ('max_input_frequency = "1 MHz"', 'max_input_frequency = "1.01 MHz"', ["stage.max_input_frequency"]),
    ('summing_common_mode = "0.5 V"', 'summing_common_mode = "1.8 V"', ["mdac.summing_common_mode"]),
])
def test_bad_stage_values_name_their_key(tmp_path, old, new, fragments):
    rejected(edited(tmp_path, old, new), *fragments)


@pytest.mark.parametrize("max_t_pre", ["25 ns", "244 ns"])
def test_max_t_pre_at_the_clocks_own_limits_is_taken(tmp_path, max_t_pre):
    assert load_stage(edited(tmp_path, 'max_t_pre = "40 ns"', f'max_t_pre = "{max_t_pre}"')).max_t_pre > 0


def test_stage_takes_its_clock_edges_from_the_clock_file(tmp_path):
    clock_file = tmp_path / "clocks.sp"
    clock_file.write_text(clocks.CLOCKS.read_text().replace("p1e_fall=237n", "p1e_fall=230n"))
    loaded = load_stage(STAGE, clock_file)
    assert loaded.clocks.p1e_fall == pytest.approx(230e-9)
    assert loaded.track_time == pytest.approx(229e-9)


def test_garbled_clock_file_stops_the_stage(tmp_path):
    clock_file = tmp_path / "clocks.sp"
    clock_file.write_text(clocks.CLOCKS.read_text().replace("p1e_fall=237n", "p1e_fall=237x"))
    with pytest.raises(StageError, match="p1e_fall must be a time"):
        load_stage(STAGE, clock_file)


def test_bad_stage_file_writes_nothing(tmp_path):
    path = edited(tmp_path, 'vref = "0.5 V"', 'vref = "0.5 pF"')
    folder, table = tmp_path / "runs", tmp_path / "aperture.csv"
    status = main(["study", "aperture", str(path), "--folder", str(folder), "--csv", str(table)])
    assert status == 2
    assert not folder.exists() and not table.exists()


def test_stage_case_of_the_review_loads():
    loaded = load_stage(CASES / "stage_r1_swg.toml")
    assert loaded.summing_common_mode == pytest.approx(0.9)
    assert Path(loaded.path).name == "stage_r1_swg.toml"


def test_margin_corners_are_read_with_their_units():
    assert load_stage(STAGE).margin_corners == (Corner("ss_cold", "ss", 1.6, -40.0),)


def test_stage_without_margin_corners_has_none():
    assert load_stage(CASES / "stage_r1_swg.toml").margin_corners == ()


@pytest.mark.parametrize("text, value", [
    ("-40 °C", -40.0), ("+125 °C", 125.0), ("27.5°C", 27.5), ("-40 C", None), ("233 K", None), ("-40", None), ("°C", None),
])
def test_temperatures(text, value):
    assert stage.parse_temperature(text) == value


COLD = 'name = "ss_cold"\nprocess = "ss"\nvdd = "1.60 V"\ntemp = "-40 °C"\n'


@pytest.mark.parametrize("old, new, fragments", [
    ('temp = "-40 °C"', 'temp = "-40 °C"\nres = "high"', ["margin_corner.ss_cold.res: unknown key"]),
    ('temp = "-40 °C"\n', "", ["margin_corner.ss_cold.temp: missing key"]),
    ('name = "ss_cold"\n', "", ["margin_corner.1.name: missing key"]),
    ('vdd = "1.60 V"', 'vdd = "1.60 mA"', ["margin_corner.ss_cold.vdd", "a voltage in V"]),
    ('vdd = "1.60 V"', "vdd = 1.60", ["margin_corner.ss_cold.vdd", "with its unit"]),
    ('vdd = "1.60 V"', 'vdd = "0 V"', ["margin_corner.ss_cold.vdd: must be positive"]),
    ('temp = "-40 °C"', 'temp = "233 K"', ["margin_corner.ss_cold.temp", "such as \"-40 °C\""]),
    ('temp = "-40 °C"', "temp = -40", ["margin_corner.ss_cold.temp", "with its unit"]),
    ('process = "ss"\nvdd = "1.60 V"', 'process = "nokit"\nvdd = "1.60 V"', ["margin_corner.ss_cold.process: must be one of tt, ss, ff, sf, fs"]),
    ('process = "ss"\nvdd = "1.60 V"', 'process = "SS"\nvdd = "1.60 V"', ["margin_corner.ss_cold.process"]),
    ('name = "ss_cold"', 'name = "ss"', ["margin_corner.ss: clashes with a specification corner of comparator.limits.toml"]),
    ('name = "ss_cold"', 'name = "ss cold"', ["margin_corner.1.name: must be made of letters, digits and _ . + -"]),
    ("[[margin_corner]]\n" + COLD, "[[margin_corner]]\n" + COLD + "\n[[margin_corner]]\n" + COLD,
     ["margin_corner.ss_cold: named twice"]),
    ("[[margin_corner]]\n", "[margin_corner]\n", ["margin_corner: must be an array of tables"]),
])
def test_bad_margin_corners_name_their_key(tmp_path, old, new, fragments):
    rejected(edited(tmp_path, old, new), *fragments)


def test_skewed_margin_corner_is_accepted(tmp_path):
    path = edited(tmp_path, 'process = "ss"\nvdd = "1.60 V"', 'process = "sf"\nvdd = "1.60 V"')
    assert load_stage(path).margin_corners[0].process == "sf"


def test_margin_corners_fail_without_the_limits_file(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "LIMITS", tmp_path / "none.toml")
    rejected(STAGE, "margin_corner: the specification corners can not be read", "no limits file")
