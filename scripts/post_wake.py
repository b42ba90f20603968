#!/usr/bin/env python3
"""Wake-up time of each state from the wake bench's transients."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import tone, wave  # noqa: E402

FREQUENCY = 28e9
RELEASE = 1e-9
FINAL = 3e-9


def wake_time(time, value):
    centres, phasor = tone.demodulate(time, value, FREQUENCY)
    return tone.settling_time(centres, phasor, RELEASE, FINAL)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = wave.read_wrdata(folder / "wake.txt", ["out"])
    states = np.loadtxt(folder / "wake_states.txt", ndmin=1).astype(int)
    runs = wave.split_runs(data["x"], data["out"])
    if len(runs) != states.size:
        raise SystemExit(f"{len(runs)} transients for {states.size} states")
    times = {}
    for state, run in zip(states, runs):
        times[state] = wake_time(*run)
        print(f"wake_state{state}_ns = {1e9 * times[state]:.3f}")
    print(f"wake_ns = {1e9 * max(times.values()):.3f}")


if __name__ == "__main__":
    main()
