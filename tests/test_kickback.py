import math
import subprocess
import sys

import pytest
from conftest import ROOT

from shoalfit import kickback
from shoalfit.kickback import COLUMNS, KickbackError

VDD = 1.8
STEP = 0.05e-9


def clock(time, rise, fall, period=500e-9, edge=1e-9):
    phase = time % period
    if phase < rise:
        return 0.0
    if phase < rise + edge:
        return VDD * (phase - rise) / edge
    if phase < fall:
        return VDD
    if phase < fall + edge:
        return VDD * (1 - (phase - fall) / edge)
    return 0.0


def bump(time, at, height, width=0.5e-9):
    return height * math.exp(-((time - at) / width) ** 2)


def waves(bumps_a=(), bumps_b=(), pin_bumps=(), stop=500e-9):
    """A period of the bench's clocks with sources at 0.9625 and 0.8375 V and Gaussian bumps on the pins."""
    columns = {name: [] for name in COLUMNS}
    for index in range(int(round(stop / STEP)) + 1):
        time = index * STEP
        columns["time"].append(time)
        columns["v(p1e)"].append(clock(time, 0.0, 237e-9))
        columns["v(p1)"].append(clock(time, 0.0, 240e-9))
        columns["v(p2)"].append(clock(time, 245e-9, 490e-9))
        for name, bumps in (("a", bumps_a), ("b", bumps_b)):
            differential = sum(bump(time, at, height) for at, height in bumps)
            single = sum(bump(time, at, height) for at, height, pin in pin_bumps if pin == name)
            columns[f"v(sip{name})"].append(0.9625)
            columns[f"v(sin{name})"].append(0.8375)
            columns[f"v(vinp{name})"].append(0.9625 + differential / 2 + single)
            columns[f"v(vinn{name})"].append(0.8375 - differential / 2 + single)
    return columns


def write(path, columns):
    rows = zip(*(columns[name] for name in COLUMNS))
    path.write_text(" ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def figures(tmp_path, columns):
    return kickback.figures(kickback.read_waves(write(tmp_path / "kickback.txt", columns)))


def test_windows_follow_the_clock_edges():
    columns = waves()
    spans = kickback.windows(columns["time"], columns["v(p1e)"], columns["v(p1)"], columns["v(p2)"])
    assert len(spans) == 2
    (start, end), (p2_start, p2_end) = spans
    assert start == pytest.approx(237.01e-9, abs=0.02e-9)
    assert end == pytest.approx(240.01e-9, abs=0.02e-9)
    assert p2_start == pytest.approx(245.01e-9, abs=0.02e-9)
    assert p2_end == pytest.approx(490.99e-9, abs=0.02e-9)


def test_peak_two_nanoseconds_after_the_p1e_edge_is_caught(tmp_path):
    found = figures(tmp_path, waves(bumps_a=[(239e-9, 1.5e-3)]))
    assert found["kickback_mv"] == pytest.approx(1.5, rel=1e-3)
    assert found["kickback_decision_mv"] == pytest.approx(1.5, rel=1e-3)


def test_peak_just_outside_the_window_is_not_caught(tmp_path):
    found = figures(tmp_path, waves(bumps_a=[(242.5e-9, 1.5e-3)]))
    assert found["kickback_mv"] < 0.01


def test_peak_inside_p2_is_caught(tmp_path):
    assert figures(tmp_path, waves(bumps_b=[(300e-9, -0.8e-3)]))["kickback_mv"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("first, second, expected", [(1.0e-3, 1.2e-3, 1.2), (1.2e-3, 1.0e-3, 1.2)])
def test_larger_differential_peak_wins_in_either_order(tmp_path, first, second, expected):
    found = figures(tmp_path, waves(bumps_a=[(238.5e-9, first), (260e-9, second)]))
    assert found["kickback_mv"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("heights, expected", [((0.6e-3, -0.9e-3), 0.9), ((-0.9e-3, 0.6e-3), 0.9)])
def test_larger_instance_wins_in_either_order(tmp_path, heights, expected):
    found = figures(tmp_path, waves(bumps_a=[(238.5e-9, heights[0])], bumps_b=[(238.5e-9, heights[1])]))
    assert found["kickback_mv"] == pytest.approx(expected, rel=1e-3)
    assert found["kickback_decision_mv"] == pytest.approx(1.5, rel=1e-3)


def test_common_mode_bump_reaches_only_the_single_pin_figure(tmp_path):
    found = figures(tmp_path, waves(pin_bumps=[(238.6e-9, 2.0e-3, "a")]))
    assert found["kickback_pin_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["kickback_mv"] < 1e-6


# the rise of p1 at 0 ns reconnects the Cinf bottom plates; its window lasts until p1e falls at 237 ns

def test_kick_at_the_rise_of_p1_reaches_only_the_track_figures(tmp_path):
    found = figures(tmp_path, waves(bumps_a=[(1e-9, 4e-3)]))
    assert found["kickback_track_mv"] == pytest.approx(4.0, rel=1e-3)
    assert found["kickback_mv"] < 1e-6
    # a Gaussian of 4 mV and 0.5 ns falls to 0.1 mV at 0.5 ns times the root of ln 40 after its peak
    assert found["kickback_track_settle_ns"] == pytest.approx(1.0 + 0.5 * math.sqrt(math.log(40)), abs=0.02)


@pytest.mark.parametrize("heights, expected", [((4e-3, -5e-3), 5.0), ((-5e-3, 4e-3), 5.0)])
def test_larger_track_kick_wins_in_either_order(tmp_path, heights, expected):
    found = figures(tmp_path, waves(bumps_a=[(1e-9, heights[0])], bumps_b=[(1e-9, heights[1])]))
    assert found["kickback_track_mv"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("slow_on_a", [True, False])
def test_later_settling_wins_in_either_order(tmp_path, slow_on_a):
    early, slow = [(1e-9, 4e-3)], [(1e-9, 4e-3), (20e-9, 4e-3)]
    found = figures(tmp_path, waves(bumps_a=slow if slow_on_a else early, bumps_b=early if slow_on_a else slow))
    assert found["kickback_track_settle_ns"] == pytest.approx(20.0 + 0.5 * math.sqrt(math.log(40)), abs=0.02)


def test_kick_no_larger_than_the_settling_band_settles_at_once(tmp_path):
    found = figures(tmp_path, waves(bumps_a=[(1e-9, 0.099e-3)]))
    assert found["kickback_track_settle_ns"] == 0.0


def test_pins_still_off_when_p1e_falls_fail(tmp_path):
    with pytest.raises(KickbackError, match="still 0.11 mV off"):
        figures(tmp_path, waves(bumps_a=[(237.01e-9, 0.11e-3)]))


def test_rise_of_p1_without_a_fall_of_p1e_fails():
    columns = waves(stop=200e-9)
    with pytest.raises(KickbackError, match="p1e does not fall after the rise of p1"):
        kickback.track_windows(columns["time"], columns["v(p1e)"], columns["v(p1)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(KickbackError, match="no waveform file"):
        kickback.read_waves(tmp_path / "kickback.txt")


def short_row(text):
    lines = text.splitlines()
    lines[20] = lines[20].rsplit(" ", 1)[0]
    return "\n".join(lines) + "\n"


def time_backwards(text):
    lines = text.splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, fragment", [
    (lambda text: text.replace("v(sinb)", "v(snb)"), "header"),
    (lambda text: text.replace("8.375000000e-01", "x", 1), "unreadable row"),
    (short_row, "unreadable row"),
    (time_backwards, "time does not increase"),
    (lambda text: text.splitlines()[0] + "\n", "fewer than three rows"),
])
def test_garbled_waveform_fails(tmp_path, edit, fragment):
    path = write(tmp_path / "kickback.txt", waves(stop=10e-9))
    path.write_text(edit(path.read_text()))
    with pytest.raises(KickbackError, match=fragment):
        kickback.read_waves(path)


def test_waveform_without_a_p1e_fall_fails(tmp_path):
    columns = waves(stop=200e-9)
    with pytest.raises(KickbackError, match="no fall of p1e"):
        kickback.figures(columns)


def test_script_prints_figures_and_fails_without_its_file(tmp_path):
    path = write(tmp_path / "kickback.txt", waves(bumps_a=[(239e-9, 1.5e-3)]))
    script = ROOT / "benches" / "kickback.py"
    result = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "kickback_mv = 1.5" in result.stdout
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=60,
                            env={"SIGNOFF_DIR": str(tmp_path / "none"), "PATH": ""})
    assert result.returncode == 1
    assert "no waveform file" in result.stderr and result.stdout == ""
