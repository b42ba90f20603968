"""Model parameters from the trim bench's transistor runs, and the model's search read back."""

import re
from pathlib import Path

import numpy as np

from .phase import STATES
from .table import CODES

MID_WORD = 16
WORDS = 32
ONLY_STATES = (0, 8)  # I-only and Q-only, both at code 15
FLOOR = 1e-10         # -200 dB


def read_balance(path, words):
    """I-only and Q-only gains from rows of word, state, real, imaginary: {(word, state): gain}."""
    data = np.loadtxt(path, ndmin=2)
    expected = {(word, state) for word in words for state in ONLY_STATES}
    if data.shape != (len(expected), 4) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {len(expected)} rows of word, state, real, imaginary")
    gains = {(int(word), int(state)): re + 1j * im for word, state, re, im in data}
    if set(gains) != expected or any(value == 0 for value in gains.values()):
        raise ValueError(f"{path}: rows for {sorted(gains)}, expected {sorted(expected)}")
    return gains


def balance_law(i_only, q_only):
    """Q-only over I-only in dB at each word, less its value at mid word; must rise with the word."""
    if set(i_only) != set(q_only) or MID_WORD not in i_only:
        raise ValueError(f"I-only words {sorted(i_only)} and Q-only words {sorted(q_only)} differ or lack {MID_WORD}")
    ratio = {word: 20 * np.log10(abs(q_only[word]) / abs(i_only[word])) for word in i_only}
    law = {word: float(ratio[word] - ratio[MID_WORD]) for word in sorted(ratio)}
    values = list(law.values())
    if not all(np.isfinite(values)) or any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"balance law not finite and rising: {law}")
    if min(law) != 0 or max(law) != WORDS - 1:
        raise ValueError(f"balance law needs words 0 and {WORDS - 1}, has {sorted(law)}")
    return law


def fit_law(rows, mid, other, scale, fallback):
    """Gain law {(path, sign, code): gain} at mid word, fitted to the states at mid word and at a second word.

    rows are the decoder table's (sign_i, code_i, sign_q, code_q), an off path at code 0. Each state
    is taken as its I pair's gain plus its Q pair's gain, the latter times scale at the second word,
    as in the model. The pairs are fitted to all 64 gains at once in least squares, because a pair
    shared by several states sees a slightly different gain in each. A pair that no state selects
    keeps its value in fallback. Returns the law, the pairs fitted and the largest residual relative
    to a state's gain.
    """
    mid = np.asarray(mid, dtype=complex)
    other = np.asarray(other, dtype=complex)
    if len(rows) != STATES or mid.shape != (STATES,) or other.shape != (STATES,):
        raise ValueError(f"expected {STATES} table rows and {STATES} gains at each word")
    if not np.all(np.isfinite(mid)) or not np.all(np.isfinite(other)) or np.any(mid == 0):
        raise ValueError("a state gain is zero or not finite")
    if not np.isfinite(scale) or scale <= 0 or abs(scale - 1) < 0.02:
        raise ValueError(f"Q scale {scale} between the two words is too near 1 to tell the paths apart")
    pairs = sorted({("i", row[0], row[1]) for row in rows} | {("q", row[2], row[3]) for row in rows})
    column = {pair: index for index, pair in enumerate(pairs)}
    missing = [pair for pair in pairs if pair not in fallback]
    if missing:
        raise ValueError(f"the table selects {missing}, which the gain law has no rows for")

    matrix = np.zeros((2 * STATES, len(pairs)), dtype=complex)
    for state, (sign_i, code_i, sign_q, code_q) in enumerate(rows):
        for line, q_scale in ((2 * state, 1.0), (2 * state + 1, scale)):
            matrix[line, column["i", sign_i, code_i]] = 1.0
            matrix[line, column["q", sign_q, code_q]] = q_scale
    gains = np.ravel(np.column_stack([mid, other]))
    solution, _, rank, _ = np.linalg.lstsq(matrix, gains, rcond=None)
    if rank != len(pairs):
        raise ValueError(f"the states fix {rank} of {len(pairs)} pair gains")
    residual = float(np.max(np.abs(matrix @ solution - gains) / np.abs(gains)))

    law = dict(fallback)
    for pair, value in zip(pairs, solution):
        # An off Q path does not move with the word, so its gain can come out as nothing. The
        # model reads the law in dB, so the row goes at the floor instead.
        law[pair] = complex(value) if abs(value) >= FLOOR else complex(FLOOR)
    return law, set(pairs), residual


def raw_law(law_i, law_q):
    """The rows of a law read by table.read_laws, with the Q path's +90 deg taken off again."""
    law = {("i", sign, code): gain for (sign, code), gain in law_i.items()}
    law.update({("q", sign, code): gain / 1j for (sign, code), gain in law_q.items()})
    return law


def write_gainlaw(path, law, measured, note):
    lines = [f"# {note}",
             f"# {len(measured)} rows from the states; the rows that no state selects are the typical law's",
             "path,sign,code,gain_db,phase_deg"]
    for name in ("i", "q"):
        for sign in (0, 1):
            for code in range(CODES):
                gain = law[name, sign, code]
                if not np.isfinite(gain) or gain == 0:
                    raise ValueError(f"row {name},{sign},{code} is zero or not finite")
                lines.append(f"{name},{sign},{code},{20 * np.log10(abs(gain)):.4f},{np.angle(gain, deg=True):.3f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


KEY = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MEASURED_KEYS = ("gainlaw", "iq_imbalance_db")
DETECTOR_KEYS = ("detector_slope_v_per_db", "detector_ref_dbm", "detector_ref_v", "detector_no_rf_v")
DETECTOR_SPAN_DB = 3
STAIR = re.compile(r"^live_at_(-?\d+) = (\S+)$", re.M)


def detector_law(text, level_dbm):
    """The model's straight detector law, fitted to the staircase over 3 dB either side of the trim level.

    The detector is close to square law, so its slope in mV/dB triples over -20 to -8 dBm. The
    model's law is straight in dB, and only its slope near the levels that the search compares
    bears on the decisions, so the fit is centred on the I-only level at RFOUT.
    """
    stair = {}
    for match in STAIR.finditer(text):
        stair[int(match[1])] = float(match[2])
    if len(stair) < 2 * DETECTOR_SPAN_DB + 1:
        raise ValueError(f"the detector staircase has {len(stair)} steps")
    low, high = min(stair) + DETECTOR_SPAN_DB, max(stair) - DETECTOR_SPAN_DB
    if not np.isfinite(level_dbm) or not low - 0.5 <= level_dbm <= high + 0.5:
        raise ValueError(f"trim level {level_dbm} dBm is outside the staircase's {low} to {high} dBm")
    centre = int(round(min(max(level_dbm, low), high)))
    points = np.arange(centre - DETECTOR_SPAN_DB, centre + DETECTOR_SPAN_DB + 1)
    if any(int(point) not in stair for point in points):
        raise ValueError(f"the staircase lacks a step between {points[0]} and {points[-1]} dBm")
    levels = np.array([stair[int(point)] for point in points])
    slope = np.polyfit(points - centre, levels, 1)[0]
    if not np.all(np.isfinite(levels)) or slope <= 0:
        raise ValueError(f"the detector's level does not rise from {points[0]} to {points[-1]} dBm")
    return {"detector_slope_v_per_db": float(slope), "detector_ref_dbm": centre,
            "detector_ref_v": stair[centre], "detector_no_rf_v": figure(text, "live_no_rf_v")}


def write_parameters(path, typical, gainlaw, law_db, note, detector=None):
    """A model parameter file: the gain law, imbalance and balance law measured, and the measured values
    in `detector` in place of the typical ones; the rest kept from typical."""
    detector = detector or {}
    kept = []
    for line in Path(typical).read_text().splitlines():
        match = KEY.match(line)
        if match and match[1] not in MEASURED_KEYS and match[1] not in detector and not match[1].startswith("balance_db_"):
            kept.append(f"{match[1]} = {match[2]}")
    if not kept:
        raise ValueError(f"{typical} holds no parameters")
    lines = [f"# {note}", f"gainlaw = {gainlaw}", "",
             "# the law's Q rows carry this run's imbalance at mid word",
             "iq_imbalance_db = 0", "",
             "# BALANCE LAW",
             *(f"balance_db_{word} = {value:.4f}" for word, value in sorted(law_db.items())), "",
             *(["# DETECTOR AND COMPARATOR", *(f"{key} = {value:.6g}" for key, value in detector.items()), ""]
               if detector else []),
             "# The other values are the typical file's, not this run's.",
             *kept]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def figure(text, name, kind=float):
    """The value of the one line `name = value` in a simulation's output."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one line '{name} = ...', found {len(values)}")
    try:
        return kind(values[0])
    except ValueError:
        raise ValueError(f"{name} = {values[0]} is not a number") from None


def read_search(text):
    """TRIM_DONE, TRIM_OK and the word of one search, with the model's figures before and after it."""
    done = figure(text, "trim_done", str)
    ok = figure(text, "trim_ok", str)
    if done != "1" or ok not in ("0", "1"):
        raise ValueError(f"search did not end cleanly: trim_done {done}, trim_ok {ok}")
    word = figure(text, "balance_word", int)
    if not 0 <= word < WORDS:
        raise ValueError(f"balance word {word} out of range")
    result = {"trim_ok": int(ok), "balance_word": word, "model_ideal_word": figure(text, "model_ideal_word", int),
              "model_violations": figure(text, "model_violations", int), "errors": {}}
    for found in sorted({int(found) for found in re.findall(r"^model_phase_rms_deg_word(\d+) = ", text, re.M)}):
        result["errors"][found] = model_errors(text, found)
        result["errors"][found]["phase_rms_deg"] = figure(text, f"model_phase_rms_deg_word{found}")
        result["errors"][found]["gain_rms_db"] = figure(text, f"model_gain_rms_db_word{found}")
    if word not in result["errors"]:
        raise ValueError(f"the model's figures at word {word} are missing")
    return result


def model_errors(text, word):
    """Each state's phase and gain error printed by the model at a word."""
    pattern = rf"^model word {word} state (\d+) gain_db (\S+) phase_error_deg (\S+) gain_error_db (\S+)$"
    rows = re.findall(pattern, text, re.M)
    if [int(row[0]) for row in rows] != list(range(STATES)):
        raise ValueError(f"the model printed states {[row[0] for row in rows]} at word {word}")
    try:
        values = np.array([[float(value) for value in row[1:]] for row in rows])
    except ValueError:
        raise ValueError(f"a state row at word {word} is not a number") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"a state row at word {word} is not finite")
    return {"gain_db": values[:, 0], "phase_error_deg": values[:, 1], "gain_error_db": values[:, 2]}
