import shutil
from pathlib import Path

import numpy as np
import pytest

import records
from vecmeas import table, trimfit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="no Icarus Verilog")


def typical_law():
    return trimfit.raw_law(*table.read_laws(ROOT / "rtl/gainlaw_typ.csv"))


def write_sweep(path, factors, law=None, skip=None):
    """A sweep that is the typical law times one factor at each frequency."""
    law = law or typical_law()
    lines = []
    for (name, sign, code), gain in law.items():
        for hertz, factor in factors.items():
            if (name, sign, code, hertz) != skip:
                value = gain * factor
                lines.append(f"{name} {sign} {code} {hertz:.4e} {value.real:.9g} {value.imag:.9g}")
    path.write_text("\n".join(lines) + "\n")
    return path


FACTORS = {hertz: 10 ** (0.1 * index / 20) * np.exp(1j * np.radians(-20 * index))
           for index, hertz in enumerate(np.linspace(26.5e9, 29.5e9, 7), start=-3)}


# FIGURES
def test_worst_in_both_orders():
    assert records.worst([1.0, -3.0, 2.0]) == -3.0
    assert records.worst_index([-3.0, 1.0]) == 0
    assert records.worst_index([1.0, -3.0]) == 1
    assert records.worst([2.5, -0.5]) == records.worst([-0.5, 2.5]) == 2.5


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        records.worst([])
    with pytest.raises(ValueError):
        records.worst([1.0, float("nan")])


def test_quantiles():
    result = records.quantiles(np.arange(101.0))
    assert result == {"q0": 0.0, "q10": 10.0, "q50": 50.0, "q90": 90.0, "q99": 99.0, "q100": 100.0, "mean": 50.0}
    with pytest.raises(ValueError):
        records.quantiles([])


def test_rms_about_zero():
    assert records.rms_about_zero([3.0, -4.0]) == pytest.approx(np.sqrt(12.5))
    assert records.rms_about_zero(records.IQ_SAMPLES_DB) == pytest.approx(0.4352, abs=1e-4)


def test_law_difference_takes_the_worst_row_in_both_orders():
    law = {("i", 0, 1): 1.0 + 0j, ("i", 0, 2): 1.0 + 0j}
    near = 10 ** (0.2 / 20) * np.exp(1j * np.radians(1.0))
    far = 10 ** (-0.5 / 20) * np.exp(1j * np.radians(-2.0))
    for first, second in ((near, far), (far, near)):
        moved = {("i", 0, 1): first, ("i", 0, 2): second}
        assert records.law_difference(moved, law) == pytest.approx((0.5, 2.0))
    with pytest.raises(ValueError):
        records.law_difference({("i", 0, 1): 1.0}, law)


def test_mismatch_draws_follow_their_spreads():
    imbalance, offset, slope = records.draw_mismatch(20000, 1)
    assert np.std(imbalance) == pytest.approx(0.4352, rel=0.03)
    assert np.std(offset) == pytest.approx(1e-3, rel=0.03)
    assert slope.min() >= 0.0207 and slope.max() <= 0.034
    again = records.draw_mismatch(20000, 1)
    assert np.array_equal(again[0], imbalance) and np.array_equal(again[2], slope)
    with pytest.raises(ValueError):
        records.draw_mismatch(0, 1)


def draw_row(draw, phase, trim_ok=1, word=15, ideal=16, split=0):
    return {"draw": draw, "failure": "", "trim_ok": trim_ok, "balance_word": word, "ideal_word": ideal,
            "split": split, "violations": 0, "phase_rms_deg": phase, "phase_rms_untrimmed_deg": 2.0}


def test_draw_summary_counts_and_worst_in_both_orders():
    rows = [draw_row(0, 1.3), draw_row(1, 5.5, word=16, split=1), draw_row(2, 1.2, trim_ok=0, word=16),
            {"draw": 3, "balance_word": -1, "trim_ok": 0, "failure": "search did not end cleanly"}]
    for order in (rows, rows[1::-1] + rows[2:]):
        figures = records.summarise_draws(order, 5.0)
        assert figures["worst"]["draw"] == 1
        assert (figures["trim_ok_low"], figures["search_failed"]) == (2, 1)
        assert (figures["phase_rms_over_limit"], figures["phase_rms_over_limit_trim_ok"]) == (1, 1)
        assert figures["word_minus_ideal"] == [(-1, 1), (0, 2)]
        assert figures["split"] == [(0, 2), (1, 1)]
        counts = {(row["draws"], row["figure"]): row["count"] for row in figures["quantiles"]}
        assert counts["all ended", "phase_rms_deg"] == 3 and counts["TRIM_OK low", "phase_rms_deg"] == 1


def test_draw_summary_with_every_search_failed():
    figures = records.summarise_draws([{"draw": 0, "balance_word": -1, "trim_ok": 0, "failure": "x"}], 5.0)
    assert figures["worst"] is None and figures["trim_ok_low"] == 1 and figures["quantiles"] == []


def test_label():
    assert records.label(26.5e9) == "26p5GHz"
    assert records.label(29e9) == "29p0GHz"


# INPUTS
def test_parameters_replace_only_their_keys(tmp_path):
    path = records.write_parameters(tmp_path / "params.txt", {"comparator_offset_v": "-0.002", "gainlaw": "law.csv"})
    text = path.read_text()
    assert "comparator_offset_v = -0.002\n" in text and "gainlaw = law.csv\n" in text
    assert len(text.splitlines()) == len(records.TYPICAL.read_text().splitlines())
    with pytest.raises(ValueError, match="comparator_ofset_v"):
        records.write_parameters(tmp_path / "bad.txt", {"comparator_ofset_v": "0"})


def test_sweep_read_back(tmp_path):
    sweep = records.read_sweep(write_sweep(tmp_path / "sweep.txt", FACTORS))
    assert list(sweep) == [round(hertz) for hertz in FACTORS]
    typical = typical_law()
    assert sweep[28000000000]["q", 1, 15] == pytest.approx(typical["q", 1, 15], rel=1e-6)
    assert sweep[26500000000]["i", 0, 3] == pytest.approx(typical["i", 0, 3] * FACTORS[26.5e9], rel=1e-6)


def test_sweep_with_a_row_missing_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", FACTORS, skip=("q", 1, 7, 27e9))
    with pytest.raises(ValueError, match="63 of 64"):
        records.read_sweep(path)


def test_short_and_garbled_sweeps_fail():
    with pytest.raises(ValueError, match="1 of 64"):
        records.read_sweep(CASES / "records_sweep_short.txt")
    with pytest.raises(ValueError, match="line 2"):
        records.read_sweep(CASES / "records_sweep_garbled.txt")


def test_repeated_sweep_row_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", FACTORS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(ValueError, match="repeats"):
        records.read_sweep(path)


def test_model_report_read_back():
    report = records.read_report((CASES / "records_model_word15.log").read_text(), 15)
    assert report["phase_rms_deg"] == 1.3169
    assert report["gain_rms_db"] == 0.1241
    assert report["phase_error_deg"][1] == 0.644


def test_model_report_with_a_state_missing_fails():
    lines = (CASES / "records_model_word15.log").read_text().splitlines()
    with pytest.raises(ValueError):
        records.read_report("\n".join(line for line in lines if " state 7 " not in line), 15)
    with pytest.raises(ValueError):
        records.read_report("\n".join(lines).replace("phase_rms_deg_word15 = 1.3169", "phase_rms_deg_word15 = x"), 15)


# RECORDS ON THE MODEL
@needs_icarus
def test_frequency_record_of_a_flat_law(tmp_path):
    # one complex factor on every row moves no state against another, so each frequency reads as 28 GHz
    write_sweep(tmp_path / records.SWEEP_FILE, FACTORS)
    assert records.record_frequency(tmp_path, tmp_path / "out") == 0
    rows = list(np.genfromtxt(tmp_path / "out/results.csv", delimiter=",", names=True))
    assert len(rows) == 7
    typical = typical_law()
    ratio = typical["q", 0, 15] / typical["i", 0, 15]
    for row in rows:
        assert row["iq_imbalance_db"] == pytest.approx(20 * np.log10(abs(ratio)), abs=1e-4)
        assert row["quadrature_error_deg"] == pytest.approx(np.angle(1j * ratio, deg=True), abs=1e-3)
        assert row["quantisation_deg"] == pytest.approx(row["phase_rms_deg_word16"], abs=2e-4)
        assert row["phase_rms_deg_word16"] == pytest.approx(1.2082, abs=2e-4)
        assert row["phase_rms_deg_word15"] == pytest.approx(1.3169, abs=2e-4)
        assert row["gain_rms_db_word16"] == pytest.approx(0.1274, abs=2e-4)
    assert "0.0000 dB, 0.000 deg" in (tmp_path / "out/results.txt").read_text()


@needs_icarus
def test_offset_search_is_symmetric(tmp_path):
    low = records.trim_once(records.write_parameters(tmp_path / "low.txt", {"comparator_offset_v": "-0.008"}), None)
    high = records.trim_once(records.write_parameters(tmp_path / "high.txt", {"comparator_offset_v": "0.008"}), None)
    assert low["trim_ok"] == high["trim_ok"] == 1
    assert low["first_code"] > low["last_code"] and high["first_code"] < high["last_code"]


@needs_icarus
def test_small_mismatch_record(tmp_path):
    records.record_mismatch(4, 7, tmp_path)
    draws = (tmp_path / "draws.csv").read_text().splitlines()
    assert len(draws) == 5
    text = (tmp_path / "results.txt").read_text()
    assert "draws = 4, seed = 7" in text and "search_failed = 0" in text
