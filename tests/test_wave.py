import numpy as np
import pytest

from vecmeas import wave


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert wave.window_mean(time, time * 1e9, 2e-9, 6e-9) == pytest.approx(4.0)


def test_window_mean_of_steps_with_uneven_samples():
    time = np.array([0, 1e-9, 1.001e-9, 3e-9, 3.001e-9, 10e-9])
    value = np.array([1.0, 1.0, 3.0, 3.0, 1.0, 1.0])
    # 0.5 ns at 1 and 2 ns at 3 over 2.5 ns -> (0.5 + 6) / 2.5 nearly, ramps of 1 ps aside
    assert wave.window_mean(time, value, 0.5e-9, 3.0e-9) == pytest.approx(6.5 / 2.5, rel=1e-3)


def test_window_outside_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        wave.window_mean(time, time, 0.5e-9, 2e-9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    data = wave.read_wrdata(path, ["a", "b"])
    assert list(data["b"]) == [5, 6]
    assert list(data["x"]) == [0, 1e-9]


def test_read_wrdata_wrong_columns_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0\n")
    with pytest.raises(ValueError):
        wave.read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(OSError):
        wave.read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_complex(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text("1e9 0.5 -0.25 1e9 2 0\n2e9 0.1 0.2 2e9 3 1\n")
    data = wave.read_wrdata(path, ["s11", "s21"], complex_values=True)
    assert data["s11"][0] == pytest.approx(0.5 - 0.25j)
    assert data["s21"][1] == pytest.approx(3 + 1j)
    with pytest.raises(ValueError):
        wave.read_wrdata(path, ["s11", "s21", "s12"], complex_values=True)


def test_split_runs_cuts_where_time_restarts():
    time = np.array([0.0, 1.0, 2.0, 0.0, 1.0, 0.0, 0.5, 1.0])
    runs = wave.split_runs(time, time * 10)
    assert [len(t) for t, _ in runs] == [3, 2, 3]
    assert list(runs[1][1]) == [0.0, 10.0]
