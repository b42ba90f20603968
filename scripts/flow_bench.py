#!/usr/bin/env python3
"""Trim logic through the stock OpenROAD flow, timed at the slow and fast corners with a 5 % derate."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "vecmod_logic"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_PARTS = ("Makefile", "scripts", "util", "platforms")
WORK_PARTS = ("logs", "objects", "reports", "results")
THREADS = 2

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
VIOLATIONS_LINE = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.M)
ROUTE_DONE = "Complete detail routing"
TIMING_DONE = "timing reports written"

STA_SCRIPT = """\
set_cmd_units -time ns
read_liberty {lib}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation -report_unannotated > {folder}/annotation_{corner}.rpt
set listing [open {folder}/open_outputs_{corner}.txt w]
foreach pin [get_pins -hierarchical *] {{
  # a pin without a net reads NULL
  set net [get_nets -quiet -of_objects $pin]
  if {{[get_property $pin direction] == "output" && ($net eq "" || $net eq "NULL")}} {{
    puts $listing [get_full_name $pin]
  }}
}}
close $listing
report_checks -path_delay max -group_path_count 5 -digits 3 > {folder}/setup_{corner}.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > {folder}/hold_{corner}.rpt
puts "{done}"
"""


class FlowError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def worst_slack(text, name):
    """The least slack of every path in an OpenSTA report_checks text, in ns."""
    found = SLACK_LINE.findall(text)
    if not found:
        raise FlowError(f"{name}: no slack line")
    slacks = []
    for value, verdict in found:
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{name}: slack {value} is not a number") from None
        if (slack < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"{name}: slack {value} reads {verdict}")
        slacks.append(slack)
    return min(slacks)


def route_violations(text, name):
    """The detailed router's violation count after its last iteration."""
    if ROUTE_DONE not in text:
        raise FlowError(f"{name}: detailed routing did not complete")
    found = VIOLATIONS_LINE.findall(text)
    if not found:
        raise FlowError(f"{name}: no violation count")
    if not found[-1].isdigit():
        raise FlowError(f"{name}: violation count {found[-1]} is not a number")
    return int(found[-1])


def unannotated(text, name):
    """Driver pins without routed parasitics, from report_parasitic_annotation -report_unannotated."""
    found = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if not found:
        raise FlowError(f"{name}: no count of unannotated drivers")
    pins = found.group(2).split()
    if len(pins) != int(found.group(1)):
        raise FlowError(f"{name}: {found.group(1)} unannotated drivers, {len(pins)} listed")
    return set(pins)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def prepare(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no flow")
    orfs = folder / "orfs"
    orfs.mkdir(parents=True, exist_ok=True)

    # The flow writes beside its Makefile, so it runs from links in the build folder.
    for part in FLOW_PARTS:
        link = orfs / part
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(flow_home / part)
    for part in WORK_PARTS:
        shutil.rmtree(orfs / part, ignore_errors=True)
    return orfs


def run_flow(orfs, log):
    env = dict(os.environ, FLOW_HOME=str(orfs), WORK_HOME=str(orfs), NUM_CORES=str(THREADS),
               OMP_NUM_THREADS=str(THREADS), TMPDIR="/tmp", OPENROAD_EXE=tool("openroad"),
               OPENSTA_EXE=tool("sta"), YOSYS_EXE=tool("yosys"))
    # a caller's make -j would reach the flow's own make and run steps side by side
    env.pop("MAKEFLAGS", None)
    command = ["make", "-C", str(orfs), f"DESIGN_CONFIG={CONFIG}", "finish"]
    with open(log, "w") as output:
        result = subprocess.run(command, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"flow stopped (exit {result.returncode}), see {log}\n{tail}")


def time_corner(corner, results, folder):
    spef = results / "6_final.spef"
    netlist = results / "6_final.v"
    for path in (spef, netlist):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    lib = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIB / CORNER_LIBS[corner]
    if not lib.is_file():
        raise FlowError(f"{lib} is missing")
    for name in (f"annotation_{corner}.rpt", f"open_outputs_{corner}.txt", f"setup_{corner}.rpt", f"hold_{corner}.rpt"):
        (folder / name).unlink(missing_ok=True)

    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(lib=lib, netlist=netlist, design=DESIGN, sdc=SDC, spef=spef,
                                        folder=folder, corner=corner, done=TIMING_DONE))
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"sta_{corner}.log").write_text(text)
    if result.returncode != 0 or TIMING_DONE not in text or re.search(r"^Error", text, re.M):
        raise FlowError(f"OpenSTA at {corner} stopped (exit {result.returncode}), see {folder}/sta_{corner}.log")

    # the tree builder's dummy loads drive no net, so they have nothing to annotate
    missing = unannotated(read(folder / f"annotation_{corner}.rpt"), f"annotation at {corner}")
    missing -= set(read(folder / f"open_outputs_{corner}.txt").split())
    if missing:
        raise FlowError(f"{len(missing)} drivers at {corner} have no routed parasitics, first {sorted(missing)[0]}")
    return {f"setup_slack_{corner}_ns": worst_slack(read(folder / f"setup_{corner}.rpt"), f"setup at {corner}"),
            f"hold_slack_{corner}_ns": worst_slack(read(folder / f"hold_{corner}.rpt"), f"hold at {corner}")}


def run(folder, flow=True):
    orfs = folder / "orfs"
    if flow:
        orfs = prepare(folder)
        run_flow(orfs, folder / "flow.log")
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"

    figures = {}
    for corner in CORNER_LIBS:
        figures.update(time_corner(corner, results, folder))
    route_log = logs / "5_2_route.log"
    figures["route_violations"] = route_violations(read(route_log), str(route_log))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim logic through the OpenROAD flow, timed at the slow and fast corners")
    parser.add_argument("--out", type=Path, default=ROOT / "build/flow", help="build folder")
    parser.add_argument("--timing-only", action="store_true", help="time the last routed result again")
    args = parser.parse_args(argv)
    try:
        figures = run(args.out.resolve(), flow=not args.timing_only)
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
