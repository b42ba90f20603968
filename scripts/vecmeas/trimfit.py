"""Model parameters from the trim bench's transistor runs, and the model's search read back."""

import re
from pathlib import Path

import numpy as np

from .phase import STATES
from .table import CODES

MID_WORD = 16
WORDS = 32
ONLY_STATES = (0, 8)  # I-only and Q-only, both at code 15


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


def split_parts(mid, other, scale):
    """I and Q parts of each state from its gains at mid word and at a word whose Q gain is scale times as large.

    The I part is taken as independent of the word and the Q part as scaled by a real factor, as in
    the model.
    """
    mid = np.asarray(mid, dtype=complex)
    other = np.asarray(other, dtype=complex)
    if mid.shape != (STATES,) or other.shape != (STATES,) or not np.all(np.isfinite(mid)) or not np.all(np.isfinite(other)):
        raise ValueError(f"expected {STATES} finite gains at each word")
    if not np.isfinite(scale) or scale <= 0 or abs(scale - 1) < 0.02:
        raise ValueError(f"Q scale {scale} between the two words is too near 1 to split the parts")
    q_parts = (mid - other) / (1 - scale)
    return mid - q_parts, q_parts


def pair_law(rows, i_parts, q_parts, fallback):
    """Gain law {(path, sign, code): gain} at mid word, each pair the mean of the states that select it.

    rows are the decoder table's (sign_i, code_i, sign_q, code_q), an off path at code 0. A pair
    that no state selects keeps its value in fallback. Returns the law and the pairs measured.
    """
    if len(rows) != STATES or len(i_parts) != STATES or len(q_parts) != STATES:
        raise ValueError(f"expected {STATES} table rows and parts")
    parts = {}
    for (sign_i, code_i, sign_q, code_q), part_i, part_q in zip(rows, i_parts, q_parts):
        parts.setdefault(("i", sign_i, code_i), []).append(part_i)
        parts.setdefault(("q", sign_q, code_q), []).append(part_q)
    law = dict(fallback)
    for key, values in parts.items():
        if key not in fallback:
            raise ValueError(f"table row selects {key}, which the gain law has no row for")
        law[key] = complex(np.mean(values))
    return law, set(parts)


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


def write_parameters(path, typical, gainlaw, law_db, note):
    """A model parameter file: the gain law, imbalance and balance law measured, the rest kept from typical."""
    kept = []
    for line in Path(typical).read_text().splitlines():
        match = KEY.match(line)
        if match and match[1] not in MEASURED_KEYS and not match[1].startswith("balance_db_"):
            kept.append(f"{match[1]} = {match[2]}")
    if not kept:
        raise ValueError(f"{typical} holds no parameters")
    lines = [f"# {note}", f"gainlaw = {gainlaw}", "",
             "# the law's Q rows carry this run's imbalance at mid word",
             "iq_imbalance_db = 0", "",
             "# BALANCE LAW",
             *(f"balance_db_{word} = {value:.4f}" for word, value in sorted(law_db.items())), "",
             "# Detector, sample, comparator and wake are the typical file's values, not yet this run's.",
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
