import numpy as np
import pytest

import tone_bench
from vecmeas import phase

F = 28e9


def ladder(states, step_deg=11.25):
    return np.exp(-1j * np.radians(step_deg) * np.asarray(states))


def test_dwell_phasors_follow_the_state():
    dwell = tone_bench.DWELL
    time = np.arange(0, 17 * dwell + 0.5e-12, 1e-12)
    state = np.floor(time / dwell)
    value = 0.1 * np.cos(2 * np.pi * F * time - np.radians(11.25) * state)
    phasors = tone_bench.dwell_phasors(time, value, 17)
    steps = phase.path_steps_deg(phasors)
    assert steps == pytest.approx(np.full(16, 11.25), abs=0.2)
    assert np.abs(phasors) == pytest.approx(np.full(17, 0.1), rel=5e-3)


def test_both_halves_of_a_lagging_ladder_count_32():
    result = tone_bench.figures(ladder(tone_bench.HALVES["first"]), ladder(tone_bench.HALVES["second"]))
    assert result["steps_in_order"] == 32
    assert result["steps_made"] == 32
    assert result["step_31_to_0_deg"] == pytest.approx(11.25)
    assert result["phase_rms_tone_deg"] == pytest.approx(0.0, abs=1e-9)


def test_leading_ladder_counts_none():
    result = tone_bench.figures(ladder(tone_bench.HALVES["first"], -11.25), ladder(tone_bench.HALVES["second"], -11.25))
    assert result["steps_in_order"] == 0


def test_a_missed_return_to_zero_is_seen():
    second = ladder(tone_bench.HALVES["second"])
    second[-1] = second[-2]  # the word stayed at 31
    result = tone_bench.figures(ladder(tone_bench.HALVES["first"]), second)
    assert result["steps_in_order"] == 31
    assert result["step_31_to_0_deg"] == pytest.approx(0.0, abs=1e-9)


def test_a_half_short_of_dwells_fails():
    with pytest.raises(ValueError):
        tone_bench.figures(ladder(range(16)), ladder(tone_bench.HALVES["second"]))


def test_phase_sources_drive_each_bit():
    lines = tone_bench.phase_sources([16, 17, 31, 0], dwell=1e-9, edge=1e-11)
    assert len(lines) == 5
    # bit 0 goes 0, 1, 1, 0: up at 1 ns and down at 3 ns
    assert lines[0] == "Vp0 sp0 0 pwl(0.0000e+00 {0*vdd} 1.0000e-09 {0*vdd} 1.0100e-09 {1*vdd} " \
                       "3.0000e-09 {1*vdd} 3.0100e-09 {0*vdd})"
    # bit 4 is high for 16, 17 and 31 and falls at 3 ns
    assert lines[4].startswith("Vp4 sp4 0 pwl(0.0000e+00 {1*vdd} 3.0000e-09 {1*vdd}")


def test_path_steps_refuse_a_zero_gain():
    with pytest.raises(ValueError):
        phase.path_steps_deg([1, 0, 1j])
