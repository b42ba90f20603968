#!/usr/bin/env python3
"""Wall time of each testbench run under a signoff output folder, from its log files' times."""

import sys
from pathlib import Path


def run_times(folder):
    """{bench/corner: seconds} from each run's command file (written at start) and log (written to the end)."""
    times = {}
    for start in sorted(Path(folder).glob("spec/*/*/*.log.cmd")):
        log = start.with_suffix("")
        if not log.exists():
            raise FileNotFoundError(f"{start} has no log beside it")
        times[f"{start.parent.parent.name}/{start.parent.name} {log.stem}"] = log.stat().st_mtime - start.stat().st_mtime
    return times


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vecmod")
    times = run_times(folder)
    if not times:
        raise SystemExit(f"no testbench runs under {folder}")
    for name, seconds in sorted(times.items(), key=lambda item: -item[1]):
        print(f"{seconds:8.1f} s  {name}")
    print(f"{sum(times.values()):8.1f} s  all runs")


if __name__ == "__main__":
    main()
