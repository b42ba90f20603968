#!/usr/bin/env python3

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import deck, decision  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = "model/vecmod_model.sv"
LOGIC = "rtl/trim_sar.sv"
FIXTURE = ROOT / "benches/decision.sp"
# 7 ps is five points a period of the tone. Gear at this step reads the detector about 13 mV low at
# -14 dBm against 3 ps, as a loss of slope common to held and live, so decisions and the trip keep it out.
STEP = 7e-12
# about 9 mV either way at typical, three times the budget of offset and hold error
BRACKET_DB = (-0.25, 0.25)
TIMEOUT_S = 300


class BenchError(RuntimeError):
    pass


def model_decisions(timing, params, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH, so the model's decisions cannot be made")
    source = folder / "decision_tb.sv"
    source.write_text(decision.model_bench(timing))
    binary = folder / "decision_tb"
    binary.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(binary), str(ROOT / MODEL),
                             str(source)], capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"the model's testbench does not compile:\n{result.stdout}{result.stderr}")

    # the parameter path is read from the project root, as the logic bench does
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], cwd=ROOT, capture_output=True,
                            text=True, timeout=TIMEOUT_S)
    text = result.stdout + result.stderr
    (folder / "decision_tb.log").write_text(text)
    if result.returncode != 0 or "$finish called" not in text or "model error" in text:
        raise BenchError(f"the model's testbench stopped (exit {result.returncode}), see {folder / 'decision_tb.log'}")
    try:
        return decision.read_model(text)
    except ValueError as error:
        raise BenchError(f"model: {error}") from None


def simulate(name, pairs, timing, folder):
    tail = ["* LOGIC SEQUENCE", *decision.sources(pairs, timing), *decision.control(len(pairs), timing, STEP)]
    path = deck.write(FIXTURE, folder / f"{name}.sp", tail)
    deck.run([path])
    return decision.read_cycles(path.with_suffix(".log").read_text(), len(pairs))


def decide_words(model, levels, timing, vdd, folder):
    """Four decisions in one transient, printed beside the model's; returns the count that differ."""
    pairs = [tuple(decision.peak_volts(level) for level in decision.levels_of(case, levels)) for case in decision.CASES]
    cycles = simulate("decision", pairs, timing, folder)
    bits = {}
    for case, cycle in zip(decision.CASES, cycles):
        bits[case] = decision.decision(cycle.out, vdd)
        print(f"decision_{case.name} = {bits[case]}")
        print(f"model_decision_{case.name} = {model[case].bit}")
        print(f"live_minus_held_{case.name}_mv = {(cycle.live - cycle.held) * 1e3:.3f}")
        print(f"hold_error_{case.name}_mv = {cycle.hold_error * 1e3:.3f}")
    print(f"hold_error_worst_mv = {max(abs(cycle.hold_error) for cycle in cycles) * 1e3:.3f}")
    judged = {case: cycle.live for case, cycle in zip(decision.CASES, cycles)}
    low, high = (decision.Case(word, False) for word in decision.WORDS)
    print(f"live_i_only_v = {cycles[0].track:.4f}")
    print(f"detector_slope_mv_per_db = {decision.slope(judged[low], judged[high], levels['q0'], levels['q31']) * 1e3:.2f}")
    count = decision.mismatches(bits, model)
    print(f"decision_mismatches = {count}")
    return count


def trip_point(levels, timing, vdd, folder, steps):
    """Live level against the I-only level held at word 0, bisected to the comparator's trip."""
    held = decision.peak_volts(levels["i0"])
    runs = []

    def decide(offset_db):
        cycle = simulate(f"trip{len(runs)}", [(held, held * 10 ** (offset_db / 20))], timing, folder)[0]
        runs.append(cycle)
        return decision.decision(cycle.out, vdd), cycle

    try:
        below, above = decision.bisect(decide, *BRACKET_DB, steps)
        error = decision.trip_error(below, above)
    except ValueError as failure:
        print(f"decision bench: {failure}", file=sys.stderr)
        return False
    trip = 0.5 * (below.live - below.held + above.live - above.held)
    print(f"decision_error_mv = {error * 1e3:.3f}")
    print(f"decision_error_bracket_mv = {(above.excess - below.excess) * 1e3:.3f}")
    print(f"comparator_trip_mv = {trip * 1e3:.3f}")
    print(f"hold_error_trip_mv = {0.5 * (below.hold_error + above.hold_error) * 1e3:.3f}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim decisions on transistors against the model")
    parser.add_argument("--params", default="model/params_typ.txt", help="model parameters, from the project root")
    parser.add_argument("--bisect-steps", type=int, default=4,
                        help="logic cycles in the search for the trip point; 0 leaves decision_error_mv out")
    parser.add_argument("--trip-only", action="store_true",
                        help="the trip point alone, for mismatch samples; the words' decisions have tens of mV to spare")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        timing = decision.logic_timing((ROOT / LOGIC).read_text())
        model = model_decisions(timing, args.params, folder)
        levels = decision.model_levels(model)
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"decision bench: {error}", file=sys.stderr)
        return 1

    for key, value in sorted(levels.items()):
        print(f"level_{key}_dbm = {value:.3f}")

    count = 0 if args.trip_only else decide_words(model, levels, timing, vdd, folder)
    if args.bisect_steps > 0 and not trip_point(levels, timing, vdd, folder, args.bisect_steps):
        return 1

    if count:
        print(f"decision bench: {count} decisions differ from the model's", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
