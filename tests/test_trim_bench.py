import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import trim_bench
from vecmeas import phase, table, trimfit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
TYPICAL = ROOT / "model/params_typ.txt"


def typical_law():
    return trimfit.raw_law(*table.read_laws(ROOT / "rtl/gainlaw_typ.csv"))


def table_rows():
    return table.parse_svh((ROOT / "rtl/phase_table.svh").read_text())


def typical_balance():
    values = {}
    for line in TYPICAL.read_text().splitlines():
        match = re.match(r"balance_db_(\d+) = (\S+)", line)
        if match:
            values[int(match[1])] = float(match[2])
    return values


# GAIN LAW FITTED TO THE STATES
def states_of(law, scale):
    rows = table_rows()
    mid = np.array([law["i", si, ci] + law["q", sq, cq] for si, ci, sq, cq in rows])
    other = np.array([law["i", si, ci] + scale * law["q", sq, cq] for si, ci, sq, cq in rows])
    return mid, other


def test_law_is_recovered_from_two_words():
    law = typical_law()
    law["q", 1, 13] *= -2
    mid, other = states_of(law, 0.7)
    found, fitted, residual = trimfit.fit_law(table_rows(), mid, other, 0.7, typical_law())
    assert residual < 1e-9
    for pair in fitted:
        assert found[pair] == pytest.approx(law[pair], abs=1e-9)
    assert ("i", 0, 15) in fitted and ("q", 0, 0) in fitted and ("i", 1, 0) not in fitted


def test_law_of_the_paths_by_hand():
    law = {key: 1.0 + 0j for key in typical_law()}
    law["i", 0, 15] = 2.0
    law["q", 0, 15] = -1j
    mid, other = states_of(law, 0.5)
    # state 0 is I at sign 0 code 15 with the Q path off
    assert mid[0] == pytest.approx(3.0) and other[0] == pytest.approx(2.5)
    found, _, _ = trimfit.fit_law(table_rows(), mid, other, 0.5, typical_law())
    assert found["i", 0, 15] == pytest.approx(2.0)
    assert found["q", 0, 15] == pytest.approx(-1j)


def test_law_puts_an_off_path_at_the_floor():
    law = typical_law()
    law["q", 0, 0] = 0
    mid, other = states_of(law, 0.7)
    found, _, _ = trimfit.fit_law(table_rows(), mid, other, 0.7, typical_law())
    assert found["q", 0, 0] == trimfit.FLOOR


@pytest.mark.parametrize("change", ["scale_one", "short", "nan", "negative", "short_table", "no_fallback"])
def test_law_fit_refuses_bad_input(change):
    rows = table_rows()
    fallback = typical_law()
    mid, other = states_of(fallback, 0.7)
    scale = 0.7
    if change == "scale_one":
        scale = 1.0
    elif change == "short":
        other = other[:31]
    elif change == "nan":
        other[3] = np.nan
    elif change == "negative":
        scale = -0.7
    elif change == "short_table":
        rows = rows[:31]
    else:
        del fallback["q", 0, 15]
    with pytest.raises(ValueError):
        trimfit.fit_law(rows, mid, other, scale, fallback)


# BALANCE LAW
def test_balance_file_read():
    gains = trimfit.read_balance(CASES / "trim_balance.txt", (8, 24, 31))
    assert gains[24, 8] == pytest.approx(-1.6 + 0.4j)
    assert gains[31, 0] == pytest.approx(0.5 - 1.5j)


@pytest.mark.parametrize("name", ["trim_balance_short.txt", "trim_balance_repeated.txt"])
def test_balance_file_garbled(name):
    with pytest.raises(ValueError):
        trimfit.read_balance(CASES / name, (8, 24, 31))


def test_balance_file_missing(tmp_path):
    with pytest.raises(OSError):
        trimfit.read_balance(tmp_path / "balance.txt", (8, 24, 31))


def test_balance_law_is_q_over_i_from_mid_word():
    i_only = {0: 2.0, 16: 1.0, 31: 1.0}
    q_only = {0: 1.0, 16: 1.0, 31: 4.0}
    law = trimfit.balance_law(i_only, q_only)
    assert law[16] == 0
    assert law[0] == pytest.approx(-6.0206, abs=1e-3)
    assert law[31] == pytest.approx(12.041, abs=1e-3)


@pytest.mark.parametrize("i_only, q_only", [
    ({0: 1.0, 16: 1.0, 31: 1.0}, {0: 2.0, 16: 1.0, 31: 4.0}),  # falls from 0 to 16
    ({0: 1.0, 31: 1.0}, {0: 0.5, 31: 2.0}),                     # no mid word
    ({0: 1.0, 16: 1.0}, {0: 0.5, 16: 1.0}),                     # no word 31
    ({0: 1.0, 16: 1.0, 31: 1.0}, {0: 0.5, 16: 1.0}),            # words differ
])
def test_balance_law_refused(i_only, q_only):
    with pytest.raises(ValueError):
        trimfit.balance_law(i_only, q_only)


# GAIN LAW AND PARAMETER FILE
def test_gain_law_written_reads_back(tmp_path):
    law = typical_law()
    law["q", 0, 15] *= 1j
    path = trimfit.write_gainlaw(tmp_path / "law.csv", law, {("q", 0, 15)}, "test")
    law_i, law_q = table.read_laws(path)
    assert law_i[0, 15] == pytest.approx(law["i", 0, 15], rel=1e-4)
    # read_laws turns Q by +90 deg
    assert law_q[0, 15] == pytest.approx(1j * law["q", 0, 15], rel=1e-4)


def test_gain_law_refuses_a_missing_row(tmp_path):
    law = typical_law()
    del law["q", 1, 3]
    with pytest.raises(KeyError):
        trimfit.write_gainlaw(tmp_path / "law.csv", law, set(), "test")


def test_parameters_keep_the_typical_values(tmp_path):
    path = trimfit.write_parameters(tmp_path / "params.txt", TYPICAL, tmp_path / "law.csv", {0: -3.0, 16: 0.0, 31: 2.0},
                                    "test")
    text = path.read_text()
    assert re.search(r"^balance_db_0 = -3.0000$", text, re.M)
    assert re.search(rf"^gainlaw = {re.escape(str(tmp_path / 'law.csv'))}$", text, re.M)
    assert re.search(r"^detector_slope_v_per_db = 0.0207$", text, re.M)
    assert len(re.findall(r"^iq_imbalance_db = ", text, re.M)) == 1
    assert "balance_db_16 = 0.0000" in text and "-2.78" not in text


def test_parameters_refuse_an_empty_typical_file(tmp_path):
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(ValueError):
        trimfit.write_parameters(tmp_path / "params.txt", tmp_path / "empty.txt", "law.csv", {0: -3.0, 16: 0, 31: 2}, "")


# SEARCH READ BACK
def test_search_log_read():
    result = trimfit.read_search((CASES / "trim_search.log").read_text())
    assert result["trim_ok"] == 1
    assert result["balance_word"] == 15
    assert result["model_ideal_word"] == 16
    assert result["errors"][16]["phase_rms_deg"] == pytest.approx(1.2082)
    assert result["errors"][15]["phase_error_deg"][0] == pytest.approx(0.221)
    assert np.sqrt(np.mean(result["errors"][15]["phase_error_deg"] ** 2)) == pytest.approx(1.3169, abs=2e-3)


@pytest.mark.parametrize("old, new", [
    ("trim_ok = 1", ""), ("trim_ok = 1", "trim_ok = x"), ("trim_ok = 1", "trim_ok = 1\ntrim_ok = 1"),
    ("trim_done = 1", "trim_done = 0"), ("balance_word = 15", "balance_word = 40"), ("balance_word = 15", "balance_word = 1f"),
    ("model word 15 state 7 ", "model word 15 state 8 "), ("model_phase_rms_deg_word15 = 1.3169", ""),
    ("phase_error_deg 0.221", "phase_error_deg nan"),
])
def test_search_log_garbled(old, new):
    text = (CASES / "trim_search.log").read_text()
    assert old in text
    with pytest.raises(ValueError):
        trimfit.read_search(text.replace(old, new, 1))


def test_search_log_low_trim_ok():
    text = (CASES / "trim_search.log").read_text().replace("trim_ok = 1", "trim_ok = 0")
    assert trimfit.read_search(text)["trim_ok"] == 0


# MODEL ON A WRITTEN FILE
def test_written_typical_file_searches_as_the_typical_file(tmp_path):
    law = typical_law()
    gainlaw = trimfit.write_gainlaw(tmp_path / "law.csv", law, set(), "test")
    params = trimfit.write_parameters(tmp_path / "params.txt", TYPICAL, gainlaw, typical_balance(), "test")
    result = trim_bench.run_search(params, tmp_path)
    expected = trimfit.read_search((CASES / "trim_search.log").read_text())
    assert result["balance_word"] == expected["balance_word"]
    assert result["trim_ok"] == 1
    assert result["errors"][16]["phase_rms_deg"] == pytest.approx(expected["errors"][16]["phase_rms_deg"], abs=1e-3)
    rows = table_rows()
    law_i, law_q = table.read_laws(gainlaw)
    gains = [table.combine(law_i, law_q, *row) for row in rows]
    assert result["errors"][16]["phase_error_deg"] == pytest.approx(phase.phase_errors(gains), abs=2e-3)


def test_search_stops_on_a_bad_file(tmp_path):
    params = trimfit.write_parameters(tmp_path / "params.txt", TYPICAL, tmp_path / "no_law.csv", typical_balance(), "")
    with pytest.raises(SystemExit):
        trim_bench.run_search(params, tmp_path)


# DETECTOR LAW
def staircase(level, no_rf=0.2):
    lines = [f"live_no_rf_v = {no_rf}"] + [f"live_at_{dbm} = {level(dbm):.6f}" for dbm in range(-24, -1)]
    return "\n".join(lines) + "\n"


def test_detector_law_of_a_straight_staircase():
    law = trimfit.detector_law(staircase(lambda dbm: 0.4 + 0.03 * (dbm + 14)), -14.2)
    assert law["detector_ref_dbm"] == -14
    assert law["detector_slope_v_per_db"] == pytest.approx(0.03, rel=1e-4)
    assert law["detector_ref_v"] == pytest.approx(0.4, abs=1e-6)
    assert law["detector_no_rf_v"] == pytest.approx(0.2)


def test_detector_law_follows_the_trim_level():
    square = staircase(lambda dbm: 0.2 + 10 ** (dbm / 10))
    low = trimfit.detector_law(square, -17.0)
    high = trimfit.detector_law(square, -11.0)
    assert (low["detector_ref_dbm"], high["detector_ref_dbm"]) == (-17, -11)
    assert high["detector_slope_v_per_db"] > 3 * low["detector_slope_v_per_db"]
    assert high["detector_ref_v"] == pytest.approx(0.2 + 10 ** -1.1, abs=1e-6)


def test_detector_law_clamps_the_centre_inside_the_staircase():
    law = trimfit.detector_law(staircase(lambda dbm: 0.4 + 0.03 * (dbm + 14)), -4.7)
    assert law["detector_ref_dbm"] == -5


@pytest.mark.parametrize("change", ["garbled", "no_floor", "short", "falling", "outside"])
def test_detector_law_refused(change):
    text = staircase(lambda dbm: 0.4 + 0.03 * (dbm + 14))
    level = -14.0
    if change == "garbled":
        text = text.replace("live_at_-13 = ", "live_at_-13 = x")
    elif change == "no_floor":
        text = text.replace("live_no_rf_v", "live_no_tone_v")
    elif change == "short":
        text = "\n".join(text.splitlines()[:5])
    elif change == "falling":
        text = staircase(lambda dbm: 0.4 - 0.03 * (dbm + 14))
    else:
        level = -40.0
    with pytest.raises(ValueError):
        trimfit.detector_law(text, level)


def test_parameters_take_the_detector_law(tmp_path):
    law = {"detector_slope_v_per_db": 0.05, "detector_ref_dbm": -12, "detector_ref_v": 0.48, "detector_no_rf_v": 0.23}
    path = trimfit.write_parameters(tmp_path / "params.txt", TYPICAL, tmp_path / "law.csv", {0: -3.0, 16: 0.0, 31: 2.0},
                                    "test", law)
    text = path.read_text()
    for key, value in law.items():
        assert re.findall(rf"^{key} = (\S+)$", text, re.M) == [f"{value:.6g}"]
    assert re.findall(r"^tone_dbm = (\S+)$", text, re.M) == ["-18"]
