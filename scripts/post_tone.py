#!/usr/bin/env python3
"""Step order of the 32 states from the tone bench's transient."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import phase, tone, wave  # noqa: E402

FREQUENCY = 28e9
DWELL = 5e-9
WINDOW = 2e-9


def dwell_phasors(time, value, dwell=DWELL, window=WINDOW):
    """Tone phasor at the end of each state's dwell."""
    return np.array([tone.phasor_at(time, value, FREQUENCY, (state + 1) * dwell - window, (state + 1) * dwell)
                     for state in range(phase.STATES)])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = wave.read_wrdata(folder / "tone.txt", ["out"])
    gains = dwell_phasors(data["x"], data["out"])
    steps = phase.lag_steps_deg(gains)
    print(f"steps_in_order = {phase.steps_in_order(gains)}")
    print(f"step_0_to_1_deg = {steps[0]:.4f}")
    print(f"step_31_to_0_deg = {steps[31]:.4f}")
    print(f"phase_rms_tone_deg = {phase.phase_rms_deg(gains):.4f}")


if __name__ == "__main__":
    main()
