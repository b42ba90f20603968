"""Demodulation of a sampled tone: amplitude and phase against time."""

import numpy as np


def resample(time, value, step):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape or np.any(np.diff(time) < 0):
        raise ValueError("time must rise and match the samples")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def demodulate(time, value, frequency, periods=2, points_per_period=64):
    """Complex amplitude over sliding windows of whole periods, referred to cos(2 pi f t)."""
    period = 1.0 / frequency
    grid, samples = resample(time, value, period / points_per_period)
    width = periods * points_per_period
    if grid.size < width:
        raise ValueError("record shorter than one window")
    carrier = np.exp(-2j * np.pi * frequency * grid)
    product = samples * carrier
    kernel = np.ones(width) / width
    phasor = 2.0 * np.convolve(product, kernel, mode="valid")
    centres = grid[: phasor.size] + (width - 1) * (grid[1] - grid[0]) / 2
    return centres, phasor


def phasor_at(time, value, frequency, start, stop):
    """Complex amplitude of the tone over whole periods between start and stop."""
    time = np.asarray(time, dtype=float)
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1 or start < time[0] or stop > time[-1] + 1e-15:
        raise ValueError("window outside the record or under one period")
    period = 1.0 / frequency
    grid = start + np.arange(periods * 64) * period / 64
    samples = np.interp(grid, time, np.asarray(value, dtype=float))
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))


def settling_time(centres, phasor, start, final, amplitude_db=0.5, phase_deg=2.0):
    """Time after start from which amplitude and phase stay within the bounds of a given final phasor to the
    end of the record, or None if the record ends outside them."""
    centres = np.asarray(centres, dtype=float)
    phasor = np.asarray(phasor, dtype=complex)
    if abs(final) == 0 or not np.isfinite(final):
        raise ValueError("no settled tone to compare with")
    if not np.any(centres > start):
        raise ValueError("no samples after start")
    ratio = phasor / final
    with np.errstate(divide="ignore"):
        off_db = np.abs(20.0 * np.log10(np.abs(ratio)))
    off_deg = np.abs(np.angle(ratio, deg=True))
    outside = (centres > start) & ((off_db > amplitude_db) | (off_deg > phase_deg) | ~np.isfinite(off_db))
    if not np.any(outside):
        return 0.0
    last = np.max(np.nonzero(outside)[0])
    if last + 1 >= centres.size:
        return None
    return float(centres[last + 1] - start)


def final_drift(centres, phasor, final_window):
    """Change of amplitude (dB) and phase (deg) from the first to the second half of the final window."""
    centres = np.asarray(centres, dtype=float)
    phasor = np.asarray(phasor, dtype=complex)
    middle = centres[-1] - final_window / 2
    early = phasor[(centres >= centres[-1] - final_window) & (centres < middle)]
    late = phasor[centres >= middle]
    if early.size == 0 or late.size == 0:
        raise ValueError("final window holds no samples")
    ratio = np.mean(late) / np.mean(early)
    return float(20.0 * np.log10(np.abs(ratio))), float(np.angle(ratio, deg=True))
