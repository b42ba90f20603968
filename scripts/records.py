#!/usr/bin/env python3

import argparse
import csv
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vecmeas import table, trimfit  # noqa: E402
from vecmeas.phase import STATES  # noqa: E402
import trim_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/records"
TYPICAL = ROOT / "model/params_typ.txt"
LIMITS = ROOT / "signoff/vecmod.limits.toml"
TIMEOUT_S = 120

# frequency record
SWEEP_FILE = "gainlaw_frequency.txt"
SWEEP_POINTS = 7
TRIM_HZ = 28e9
PATHS = ("i", "q")

# Mismatch spreads. The imbalance sigma is the RMS about zero of the eight samples at typical in the
# README, because the typical law already holds the nominal imbalance. The offset sigma puts the
# 3 mV budget of the second review (S3) at three sigma. The detector slope spans the least of the
# seven crossings (20.7 mV/dB) to the transistors' typical slope in the decision testbench (34 mV/dB).
IQ_SAMPLES_DB = (0.10, -0.47, -0.31, -0.35, -0.54, -0.49, 0.73, -0.03)
OFFSET_BUDGET_V = 3e-3
SLOPE_RANGE_V_PER_DB = (0.0207, 0.034)

# offset record
OFFSET_STEPS_MV = range(-10, 11)

QUANTILES = (0.0, 0.1, 0.5, 0.9, 0.99, 1.0)


# PARAMETER FILES
KEY = re.compile(r"^(\s*)([A-Za-z_]\w*)(\s*=\s*)(\S+)(\s*)$")


def write_parameters(path, overrides, base=TYPICAL):
    """The base parameter file with the values of some of its keys replaced."""
    lines, found = [], set()
    for line in Path(base).read_text().splitlines():
        match = KEY.match(line)
        if match and match[2] in overrides:
            line = f"{match[1]}{match[2]}{match[3]}{overrides[match[2]]}"
            found.add(match[2])
        lines.append(line)
    missing = sorted(set(overrides) - found)
    if missing:
        raise ValueError(f"{base} has no {', '.join(missing)}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def phase_limit_deg():
    limits = tomllib.loads(LIMITS.read_text())
    rows = [row for row in limits.get("spec", []) if row["name"] == "phase_rms"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{LIMITS}: no single phase_rms row with a max")
    return float(rows[0]["max"])


# MODEL RUNS
def model_binary():
    """The model alone, which prints its states at +report_word and stops."""
    source = ROOT / "model/vecmod_model.sv"
    digest = hashlib.sha256(source.read_bytes() + (ROOT / "rtl/phase_table.svh").read_bytes())
    binary = OUT / f"model_{digest.hexdigest()[:16]}"
    if binary.exists():
        return binary
    binary.parent.mkdir(parents=True, exist_ok=True)
    scratch = binary.with_name(f"{binary.name}.{os.getpid()}")
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "vecmod_model", "-o", str(scratch),
                             str(source)], capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not scratch.exists():
        raise SystemExit(f"the model does not compile:\n{result.stdout}{result.stderr}")
    os.replace(scratch, binary)
    return binary


def run_vvp(binary, arguments, log=None):
    if not shutil.which("vvp"):
        raise SystemExit("vvp is not on PATH")
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=ROOT, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    text = result.stdout + result.stderr
    if log:
        Path(log).write_text(text)
    if result.returncode != 0 or "model error" in text or "VVP ERROR" in text:
        raise SystemExit(f"vvp stopped (exit {result.returncode}) with {' '.join(arguments)}:\n{text[-2000:]}")
    return text


def read_report(text, word):
    """Every state's errors and their RMS, as the model prints them at a word."""
    report = trimfit.model_errors(text, word)
    report["phase_rms_deg"] = trimfit.figure(text, f"model_phase_rms_deg_word{word}")
    report["gain_rms_db"] = trimfit.figure(text, f"model_gain_rms_db_word{word}")
    return report


def model_report(params, word, log=None):
    return read_report(run_vvp(model_binary(), [f"+params={params}", f"+report_word={word}"], log), word)


def search(params, log=None):
    """One search of the trim logic on the model, with the model's figures at mid word and at its word."""
    text = run_vvp(trim_bench.search_binary(), [f"+params={params}", f"+untrimmed_word={trimfit.MID_WORD}"], log)
    if "$finish called" not in text:
        raise ValueError(f"the search testbench did not finish with {params}")
    result = trimfit.read_search(text)
    result["first_code"] = trimfit.figure(text, "first_code", int)
    result["last_code"] = trimfit.figure(text, "last_code", int)
    return result


# FIGURES
def worst_index(values):
    """Index of the value of largest magnitude, the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("expected a non-empty row of finite values")
    return int(np.argmax(np.abs(values)))


def worst(values):
    return float(np.asarray(values, dtype=float)[worst_index(values)])


def quantiles(values):
    """Values at QUANTILES, interpolated between ranks, and the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("expected a non-empty row of finite values")
    result = {f"q{round(100 * q):d}": float(np.quantile(values, q)) for q in QUANTILES}
    result["mean"] = float(np.mean(values))
    return result


def rms_about_zero(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("expected finite values")
    return float(np.sqrt(np.mean(values ** 2)))


def law_difference(law, reference):
    """Largest gain and phase difference in dB and deg between two laws of the same rows."""
    if set(law) != set(reference):
        raise ValueError("the two laws hold different rows")
    gain = max(abs(20 * np.log10(abs(law[key]) / abs(reference[key]))) for key in law)
    angle = max(abs(np.angle(law[key] / reference[key], deg=True)) for key in law)
    return float(gain), float(angle)


def draw_mismatch(count, seed):
    """Imbalance (dB), comparator offset (V) and detector slope (V/dB) of each draw."""
    if count < 1:
        raise ValueError("need at least one draw")
    generator = np.random.default_rng(seed)
    imbalance = generator.normal(0.0, rms_about_zero(IQ_SAMPLES_DB), count)
    offset = generator.normal(0.0, OFFSET_BUDGET_V / 3, count)
    slope = generator.uniform(*SLOPE_RANGE_V_PER_DB, count)
    return imbalance, offset, slope


# GAIN LAW AGAINST FREQUENCY
def read_sweep(path):
    """{hertz: {(path, sign, code): S21}} from rows of path, sign, code, hertz, real, imaginary."""
    sweep = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            name, sign, code = fields[0], int(fields[1]), int(fields[2])
            hertz, real, imaginary = (float(value) for value in fields[3:])
        except (ValueError, IndexError):
            raise ValueError(f"{path} line {number}: expected path, sign, code, hertz, real, imaginary") from None
        gain = complex(real, imaginary)
        if (name not in PATHS or sign not in (0, 1) or not 0 <= code < table.CODES or not np.isfinite(gain)
                or gain == 0 or not hertz > 0):
            raise ValueError(f"{path} line {number}: bad row {line.strip()}")
        rows = sweep.setdefault(round(hertz), {})
        if (name, sign, code) in rows:
            raise ValueError(f"{path} line {number}: repeats {name} {sign} {code} at {hertz:g} Hz")
        rows[name, sign, code] = gain
    if len(sweep) != SWEEP_POINTS:
        raise ValueError(f"{path}: {len(sweep)} frequencies, expected {SWEEP_POINTS}")
    for hertz, rows in sweep.items():
        if len(rows) != len(PATHS) * 2 * table.CODES:
            raise ValueError(f"{path}: {len(rows)} of {len(PATHS) * 2 * table.CODES} rows at {hertz:g} Hz")
    if round(TRIM_HZ) not in sweep:
        raise ValueError(f"{path}: no point at {TRIM_HZ:g} Hz")
    return dict(sorted(sweep.items()))


def write_law(path, law, note):
    lines = [f"# {note}", "path,sign,code,gain_db,phase_deg"]
    for name in PATHS:
        for sign in (0, 1):
            for code in range(table.CODES):
                gain = law[name, sign, code]
                lines.append(f"{name},{sign},{code},{20 * np.log10(abs(gain)):.4f},{np.angle(gain, deg=True):.3f}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def label(hertz):
    return f"{hertz / 1e9:.1f}GHz".replace(".", "p")


def write_config(path):
    text = "\n".join(['include = "signoff/vecmod.toml"', 'name = "vecmod_records"', "",
                      "[[bench]]", 'name = "gainlaw_frequency"', 'deck = "benches/gainlaw_frequency.sp"',
                      'post = "python3 scripts/records.py sweep"', ""])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


def print_sweep(path):
    """Figures of the sweep for the signoff run, which also checks that every row is there."""
    sweep = read_sweep(path)
    print(f"sweep_frequencies = {len(sweep)}")
    print(f"sweep_rows = {sum(len(rows) for rows in sweep.values())}")
    for hertz, rows in sweep.items():
        print(f"gain_i_full_db_{label(hertz)} = {20 * np.log10(abs(rows['i', 0, 15])):.4f}")
        print(f"gain_q_full_db_{label(hertz)} = {20 * np.log10(abs(rows['q', 0, 15])):.4f}")
    return 0


def record_frequency(run_folder, out):
    sweep = read_sweep(Path(run_folder) / SWEEP_FILE)
    rows = table.parse_svh((ROOT / "rtl/phase_table.svh").read_text())
    params = {}
    for hertz, law in sweep.items():
        gainlaw = write_law(out / f"gainlaw_{label(hertz)}.csv", law,
                            f"benches/gainlaw_frequency.sp at typ_1p20V_27C, {hertz / 1e9:.1f} GHz")
        params[hertz] = write_parameters(out / f"params_{label(hertz)}.txt", {"gainlaw": gainlaw.resolve()})

    # rows at code 0 sit near -40 dB, so their phase is reported apart from the coded rows'
    typical = trimfit.raw_law(*table.read_laws(ROOT / "rtl/gainlaw_typ.csv"))
    change = law_difference(sweep[round(TRIM_HZ)], typical)
    coded = [key for key in typical if key[2] > 0]
    change_coded = law_difference({key: sweep[round(TRIM_HZ)][key] for key in coded},
                                  {key: typical[key] for key in coded})

    # TRIM AT 28 GHZ ONLY
    trim = search(params[round(TRIM_HZ)], out / "search_28p0GHz.log")
    word = trim["balance_word"]
    words = sorted({trimfit.MID_WORD, word})

    results, state_rows = [], []
    for hertz in sweep:
        law_i, law_q = table.read_laws(out / f"gainlaw_{label(hertz)}.csv")
        quantisation, _ = table.quantisation(rows, law_i, law_q)
        ratio = sweep[hertz]["q", 0, 15] / sweep[hertz]["i", 0, 15]
        row = {"ghz": hertz / 1e9, "iq_imbalance_db": 20 * np.log10(abs(ratio)),
               "quadrature_error_deg": float(np.angle(ratio * 1j, deg=True)), "quantisation_deg": quantisation}
        for at in words:
            report = model_report(params[hertz], at, out / f"model_{label(hertz)}_word{at}.log")
            row[f"phase_rms_deg_word{at}"] = report["phase_rms_deg"]
            row[f"gain_rms_db_word{at}"] = report["gain_rms_db"]
            row[f"phase_worst_deg_word{at}"] = worst(report["phase_error_deg"])
            row[f"gain_worst_db_word{at}"] = worst(report["gain_error_db"])
            for state in range(STATES):
                state_rows.append({"ghz": hertz / 1e9, "word": at, "state": state,
                                   "gain_db": report["gain_db"][state],
                                   "phase_error_deg": report["phase_error_deg"][state],
                                   "gain_error_db": report["gain_error_db"][state]})
        results.append(row)

    write_table(out / "results.csv", results)
    write_table(out / "states.csv", state_rows)
    lines = [f"trim at 28 GHz: balance_word = {word}, trim_ok = {trim['trim_ok']}",
             f"28 GHz law against rtl/gainlaw_typ.csv: {change[0]:.4f} dB, {change[1]:.3f} deg at most, "
             f"{change_coded[0]:.4f} dB, {change_coded[1]:.3f} deg at codes 1 to 15"]
    columns = ["ghz", "iq_imbalance_db", "quadrature_error_deg", "quantisation_deg"] + [f"{name}_word{at}" for at in words
                                             for name in ("phase_rms_deg", "gain_rms_db", "phase_worst_deg",
                                                          "gain_worst_db")]
    lines += format_rows(results, columns)
    return finish(out, lines, trim["trim_ok"] == 1)


# MISMATCH AND OFFSET
def trim_once(params, log):
    """Word, TRIM_OK and the model's RMS errors at mid word and at the word, or the reason the search failed."""
    try:
        result = search(params, log)
    except ValueError as error:
        return {"balance_word": -1, "trim_ok": 0, "failure": str(error).splitlines()[0]}
    word = result["balance_word"]
    return {"balance_word": word, "trim_ok": result["trim_ok"], "failure": "",
            "first_code": result["first_code"], "last_code": result["last_code"],
            "split": abs(result["first_code"] - result["last_code"]),
            "ideal_word": result["model_ideal_word"], "violations": result["model_violations"],
            "phase_rms_untrimmed_deg": result["errors"][trimfit.MID_WORD]["phase_rms_deg"],
            "phase_rms_deg": result["errors"][word]["phase_rms_deg"],
            "gain_rms_db": result["errors"][word]["gain_rms_db"]}


def record_mismatch(count, seed, out):
    imbalance, offset, slope = draw_mismatch(count, seed)
    rows = []
    for draw in range(count):
        values = {"iq_imbalance_db": f"{imbalance[draw]:.5f}", "comparator_offset_v": f"{offset[draw]:.7f}",
                  "detector_slope_v_per_db": f"{slope[draw]:.6f}", "comparator_seed": str(seed * 100000 + draw + 1)}
        params = write_parameters(out / f"draw{draw:04d}/params.txt", values)
        rows.append({"draw": draw, **values, **trim_once(params, out / f"draw{draw:04d}/search.log")})
    write_table(out / "draws.csv", rows)

    figures = summarise_draws(rows, phase_limit_deg())
    lines = [f"draws = {count}, seed = {seed}",
             f"imbalance sigma {rms_about_zero(IQ_SAMPLES_DB):.3f} dB, offset sigma {OFFSET_BUDGET_V / 3 * 1e3:.2f} mV, "
             f"detector slope {SLOPE_RANGE_V_PER_DB[0] * 1e3:.1f} to {SLOPE_RANGE_V_PER_DB[1] * 1e3:.1f} mV/dB",
             *(f"{name} = {figures[name]}" for name in ("trim_ok_low", "search_failed", "phase_rms_over_limit",
                                                        "phase_rms_over_limit_trim_ok", "model_violations")),
             f"phase limit {figures['limit']:g} deg"]
    lines += format_rows(figures["quantiles"],
                         ["draws", "figure", "count", *(f"q{round(100 * q):d}" for q in QUANTILES), "mean"])
    lines += format_rows([{"word_minus_ideal": value, "draws": number} for value, number in figures["word_minus_ideal"]],
                         ["word_minus_ideal", "draws"])
    lines += format_rows([{"split": value, "draws": number} for value, number in figures["split"]], ["split", "draws"])
    row = figures["worst"]
    if row:
        lines.append(f"worst draw {row['draw']}: imbalance {float(row['iq_imbalance_db']):.3f} dB, "
                     f"offset {float(row['comparator_offset_v']) * 1e3:.2f} mV, "
                     f"slope {float(row['detector_slope_v_per_db']) * 1e3:.1f} mV/dB, word {row['balance_word']} "
                     f"against ideal {row['ideal_word']}, {row['phase_rms_deg']:.4f} deg trimmed, "
                     f"{row['phase_rms_untrimmed_deg']:.4f} deg untrimmed")
    for row in [row for row in rows if row["failure"]][:10]:
        lines.append(f"failed draw {row['draw']}: {row['failure']}")
    write_table(out / "summary.csv", figures["quantiles"])
    return finish(out, lines, figures["trim_ok_low"] == 0)


def counted(values):
    return [(value, values.count(value)) for value in sorted(set(values))]


def summarise_draws(rows, limit):
    """Counts, quantiles and the worst draw of a mismatch record's rows."""
    ended = [row for row in rows if not row["failure"]]
    good = [row for row in ended if row["trim_ok"] == 1]
    groups = (("all ended", ended), ("TRIM_OK high", good), ("TRIM_OK low", [row for row in ended if row["trim_ok"] != 1]))
    table_rows = [{"draws": name, "figure": figure, "count": len(group), **quantiles([row[figure] for row in group])}
                  for name, group in groups if group for figure in ("phase_rms_untrimmed_deg", "phase_rms_deg")]
    return {"limit": limit,
            "trim_ok_low": sum(row["trim_ok"] != 1 for row in rows),
            "search_failed": len(rows) - len(ended),
            "phase_rms_over_limit": sum(row["phase_rms_deg"] > limit for row in ended),
            "phase_rms_over_limit_trim_ok": sum(row["phase_rms_deg"] > limit for row in good),
            "model_violations": sum(row["violations"] for row in ended),
            "quantiles": table_rows,
            "word_minus_ideal": counted([row["balance_word"] - row["ideal_word"] for row in ended]),
            "split": counted([row["split"] for row in ended]),
            "worst": ended[worst_index([row["phase_rms_deg"] for row in ended])] if ended else None}


def record_offset(out):
    rows = []
    for millivolts in OFFSET_STEPS_MV:
        params = write_parameters(out / f"offset{millivolts:+d}mV/params.txt",
                                  {"comparator_offset_v": f"{millivolts * 1e-3:.4f}"})
        rows.append({"offset_mv": millivolts, **trim_once(params, out / f"offset{millivolts:+d}mV/search.log")})
    write_table(out / "results.csv", rows)
    lines = format_rows(rows, ["offset_mv", "first_code", "last_code", "split", "balance_word", "trim_ok",
                               "phase_rms_deg", "gain_rms_db", "failure"])
    return finish(out, lines, all(row["trim_ok"] == 1 for row in rows))


# TABLES
def format_rows(rows, columns):
    cells = [[f"{row.get(column, ''):.4f}" if isinstance(row.get(column), float) else str(row.get(column, ''))
              for column in columns] for row in rows]
    widths = [max([len(column)] + [len(line[index]) for line in cells]) for index, column in enumerate(columns)]
    return ["  ".join(column.rjust(width) for column, width in zip(columns, widths))] + \
           ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in cells]


def write_table(path, rows):
    columns = list(dict.fromkeys(key for row in rows for key in row))
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(rows)


def finish(out, lines, passed):
    text = "\n".join(lines) + "\n"
    (out / "results.txt").write_text(text)
    print(text, end="")
    print(f"record {'passed' if passed else 'failed'}, results in {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 0 if passed else 1


def main(arguments=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="record", required=True)
    commands.add_parser("config").add_argument("path", type=Path)
    commands.add_parser("sweep")
    commands.add_parser("frequency").add_argument("run_folder", type=Path)
    mismatch = commands.add_parser("mismatch")
    mismatch.add_argument("--draws", type=int, default=1000)
    mismatch.add_argument("--seed", type=int, default=1)
    commands.add_parser("offset")
    parser.add_argument("--out", type=Path, default=None)
    options = parser.parse_args(arguments)

    if options.record == "config":
        write_config(options.path)
        return 0
    if options.record == "sweep":
        return print_sweep(Path(os.environ.get("SIGNOFF_DIR", ".")) / SWEEP_FILE)
    out = (options.out or OUT / options.record).resolve()
    # old draws would mix with new ones, so a folder of our own is emptied first
    if out.is_relative_to(OUT.resolve()) and out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)
    if options.record == "frequency":
        return record_frequency(options.run_folder, out)
    if options.record == "mismatch":
        return record_mismatch(options.draws, options.seed, out)
    return record_offset(out)


if __name__ == "__main__":
    sys.exit(main())
