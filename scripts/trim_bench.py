#!/usr/bin/env python3
"""Trim bench: the 32 states on transistors before trim, the I/Q imbalance and the balance word's reach."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import deck, phase  # noqa: E402
from post_states import read_states  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def build(folder):
    source = ROOT / "benches/trim_states.sp"
    lines = deck.inline(source)
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}"]
    text = "\n".join(head + lines[1:]) + "\n"
    path = folder / "trim_states.sp"
    path.write_text(text)
    return path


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck_path = build(folder)
    with open(folder / "trim_states.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "trim_states.log").read_text()
    if done.returncode or "Error" in text:
        raise SystemExit(f"ngspice failed, see {folder / 'trim_states.log'}")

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


if __name__ == "__main__":
    main()
