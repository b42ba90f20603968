#!/usr/bin/env python3
"""Trim logic around the real-number model, and its reset test, in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["rtl/phase_decoder.sv", "rtl/trim_sar.sv", "rtl/vecmod_logic.sv"]
BENCHES = {
    # the file with `timescale goes first, so that the RTL after it shares its units
    "trim_tb": (["model/vecmod_model.sv", *LOGIC, "tests/logic/trim_tb.sv"], "bench_failures"),
    "reset_tb": (["tests/logic/reset_tb.sv", *LOGIC], "reset_unknown_outputs"),
}
MODEL_FIGURES = ("model_wake_ns", "model_phase_rms_deg_word16", "model_gain_rms_db_word16")
TIMEOUT_S = 300


class BenchError(RuntimeError):
    pass


def figure(text, name, kind=int):
    """The value of the one line `name = value` in a simulation's output."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = ...', found {len(values)}")
    try:
        return kind(values[0])
    except ValueError:
        raise BenchError(f"{name} = {values[0]} is not a number") from None


def compile_bench(name, sources, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    binary = folder / name
    binary.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(binary),
                             *(str(ROOT / source) for source in sources)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"{name} does not compile:\n{result.stdout}{result.stderr}")
    return binary


def simulate(binary, arguments, log):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=ROOT, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    text = result.stdout + result.stderr
    log.write_text(text)
    # vvp exits 0 when the clock runs out without $finish, so the call must be seen
    if result.returncode != 0 or "$finish called" not in text or "FATAL" in text or "VVP ERROR" in text:
        raise BenchError(f"{binary.name} stopped (exit {result.returncode}), see {log}")
    return text


def run(params, folder):
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for name, (sources, counted) in BENCHES.items():
        binary = compile_bench(name, sources, folder)
        text = simulate(binary, [f"+params={params}"], folder / f"{name}.log")
        figures[counted] = figure(text, counted)
        if name == "trim_tb":
            for model_figure in MODEL_FIGURES:
                figures[model_figure] = figure(text, model_figure, float)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim logic around the model, and its reset test, in Icarus")
    parser.add_argument("--params", default="model/params_typ.txt", help="model parameters, from the project root")
    parser.add_argument("--out", type=Path, help="folder for binaries and logs")
    args = parser.parse_args(argv)
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench"))
    try:
        figures = run(args.params, folder.resolve())
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
