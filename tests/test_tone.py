import numpy as np
import pytest

from vecmeas import tone

F = 28e9


def record(amplitude, phase_deg, stop=10e-9, step=1e-12):
    time = np.arange(0, stop, step)
    amp = np.broadcast_to(amplitude(time) if callable(amplitude) else amplitude, time.shape)
    ph = np.broadcast_to(phase_deg(time) if callable(phase_deg) else phase_deg, time.shape)
    return time, amp * np.cos(2 * np.pi * F * time + np.radians(ph))


def test_phasor_known_answer():
    time, value = record(0.3, -40.0)
    phasor = tone.phasor_at(time, value, F, 2e-9, 4e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=5e-3)
    assert np.angle(phasor, deg=True) == pytest.approx(-40.0, abs=0.2)


def test_phasor_fails_outside_record():
    time, value = record(0.3, 0.0)
    with pytest.raises(ValueError):
        tone.phasor_at(time, value, F, 9.9e-9, 12e-9)


def test_settling_of_a_step_in_amplitude():
    # amplitude 0.5 until 3 ns, then 1.0: settles 3 ns after a start at 0
    time, value = record(lambda t: np.where(t < 3e-9, 0.5, 1.0), 0.0)
    centres, phasor = tone.demodulate(time, value, F)
    settle = tone.settling_time(centres, phasor, 0.0, 2e-9)
    assert settle == pytest.approx(3e-9, abs=0.1e-9)


def test_settling_sees_phase_alone():
    time, value = record(1.0, lambda t: np.where(t < 5e-9, 10.0, 0.0))
    centres, phasor = tone.demodulate(time, value, F)
    assert tone.settling_time(centres, phasor, 1e-9, 2e-9) == pytest.approx(4e-9, abs=0.1e-9)


def test_settling_small_error_is_settled():
    time, value = record(lambda t: np.where(t < 5e-9, 0.97, 1.0), lambda t: np.where(t < 5e-9, 1.0, 0.0))
    centres, phasor = tone.demodulate(time, value, F)
    assert tone.settling_time(centres, phasor, 1e-9, 2e-9) == 0.0


def test_never_settled_fails():
    time, value = record(lambda t: 1.0 + 0.5 * (t > 9e-9), 0.0)
    centres, phasor = tone.demodulate(time, value, F)
    with pytest.raises(ValueError):
        tone.settling_time(centres, phasor, 0.0, 2e-9)


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        tone.demodulate([0.0, 1e-12], [0.0], F)
    with pytest.raises(ValueError):
        tone.demodulate([1e-12, 0.0, 2e-12], [0.0, 0.0, 0.0], F)
