#!/usr/bin/env python3
"""Least mu over frequency, states and standby, from the stability bench's files."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import rf, wave  # noqa: E402

RUNS = 33
GRID = (10e9, 50e9, 0.5e9)
BAND = (26.5e9, 29.5e9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    forward = wave.read_wrdata(folder / "forward.txt", ["s11", "s21"], complex_values=True)
    reverse = wave.read_wrdata(folder / "reverse.txt", ["s12", "s22"], complex_values=True)
    if forward["x"].size != reverse["x"].size or forward["x"].size % RUNS or np.any(forward["x"] != reverse["x"]):
        raise SystemExit("forward and reverse sweeps differ or miss runs")
    mu = rf.mu_factor(forward["s11"], reverse["s12"], forward["s21"], reverse["s22"]).reshape(RUNS, -1)
    if not np.all(np.isfinite(mu)):
        raise SystemExit("mu is not finite")
    frequency = forward["x"].reshape(RUNS, -1)[0]
    rf.check_grid(frequency, *GRID)

    worst = np.unravel_index(np.argmin(mu), mu.shape)
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    worst_band = np.unravel_index(np.argmin(mu[:, band]), mu[:, band].shape)
    print(f"mu_min = {mu.min():.4f}")
    print(f"mu_min_standby = {mu[-1].min():.4f}")
    print(f"mu_min_state = {worst[0]}")
    print(f"mu_min_ghz = {frequency[worst[1]] / 1e9:.3f}")
    print(f"mu_min_band = {mu[:, band].min():.4f}")
    print(f"mu_min_band_ghz = {frequency[band][worst_band[1]] / 1e9:.3f}")
    print(f"grid_step_max_ghz = {rf.grid_step_max(frequency, *GRID[:2]) / 1e9:.4f}")


if __name__ == "__main__":
    main()
