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
    assert tone.settling_time(centres, phasor, 0.0, 1.0) == pytest.approx(3e-9, abs=0.1e-9)


def test_settling_sees_phase_alone():
    time, value = record(1.0, lambda t: np.where(t < 5e-9, 10.0, 0.0))
    centres, phasor = tone.demodulate(time, value, F)
    assert tone.settling_time(centres, phasor, 1e-9, 1.0) == pytest.approx(4e-9, abs=0.1e-9)


def test_settling_small_error_is_settled():
    time, value = record(lambda t: np.where(t < 5e-9, 0.97, 1.0), lambda t: np.where(t < 5e-9, 1.0, 0.0))
    centres, phasor = tone.demodulate(time, value, F)
    assert tone.settling_time(centres, phasor, 1e-9, 1.0) == 0.0


def test_settling_against_the_given_final_not_the_record_end():
    # steady from 2 ns on, but 1.6 dB above the final phasor: never within 0.5 dB
    time, value = record(lambda t: np.where(t < 2e-9, 0.2, 10 ** (1.6 / 20)), 0.0)
    centres, phasor = tone.demodulate(time, value, F)
    assert tone.settling_time(centres, phasor, 0.0, 1.0) is None
    assert tone.settling_time(centres, phasor, 0.0, 10 ** (1.6 / 20)) == pytest.approx(2e-9, abs=0.1e-9)


def test_settling_bounds_in_both_directions():
    # 0.6 dB low and 0.4 dB high, 2.5 deg behind and 1.5 deg ahead
    for amplitude_db, phase_deg, settled in ((-0.6, 0.0, False), (0.4, 0.0, True), (0.0, -2.5, False), (0.0, 1.5, True)):
        time, value = record(10 ** (amplitude_db / 20), phase_deg)
        centres, phasor = tone.demodulate(time, value, F)
        assert (tone.settling_time(centres, phasor, 1e-9, 1.0) == 0.0) is settled


def test_settling_without_a_final_fails():
    time, value = record(1.0, 0.0)
    centres, phasor = tone.demodulate(time, value, F)
    with pytest.raises(ValueError):
        tone.settling_time(centres, phasor, 1e-9, 0.0)
    with pytest.raises(ValueError):
        tone.settling_time(centres, phasor, 20e-9, 1.0)


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        tone.demodulate([0.0, 1e-12], [0.0], F)
    with pytest.raises(ValueError):
        tone.demodulate([1e-12, 0.0, 2e-12], [0.0, 0.0, 0.0], F)
