#!/usr/bin/env python3
"""Loop bench: phase margin of each VGA's base-line regulator at every code the decoder uses."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import deck, loop, table, wave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# the decoder's table uses all sixteen codes
CODES = tuple(range(table.CODES))
# the Q unit current moves with the balance word, so its ends are run at the lowest and highest code
SETTINGS = [(code, 16) for code in CODES] + [(code, word) for word in (0, 31) for code in (1, 15)]
VGAS = {"i": "xvgai", "q": "xvgaq"}
SWEEP = "ac dec 20 1 1e11"


def weights(code, word):
    """Both VGAs at one code (I with sign 0, Q with sign 1) and the balance word, at the tester's sources."""
    levels = {"vsi": 0, "vsq": 1, "vei": int(code > 0), "veq": int(code > 0)}
    for bit in range(4):
        levels[f"vi{bit}"] = levels[f"vq{bit}"] = (code >> bit) & 1
    for bit in range(5):
        levels[f"vb{bit}"] = (word >> bit) & 1
    return [f"alter {source} dc = {'$&vsup' if high else 0}" for source, high in levels.items()]


def control(settings=SETTINGS):
    lines = [".control", "shell rm -f loop_*.txt", "let vsup = @vdd[dc]"]
    for code, word in settings:
        lines += weights(code, word)
        for path, instance in VGAS.items():
            if word != 16 and path == "i":
                continue
            probe = f"xdut.{instance}"
            for run, (voltage, current) in (("v", (1, 0)), ("i", (0, 1))):
                lines += [f"alter @v.{probe}.vprobe[acmag] = {voltage}",
                          f"alter @i.{probe}.iprobe[acmag] = {current}",
                          "destroy all",
                          SWEEP,
                          f"wrdata {name(path, code, word, run)} v({probe}.line) i(v.{probe}.vprobe)"]
            lines += [f"alter @v.{probe}.vprobe[acmag] = 0", f"alter @i.{probe}.iprobe[acmag] = 0"]
    return lines + [".endc"]


def name(path, code, word, run):
    return f"loop_{path}_c{code}_w{word}_{run}.txt"


def margin(folder, path, code, word):
    first = wave.read_wrdata(folder / name(path, code, word, "v"), ["v", "i"], complex_values=True)
    second = wave.read_wrdata(folder / name(path, code, word, "i"), ["v", "i"], complex_values=True)
    if first["x"].size != second["x"].size or np.any(first["x"] != second["x"]):
        raise ValueError(f"probe runs of {path} at code {code} differ in frequency")
    gain = loop.tian_gain(first["v"], first["i"], second["v"], second["i"])
    return loop.phase_margin_deg(first["x"], gain)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = folder / "netlist_probed.spice"
    netlist.write_text(loop.break_at_driver(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "vga", "line", "drive"))
    deck.run([deck.write(ROOT / "benches/loop.sp", folder / "loop.sp", control(), netlist=netlist)])

    results = {}
    for code, word in SETTINGS:
        for path in VGAS:
            if word != 16 and path == "i":
                continue
            results[path, code, word] = margin(folder, path, code, word)
            pm, crossing = results[path, code, word]
            print(f"loop_{path}_c{code}_w{word}: margin {pm:.2f} deg at {crossing / 1e6:.2f} MHz")
    worst = min(results, key=lambda key: results[key][0])
    print(f"phase_margin_deg = {results[worst][0]:.4f}")
    print(f"phase_margin_code = {worst[1]}")
    print(f"phase_margin_word = {worst[2]}")
    print(f"crossing_mhz_at_worst = {results[worst][1] / 1e6:.4f}")


if __name__ == "__main__":
    main()
