#!/usr/bin/env python3
"""Supply power of each state from the power bench's transient."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import wave  # noqa: E402

DWELL = 4e-9
STATES = 32


def state_powers(time, power, dwell=DWELL):
    """Mean power over the second half of each dwell."""
    return np.array([wave.window_mean(time, power, (state + 0.5) * dwell, (state + 1) * dwell) for state in range(STATES)])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = wave.read_wrdata(folder / "supply.txt", ["power"])
    powers = state_powers(data["x"], data["power"])
    print(f"pdc_max_mw = {1e3 * powers.max():.4f}")
    print(f"pdc_min_mw = {1e3 * powers.min():.4f}")
    print(f"pdc_max_state = {int(np.argmax(powers))}")


if __name__ == "__main__":
    main()
