"""Loop gain from a two-injection probe (Tian's method) and its phase margin."""

import re

import numpy as np


def tian_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the probe's two AC runs.

    The probe is a series voltage source from the driver side to the load side of the break, whose
    current (SPICE sign, load side to driver side) is i, and a current source into the load side,
    whose voltage is v. The first run drives the voltage source alone, the second the current source.
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v_voltage, i_voltage, v_current, i_current))
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.size == 0:
        raise ValueError("probe runs differ in length or are empty")
    if not all(np.all(np.isfinite(x)) for x in (v1, i1, v2, i2)):
        raise ValueError("probe values that are not finite")
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin_deg(frequency, gain):
    """Phase margin at the first fall of |T| through 1, with the phase unwrapped from the lowest frequency.

    The loop must have gain above 1 at the lowest frequency and negative feedback there (phase near 0).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise and match the gains")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is under 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45.0:
        raise ValueError(f"loop phase {phase[0]:.1f} deg at the lowest frequency, not negative feedback")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls through 1")
    k = below[0]
    # interpolate on log frequency and log magnitude
    weight = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing_phase = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    crossing = np.exp(np.log(frequency[k - 1]) + weight * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return float(180.0 + crossing_phase), float(crossing)


def break_at_driver(netlist, cell, drain, gate):
    """The netlist with cell's driver (every MOS whose gate is gate and whose drain or source is drain) cut from drain.

    An extracted driver comes as one device per finger, with drain and source in either order. The
    cut side becomes DRAIN_drv, and a probe joins it to DRAIN: vprobe (series, 0 V) and iprobe (into
    DRAIN), both with zero AC until a run sets them.
    """
    lines = netlist.splitlines()
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell}")
    end = next(n for n in range(start, len(lines)) if re.match(r"\.ends", lines[n], re.I))
    found = []
    for n in range(start + 1, end):
        words = lines[n].split()
        if not re.match(r"[xm]", lines[n], re.I) or len(words) < 5 or words[2] != gate:
            continue
        sides = [index for index in (1, 3) if words[index] == drain]
        if len(sides) == 1:
            found.append((n, sides[0]))
    if not found:
        raise ValueError(f"no device in {cell} drives {drain} from {gate}")
    for n, side in found:
        words = lines[n].split()
        words[side] = f"{drain}_drv"
        lines[n] = " ".join(words)
    probe = [f"vprobe {drain} {drain}_drv dc 0 ac 0", f"iprobe 0 {drain} dc 0 ac 0"]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n"
