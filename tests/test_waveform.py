import pytest

from shoalfit import waveform
from shoalfit.waveform import WaveformError

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_rising_crossing_is_interpolated():
    assert waveform.rising_crossings(TIME, [0.0, 0.0, 1.0, 1.0, 1.0], 0.25, 0.0, 4.0) == [1.25]


def test_level_just_missed_is_no_crossing():
    assert waveform.rising_crossings(TIME, [0.0, 0.899, 0.0, 0.0, 0.0], 0.9, 0.0, 4.0) == []
    assert len(waveform.rising_crossings(TIME, [0.0, 0.901, 0.0, 0.0, 0.0], 0.9, 0.0, 4.0)) == 1


def test_falling_edge_is_not_counted_and_a_second_rise_is():
    edges = waveform.rising_crossings(TIME, [0.0, 1.0, 0.0, 1.0, 0.0], 0.5, 0.0, 4.0)
    assert edges == [0.5, 2.5]


def test_crossing_outside_window_is_ignored():
    assert waveform.rising_crossings(TIME, [0.0, 1.0, 1.0, 1.0, 1.0], 0.5, 2.0, 4.0) == []


def test_window_outside_waveform_fails():
    with pytest.raises(WaveformError, match="outside"):
        waveform.rising_crossings(TIME, [0.0] * 5, 0.5, 0.0, 5.0)
    with pytest.raises(WaveformError, match="empty window"):
        waveform.highest(TIME, [0.0] * 5, 3.0, 3.0)


@pytest.mark.parametrize("values", [[0.0, 0.2, 0.7, 0.1, 0.0], [0.0, 0.7, 0.2, 0.1, 0.0]])
def test_highest_in_either_order(values):
    assert waveform.highest(TIME, values, 0.0, 4.0) == 0.7


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n")
    time, (first, second) = waveform.read_wrdata(path, 2)
    assert time == [0.0, 1.0] and first == [1.0, 3.0] and second == [2.0, 4.0]


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 1 0 2\n1 x 1 4\n", "not a number"),
        ("0 1 0 2\n1 3 1\n", "expected 4 columns"),
        ("0 1 0 2\n0 3 0 4\n", "does not increase"),
        ("0 1 0 2\n", "fewer than two"),
        ("0 1 0 2\n1 nan 1 4\n", "not finite"),
    ],
)
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        waveform.read_wrdata(path, 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        waveform.read_wrdata(tmp_path / "none.txt", 2)
