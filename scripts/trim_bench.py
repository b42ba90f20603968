#!/usr/bin/env python3
"""Trim bench: model parameters from transistor runs, the trim logic's search on the model, and the 32 states at its word."""

import hashlib
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import deck, phase, table, trimfit  # noqa: E402
from post_states import read_states  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SEARCH_SOURCES = ["model/vecmod_model.sv", "rtl/phase_decoder.sv", "rtl/trim_sar.sv", "rtl/vecmod_logic.sv",
                  "tests/logic/trim_search_tb.sv"]
BITS = 5
LAW_WORDS = (8, 24, 31)
OTHER_WORD = 0
REPEAT_TOLERANCE = 1e-3  # relative, Q-only at mid word in both decks
TIMEOUT_S = 300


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


def search_binary():
    """The search testbench, compiled once for every run of the same sources."""
    digest = hashlib.sha256()
    for source in SEARCH_SOURCES + ["rtl/phase_table.svh"]:
        digest.update((ROOT / source).read_bytes())
    folder = ROOT / "build/trim_search"
    binary = folder / f"trim_search_{digest.hexdigest()[:16]}"
    if binary.exists():
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    # runs of other corners may compile at the same time, so each writes its own file and renames it
    scratch = folder / f"{binary.name}.{os.getpid()}"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(scratch),
                             *(str(ROOT / source) for source in SEARCH_SOURCES)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not scratch.exists():
        raise SystemExit(f"the search testbench does not compile:\n{result.stdout}{result.stderr}")
    os.replace(scratch, binary)
    return binary


def run_search(params, folder):
    if not shutil.which("vvp"):
        raise SystemExit("vvp is not on PATH")
    result = subprocess.run(["vvp", "-n", str(search_binary()), f"+params={params}", f"+untrimmed_word={trimfit.MID_WORD}"],
                            cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    text = result.stdout + result.stderr
    (folder / "trim_search.log").write_text(text)
    if result.returncode != 0 or "$finish called" not in text or "model error" in text or "VVP ERROR" in text:
        raise SystemExit(f"the search stopped (exit {result.returncode}), see {folder / 'trim_search.log'}")
    return trimfit.read_search(text)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = time.monotonic()

    # MODEL PARAMETERS FROM TRANSISTORS
    # the detector's staircase and the comparator's noise run beside the states, on their own core
    detector_deck = deck.write(ROOT / "benches/blocks/detector_slope.sp", folder / "detector_slope.sp")
    noise_deck = deck.write(ROOT / "benches/blocks/comparator_noise.sp", folder / "comparator_noise.sp")
    deck.run([deck.write(ROOT / "benches/trim_states.sp", folder / "trim_states.sp"), detector_deck, noise_deck])
    mid = read_states(folder / "states.txt")
    other = read_states(folder / "states_word0.txt")
    balance = trimfit.read_balance(folder / "balance.txt", LAW_WORDS)
    i_only = {trimfit.MID_WORD: mid[0], OTHER_WORD: other[0], **{word: balance[word, 0] for word in LAW_WORDS}}
    q_only = {trimfit.MID_WORD: mid[8], OTHER_WORD: other[8], **{word: balance[word, 8] for word in LAW_WORDS}}
    law_db = trimfit.balance_law(i_only, q_only)

    rows = table.parse_svh((ROOT / "rtl/phase_table.svh").read_text())
    typical = trimfit.raw_law(*table.read_laws(ROOT / "rtl/gainlaw_typ.csv"))
    law, measured, residual = trimfit.fit_law(rows, mid, other, 10 ** (law_db[OTHER_WORD] / 20), typical)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    sample = os.environ.get("SIGNOFF_SEED") or "none"
    note = f"trim bench at {corner}, mismatch sample {sample}, states at words {trimfit.MID_WORD} and {OTHER_WORD}"
    gainlaw = trimfit.write_gainlaw(folder / "gainlaw_trim.csv", law, measured, note)
    tone_dbm = trimfit.figure((ROOT / "model/params_typ.txt").read_text(), "tone_dbm")
    level_dbm = tone_dbm + 20 * np.log10(abs(mid[0]))
    detector = trimfit.detector_law(detector_deck.with_suffix(".log").read_text(), level_dbm)
    # .noise with the latch in reset; ngspice has no periodic noise analysis, so this is an estimate
    noise_v = trimfit.figure(noise_deck.with_suffix(".log").read_text(), "noise_input_rms_uv") * 1e-6
    if not 0 < noise_v < 0.1:
        raise SystemExit(f"comparator noise of {noise_v} V is not a noise figure")
    detector["comparator_noise_v"] = noise_v
    params = trimfit.write_parameters(folder / "params_trim.txt", ROOT / "model/params_typ.txt", gainlaw.resolve(),
                                      law_db, note, detector)

    # UNTRIMMED AND BALANCE REACH
    ratio = {word: q_only[word] / i_only[word] for word in i_only}
    reach_db = [20 * np.log10(abs(ratio[word])) for word in (0, trimfit.MID_WORD, 31)]
    print(f"phase_rms_untrimmed_deg = {phase.phase_rms_deg(mid):.4f}")
    print(f"gain_rms_untrimmed_db = {phase.gain_rms_db(mid):.4f}")
    print(f"gain_worst_untrimmed_db = {phase.gain_worst_db(mid):.4f}")
    print(f"iq_imbalance_db = {reach_db[1]:.4f}")
    print(f"iq_quadrature_deg = {-np.angle(ratio[trimfit.MID_WORD], deg=True):.4f}")
    print(f"reach_word0_db = {reach_db[0]:.4f}")
    print(f"reach_word31_db = {reach_db[2]:.4f}")
    print(f"reach_ratio = {reach_ratio(*reach_db):.4f}")
    print(f"trim_level_i_only_dbm = {level_dbm:.3f}")
    print(f"detector_slope_mv_per_db = {detector['detector_slope_v_per_db'] * 1e3:.3f}")
    print(f"detector_ref_v = {detector['detector_ref_v']:.4f}")
    print(f"detector_no_rf_v = {detector['detector_no_rf_v']:.4f}")
    print(f"comparator_noise_uv = {noise_v * 1e6:.1f}")
    law_i, law_q = table.read_laws(gainlaw)
    quantisation_phase, quantisation_gain = table.quantisation(rows, law_i, law_q)
    print(f"law_fit_residual = {residual:.4f}")
    print(f"quantisation_phase_rms_deg = {quantisation_phase:.4f}")
    print(f"quantisation_gain_rms_db = {quantisation_gain:.4f}")

    # SEARCH ON THE MODEL
    search = run_search(params.resolve(), folder)
    word = search["balance_word"]
    print(f"balance_word = {word}")
    print(f"trim_ok = {search['trim_ok']}")
    print(f"model_ideal_word = {search['model_ideal_word']}")
    if search["model_violations"]:
        raise SystemExit(f"the model saw {search['model_violations']} strobes with the detector off or sampling")

    # STATES AT THE WORD
    if word == trimfit.MID_WORD:
        trimmed = mid
    elif word == OTHER_WORD:
        trimmed = other
    else:
        deck.run([deck.write(ROOT / "benches/trim_word.sp", folder / "trim_word.sp",
                             tail=[f".csparam trim_word = {word}"])])
        repeat = np.loadtxt(folder / "repeat.txt", ndmin=2)
        if repeat.shape != (1, 4) or abs(complex(*repeat[0, 2:]) / mid[8] - 1) > REPEAT_TOLERANCE:
            raise SystemExit("Q-only at mid word differs between the two decks, so they did not draw the same devices")
        trimmed = read_states(folder / "states_trimmed.txt")

    phase_rms = phase.phase_rms_deg(trimmed)
    model = search["errors"]
    print(f"phase_rms_deg = {phase_rms:.4f}")
    print(f"gain_rms_db = {phase.gain_rms_db(trimmed):.4f}")
    print(f"gain_worst_db = {phase.gain_worst_db(trimmed):.4f}")
    print(f"iq_imbalance_trimmed_db = {20 * np.log10(abs(trimmed[8] / trimmed[0])):.4f}")
    print(f"model_phase_rms_deg = {model[word]['phase_rms_deg']:.4f}")
    print(f"model_phase_rms_untrimmed_deg = {model[trimfit.MID_WORD]['phase_rms_deg']:.4f}")
    print(f"model_agreement_deg = {abs(model[word]['phase_rms_deg'] - phase_rms):.4f}")
    print(f"model_agreement_untrimmed_deg = "
          f"{abs(model[trimfit.MID_WORD]['phase_rms_deg'] - phase.phase_rms_deg(mid)):.4f}")

    # PHASE ERROR OF EACH STATE
    print(f"state  phase error (deg): model at word {trimfit.MID_WORD}, model at word {word}, transistors at word {word}")
    measured_errors = phase.phase_errors(trimmed)
    for state in range(phase.STATES):
        print(f"state {state:2d}  {model[trimfit.MID_WORD]['phase_error_deg'][state]:8.3f}"
              f"  {model[word]['phase_error_deg'][state]:8.3f}  {measured_errors[state]:8.3f}")
    print(f"trim_bench_s = {time.monotonic() - started:.0f}")

    if search["trim_ok"] != 1:
        raise SystemExit(f"TRIM_OK is low after the search (word {word})")


if __name__ == "__main__":
    main()
