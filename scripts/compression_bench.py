#!/usr/bin/env python3
"""Compression bench: output power against stepped, settled input levels at 28 GHz, states 0 and 4 side by side."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import compression, deck, tone, wave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 28e9
LOAD = 50.0
STATES = (0, 4)
DWELL = 2e-9
EDGE = 20e-12
WINDOW = 0.6e-9
# a small-signal level, then 1 dB steps through compression
LEVELS_DBM = [-25.0] + [float(level) for level in range(-16, 4)]


def level_source(levels=LEVELS_DBM, dwell=DWELL, edge=EDGE):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(index * dwell, levels[index - 1]), (index * dwell + edge, levels[index])]
    return "Vlevel level 0 pwl(" + " ".join(f"{time:.4e} {level:g}" for time, level in points) + ")"


def control(state, name):
    bits = [f"alterparam p{bit} = {(state >> bit) & 1}" for bit in range(5)]
    return [".control", *bits, "reset", f"shell rm -f {name}.txt", "save rfs rfout",
            f"tran 1p {len(LEVELS_DBM) * DWELL:.4e} 0 2p", "let source = v(rfs)", "let out = v(rfout)",
            f"wrdata {name}.txt source out", ".endc"]


def level_powers(time, source, out, levels, dwell=DWELL, window=WINDOW):
    """Available input power, output power and the output's drift over the last two windows of each level."""
    pin, pout, drift = [], [], []
    for index in range(len(levels)):
        end = (index + 1) * dwell
        vin = tone.phasor_at(time, source, FREQUENCY, end - window, end)
        late = tone.phasor_at(time, out, FREQUENCY, end - window, end)
        early = tone.phasor_at(time, out, FREQUENCY, end - 2 * window, end - window)
        pin.append(10 * np.log10(abs(vin) ** 2 / (8 * LOAD) / 1e-3))
        pout.append(10 * np.log10(abs(late) ** 2 / (2 * LOAD) / 1e-3))
        drift.append(20 * np.log10(abs(late) / abs(early)))
    return np.array(pin), np.array(pout), np.array(drift)


def settle_drift_db(pin, pout, drift):
    """Largest drift of a level up to the first one compressed by 1 dB or more."""
    gain = pout - pin
    beyond = np.nonzero(gain[0] - gain >= 1.0)[0]
    last = beyond[0] if beyond.size else gain.size - 1
    return float(np.max(np.abs(drift[:last + 1])))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    decks = [deck.write(ROOT / "benches/compression.sp", folder / f"compression_{state}.sp",
                        [level_source()] + control(state, f"compression_{state}")) for state in STATES]
    deck.run(decks)

    results = {}
    for state in STATES:
        data = wave.read_wrdata(folder / f"compression_{state}.txt", ["source", "out"])
        pin, pout, drift = level_powers(data["x"], data["source"], data["out"], LEVELS_DBM)
        results[state] = compression.op1db_dbm(pin, pout)
        print(f"op1db_state{state}_dbm = {results[state]:.3f}")
        print(f"gain_small_signal_state{state}_db = {pout[0] - pin[0]:.3f}")
        print(f"settle_drift_state{state}_db = {settle_drift_db(pin, pout, drift):.4f}")
    print(f"op1db_dbm = {min(results.values()):.3f}")


if __name__ == "__main__":
    main()
