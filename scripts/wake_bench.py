#!/usr/bin/env python3
"""Wake bench: STBY released after a long standby with the tone on, each state against its settled response."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import deck, table, tone, wave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 28e9
RELEASE = 1e-9
RECORD = 27e-9
AFTER = 20e-9
# The settled response is a transient that starts from the active operating point, so it carries the
# same trapezoidal warp of the tone as the wake record, which an AC result would not.
SETTLED_RECORD = 6e-9
FINAL = 3e-9
DRIFT_DB = 0.05
DRIFT_DEG = 0.2
# Twenty-eight runs a corner at four corners crowd the machine.
AT_ONCE = 2
SMALL_CODE = 3


def small_code_states(rows, largest=SMALL_CODE):
    """Every state that runs a path at a code from 1 to largest, the base-line regulator's slowest; each path
    and sign must have at least one."""
    chosen = set()
    for sign_at, code_at in ((0, 1), (2, 3)):
        for sign in (0, 1):
            found = [state for state, row in enumerate(rows) if row[sign_at] == sign and 0 < row[code_at] <= largest]
            if not found:
                raise ValueError(f"no state runs the {'IQ'[code_at // 2]} path with sign {sign} at code {largest} or less")
            chosen.update(found)
    return tuple(sorted(chosen))


# the search's I-only and Q-only states, the 45 deg state of the third quadrant, and every state with a
# path at code 3 or less, where the base-line regulator runs on the smallest DAC currents
STATES = (0, 8, 20) + small_code_states(table.parse_svh((ROOT / "rtl/phase_table.svh").read_text()))
PROBES = {
    "unit_gate_line": "xdut.xanalog.xbias.nu",
    "fine_gate_line": "xdut.xanalog.xbias.nfn",
    "gate_line_i": "xdut.xanalog.iu_i",
    "gate_line_q": "xdut.xanalog.iu_q",
    "base_line_i": "xdut.xanalog.xvgai.line",
    "base_line_q": "xdut.xanalog.xvgaq.line",
    "balun_ce_reference": "xdut.xanalog.ib_ce",
    "buffer_reference": "xdut.xanalog.ib_buf",
}


def control(state, name, settled=False):
    """Wake record from the standby operating point, or with settled=True the same state held active throughout."""
    bits = [f"alterparam p{bit} = {(state >> bit) & 1}" for bit in range(5)]
    active = ["alterparam stby_from = 0"] if settled else []
    stop = SETTLED_RECORD if settled else RECORD
    lines = [".control", *bits, *active, "reset", f"shell rm -f {name}.txt", "save rfout " + " ".join(PROBES.values()),
             f"tran 1p {stop:.4e} 0 4p", "let out = v(rfout)", f"wrdata {name}.txt out"]
    moments = {"final": stop - 0.1e-9} if settled else {"release": RELEASE - 10e-12, "after": RELEASE + AFTER,
                                                         "final": stop - 0.1e-9}
    for label, node in PROBES.items():
        lines += [f"meas tran {label}_{when}_v find v({node}) at={moment:.4e}" for when, moment in moments.items()]
    return lines + [".endc"]


def settled(time, value):
    """Phasor of the settled response over its last window, and that window's own drift (dB, deg)."""
    centres, phasor = tone.demodulate(time, value, FREQUENCY)
    tail = centres >= centres[-1] - FINAL
    if not np.any(tail):
        raise ValueError("the settled record holds no final window")
    return complex(np.mean(phasor[tail])), tone.final_drift(centres, phasor, FINAL)


def wake(time, value, final):
    """Wake time after STBY falls against the settled phasor, or None if the record ends outside the bounds,
    and the gain (dB) and phase (deg) error 20 ns after STBY falls."""
    centres, phasor = tone.demodulate(time, value, FREQUENCY)
    if centres[-1] < RELEASE + AFTER:
        raise ValueError("the wake record ends before its error is read")
    error = phasor[np.searchsorted(centres, RELEASE + AFTER)] / final
    error_db, error_deg = 20.0 * np.log10(np.abs(error)), float(np.angle(error, deg=True))
    return tone.settling_time(centres, phasor, RELEASE, final), (float(error_db), error_deg)


def measured(log, label, when):
    found = re.search(rf"^{label}_{when}_v\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SystemExit(f"the log has no {label}_{when}_v")
    return float(found[1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    records = [deck.write(ROOT / "benches/wake.sp", folder / f"wake_{state}.sp", control(state, f"wake_{state}"))
               for state in STATES]
    references = [deck.write(ROOT / "benches/wake.sp", folder / f"wake_{state}_settled.sp",
                             control(state, f"wake_{state}_settled", settled=True)) for state in STATES]
    with ThreadPoolExecutor(AT_ONCE) as pool:
        list(pool.map(lambda path: deck.run([path]), records + references))

    times, errors, unsteady = {}, {}, []
    for state in STATES:
        log = (folder / f"wake_{state}.log").read_text()
        settled_log = (folder / f"wake_{state}_settled.log").read_text()
        for label in PROBES:
            for when in ("release", "after", "final"):
                print(f"{label}_{when}_state{state}_v = {measured(log, label, when):.4f}")
            print(f"{label}_settled_state{state}_v = {measured(settled_log, label, 'final'):.4f}")

        data = wave.read_wrdata(folder / f"wake_{state}_settled.txt", ["out"])
        final, (drift_db, drift_deg) = settled(data["x"], data["out"])
        print(f"settled_drift_state{state}_db = {drift_db:.4f}")
        print(f"settled_drift_state{state}_deg = {drift_deg:.4f}")
        if abs(drift_db) > DRIFT_DB or abs(drift_deg) > DRIFT_DEG:
            unsteady.append(state)

        data = wave.read_wrdata(folder / f"wake_{state}.txt", ["out"])
        times[state], errors[state] = wake(data["x"], data["out"], final)
        print(f"error_20ns_state{state}_db = {errors[state][0]:.3f}")
        print(f"error_20ns_state{state}_deg = {errors[state][1]:.3f}")
        if times[state] is None:
            print(f"state {state} is still outside 0.5 dB or 2 deg of its settled response at the end of the record")
        else:
            print(f"wake_state{state}_ns = {1e9 * times[state]:.3f}")
    if unsteady:
        raise SystemExit(f"settled response drifts in states {unsteady}: the wake time is not measured")

    print(f"error_20ns_db = {max((error[0] for error in errors.values()), key=abs):.3f}")
    print(f"error_20ns_deg = {max((error[1] for error in errors.values()), key=abs):.3f}")
    if None in times.values():
        # a lower bound, so that the row fails with the record's length rather than with no figure
        print(f"wake_ns = {1e9 * (RECORD - RELEASE):.3f}")
        print("wake_ns is a lower bound: the record ended before every state woke")
    else:
        print(f"wake_ns = {1e9 * max(times.values()):.3f}")


if __name__ == "__main__":
    main()
