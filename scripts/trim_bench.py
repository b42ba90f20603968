#!/usr/bin/env python3
"""Trim bench on transistors: the 32 states before trim, the balance word's reach, and a bisected word's 32 states."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import deck, phase  # noqa: E402
from post_states import read_states  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BITS = 5


def read_balance(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (6, 4):
        raise ValueError(f"{path}: expected 6 rows of word, state, real, imaginary")
    return {(int(word), int(state)): re + 1j * im for word, state, re, im in data}


def reach_ratio(low_db, imbalance_db, high_db):
    """Reach of the balance word toward the side that cancels the imbalance, over the imbalance."""
    if not low_db < imbalance_db < high_db:
        return 0.0
    reach = high_db - imbalance_db if imbalance_db < 0 else imbalance_db - low_db
    return reach / max(abs(imbalance_db), 1e-3)


def bisected_word(rows):
    """The word a five-step bisection ends on, from its trials and their I-only and Q-only gains.

    Each row is (trial word, I-only gain, Q-only gain). A trial keeps its bit while the Q-only gain
    is under the I-only gain. The trials must be the ones that bisection makes, in order.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.shape != (BITS, 3) or not np.all(np.isfinite(rows)) or np.any(rows[:, 1:] <= 0):
        raise ValueError(f"expected {BITS} trials of word, I-only gain and Q-only gain")
    word = 0
    for step, (trial, gain_i, gain_q) in enumerate(rows):
        if int(trial) != word + (1 << (BITS - 1 - step)):
            raise ValueError(f"trial {int(trial)} at step {step} does not follow from word {word}")
        if gain_q < gain_i:
            word = int(trial)
    return word


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck.run([deck.write(ROOT / "benches/trim_states.sp", folder / "trim_states.sp")])

    gains = read_states(folder / "states.txt")
    balance = read_balance(folder / "balance.txt")
    ratio = {word: balance[word, 8] / balance[word, 0] for word in (0, 16, 31)}
    print(f"phase_rms_untrimmed_deg = {phase.phase_rms_deg(gains):.4f}")
    print(f"gain_rms_untrimmed_db = {phase.gain_rms_db(gains):.4f}")
    print(f"gain_worst_untrimmed_db = {phase.gain_worst_db(gains):.4f}")
    print(f"iq_imbalance_db = {20 * np.log10(abs(ratio[16])):.4f}")
    print(f"iq_quadrature_deg = {-np.angle(ratio[16], deg=True):.4f}")
    print(f"reach_word0_db = {20 * np.log10(abs(ratio[0])):.4f}")
    print(f"reach_word31_db = {20 * np.log10(abs(ratio[31])):.4f}")
    print(f"reach_ratio = {reach_ratio(*(20 * np.log10(abs(ratio[word])) for word in (0, 16, 31))):.4f}")

    # the deck's own word must be the one that its trials give
    word = bisected_word(np.loadtxt(folder / "bisect.txt", ndmin=2))
    printed = re.findall(r"^balance_word_bisect = (\S+)$", (folder / "trim_states.log").read_text(), re.M)
    if len(printed) != 1 or float(printed[0]) != word:
        raise SystemExit(f"the deck's bisected word {printed} differs from {word}, which its trials give")
    trimmed = read_states(folder / "states_bisect.txt")
    print(f"balance_word_bisect = {word}")
    print(f"phase_rms_bisect_deg = {phase.phase_rms_deg(trimmed):.4f}")
    print(f"gain_rms_bisect_db = {phase.gain_rms_db(trimmed):.4f}")
    print(f"gain_worst_bisect_db = {phase.gain_worst_db(trimmed):.4f}")
    print(f"iq_imbalance_bisect_db = {20 * np.log10(abs(trimmed[8] / trimmed[0])):.4f}")


if __name__ == "__main__":
    main()
