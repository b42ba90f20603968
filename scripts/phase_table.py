#!/usr/bin/env python3
"""Write rtl/phase_table.svh from the simulated gain law of the macro (or the ideal one)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import table  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--law", help="CSV with path,sign,code,gain_db,phase_deg; the ideal law if absent")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    law_i, law_q = table.read_laws(args.law) if args.law else (table.ideal_law(), table.ideal_law())
    rows = table.choose(law_i, law_q)
    Path(args.out).write_text(table.svh(rows, args.law or "the ideal linear law"))
    phase, gain = table.quantisation(rows, law_i, law_q)
    print(f"quantisation_phase_rms_deg = {phase:.4f}")
    print(f"quantisation_gain_rms_db = {gain:.4f}")


if __name__ == "__main__":
    main()
