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
# Levels past the first one compressed by 1 dB feed no figure beyond the one after it, so the
# transient ends this many levels after that one.
MARGIN_LEVELS = 2


def level_source(levels=LEVELS_DBM, dwell=DWELL, edge=EDGE):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(index * dwell, levels[index - 1]), (index * dwell + edge, levels[index])]
    return "Vlevel level 0 pwl(" + " ".join(f"{time:.4e} {level:g}" for time, level in points) + ")"


def control(state, name):
    """The stepped transient, paused at the end of each level and ended two levels past 1 dB of compression."""
    bits = [f"alterparam p{bit} = {(state >> bit) & 1}" for bit in range(5)]
    periods = int(np.floor(WINDOW * FREQUENCY + 1e-9))
    lines = [".control", *bits, "reset", f"shell rm -f {name}.txt", "save rfs rfout",
             "let level = 0", f"let levels = {len(LEVELS_DBM)}", "let small = 0", "let found = 0", "let past = 0",
             "let running = 1", f"let omega = {2 * np.pi * FREQUENCY!r}",
             f"stop when time > {DWELL:.4e}",
             f"tran 1p {len(LEVELS_DBM) * DWELL:.4e} 0 2p",
             "while running",
             f"  let finish = (level + 1)*{DWELL:.4e} - {WINDOW:.4e} + {periods / FREQUENCY!r}",
             f"  let begin = (level + 1)*{DWELL:.4e} - {WINDOW:.4e}"]

    # level gain from the same whole periods that level_powers reads
    for node in ("rfs", "rfout"):
        for part, function in (("c", "cos"), ("s", "sin")):
            lines += [f"  let product = v({node})*{function}(omega*time)",
                      f"  meas tran {node}_{part} integ product from=$&begin to=$&finish"]
    lines += ["  let ratio = sqrt((rfout_c^2 + rfout_s^2)/(rfs_c^2 + rfs_s^2))",
              "  if level = 0",
              "    let small = ratio",
              "  end",
              "  if found",
              "    let past = past + 1",
              "  end",
              f"  if ratio <= small*{10 ** (-1 / 20)!r}",
              "    let found = 1",
              "  end",
              "  let level = level + 1",
              "  delete all",
              f"  if level >= levels | past >= {MARGIN_LEVELS}",
              "    let running = 0",
              "  else",
              f"    let next = (level + 1)*{DWELL:.4e}",
              "    stop when time > $&next",
              "    resume",
              "  end",
              "end"]
    return lines + ["let source = v(rfs)", "let out = v(rfout)", f"wrdata {name}.txt source out", ".endc"]


def levels_run(time, levels=LEVELS_DBM, dwell=DWELL):
    """The levels whose whole dwell is in the record."""
    count = min(len(levels), int(np.floor(time[-1] / dwell + 1e-6)))
    return levels[:count]


def check_levels(pin, pout, levels=LEVELS_DBM):
    """A sweep ended early must hold the level after the first one compressed by 1 dB."""
    if pin.size == len(levels):
        return
    beyond = np.nonzero((pout[0] - pin[0]) - (pout - pin) >= 1.0)[0]
    if beyond.size == 0 or beyond[0] + 1 >= pin.size:
        raise SystemExit(f"the sweep ended after {pin.size} levels, before the level after 1 dB of compression")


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
        levels = levels_run(data["x"])
        pin, pout, drift = level_powers(data["x"], data["source"], data["out"], levels)
        check_levels(pin, pout)
        results[state] = compression.op1db_dbm(pin, pout)
        print(f"op1db_state{state}_dbm = {results[state]:.3f}")
        print(f"gain_small_signal_state{state}_db = {pout[0] - pin[0]:.3f}")
        print(f"settle_drift_state{state}_db = {settle_drift_db(pin, pout, drift):.4f}")
    print(f"op1db_dbm = {min(results.values()):.3f}")


if __name__ == "__main__":
    main()
