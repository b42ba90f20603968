"""Phase-state figures: RMS phase and gain error, step order."""

import numpy as np

STEP_DEG = 11.25
STATES = 32


def wrap(degrees):
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def as_gains(gains):
    values = np.asarray(gains, dtype=complex)
    if values.shape != (STATES,):
        raise ValueError(f"expected {STATES} complex gains, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise ValueError("a state gain is zero or not finite")
    return values


def phase_errors(gains):
    """Deviation of each state from k x 11.25 deg of lag, with the mean removed."""
    values = as_gains(gains)
    ideal_lag = np.exp(1j * np.radians(STEP_DEG) * np.arange(STATES))
    rotated = values * ideal_lag
    reference = np.angle(np.sum(rotated / np.abs(rotated)), deg=True)
    deviation = wrap(np.angle(rotated, deg=True) - reference)
    return deviation - deviation.mean()


def phase_rms_deg(gains):
    return float(np.sqrt(np.mean(phase_errors(gains) ** 2)))


def gains_db(gains):
    return 20.0 * np.log10(np.abs(as_gains(gains)))


def gain_rms_db(gains):
    """Standard deviation of the 32 state gains in dB."""
    return float(np.std(gains_db(gains)))


def gain_worst_db(gains):
    return float(np.min(gains_db(gains)))


def lag_steps_deg(gains):
    """Growth of the lag from each state to the next, 31 to 0 included."""
    phases = np.angle(as_gains(gains), deg=True)
    return wrap(-(np.roll(phases, -1) - phases))


def steps_in_order(gains, most_deg=2 * STEP_DEG):
    """Steps whose lag grows by more than 0 and at most 22.5 deg."""
    steps = lag_steps_deg(gains)
    return int(np.count_nonzero((steps > 0.0) & (steps <= most_deg)))


def path_steps_deg(gains):
    """Growth of the lag from each state of a sequence to the next, without wrapping round."""
    values = np.asarray(gains, dtype=complex)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(values == 0):
        raise ValueError("need two or more finite, nonzero gains")
    return wrap(-np.angle(values[1:] / values[:-1], deg=True))
