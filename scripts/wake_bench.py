#!/usr/bin/env python3
"""Wake bench: STBY released with the tone on, in five states two at a time, each against a settled final value."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import deck, tone, wave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 28e9
RELEASE = 1e-9
RECORD = 32e-9
FINAL = 3e-9
DRIFT_DB = 0.05
DRIFT_DEG = 0.2
# Five runs a corner at once, at four corners, crowd the machine.
AT_ONCE = 2
# the 45 deg state of the third quadrant, and the smallest I and Q codes of both signs
STATES = (20, 1, 17, 7, 9)
PROBES = {
    "gate_line_i": "xdut.xanalog.iu_i",
    "gate_line_q": "xdut.xanalog.iu_q",
    "base_line_i": "xdut.xanalog.xvgai.line",
    "base_line_q": "xdut.xanalog.xvgaq.line",
    "balun_ce_reference": "xdut.xanalog.ib_ce",
    "buffer_reference": "xdut.xanalog.ib_buf",
}


def control(state, name):
    bits = [f"alterparam p{bit} = {(state >> bit) & 1}" for bit in range(5)]
    lines = [".control", *bits, "reset", f"shell rm -f {name}.txt", "save rfout " + " ".join(PROBES.values()),
             f"tran 1p {RECORD:.4e} 0 4p", "let out = v(rfout)", f"wrdata {name}.txt out"]
    for label, node in PROBES.items():
        lines += [f"meas tran {label}_release_v find v({node}) at={RELEASE - 10e-12:.4e}",
                  f"meas tran {label}_final_v find v({node}) at={RECORD - 0.1e-9:.4e}"]
    return lines + [".endc"]


def wake(time, value):
    """Wake time after STBY falls, and the drift of the final window."""
    centres, phasor = tone.demodulate(time, value, FREQUENCY)
    return tone.settling_time(centres, phasor, RELEASE, FINAL), tone.final_drift(centres, phasor, FINAL)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    decks = [deck.write(ROOT / "benches/wake.sp", folder / f"wake_{state}.sp", control(state, f"wake_{state}"))
             for state in STATES]
    for first in range(0, len(decks), AT_ONCE):
        deck.run(decks[first:first + AT_ONCE])

    times, unsettled = {}, []
    for state in STATES:
        log = (folder / f"wake_{state}.log").read_text()
        for label in PROBES:
            for when in ("release", "final"):
                found = re.search(rf"^{label}_{when}_v\s*=\s*(\S+)", log, re.M)
                if not found:
                    raise SystemExit(f"wake_{state}.log has no {label}_{when}_v")
                print(f"{label}_{when}_state{state}_v = {float(found[1]):.4f}")
        data = wave.read_wrdata(folder / f"wake_{state}.txt", ["out"])
        times[state], (drift_db, drift_deg) = wake(data["x"], data["out"])
        print(f"wake_state{state}_ns = {1e9 * times[state]:.3f}")
        print(f"final_drift_state{state}_db = {drift_db:.4f}")
        print(f"final_drift_state{state}_deg = {drift_deg:.4f}")
        if abs(drift_db) > DRIFT_DB or abs(drift_deg) > DRIFT_DEG:
            unsettled.append(state)
    if unsettled:
        raise SystemExit(f"final value not settled in states {unsettled}: the wake time is not measured")
    print(f"wake_ns = {1e9 * max(times.values()):.3f}")


if __name__ == "__main__":
    main()
