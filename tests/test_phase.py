import numpy as np
import pytest

from vecmeas import phase

STATES = np.arange(32)


def ladder(step_deg, gain_db=0.0):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(-1j * np.radians(step_deg * STATES))


def test_lagging_ladder_counts_every_step():
    assert phase.steps_in_order(ladder(11.25)) == 32


def test_leading_ladder_counts_none():
    assert phase.steps_in_order(ladder(-11.25)) == 0


def test_stuck_phase_counts_none():
    assert phase.steps_in_order(np.ones(32, dtype=complex)) == 0


def test_swapped_states_lose_their_steps():
    gains = ladder(11.25)
    gains[[5, 7]] = gains[[7, 5]]
    assert phase.steps_in_order(gains) == 28


def test_step_bound_is_22p5():
    gains = ladder(11.25)
    gains[10:] *= np.exp(-1j * np.radians(11.0))  # step 9 to 10 grows by 22.25
    assert phase.lag_steps_deg(gains)[9] == pytest.approx(22.25)
    assert phase.steps_in_order(gains) == 32
    gains[10:] *= np.exp(-1j * np.radians(0.5))  # now 22.75
    assert phase.steps_in_order(gains) == 30


def test_phase_rms_known_answer():
    error = np.where(STATES % 2 == 0, 3.0, -3.0)
    gains = np.exp(-1j * np.radians(11.25 * STATES + error)) * np.exp(1j * 0.7)
    assert phase.phase_rms_deg(gains) == pytest.approx(3.0, abs=1e-9)


def test_phase_rms_removes_mean_offset():
    gains = ladder(11.25) * np.exp(1j * np.radians(40.0))
    assert phase.phase_rms_deg(gains) == pytest.approx(0.0, abs=1e-9)


def test_phase_rms_sees_a_wrong_direction():
    assert phase.phase_rms_deg(ladder(-11.25)) > 50


def test_gain_rms_and_worst_known_answer():
    gains_db = np.where(STATES < 16, 1.0, -1.0)
    gains = ladder(11.25, gains_db)
    assert phase.gain_rms_db(gains) == pytest.approx(1.0)
    assert phase.gain_worst_db(gains) == pytest.approx(-1.0)
    assert phase.gain_worst_db(gains[::-1]) == pytest.approx(-1.0)


def test_gain_worst_picks_lowest_in_either_order():
    gains_db = np.linspace(-3.0, 2.0, 32)
    assert phase.gain_worst_db(ladder(11.25, gains_db)) == pytest.approx(-3.0)
    assert phase.gain_worst_db(ladder(11.25, gains_db[::-1])) == pytest.approx(-3.0)


@pytest.mark.parametrize("bad", [np.ones(31), np.zeros(32), np.full(32, np.nan)])
def test_bad_input_fails(bad):
    with pytest.raises(ValueError):
        phase.phase_rms_deg(bad)
    with pytest.raises(ValueError):
        phase.steps_in_order(bad)
