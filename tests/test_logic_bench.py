import re
from pathlib import Path

import numpy as np
import pytest

import logic_bench
from vecmeas import phase, table

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "model/params_typ.txt"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    figures = logic_bench.run(str(TYPICAL), folder)
    return figures, (folder / "trim_tb.log").read_text()


def test_known_good_run(typical):
    figures, _ = typical
    assert figures["bench_failures"] == 0
    assert figures["reset_unknown_outputs"] == 0
    assert figures["model_wake_ns"] == pytest.approx(12.3, abs=0.1)


def test_model_states_match_the_table_script(typical):
    _, text = typical
    law_i, law_q = table.read_laws(ROOT / "rtl/gainlaw_typ.csv")
    rows = table.parse_svh((ROOT / "rtl/phase_table.svh").read_text())
    gains = [table.combine(law_i, law_q, *row) for row in rows]
    printed = re.findall(r"^model word 16 state (\d+) gain_db (\S+) phase_error_deg (\S+) gain_error_db", text, re.M)
    assert [int(state) for state, _, _ in printed] == list(range(phase.STATES))
    assert np.allclose([float(row[1]) for row in printed], phase.gains_db(gains), atol=2e-3)
    assert np.allclose([float(row[2]) for row in printed], phase.phase_errors(gains), atol=2e-3)
    phase_rms, gain_rms = table.quantisation(rows, law_i, law_q)
    assert logic_bench.figure(text, "model_phase_rms_deg_word16", float) == pytest.approx(phase_rms, abs=1e-3)
    assert logic_bench.figure(text, "model_gain_rms_db_word16", float) == pytest.approx(gain_rms, abs=1e-3)


def test_main_prints_the_figures(tmp_path, capsys):
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^bench_failures = 0$", out, re.M)
    assert re.search(r"^reset_unknown_outputs = 0$", out, re.M)


@pytest.mark.parametrize("text", ["", "bench_failures =\n", "bench_failures = many\n",
                                  "bench_failures = 0\nbench_failures = 0\n", "bench_failure = 0\n"])
def test_garbled_or_missing_figure_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "bench_failures")


def test_figure_read():
    assert logic_bench.figure("case x\nbench_failures = 3\n", "bench_failures") == 3


@pytest.mark.parametrize("change", [("droop_v_per_s = 100", ""), ("detector_tau_s = 30e-9", "detector_tau_s = fast"),
                                    ("gainlaw = rtl/gainlaw_typ.csv", "gainlaw = tests/cases/gainlaw_short.csv"),
                                    ("wake_tau_s", "wake_time")])
def test_bad_parameter_file_fails(tmp_path, capsys, change):
    text = TYPICAL.read_text()
    assert change[0] in text
    params = tmp_path / "params.txt"
    params.write_text(text.replace(*change))
    assert logic_bench.main(["--params", str(params), "--out", str(tmp_path)]) == 1
    assert "bench_failures" not in capsys.readouterr().out


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"bench_failures = 0\") end endmodule\n")
    monkeypatch.setitem(logic_bench.BENCHES, "trim_tb", ([str(broken)], "bench_failures"))
    with pytest.raises(logic_bench.BenchError, match="does not compile"):
        logic_bench.run(str(TYPICAL), tmp_path)


def test_run_without_finish_fails(tmp_path, monkeypatch):
    quiet = tmp_path / "quiet.sv"
    quiet.write_text("module quiet; initial $display(\"bench_failures = 0\"); endmodule\n")
    monkeypatch.setitem(logic_bench.BENCHES, "trim_tb", ([str(quiet)], "bench_failures"))
    with pytest.raises(logic_bench.BenchError, match="stopped"):
        logic_bench.run(str(TYPICAL), tmp_path)
