#!/usr/bin/env python3
"""Crossed corners: a configuration that adds them to the macro's, and a table of what each bench printed there.

    crossed.py config OUT.toml          the configuration, with every block testbench as a bench
    crossed.py run OUT.toml JOBS [BENCH ...]   each bench (or those named) at each crossing, JOBS runs at once
    crossed.py table OUT_FOLDER         one row a crossing and bench, from the runs under OUT_FOLDER
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Crossings that the specification's ranges allow and the locked corners leave out
CROSSINGS = [
    {"name": "slow_1p32V_m40C", "process": "ss", "vdd": 1.32, "temp": -40, "passives": "wcs"},
    {"name": "fast_1p08V_85C", "process": "ff", "vdd": 1.08, "temp": 85, "passives": "bcs"},
    {"name": "ssbcs_1p08V_85C", "process": "ss", "vdd": 1.08, "temp": 85, "passives": "bcs"},
    {"name": "ssbcs_1p08V_m40C", "process": "ss", "vdd": 1.08, "temp": -40, "passives": "bcs"},
    {"name": "ffwcs_1p08V_m40C", "process": "ff", "vdd": 1.08, "temp": -40, "passives": "wcs"},
    {"name": "ffwcs_1p32V_85C", "process": "ff", "vdd": 1.32, "temp": 85, "passives": "wcs"},
    {"name": "fast_1p32V_85C", "process": "ff", "vdd": 1.32, "temp": 85, "passives": "bcs"},
]

# the shortest testbench of each block, then the macro's
BLOCK_BENCHES = ["balun_ac", "vga_gainlaw", "dac4_steps", "hybrid_ac", "buffer_ac", "bias_dc",
                 "detector_slope", "comparator_decide"]
MACRO_BENCHES = ["states", "match", "standby", "trim"]


def corner_lines(crossing):
    lines = ["[[corner]]", f'name = "{crossing["name"]}"', f'process = "{crossing["process"]}"',
             f'vdd = {crossing["vdd"]}', f'temp = {crossing["temp"]}']
    return lines + [f'{key} = "{crossing["passives"]}"' for key in ("res", "cap", "hbt")]


def config(out):
    lines = ['include = "signoff/vecmod.toml"', "", "[spice]", 'include = ["spice/coil.spice"]', ""]
    for crossing in CROSSINGS:
        lines += corner_lines(crossing) + [""]
    for bench in BLOCK_BENCHES:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "benches/blocks/{bench}.sp"', ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


def run(config_path, jobs, benches=None):
    folder = Path(config_path).parent

    def one(job):
        crossing, bench = job
        out = folder / crossing / bench
        out.mkdir(parents=True, exist_ok=True)
        with open(folder / crossing / f"{bench}.txt", "w") as log:
            subprocess.run(["signoff", "sim", str(config_path), bench, "--corner", crossing, "--samples", "0",
                            "--out", str(out), "-j", "1"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)

    chosen = benches or BLOCK_BENCHES + MACRO_BENCHES
    work = [(crossing["name"], bench) for crossing in CROSSINGS for bench in chosen]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, work))


def parse(text, bench, corner):
    """Figures of one signoff sim run from its printout, or None where it printed none."""
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.M)
    if not match:
        return None
    figures = {}
    for item in match[1].split(", "):
        name, _, value = item.partition("=")
        if not _:
            return None
        # a figure printed more than once in a run reads as its least and greatest, "a..b", and a
        # long printout ends in "... and N more"
        value = re.sub(r" and \d+ more$", "", value)
        ends = value.split("..")
        if len(ends) > 2:
            return None
        figures[name.strip()] = tuple(float(end) for end in ends) if len(ends) == 2 else float(value)
    return figures


def table(folder):
    """Rows of crossing, bench and figures: None where a run printed no figures, "not run" where none was made."""
    folder = Path(folder)
    rows = []
    for crossing in CROSSINGS:
        for bench in BLOCK_BENCHES + MACRO_BENCHES:
            path = folder / crossing["name"] / f"{bench}.txt"
            figures = parse(path.read_text(), bench, crossing["name"]) if path.exists() else "not run"
            rows.append((crossing["name"], bench, figures))
    return rows


def show(value):
    return f"{value[0]:.4g}..{value[1]:.4g}" if isinstance(value, tuple) else f"{value:.4g}"


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in ("config", "run", "table"):
        raise SystemExit(__doc__)
    if sys.argv[1] == "config":
        config(sys.argv[2])
    elif sys.argv[1] == "run":
        run(Path(sys.argv[2]).resolve(), int(sys.argv[3]), sys.argv[4:])
    else:
        failed = 0
        for crossing, bench, figures in table(sys.argv[2]):
            if figures == "not run":
                print(f"{crossing} {bench}: not run")
            elif figures is None:
                failed += 1
                print(f"{crossing} {bench}: FAILED, no figures")
            else:
                print(f"{crossing} {bench}: " + ", ".join(f"{k}={show(v)}" for k, v in figures.items()))
        print(f"runs without figures: {failed}")


if __name__ == "__main__":
    main()
