#!/usr/bin/env python3
"""Figures of the states bench from states.txt in the run folder."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import phase  # noqa: E402


def read_states(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (32, 3) or list(data[:, 0]) != list(range(32)):
        raise ValueError(f"{path}: expected rows for states 0 to 31 in order, found {data.shape[0]}")
    return data[:, 1] + 1j * data[:, 2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gains = read_states(folder / "states.txt")
    steps = phase.lag_steps_deg(gains)
    print(f"steps_in_order = {phase.steps_in_order(gains)}")
    print(f"step_0_to_1_deg = {steps[0]:.4f}")
    print(f"step_31_to_0_deg = {steps[31]:.4f}")
    print(f"phase_rms_states_deg = {phase.phase_rms_deg(gains):.4f}")
    print(f"gain_rms_states_db = {phase.gain_rms_db(gains):.4f}")
    print(f"gain_worst_states_db = {phase.gain_worst_db(gains):.4f}")


if __name__ == "__main__":
    main()
