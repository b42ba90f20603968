import numpy as np
import pytest

from vecmeas import rf


def test_worst_db_known_answer_both_orders():
    values = np.array([0.1, 0.5, 0.2j])
    assert rf.worst_db(values) == pytest.approx(20 * np.log10(0.5))
    assert rf.worst_db(values[::-1]) == pytest.approx(20 * np.log10(0.5))


def test_worst_db_fails_on_empty_or_nan():
    with pytest.raises(ValueError):
        rf.worst_db([])
    with pytest.raises(ValueError):
        rf.worst_db([0.1, np.nan])


def test_mu_of_matched_unilateral_amplifier():
    # S11 = S22 = 0, S12 = 0: mu = 1 / 0 -> infinite; use a small S12 for a known answer
    mu = rf.mu_factor(0.0, 0.01, 10.0, 0.0)
    assert mu == pytest.approx(10.0)


def test_mu_known_answer_with_reflection():
    s11, s12, s21, s22 = 0.5, 0.0, 2.0, 0.5
    # delta = 0.25, |s22 - delta s11*| = 0.375, mu = 0.75 / 0.375
    assert rf.mu_factor(s11, s12, s21, s22) == pytest.approx(2.0)


def test_mu_below_one_for_gain_in_reflection():
    assert rf.mu_min([1.2], [0.1], [3.0], [0.3]) < 1


def test_mu_min_picks_lowest_in_either_order():
    s11 = np.array([0.5, 0.2])
    args = (s11, np.zeros(2), np.full(2, 2.0), np.full(2, 0.5))
    low = rf.mu_factor(*args).min()
    assert rf.mu_min(*args) == pytest.approx(low)
    assert rf.mu_min(*(a[::-1] for a in args)) == pytest.approx(low)
    assert low == pytest.approx(2.0)


def test_mu_fails_on_shape_mismatch():
    with pytest.raises(ValueError):
        rf.mu_min([0.1, 0.2], [0.0], [1.0], [0.1])


def test_grid_step_of_a_log_sweep():
    frequency = np.logspace(8, 11, 751)
    # 250 points a decade: the widest step up to 50 GHz is 50 GHz x (10^(1/250) - 1)
    assert rf.grid_step_max(frequency, 10e9, 50e9) == pytest.approx(50e9 * (10 ** (1 / 250) - 1), rel=2e-2)
    rf.check_grid(frequency, 10e9, 50e9, 0.5e9)


def test_grid_of_ten_a_decade_is_refused():
    with pytest.raises(ValueError):
        rf.check_grid(np.logspace(8, 11, 31), 10e9, 50e9, 0.5e9)


def test_grid_short_of_the_range_is_refused():
    with pytest.raises(ValueError):
        rf.grid_step_max(np.linspace(10e9, 40e9, 301), 10e9, 50e9)
    with pytest.raises(ValueError):
        rf.grid_step_max(np.array([20e9, 10e9]), 10e9, 50e9)
