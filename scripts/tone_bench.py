#!/usr/bin/env python3
"""Tone bench: the phase word steps 0 to 31 and back to 0 through the decoder, in two halves run side by side."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import deck, phase, tone, wave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 28e9
DWELL = 5e-9
WINDOW = 2e-9
EDGE = 50e-12
# The second half starts from the operating point of state 16, which the first half ends in,
# so every step from 0 to 31 and the step from 31 back to 0 is made once in a transient.
HALVES = {"first": list(range(0, 17)), "second": list(range(16, 32)) + [0]}


def phase_sources(sequence, dwell=DWELL, edge=EDGE):
    """Tester PWL sources for the five phase bits, one state a dwell."""
    lines = []
    for bit in range(5):
        levels = [(state >> bit) & 1 for state in sequence]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                points += [(index * dwell, levels[index - 1]), (index * dwell + edge, levels[index])]
        text = " ".join(f"{time:.4e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"Vp{bit} sp{bit} 0 pwl({text})")
    return lines


def control(name, stop):
    return [".control", f"shell rm -f {name}.txt", "save rfout", f"tran 1p {stop:.4e} 0 4p",
            "let out = v(rfout)", f"wrdata {name}.txt out", ".endc"]


def dwell_phasors(time, value, count, dwell=DWELL, window=WINDOW):
    """Tone phasor at the end of each dwell."""
    return np.array([tone.phasor_at(time, value, FREQUENCY, (index + 1) * dwell - window, (index + 1) * dwell)
                     for index in range(count)])


def figures(first, second):
    """Step figures from the phasors of both halves, states 0 to 16 and 16 to 31 then 0."""
    if len(first) != len(HALVES["first"]) or len(second) != len(HALVES["second"]):
        raise ValueError("a half has the wrong number of dwells")
    steps = np.concatenate((phase.path_steps_deg(first), phase.path_steps_deg(second)))
    states = np.concatenate((first[:16], second[:16]))
    return {
        "steps_in_order": int(np.count_nonzero((steps > 0.0) & (steps <= 2 * phase.STEP_DEG))),
        "steps_made": steps.size,
        "step_0_to_1_deg": steps[0],
        "step_31_to_0_deg": steps[-1],
        "phase_rms_tone_deg": phase.phase_rms_deg(states),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    decks = []
    for name, sequence in HALVES.items():
        tail = ["* PHASE WORD"] + phase_sources(sequence) + [".include " + str(ROOT / "benches/common/phase_drive.spice")]
        decks.append(deck.write(ROOT / "benches/tone.sp", folder / f"tone_{name}.sp",
                                tail + control(f"tone_{name}", len(sequence) * DWELL)))
    deck.run(decks)

    phasors = {}
    for name, sequence in HALVES.items():
        data = wave.read_wrdata(folder / f"tone_{name}.txt", ["out"])
        phasors[name] = dwell_phasors(data["x"], data["out"], len(sequence))
    for key, value in figures(phasors["first"], phasors["second"]).items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
