#!/usr/bin/env python3
"""Datasheet of the vecmod macro from one sign-off run: doc/datasheet.rst and its plots."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import phase, tone, trimfit, wave  # noqa: E402
from trim_bench import OTHER_WORD  # noqa: E402
from wake_bench import FREQUENCY as WAKE_FREQUENCY, RELEASE as WAKE_RELEASE, settled as wake_settled  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typ_1p20V_27C", "slow_1p08V_m40C", "slow_1p08V_85C", "fast_1p32V_m40C"]
COLOURS = {"typ_1p20V_27C": "#000000", "slow_1p08V_m40C": "#0050c0", "slow_1p08V_85C": "#c03000",
           "fast_1p32V_m40C": "#008040"}
MID_WORD = trimfit.MID_WORD
BAND_HZ = (26.5e9, 29.5e9)
S11_PLOT_HZ = (20e9, 40e9)
STABILITY_RUNS = 33  # 32 states, then standby
WAKE_FLOOR_DB = -20  # phase of a tone this far under its final value is noise
DRAWN = ("vga", "dac4")
PLOT_DPI = 100
PLOT_WIDTH_IN = 8.0  # 800 px
PLOT_MAX_BYTES = 100_000
NO_CORNER_BENCHES = {"logic": "model", "flow": "flow"}
STATUS_WORDS = (("not measured", "no figure"), ("met", "met"), ("missed", "missed"), ("measured", "reported"))
STATUS_RANK = ("missed", "met", "reported", "no figure")  # worst first


class InputError(Exception):
    pass


# READERS
def need(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    return path


def read_numbers(path, width):
    """Rows of whitespace-separated numbers, exactly width on every line."""
    rows = []
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: expected {width} numbers, found {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: empty")
    return np.array(rows)


def read_states(path):
    """The 32 complex state gains of a states file (state, re, im)."""
    data = read_numbers(path, 3)
    if data.shape[0] != phase.STATES or list(data[:, 0]) != list(range(phase.STATES)):
        raise InputError(f"{path}: expected states 0 to 31 in order")
    gains = data[:, 1] + 1j * data[:, 2]
    if np.any(gains == 0):
        raise InputError(f"{path}: a state gain is zero")
    return gains


def read_s21(path):
    """S21 of the 32 states against frequency, as (frequencies, gains[state, frequency])."""
    data = read_numbers(path, 4)
    states = data[:, 0].astype(int)
    frequencies = np.unique(data[:, 1])
    if data.shape[0] != phase.STATES * frequencies.size or np.any(data[:, 0] != states):
        raise InputError(f"{path}: expected every one of 32 states at each frequency")
    gains = np.zeros((phase.STATES, frequencies.size), dtype=complex)
    filled = np.zeros(gains.shape, dtype=bool)
    for state, hertz, real, imaginary in data:
        column = int(np.searchsorted(frequencies, hertz))
        if not 0 <= state < phase.STATES or filled[int(state), column]:
            raise InputError(f"{path}: state {int(state)} at {hertz:g} Hz is repeated or out of range")
        gains[int(state), column] = complex(real, imaginary)
        filled[int(state), column] = True
    if not filled.all() or np.any(gains == 0):
        raise InputError(f"{path}: a state is missing or zero at some frequency")
    return frequencies, gains


def read_printed(path):
    """Lines 'name = number' of a bench log."""
    printed = {}
    for line in need(path).read_text().splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            try:
                printed[found[1]] = float(found[2])
            except ValueError:
                raise InputError(f"{path}: {line.strip()!r} is not a number") from None
    return printed


def read_config(paths):
    """Rows (name, about, bench) and corners of the configurations, with their included limits."""
    rows, corners, benches = {}, {}, {}
    for path in paths:
        path = need(path)
        layers = [tomllib.loads(path.read_text())]
        if "include" in layers[0]:
            layers.insert(0, tomllib.loads(need(path.parent.parent / layers[0]["include"]).read_text()))
        for layer in layers:
            for corner in layer.get("corner", []):
                corners[corner["name"]] = corner
            for bench in layer.get("bench", []):
                benches[bench["name"]] = bench
            for spec in layer.get("spec", []):
                rows[spec["name"]] = spec
    for name, spec in rows.items():
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            raise InputError(f"row {name}: bench {bench} is not configured")
        spec["bench"] = benches[bench]
    return rows, corners


def read_values(path):
    """Figures of values.csv as {row: {where: value}}, with each row's unit."""
    figures, units = {}, {}
    with need(path).open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: header is not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, 2):
            try:
                name, where, text, unit, _ = fields
                value = float(text)
            except ValueError:
                raise InputError(f"{path}:{number}: garbled line {','.join(fields)!r}") from None
            if not math.isfinite(value) or where.split()[0] not in CORNERS:
                raise InputError(f"{path}:{number}: garbled line {','.join(fields)!r}")
            figures.setdefault(name, {})[where] = value
            units[name] = unit
    return figures, units


def read_table(path):
    """Rows of table.md by their description."""
    lines = [line for line in need(path).read_text().splitlines() if line.strip()]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if not lines or [cell.strip() for cell in lines[0].strip("|").split("|")] != header:
        raise InputError(f"{path}: header is not {' | '.join(header)}")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise InputError(f"{path}:{number}: garbled line {line.strip()!r}")
        table[cells[0]] = dict(zip(header, cells))
    return table


def read_pending(path):
    reasons = {}
    for line in need(path).read_text().splitlines():
        found = re.match(r"^\w+:spec:(\w+)\s+(.+)$", line)
        if found:
            reasons[found[1]] = found[2].strip()
    return reasons


class Run:
    """A sign-off run folder: its report, its spec tables and its bench folders."""

    def __init__(self, folder, name, report=True):
        self.folder = Path(folder)
        self.name = name
        self.report = self.read_report() if report else None
        self.figures, self.units = read_values(self.folder / "spec/values.csv")
        self.table = read_table(self.folder / "spec/table.md")
        netlists = self.folder / "netlists"
        spice = sorted(netlists.glob("*.spice")) if netlists.is_dir() else []
        self.extracted = [path.stem for path in spice if not path.stem.endswith(".schematic")] if spice else None

    def read_report(self):
        path = need(self.folder / "report.json")
        try:
            report = json.loads(path.read_text())
            report["verdict"], report["checks"]["spec"]["items"]
        except (ValueError, KeyError, TypeError):
            raise InputError(f"{path}: not a sign-off report") from None
        return report

    def bench(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        return folder if folder.is_dir() else None

    def pending(self, name):
        for item in self.report["checks"]["spec"]["items"] if self.report else []:
            if item.get("name") == name:
                return item.get("pending") or item.get("text")
        return None


def bench_folder(runs, bench, corner):
    """The folder of a bench at a corner, from the last run that has it."""
    for run in reversed(runs):
        folder = run.bench(bench, corner)
        if folder:
            return run, folder
    return None, None


# FIGURES FOR THE PLOTS
def trimmed_states(folder):
    """States before trim and at the search's word, or None after trim when the bench printed no word."""
    before = read_states(folder / "states.txt")
    printed = read_printed(folder / "command.log")
    if "balance_word" not in printed:
        return before, None, None
    word = int(printed["balance_word"])
    if word == MID_WORD:
        after = before
    elif word == OTHER_WORD:
        after = read_states(folder / "states_word0.txt")
    else:
        after = read_states(folder / "states_trimmed.txt")
    return before, after, word


def polar_points(gains):
    """Angle (rad) and magnitude of each state gain."""
    gains = np.asarray(gains, dtype=complex)
    return np.angle(gains), np.abs(gains)


def error_against_frequency(path):
    """RMS phase (deg) and gain (dB) error over the 32 states at each frequency of an s21 file."""
    frequencies, gains = read_s21(path)
    phase_rms = np.array([phase.phase_rms_deg(gains[:, column]) for column in range(frequencies.size)])
    gain_rms = np.array([phase.gain_rms_db(gains[:, column]) for column in range(frequencies.size)])
    return frequencies, phase_rms, gain_rms


def s11_sweeps(path):
    """Worst S11 (dB) over the 32 states and S11 in standby against frequency, from stability forward.txt."""
    try:
        data = wave.read_wrdata(need(path), ["s11", "s21"], complex_values=True)
    except ValueError as error:
        raise InputError(str(error)) from None
    if data["x"].size % STABILITY_RUNS:
        raise InputError(f"{path}: {data['x'].size} points are not {STABILITY_RUNS} equal sweeps")
    frequency = data["x"].reshape(STABILITY_RUNS, -1)
    if np.any(frequency != frequency[0]):
        raise InputError(f"{path}: the sweeps differ in frequency")
    s11_db = 20 * np.log10(np.abs(data["s11"].reshape(STABILITY_RUNS, -1)))
    return frequency[0], s11_db[:-1].max(axis=0), s11_db[-1]


def wake_envelope(folder):
    """The slowest state's tone after STBY falls, relative to its settled response, in dB and deg, and its
    wake time (None if it ends the record outside the bounds)."""
    printed = read_printed(folder / "command.log")
    states = [int(name[16:-4]) for name in printed if re.fullmatch(r"error_20ns_state\d+_deg", name)]
    times = {state: printed.get(f"wake_state{state}_ns") for state in states}
    if not states or "wake_ns" not in printed:
        raise InputError(f"{folder / 'command.log'}: no wake figures")
    if None not in times.values() and max(times.values()) != printed["wake_ns"]:
        raise InputError(f"{folder / 'command.log'}: no state's wake time sets wake_ns")
    unsettled = [state for state, time in times.items() if time is None]
    if unsettled:
        state = max(unsettled, key=lambda state: abs(printed[f"error_20ns_state{state}_deg"]))
    else:
        state = max(times, key=times.get)
    try:
        data = wave.read_wrdata(need(folder / f"wake_{state}_settled.txt"), ["out"])
        final, _ = wake_settled(data["x"], data["out"])
        data = wave.read_wrdata(need(folder / f"wake_{state}.txt"), ["out"])
        centres, phasor = tone.demodulate(data["x"], data["out"], WAKE_FREQUENCY)
    except ValueError as error:
        raise InputError(f"{folder}: wake records of state {state}: {error}") from None
    ratio = phasor / final
    with np.errstate(divide="ignore"):
        amplitude_db = 20 * np.log10(np.abs(ratio))
    phase_deg = np.where(amplitude_db > WAKE_FLOOR_DB, np.angle(ratio, deg=True), np.nan)
    keep = centres >= WAKE_RELEASE - 0.5e-9
    return state, times[state], centres[keep] - WAKE_RELEASE, amplitude_db[keep], phase_deg[keep]


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    from io import BytesIO
    from PIL import Image

    # a palette of 64 colours keeps every plot well under the size limit
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = BytesIO()
    figure.savefig(buffer, dpi=PLOT_DPI, format="png")
    pyplot().close(figure)
    image = Image.open(buffer).convert("RGB").convert("P", palette=Image.Palette.ADAPTIVE, colors=64)
    image.save(path, optimize=True)
    if path.stat().st_size > PLOT_MAX_BYTES:
        raise InputError(f"{path}: {path.stat().st_size} bytes, over {PLOT_MAX_BYTES}")


def plot_polar(states, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(PLOT_WIDTH_IN, 7.2), subplot_kw={"projection": "polar"})
    for axis, corner in zip(axes.flat, CORNERS):
        axis.set_title(corner)
        axis.set_rlabel_position(100)
        if corner not in states:
            axis.text(0, 0, "no trim bench", ha="center", va="center")
            axis.set_yticklabels([])
            continue
        before, after, word = states[corner]
        angle, magnitude = polar_points(np.append(before, before[0]))
        axis.plot(angle, magnitude, color="0.6", marker="o", markersize=3, markerfacecolor="none",
                  label=f"before trim (word {MID_WORD})")
        if after is not None:
            angle, magnitude = polar_points(np.append(after, after[0]))
            axis.plot(angle, magnitude, color=COLOURS[corner], marker="o", markersize=2.5,
                      label=f"after trim (word {word})")
        zero_angle, zero_magnitude = polar_points(before[:1])
        axis.annotate("0", (zero_angle[0], zero_magnitude[0]), textcoords="offset points", xytext=(4, 4))
        axis.legend(loc="lower left", bbox_to_anchor=(-0.25, -0.18), frameon=False)
    figure.suptitle("S21 of the 32 states at 28 GHz (linear magnitude)")
    figure.tight_layout()
    save(figure, path)


def plot_errors(errors, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(PLOT_WIDTH_IN, 5.0), sharex=True)
    for corner, (frequencies, phase_rms, gain_rms) in errors.items():
        top.plot(frequencies / 1e9, phase_rms, marker="o", markersize=3, color=COLOURS[corner], label=corner)
        bottom.plot(frequencies / 1e9, gain_rms, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    top.set_ylabel("RMS phase error (deg)")
    bottom.set_ylabel("RMS gain error (dB)")
    bottom.set_xlabel("frequency (GHz)")
    for axis in (top, bottom):
        axis.set_ylim(bottom=0)
        axis.grid(True, color="0.85")
    top.legend(frameon=False)
    top.set_title(f"32 states at balance word {MID_WORD}, before trim")
    figure.tight_layout()
    save(figure, path)


def plot_s11(sweeps, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(PLOT_WIDTH_IN, 4.0))
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.92")
    for corner, (frequency, active, standby) in sweeps.items():
        shown = (frequency >= S11_PLOT_HZ[0]) & (frequency <= S11_PLOT_HZ[1])
        axis.plot(frequency[shown] / 1e9, active[shown], color=COLOURS[corner], label=f"{corner}, active")
        axis.plot(frequency[shown] / 1e9, standby[shown], color=COLOURS[corner], linestyle="--",
                  label=f"{corner}, standby")
    axis.axhline(-8, color="0.4", linewidth=0.8, linestyle=":")
    axis.set_ylim(top=-5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("Input match, worst of the 32 states (active) and standby")
    axis.grid(True, color="0.85")
    axis.legend(frameon=False, ncol=2)
    figure.tight_layout()
    save(figure, path)


def plot_wake(envelopes, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(PLOT_WIDTH_IN, 5.0), sharex=True)
    for corner, (state, wake_ns, time, amplitude_db, phase_deg) in envelopes.items():
        label = f"{corner}, state {state}, " + (f"{wake_ns:g} ns" if wake_ns is not None else "not within the record")
        top.plot(time * 1e9, amplitude_db, color=COLOURS[corner], label=label)
        bottom.plot(time * 1e9, phase_deg, color=COLOURS[corner], label=label)
    for axis, bound, name in ((top, 0.5, "amplitude from final (dB)"), (bottom, 2.0, "phase from final (deg)")):
        axis.axhspan(-bound, bound, color="0.92")
        axis.set_ylabel(name)
        axis.grid(True, color="0.85")
    top.set_ylim(-6, 3)
    bottom.set_xlim(-0.5, 26)
    bottom.set_ylim(-20, 20)
    bottom.set_xlabel("time after STBY falls (ns)")
    top.legend(frameon=False)
    top.set_title("28 GHz output after standby, slowest state of each corner")
    figure.tight_layout()
    save(figure, path)


SNAPSHOT = Path(__file__).resolve().parent.parent / "layout/snapshot.py"


def plot_layout(gds, path):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise InputError("PYTHON_EXE is not set: it names the Python with the klayout module")
    path.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([python, str(SNAPSHOT)], capture_output=True, text=True, timeout=300,
                            env={**os.environ, "GDS_IN": str(gds), "PNG_OUT": str(path), "PNG_WIDTH": "800"})
    if result.returncode != 0 or not path.is_file():
        raise InputError(f"{gds}: KLayout did not draw it\n{result.stderr}")
    if path.stat().st_size > PLOT_MAX_BYTES:
        raise InputError(f"{path}: {path.stat().st_size} bytes, over {PLOT_MAX_BYTES}")
    width, height = (float(value) for value in result.stdout.split()[-2:])
    return width, height


def check_gds(run, gds):
    """The drawn cell's GDS must be the one the run simulated."""
    recorded = run.report.get("inputs", {}).get(f"build/gds/{gds.name}")
    if recorded is None:
        raise InputError(f"{run.folder / 'report.json'}: no hash of build/gds/{gds.name}")
    if hashlib.sha256(need(gds).read_bytes()).hexdigest() != recorded:
        raise InputError(f"{gds}: differs from the GDS that the run simulated")


# DOCUMENT
def number(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def status(text, path):
    for start, word in STATUS_WORDS:
        if text.startswith(start):
            return word + (", stretch" if "(stretch)" in text else "")
    raise InputError(f"{path}: status {text!r} is not known")


DRAWN_CELLS = {"vga", "dac4"}  # simulated from their extracted layout


def source(spec, extracted):
    bench = spec["bench"]
    if bench["name"] in NO_CORNER_BENCHES:
        return NO_CORNER_BENCHES[bench["name"]]
    cells = bench.get("cell")
    if "blocks/" in bench.get("deck", "") or not extracted:
        return "schematic"
    if isinstance(cells, list) and not set(cells) & DRAWN_CELLS:
        return "schematic"
    return "extracted layout"


def spec_rows(runs, config_rows, pending):
    """Every row of the runs' tables with its figures, merging each mismatch row into its base row."""
    by_about = {spec["about"]: name for name, spec in config_rows.items()}
    rows = {}
    names = list(dict.fromkeys(run.name for run in runs))
    for run in runs:
        mark = names.index(run.name)
        for about, cells in run.table.items():
            name = by_about.get(about)
            if name is None:
                raise InputError(f"{run.folder / 'spec/table.md'}: row {about!r} is in no configuration given")
            figures = run.figures.get(name, {})
            if cells["Worst"] and figures and not any(math.isclose(float(cells["Worst"]), value, rel_tol=1e-3,
                                                                   abs_tol=1e-3) for value in figures.values()):
                raise InputError(f"{run.folder / 'spec'}: {name} worst {cells['Worst']} is not in values.csv")
            row = rows.setdefault(name, {"name": name, "spec": config_rows[name], "figures": {}, "marks": {},
                                         "statuses": {}})
            if figures or "cells" not in row:
                row["cells"] = cells
            row["statuses"][mark] = status(cells["Status"], run.folder / "spec/table.md")
            row["figures"].update(figures)
            row["marks"].update({where: mark for where in figures})
            if figures or "extracted" not in row:
                row["extracted"] = runs[0].extracted if run.extracted is None else run.extracted
            if not figures:
                row["reason"] = row.get("reason") or pending.get(name) or run.pending(name)
            row["open"] = row.get("open") or pending.get(name)
    # a run whose figures were all replaced no longer sets the status
    for row in rows.values():
        marks = set(row["marks"].values()) or set(row["statuses"])
        words = [word for mark, word in row["statuses"].items() if mark in marks]
        row["status"] = min(words, key=lambda word: STATUS_RANK.index(word.split(",")[0]))
        corners = row["spec"].get("corners", CORNERS)
        measured = {where.split()[0] for where in row["figures"] if "sample" not in where}
        row["missing"] = [] if row["spec"].get("samples") else [corner for corner in corners if corner not in measured]
        if row["figures"] and row["missing"]:
            row["status"] += f", {len(corners) - len(row['missing'])} of {len(corners)} corners"
        if (row["missing"] or not row["figures"]) and not row.get("reason"):
            row["reason"] = "the runs gave no figure there, and no open item names a reason"
            print(f"datasheet: row {row['name']} lacks a figure and has no open item", file=sys.stderr)
    for name in list(rows):
        base = name.removesuffix("_mismatch")
        if name != base and base in rows:
            rows[base]["samples"] = rows.pop(name)
    return list(rows.values())


def english(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def samples_cell(samples):
    if samples is None:
        return ""
    if not samples["figures"]:
        return "no figure"
    cells = samples["cells"]
    if cells["Limit"] == "no limit":
        return f"{number(float(cells['Least']))} to {number(float(cells['Greatest']))}"
    where = cells["Where"].split("sample")[-1].strip()
    return f"{number(float(cells['Worst']))} (sample {where})"


def rst_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


PORTS = [
    ("RFIN", "input", "RF, 0 V DC", "50 ohm RF input, held at VSS in DC by the common-base emitter choke"),
    ("RFOUT", "output", "RF, AC-coupled", "50 ohm RF output"),
    ("VDD", "supply", "1.08 to 1.32 V", "supply of every block and of the logic"),
    ("VSS", "supply", "0 V", "ground"),
    ("IREF", "input", "50 uA into the pin", "reference current of the bias cell"),
    ("STBY", "input", "CMOS, VDD", "asserted high for standby between TDD slots"),
    ("PHASE[4:0]", "input", "CMOS, VDD", "phase word, state k lags state 0 by k x 11.25 deg"),
    ("BAL[4:0]", "input", "CMOS, VDD", "I/Q balance word on the Q unit current, from the trim logic or the tester"),
    ("DET_EN, SAMPLE, STROBE", "input", "CMOS, VDD", "detector enable, sample switch and comparator strobe"),
    ("CMP_OUT", "output", "CMOS, VDD", "comparator decision of the trim"),
]
LOGIC_PORTS = [
    ("CLK", "input", "CMOS, VDD", "trim clock, 20 MHz"),
    ("RST_N", "input", "CMOS, VDD", "asynchronous reset, active low"),
    ("TRIM_START", "input", "CMOS, VDD", "a rising edge starts the search"),
    ("TRIM_DONE, TRIM_OK", "output", "CMOS, VDD", "search finished, and its word usable"),
    ("BAL[4:0]", "output", "CMOS, VDD", "balance word in use, to the bias cell"),
    ("BAL_IN[4:0], BAL_WR", "input", "CMOS, VDD", "loads a stored balance word without a search"),
]


def write_document(path, runs, rows, corners, plots, layouts):
    main = runs[0]
    extracted = main.extracted or []
    lines = ["vecmod datasheet", "================", "",
             "vecmod is a 28 GHz 5-bit vector-modulator phase shifter, a hard macro on IHP SG13G2 for one "
             "element of a TDD phased array. An active balun splits the input, two sign-select weighting VGAs "
             "with 4-bit PMOS current DACs weight the I and Q vectors, and a lumped quadrature hybrid adds "
             "them. A common-emitter buffer drives 50 ohm. The bias cell holds the standby switch and a 5-bit "
             "I/Q balance DAC on the Q unit current, which a detector, a comparator and the trim logic set "
             "once in production.", "",
             f"The figures come from {'one' if len(runs) == 1 else 'the'} sign-off run, the {main.name}, "
             f"which ended in ``SIGNOFF {main.report['verdict']}``."]
    names = list(dict.fromkeys(run.name for run in runs))
    for mark, name in enumerate(names[1:], 1):
        benches = sorted({folder.name for run in runs if run.name == name
                          for folder in (run.folder / "spec").iterdir() if folder.is_dir()})
        lines[-1] += (f" Figures marked ({mark}) and the plots of the {english(f'``{bench}``' for bench in benches)} "
                      f"{'testbenches' if len(benches) > 1 else 'testbench'} come instead from the {name}, "
                      "at the corners they ran.")
    lines += ["", "Ports", "-----", "",
              "The macro's pins are those of the transistor level, ``vecmod_core``.", ""]
    lines += rst_table(["Pin", "Direction", "Level", "Function"], PORTS, [20, 10, 18, 52])
    lines += ["The trim logic (``vecmod_logic``) adds these pins and drives BAL[4:0] itself.", ""]
    lines += rst_table(["Pin", "Direction", "Level", "Function"], LOGIC_PORTS, [20, 10, 18, 52])

    lines += ["Operating conditions", "--------------------", "",
              "The macro runs from 1.08 V to 1.32 V and from -40 C to 85 C. It is signed off at four corners.", ""]
    corner_rows = []
    for name in CORNERS:
        corner = corners.get(name)
        if corner is None:
            raise InputError(f"corner {name} is in no configuration given")
        passives = corner.get("res", "typical")
        corner_rows.append([f"``{name}``", corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                            passives])
    lines += rst_table(["Corner", "MOS", "Supply", "Temperature", "res, cap, hbt"], corner_rows, [30, 10, 15, 15, 30])

    lines += ["Results", "-------", ""]
    cells = english(f"``{cell}``" for cell in extracted) or "no cell"
    lines += [f"The macro testbenches simulate {cells} from their extracted layout and every other cell from its "
              "schematic. The logic rows come from the real-number model in Icarus and the timing rows from the "
              "OpenROAD flow. The samples column gives the worst of the eight mismatch samples at "
              "``typ_1p20V_27C``, or their range for a row without a limit. Each RMS phase error is taken about "
              "the average error of the 32 states, so a constant insertion phase is not counted.", ""]
    header = ["Row", "Limit", *[f"``{corner}``" for corner in CORNERS], "Samples", "Status", "Source"]
    table, missing, missed = [], [], []
    for row in rows:
        spec, unit = row["spec"], row["cells"]["Unit"]
        title = f"{spec['about']} (``{row['name']}``{', ' + unit if unit else ''})"
        values = []
        for corner in CORNERS:
            found = [number(value) + (f" ({row['marks'][where]})" if row["marks"][where] else "")
                     for where, value in row["figures"].items() if where.split()[0] == corner and "sample" not in where]
            if corner not in spec.get("corners", CORNERS):
                found = found or ["–"]
            values.append(", ".join(found) or "none")
        samples = row.get("samples")
        state = row["status"]
        if samples and samples["status"] != state:
            state += f", samples {samples['status']}"
        table.append([title, row["cells"]["Limit"], *values, samples_cell(samples), state,
                      source(spec, row["extracted"])])
        for part in (row, samples):
            if part and part["figures"] and part["missing"]:
                missing.append((f"``{part['name']}`` at {english(f'``{corner}``' for corner in part['missing'])}",
                                part["reason"]))
            elif part and not part["figures"]:
                missing.append((f"``{part['name']}``", part["reason"]))
            if part and part["figures"] and part["status"].split(",")[0] == "missed" and "stretch" not in part["status"]:
                missed.append((f"``{part['name']}``", part["open"] or "no open item names this row"))
    lines += rst_table(header, table, [30, 8, 8, 8, 8, 8, 10, 10, 10])
    lines += ["A dash marks a corner at which the row is not run.", ""]
    if any("temp=" in where for row in rows for where in row["figures"]):
        lines += ["The standby current is measured at 85 C at every corner's process and supply.", ""]
    if missing:
        lines += ["The rows below have no figure, for the reason that the open items give:", ""]
        lines += [f"- {name}: {reason}" for name, reason in missing] + [""]
    if missed:
        lines += ["The rows below are missed, as their open items say:", ""]
        lines += [f"- {name}: {reason}" for name, reason in missed] + [""]

    lines += ["Plots", "-----", ""]
    for title, text, name in plots:
        lines += [title, "~" * len(title), "", text, ""] + ([f".. image:: plots/{name}", ""] if name else [])
    if layouts:
        sizes = english(f"``{cell}`` {width:.1f} um by {height:.1f} um" for cell, (width, height), _ in layouts)
        lines += ["Layout", "~~~~~~", "",
                  f"The drawn cells of the run measure {sizes}. Activ is shown green, GatPoly red, Metal1 blue, "
                  "Metal2 orange, Metal3 cyan and MIM brown, with NWell and pSD hatched.", ""]
        lines += [line for _, _, name in layouts for line in (f".. image:: plots/{name}", "")]
    wrapped = []
    for line in lines:
        if line.startswith("- "):
            wrapped += textwrap.wrap(line, 100, subsequent_indent="  ", break_on_hyphens=False)
        elif line and not line.startswith((" ", ".")):
            wrapped += textwrap.wrap(line, 100, break_on_hyphens=False)
        else:
            wrapped.append(line)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(wrapped).rstrip() + "\n")


def make_plots(runs, plots_folder):
    plots = []

    # STATES BEFORE AND AFTER TRIM
    states, after_missing = {}, []
    for corner in CORNERS:
        _, folder = bench_folder(runs, "trim", corner)
        if folder:
            states[corner] = trimmed_states(folder)
            if states[corner][1] is None:
                after_missing.append(corner)
    if states:
        plot_polar(states, plots_folder / "polar_states.png")
        text = ("The 32 states at 28 GHz from the trim testbench, at the mid balance word and at the word "
                "that the trim logic's search returned.")
        if after_missing == list(states):
            text += " The trim testbench of this run printed no searched word, so only the untrimmed states are shown."
        elif after_missing:
            text += (" The runs at " + english(f"``{corner}``" for corner in after_missing)
                     + " printed no searched word, so only the untrimmed states are shown there.")
        plots.append(("States before and after trim", text, "polar_states.png"))

    # ERROR AGAINST FREQUENCY
    errors = {}
    for corner in CORNERS:
        _, folder = bench_folder(runs, "match", corner)
        if folder and (folder / "s21.txt").is_file():
            errors[corner] = error_against_frequency(folder / "s21.txt")
    if errors:
        plot_errors(errors, plots_folder / "error_frequency.png")
        text = ("RMS phase and gain error over the 32 states from 26.5 to 29.5 GHz in the match testbench, at the "
                f"mid balance word (untrimmed), at {', '.join(f'``{corner}``' for corner in errors)}.")
        plots.append(("Error against frequency", text, "error_frequency.png"))
    else:
        plots.append(("Error against frequency", "The match testbench of this run kept no S21 against frequency, "
                      "so the error against frequency is not plotted.", None))

    # INPUT MATCH
    sweeps = {}
    for corner in CORNERS:
        _, folder = bench_folder(runs, "stability", corner)
        if folder:
            sweeps[corner] = s11_sweeps(folder / "forward.txt")
    if sweeps:
        plot_s11(sweeps, plots_folder / "s11.png")
        text = ("The match testbench keeps only the worst S11 in the band (grey), so the curves come from the "
                "S-parameter sweeps of the stability testbench with 50 ohm ports, as the worst of the 32 states "
                "and in standby.")
        plots.append(("Input match", text, "s11.png"))

    # WAKE-UP
    envelopes = {}
    for corner in CORNERS:
        _, folder = bench_folder(runs, "wake", corner)
        if folder:
            envelopes[corner] = wake_envelope(folder)
    if envelopes:
        plot_wake(envelopes, plots_folder / "wake.png")
        text = ("The 28 GHz output after STBY falls, demodulated over two periods and referred to the same state "
                "held active from its operating point, for the state that woke last at each corner, or that was "
                "furthest off 20 ns after STBY where some state did not wake within the record. The grey bands are "
                "0.5 dB and 2 deg.")
        plots.append(("Wake-up", text, "wake.png"))
    return plots


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, for example build/signoff/vecmod")
    parser.add_argument("--run-name", required=True, help="the run as the datasheet names it")
    parser.add_argument("--extra", nargs=2, action="append", default=[], metavar=("FOLDER", "NAME"),
                        help="a later run whose figures and testbench folders replace the main run's")
    parser.add_argument("--config", type=Path, action="append", help="sign-off configuration (repeatable)")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--gds", type=Path, help="folder of the drawn cells' GDS (default: the run's build/gds)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.rst")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--no-layout", action="store_true", help="leave out the layout plots")
    args = parser.parse_args(argv)

    try:
        if not args.run_name.strip():
            raise InputError("the run name is empty")
        runs = [Run(args.run, args.run_name), *(Run(folder, name, report=False) for folder, name in args.extra)]
        config_rows, corners = read_config(args.config or [ROOT / "signoff/vecmod.toml"])
        rows = spec_rows(runs, config_rows, read_pending(args.pending))
        plots = make_plots(runs, args.plots)
        layouts = []
        if not args.no_layout:
            gds_folder = args.gds or args.run.resolve().parent.parent / "gds"
            for cell in DRAWN:
                gds = gds_folder / f"{cell}.gds"
                check_gds(runs[0], gds)
                layouts.append((cell, plot_layout(gds, args.plots / f"layout_{cell}.png"), f"layout_{cell}.png"))
        write_document(args.out, runs, rows, corners, plots, layouts)
    except InputError as error:
        raise SystemExit(f"datasheet: {error}") from None
    drawn = len([plot for plot in plots if plot[2]]) + len(layouts)
    print(f"datasheet: wrote {args.out} and {drawn} plots in {args.plots}")


if __name__ == "__main__":
    main()
