import math
import re
from pathlib import Path

import pytest

import decision_bench
from vecmeas import decision
from vecmeas.decision import CASES, Case, Cycle

ROOT = Path(__file__).resolve().parent.parent

TIMING = decision.logic_timing((ROOT / "rtl/trim_sar.sv").read_text())


# TIMING AND LEVELS
def test_timing_follows_the_logic_defaults():
    assert TIMING == pytest.approx({"wake": 500e-9, "track": 300e-9, "hold": 50e-9, "settle": 300e-9,
                                    "strobe": 50e-9})


def test_timing_without_a_default_fails():
    text = (ROOT / "rtl/trim_sar.sv").read_text().replace("SETTLE_CYCLES = 6", "SETTLE_CYCLES")
    with pytest.raises(ValueError, match="SETTLE_CYCLES"):
        decision.logic_timing(text)


def test_minus_14_dbm_is_63_mv_peak_into_50_ohm():
    assert decision.peak_volts(-14.0) == pytest.approx(0.0631, rel=1e-3)
    with pytest.raises(ValueError):
        decision.peak_volts(float("nan"))


def test_held_and_live_levels_follow_the_order():
    levels = {"i0": -14.0, "q0": -17.0, "i31": -14.1, "q31": -12.0}
    assert decision.levels_of(Case(0, False), levels) == (-14.0, -17.0)
    assert decision.levels_of(Case(0, True), levels) == (-17.0, -14.0)
    assert decision.levels_of(Case(31, True), levels) == (-12.0, -14.1)


# SOURCES AND READINGS
def test_sources_follow_one_logic_cycle():
    amp, sample, strobe = decision.sources([(0.06, 0.05)], TIMING)
    assert amp == "Vamp amp 0 pwl(0.00000e+00 0.06 3.50000e-07 0.06 3.50100e-07 0.05 7.00000e-07 0.05)"
    # sample opens after the track time, the tone changes a hold time later, the strobe a settle time after that
    assert "3.00000e-07 {vdd} 3.00100e-07 0" in sample
    assert "6.50000e-07 0 6.50100e-07 {vdd} 7.00000e-07 {vdd} 7.00100e-07 0" in strobe


def test_control_reads_before_the_strobe_falls():
    lines = decision.control(1, TIMING, 7e-12)
    assert "meas tran out0 find v(cmp_out) at=6.99000e-07" in lines
    assert "meas tran held0 avg v(held) from=6.30000e-07 to=6.50000e-07" in lines


LOG = """cycle 0 0.4081 0.4080 0.3050 0.0012
cycle 1 0.3050 0.3051 0.4082 1.1990
"""


def test_cycles_are_read_in_order():
    cycles = decision.read_cycles(LOG, 2)
    assert cycles[0] == Cycle(0.4081, 0.4080, 0.3050, 0.0012)
    assert cycles[1].hold_error == pytest.approx(1e-4)


@pytest.mark.parametrize("text", [LOG.splitlines()[0], LOG.replace("0.4082", "nan"), LOG.replace("0.3051", "x"),
                                  LOG + "cycle 1 0.3 0.3 0.4 1.2\n"])
def test_a_missing_or_garbled_cycle_fails(text):
    with pytest.raises(ValueError):
        decision.read_cycles(text, 2)


def test_an_output_between_the_rails_is_no_decision():
    assert decision.decision(1.19, 1.2) == 1
    assert decision.decision(0.01, 1.2) == 0
    with pytest.raises(ValueError):
        decision.decision(0.6, 1.2)


# BISECTION
def fake_comparator(trip_mv, slope_mv_per_db=40.0, track=0.4, sign=1):
    def decide(offset_db):
        excess = slope_mv_per_db * offset_db * 1e-3
        cycle = Cycle(track, track, track + excess, 0.0)
        return int(sign * (excess - trip_mv * 1e-3) > 0), cycle
    return decide


def test_bisection_finds_a_known_trip():
    below, above = decision.bisect(fake_comparator(2.0), -0.5, 0.5, 6)
    assert decision.trip_error(below, above) * 1e3 == pytest.approx(2.0, abs=40.0 / 64)
    assert below.excess < 2e-3 < above.excess


def test_bisection_with_the_inputs_swapped_fails():
    with pytest.raises(ValueError):
        below, above = decision.bisect(fake_comparator(0.0, sign=-1), -0.5, 0.5, 4)
        decision.trip_error(below, above)


def test_a_trip_outside_the_bracket_fails():
    with pytest.raises(ValueError, match="outside"):
        decision.bisect(fake_comparator(30.0), -0.5, 0.5, 4)


def test_bisection_is_bounded_by_count():
    calls = []

    def decide(offset_db):
        calls.append(offset_db)
        return int(offset_db > 0.01), Cycle(0.4, 0.4, 0.4 + offset_db * 0.04, 0.0)

    decision.bisect(decide, -0.5, 0.5, 3)
    assert calls == [0.0, 0.25, 0.125]


# MODEL SIDE
def model_text(bits=(0, 1, 1, 0), violations=0):
    rows = [f"model_case {case.word} {int(case.held_q)} -14.0 -16.8 0.29 0.24 {bit}" for case, bit in zip(CASES, bits)]
    return "\n".join(rows + [f"model_violations = {violations}"]) + "\n"


def test_model_lines_are_read():
    model = decision.read_model(model_text())
    assert [model[case].bit for case in CASES] == [0, 1, 1, 0]


@pytest.mark.parametrize("text", [model_text().replace(" 1\nmodel_case 31 0", " x\nmodel_case 31 0"),
                                  model_text(violations=1), "\n".join(model_text().splitlines()[1:]),
                                  model_text().replace("-16.8", "nan", 1)])
def test_a_missing_or_garbled_model_case_fails(text):
    with pytest.raises(ValueError):
        decision.read_model(text)


def test_swapped_comparator_inputs_differ_in_every_case():
    model = decision.read_model(model_text())
    swapped = {case: 1 - model[case].bit for case in CASES}
    assert decision.mismatches(swapped, model) == 4
    assert decision.mismatches({case: model[case].bit for case in CASES}, model) == 0


def test_the_model_decides_by_the_balance_word(tmp_path):
    model = decision_bench.model_decisions(TIMING, "model/params_typ.txt", tmp_path)
    # Q-only under I-only at word 0 and over it at word 31, live above held when the larger is judged
    assert [model[case].bit for case in CASES] == [0, 1, 1, 0]
    levels = decision.model_levels(model)
    assert levels["q0"] < levels["i0"] < levels["q31"]


def test_the_bench_fails_without_the_model_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    garbled = tmp_path / "params.txt"
    text = (ROOT / "model/params_typ.txt").read_text()
    garbled.write_text(re.sub(r"^tone_dbm = .*$", "tone_dbm = loud", text, count=1, flags=re.M))
    assert garbled.read_text() != text
    assert decision_bench.main(["--params", str(garbled)]) == 1
    assert decision_bench.main(["--params", str(tmp_path / "missing.txt")]) == 1
    assert not list(tmp_path.glob("*.sp"))


def test_slope_between_the_q_only_levels():
    assert decision.slope(0.30, 0.46, -16.8, -11.8) == pytest.approx(0.032)
    with pytest.raises(ValueError):
        decision.slope(0.46, 0.30, -11.8, -16.8)


def test_a_transistor_run_at_typical_agrees_with_the_model(tmp_path):
    cycles = decision.read_cycles((ROOT / "tests/cases/decision_typ.log").read_text(), len(CASES))
    bits = {case: decision.decision(cycle.out, 1.2) for case, cycle in zip(CASES, cycles)}
    model = decision_bench.model_decisions(TIMING, "model/params_typ.txt", tmp_path)
    assert decision.mismatches(bits, model) == 0
    # the same readings with the comparator's inputs swapped, or the two orders run the other way round
    assert decision.mismatches({case: 1 - bit for case, bit in bits.items()}, model) == 4
    reordered = {case: bits[Case(case.word, not case.held_q)] for case in CASES}
    assert decision.mismatches(reordered, model) == 4


def fake_circuit(trip_mv=1.0, swapped=False):
    def detector(peak):
        return 0.3 + 0.035 * 20 * math.log10(peak / 0.05)

    def simulate(name, pairs, timing, folder):
        cycles = []
        for held, live in pairs:
            above = detector(live) - detector(held) > trip_mv * 1e-3
            cycles.append(Cycle(detector(held), detector(held), detector(live), 1.2 if above != swapped else 0.0))
        return cycles
    return simulate


@pytest.mark.parametrize("swapped, code", [(False, 0), (True, 1)])
def test_the_bench_fails_on_a_decision_unlike_the_model(tmp_path, monkeypatch, capsys, swapped, code):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(decision_bench, "simulate", fake_circuit(swapped=swapped))
    assert decision_bench.main([]) == code
    printed = capsys.readouterr().out
    assert f"decision_mismatches = {4 if swapped else 0}" in printed
    if not swapped:
        error = float(re.search(r"^decision_error_mv = (\S+)$", printed, re.M)[1])
        assert error == pytest.approx(1.0, abs=0.6)
