#!/usr/bin/env python3
"""Cost of the trim search's cells on transistors: one tone transient with and without them."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SAR = ROOT / "build/logic/trim_sar.spice"
STOP = 3e-9
CLOCK_PERIOD = 10e-9
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
DEVICES = re.compile(r"^\s*X\S*\s.*\bsg13g2_\w+\s*$", re.M)


def sar_ports(text):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "trim_sar":
            return words[2:]
    raise ValueError("no .subckt trim_sar in the gate netlist")


def sar_lines(text):
    """The search's cells clocked and idle, as in the macro between searches."""
    nets = {"CLK": "sar_clk", "RST_N": "vdd", "vdd": "vdd", "vss": "0"}
    nodes = [nets.get(port, f"sar_{port.lower()}") for port in sar_ports(text)]
    tied = [f"Vsar_{port.lower()} sar_{port.lower()} 0 0" for port in ("TRIM_START", "STBY", "BAL_WR", "cmp_out")]
    tied += [f"Vsar_bal_in{bit} sar_bal_in{bit} 0 0" for bit in range(5)]
    half = CLOCK_PERIOD / 2
    return ["* TRIM SEARCH CELLS", f".include {SAR}",
            f"Vsar_clk sar_clk 0 pulse(0 {{vdd}} {half:.3e} 50p 50p {half - 50e-12:.3e} {CLOCK_PERIOD:.3e})",
            *tied, "Xsar " + " ".join(nodes) + " trim_sar"]


def control(name):
    return [".control", "save rfout", f"tran 1p {STOP:.3e} 0 4p", "rusage all", ".endc"]


def analysis_seconds(log):
    times = ANALYSIS.findall(log)
    if not times:
        raise ValueError("ngspice printed no analysis time")
    return float(times[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = SAR.read_text()
    phase = ["* PHASE WORD AT STATE 0"] + [f"Vp{bit} sp{bit} 0 0" for bit in range(5)]
    phase += [".include " + str(ROOT / "benches/common/phase_drive.spice")]
    seconds = {}
    for name, extra in (("without", []), ("with", sar_lines(text))):
        path = deck.write(ROOT / "benches/tone.sp", folder / f"sar_{name}.sp", phase + extra + control(name))
        deck.run([path])
        seconds[name] = analysis_seconds(path.with_suffix(".log").read_text())
    print(f"sar_cells = {len(DEVICES.findall(text))}")
    print(f"tone_seconds_without_sar = {seconds['without']:.1f}")
    print(f"tone_seconds_with_sar = {seconds['with']:.1f}")
    print(f"sar_cost_ratio = {seconds['with'] / seconds['without']:.2f}")


if __name__ == "__main__":
    main()
