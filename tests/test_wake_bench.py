import numpy as np
import pytest

import wake_bench
from vecmeas import tone

F = 28e9


def test_wake_time_of_a_delayed_tone():
    time = np.arange(0, 28e-9, 1e-12)
    value = np.where(time > 9e-9, 1.0, 0.2) * np.cos(2 * np.pi * F * time)
    settle, (drift_db, drift_deg) = wake_bench.wake(time, value)
    assert settle == pytest.approx(8e-9, abs=0.1e-9)
    assert abs(drift_db) < 1e-3 and abs(drift_deg) < 1e-3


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
