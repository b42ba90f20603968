"""Decks written by command benches: project files inlined, as signoff does for plain decks."""

import os
import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.I)
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def inline(path, seen=()):
    """The file's lines with every relative .include replaced by the file's own lines."""
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match[1]).is_absolute():
            lines += inline(path.parent / match[1], (*seen, path))
        else:
            lines.append(line)
    return lines


def write(source, path, tail=(), netlist=None):
    """The source deck under signoff's header and netlist (or another) and the kit's cells, with more lines at its end."""
    lines = inline(source)
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {netlist or os.environ['SIGNOFF_NETLIST']}",
            f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}"]
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    Path(path).write_text("\n".join(head + body + list(tail) + [".end"]) + "\n")
    return Path(path)


def run(paths):
    """ngspice on each deck at once, one process a deck; fails on any error in a log."""
    paths = [Path(p) for p in paths]
    jobs = []
    for path in paths:
        log = open(path.with_suffix(".log"), "w")
        jobs.append((path, log, subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                                                 stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for path, log, job in jobs:
        code = job.wait()
        log.close()
        text = path.with_suffix(".log").read_text()
        if code or "Error" in text:
            failed.append(str(path.with_suffix(".log")))
    if failed:
        raise SystemExit("ngspice failed, see " + ", ".join(failed))
