"""Port figures from AC data: input match and the stability factor mu."""

import numpy as np


def worst_db(values):
    """Largest magnitude in dB of a set of reflection coefficients."""
    data = np.asarray(values, dtype=complex).ravel()
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise ValueError("no finite reflection coefficients")
    return float(np.max(20.0 * np.log10(np.abs(data))))


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu, input side, for each frequency."""
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    if not (s11.shape == s12.shape == s21.shape == s22.shape) or s11.size == 0:
        raise ValueError("S-parameter arrays differ in shape or are empty")
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(s11, s12, s21, s22):
    values = mu_factor(s11, s12, s21, s22)
    if not np.all(np.isfinite(values)):
        raise ValueError("mu is not finite")
    return float(np.min(values))


def grid_step_max(frequency, low, high):
    """Widest step of a frequency sweep between low and high, its end points included."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if frequency[0] > low or frequency[-1] < high:
        raise ValueError("sweep does not span the grid's range")
    first = np.searchsorted(frequency, low, side="right") - 1
    last = np.searchsorted(frequency, high, side="left")
    return float(np.max(np.diff(frequency[first:last + 1])))


def check_grid(frequency, low, high, step):
    """Refuse a sweep whose step between low and high is wider than step."""
    widest = grid_step_max(frequency, low, high)
    if widest > step:
        raise ValueError(f"sweep step {widest / 1e9:.3f} GHz between {low / 1e9:g} and {high / 1e9:g} GHz")
