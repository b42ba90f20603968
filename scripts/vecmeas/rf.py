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
