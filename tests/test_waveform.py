import numpy as np
import pytest

from slat.waveform import WaveformError, crossing, read_raw, swing, window_extremes, worst_delay


def raw(path, columns, plot="Transient Analysis", announced=None):
    names = list(columns)
    lines = ["Title: case", f"Plotname: {plot}", "Flags: real", f"No. Variables: {announced or len(names)}",
             f"No. Points: {len(columns[names[0]])}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    data = np.column_stack([columns[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)
    return path


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    waves = read_raw(raw(tmp_path / "a.raw", {"time": time, "V(Y)": 2 * time}))
    assert set(waves) == {"time", "v(y)"}
    assert np.array_equal(waves["v(y)"], 2 * time)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(WaveformError, match="no raw file"):
        read_raw(tmp_path / "none.raw")


def test_cut_raw_fails(tmp_path):
    path = raw(tmp_path / "a.raw", {"time": np.arange(4.0), "v(y)": np.arange(4.0)})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(WaveformError, match="bytes of data"):
        read_raw(path)


def test_miscounted_raw_fails(tmp_path):
    path = raw(tmp_path / "a.raw", {"time": np.arange(4.0), "v(y)": np.arange(4.0)}, announced=3)
    with pytest.raises(WaveformError, match="announced"):
        read_raw(path)


def test_raw_of_another_analysis_fails(tmp_path):
    path = raw(tmp_path / "a.raw", {"time": np.arange(4.0)}, plot="AC Analysis")
    with pytest.raises(WaveformError, match="not a transient"):
        read_raw(path)


def test_crossing_just_past_the_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossing(time, np.array([0.0, 0.0, 0.61, 1.2]), 0.6, 0.5, True) == pytest.approx(1 + 0.6 / 0.61)
    with pytest.raises(WaveformError, match="no rising crossing"):
        crossing(time, np.array([0.0, 0.0, 0.59, 0.59]), 0.6, 0.5, True)


def test_crossing_keeps_its_direction_and_start():
    time = np.arange(6.0)
    values = np.array([1.2, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert crossing(time, values, 0.6, 0.0, False) == pytest.approx(0.5)
    assert crossing(time, values, 0.6, 0.0, True) == pytest.approx(1.5)
    assert crossing(time, values, 0.6, 2.0, False) == pytest.approx(3.5)


def test_worst_delay_in_both_orders():
    assert worst_delay([(2e-11, "a"), (3e-11, "b")]) == (3e-11, "b")
    assert worst_delay([(3e-11, "b"), (2e-11, "a")]) == (3e-11, "b")
    with pytest.raises(WaveformError):
        worst_delay([])


def test_swing_takes_the_least_high_and_the_greatest_low():
    extremes = [(1.1, 1.2), (0.0, 0.1), (1.0, 1.2), (0.0, 0.3)]
    assert swing(extremes, [1, 0, 1, 0]) == pytest.approx(0.7)
    assert swing(extremes[::-1], [0, 1, 0, 1]) == pytest.approx(0.7)
    with pytest.raises(WaveformError, match="never both"):
        swing(extremes, [1, 1, 1, 1])


def test_window_without_points_fails():
    time = np.array([0.0, 1.0, 4.0])
    assert window_extremes(time, np.array([0.0, 2.0, 1.0]), [(0.5, 1.5)]) == [(2.0, 2.0)]
    with pytest.raises(WaveformError, match="no point"):
        window_extremes(time, np.zeros(3), [(2.0, 3.0)])


def test_crossing_in_the_step_that_holds_the_start():
    time, values = np.array([0.0, 1.0]), np.array([0.0, 1.2])
    assert crossing(time, values, 0.6, 0.4, True) == pytest.approx(0.5)
    with pytest.raises(WaveformError):
        crossing(time, values, 0.6, 0.6, True)
