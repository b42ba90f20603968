#!/usr/bin/env python3
"""Wake-up of the slowest state with and without the HBTs' self-heating, to size the thermal tail."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wake_bench  # noqa: E402
from vecmeas import deck, wave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STATE = 16  # the largest phase error 20 ns after STBY at every corner
HBT = re.compile(r"^(X\S*\s.*?\bnpn13g2\b)", re.I | re.M)


def without_self_heating(text):
    """The netlist with selft=0 on every npn13G2 instance."""
    changed, count = HBT.subn(r"\1 selft=0", text)
    if count == 0:
        raise ValueError("the netlist holds no npn13G2 instance")
    if count != len(re.findall(r"\bnpn13g2\b", text, re.I)):
        raise ValueError("an npn13G2 is not on an instance's first line, so it would keep its self-heating")
    return changed, count


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text, count = without_self_heating(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    cold = folder / "cells_selft0.spice"
    cold.write_text(text)
    netlists = {"selft1": None, "selft0": cold}
    decks = []
    for name, netlist in netlists.items():
        decks += [deck.write(ROOT / "benches/wake.sp", folder / f"wake_{name}.sp",
                             wake_bench.control(STATE, f"wake_{name}"), netlist=netlist),
                  deck.write(ROOT / "benches/wake.sp", folder / f"wake_{name}_settled.sp",
                             wake_bench.control(STATE, f"wake_{name}_settled", settled=True), netlist=netlist)]
    deck.run(decks)
    print(f"hbt_instances_changed = {count}")
    for name in netlists:
        data = wave.read_wrdata(folder / f"wake_{name}_settled.txt", ["out"])
        final, (drift_db, drift_deg) = wake_bench.settled(data["x"], data["out"])
        print(f"settled_drift_{name}_db = {drift_db:.4f}")
        print(f"settled_drift_{name}_deg = {drift_deg:.4f}")
        data = wave.read_wrdata(folder / f"wake_{name}.txt", ["out"])
        time, (error_db, error_deg) = wake_bench.wake(data["x"], data["out"], final)
        print(f"error_20ns_{name}_db = {error_db:.3f}")
        print(f"error_20ns_{name}_deg = {error_deg:.3f}")
        if time is None:
            print(f"{name}: still outside 0.5 dB or 2 deg of the settled response at the end of the record")
        else:
            print(f"wake_state{STATE}_{name}_ns = {1e9 * time:.3f}")


if __name__ == "__main__":
    main()
