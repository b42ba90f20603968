#!/usr/bin/env python3
"""Output 1 dB compression from the compression bench's ramped tone, states 0 and 4."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import compression, tone, wave  # noqa: E402

FREQUENCY = 28e9
LOAD = 50.0
STATES = (0, 4)
START = 1e-9
WINDOW_SAMPLES = 128


def power_curve(time, source, out):
    """Available input power and output power in dBm, over windows of two periods."""
    _, vin = tone.demodulate(time, source, FREQUENCY)
    centres, vout = tone.demodulate(time, out, FREQUENCY)
    # one point per window, so the ripple of sliding windows cannot make the input fall
    keep = (centres > START) & (np.arange(centres.size) % WINDOW_SAMPLES == 0)
    pin = 10 * np.log10(np.abs(vin[keep]) ** 2 / (8 * LOAD) / 1e-3)
    pout = 10 * np.log10(np.abs(vout[keep]) ** 2 / (2 * LOAD) / 1e-3)
    return pin, pout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = wave.read_wrdata(folder / "compression.txt", ["source", "out"])
    runs = wave.split_runs(data["x"], np.column_stack([data["source"], data["out"]]))
    if len(runs) != len(STATES):
        raise SystemExit(f"{len(runs)} transients for {len(STATES)} states")
    results = {}
    for state, (time, values) in zip(STATES, runs):
        pin, pout = power_curve(time, values[:, 0], values[:, 1])
        results[state] = compression.op1db_dbm(pin, pout)
        print(f"op1db_state{state}_dbm = {results[state]:.3f}")
        print(f"gain_small_signal_state{state}_db = {pout[0] - pin[0]:.3f}")
    print(f"op1db_dbm = {min(results.values()):.3f}")


if __name__ == "__main__":
    main()
