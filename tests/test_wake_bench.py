import numpy as np
import pytest

import wake_bench
from vecmeas import tone

F = 28e9


def tone_record(amplitude, phase_deg=0.0, stop=27e-9):
    time = np.arange(0, stop, 1e-12)
    return time, amplitude(time) * np.cos(2 * np.pi * F * time + np.radians(phase_deg))


def test_wake_time_of_a_delayed_tone():
    time, value = tone_record(lambda t: np.where(t > 9e-9, 1.0, 0.2))
    settle, (error_db, error_deg) = wake_bench.wake(time, value, 1.0)
    assert settle == pytest.approx(8e-9, abs=0.1e-9)
    # linear interpolation of 1 ps samples costs the demodulated tone 0.02 dB
    assert abs(error_db) < 0.05 and abs(error_deg) < 0.05


def test_a_tail_above_the_settled_response_never_wakes():
    # steady at 1.6 dB over the settled response from 3 ns on, as a slow bias tail looks in a short record
    time, value = tone_record(lambda t: np.where(t > 3e-9, 10 ** (1.6 / 20), 0.2))
    settle, (error_db, error_deg) = wake_bench.wake(time, value, 1.0)
    assert settle is None
    assert error_db == pytest.approx(1.6, abs=0.05)


def test_error_after_release_keeps_its_sign():
    for phase_deg in (-3.0, 3.0):
        time, value = tone_record(lambda t: np.full_like(t, 0.5), phase_deg)
        settle, (error_db, error_deg) = wake_bench.wake(time, value, 1.0)
        assert error_db == pytest.approx(-6.02, abs=0.05)
        assert error_deg == pytest.approx(phase_deg, abs=0.05)


def test_settled_phasor_and_its_drift():
    time, value = tone_record(lambda t: np.full_like(t, 0.3), -40.0, stop=6e-9)
    final, (drift_db, drift_deg) = wake_bench.settled(time, value)
    assert abs(final) == pytest.approx(0.3, rel=5e-3)
    assert np.angle(final, deg=True) == pytest.approx(-40.0, abs=0.2)
    assert abs(drift_db) < 1e-3 and abs(drift_deg) < 1e-3


def test_short_records_fail():
    time, value = tone_record(lambda t: np.ones_like(t), stop=15e-9)
    with pytest.raises(ValueError):
        wake_bench.wake(time, value, 1.0)
    with pytest.raises(ValueError):
        wake_bench.settled(time[:50], value[:50])


def test_final_drift_of_a_creeping_tone():
    time = np.arange(0, 28e-9, 1e-12)
    # amplitude grows 0.1 dB/ns and phase 0.2 deg/ns: halves of a 3 ns window 1.5 ns apart
    amplitude = 10 ** (0.1 * time / 1e-9 / 20)
    value = amplitude * np.cos(2 * np.pi * F * time - np.radians(0.2) * time / 1e-9)
    centres, phasor = tone.demodulate(time, value, F)
    drift_db, drift_deg = tone.final_drift(centres, phasor, 3e-9)
    assert drift_db == pytest.approx(0.15, abs=0.01)
    assert drift_deg == pytest.approx(-0.3, abs=0.02)


def test_final_drift_of_an_empty_window_fails():
    with pytest.raises(ValueError):
        tone.final_drift(np.array([0.0, 1e-9]), np.array([1.0, 1.0]), 0.5e-9)


def test_small_codes_of_each_path_and_sign():
    # (sign_i, code_i, sign_q, code_q): codes 1 to 3 of I sign 0 in states 1 and 3, of I sign 1 in 2,
    # of Q sign 0 in 4 and of Q sign 1 in 6; state 5 runs both paths at code 4 and state 0 at 15 and 0
    rows = [(0, 15, 0, 0), (0, 3, 0, 5), (1, 2, 1, 7), (0, 1, 1, 9), (1, 4, 0, 2), (1, 4, 1, 4), (0, 6, 1, 3)]
    assert wake_bench.small_code_states(rows) == (1, 2, 3, 4, 6)
    assert wake_bench.small_code_states(rows[::-1]) == (0, 2, 3, 4, 5)
    assert wake_bench.small_code_states(rows, largest=4) == (1, 2, 3, 4, 5, 6)


def test_a_path_sign_never_at_a_small_code_fails():
    with pytest.raises(ValueError):
        wake_bench.small_code_states([(0, 15, 0, 3), (1, 2, 0, 5)])
    with pytest.raises(ValueError):
        wake_bench.small_code_states([(0, 1, 0, 3), (1, 2, 1, 4)])


def test_states_of_the_shipped_table():
    assert wake_bench.STATES == (0, 8, 20, 1, 7, 9, 14, 15, 16, 17, 23, 24, 25, 31)
