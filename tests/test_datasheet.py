import shutil
from pathlib import Path

import numpy as np
import pytest

import datasheet

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "datasheet_run"


def make(run, out):
    return ["--run-name", "test run", "--config", str(run / "signoff/vecmod.toml"),
            "--pending", str(run / "signoff/pending"), "--out", str(out / "datasheet.rst"),
            "--plots", str(out / "plots"), "--no-layout"]


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_polar_point_of_a_known_state():
    angle, magnitude = datasheet.polar_points(datasheet.read_states(CASES / "datasheet_states.txt"))
    assert angle[0] == pytest.approx(-np.pi / 2)
    assert magnitude[0] == pytest.approx(2.0)
    assert np.degrees(angle[1] - angle[0]) == pytest.approx(-11.25, abs=1e-4)


def test_rms_error_against_frequency():
    frequencies, phase_rms, gain_rms = datasheet.error_against_frequency(CASES / "datasheet_s21.txt")
    assert list(frequencies) == [27e9, 28e9]
    # 27 GHz: phases 1 deg either side of ideal; 28 GHz: gains of 0 and 2 dB in turn
    assert phase_rms == pytest.approx([1.0, 0.0], abs=1e-3)
    assert gain_rms == pytest.approx([0.0, 1.0], abs=1e-4)


def test_garbled_states_line_fails():
    with pytest.raises(datasheet.InputError, match=r"datasheet_states_garbled.txt:6"):
        datasheet.read_states(CASES / "datasheet_states_garbled.txt")


def test_garbled_values_line_fails(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec/values.csv"
    values.write_text(values.read_text().replace("32.0,,schematic", "thirty-two,,schematic", 1))
    with pytest.raises(SystemExit, match="garbled line"):
        datasheet.main([str(run), *make(run, tmp_path)])
    assert not (tmp_path / "datasheet.rst").exists()


def test_missing_file_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/trim/typ_1p20V_27C/command.log").unlink()
    with pytest.raises(SystemExit, match="command.log: missing"):
        datasheet.main([str(run), *make(run, tmp_path)])
    assert not (tmp_path / "datasheet.rst").exists()


def test_datasheet_of_a_small_run(tmp_path):
    import matplotlib  # noqa: F401  the plots need it, and a missing one must fail
    datasheet.main([str(RUN), *make(RUN, tmp_path)])
    text = (tmp_path / "datasheet.rst").read_text()
    assert "the test run, which ended in ``SIGNOFF OPEN``" in text
    assert "``phase_rms``: the trim bench prints no trimmed figure yet" in text
    assert "     - missed\n     - extracted layout" not in text
    assert "     - missed\n     - schematic" in text
    assert "     - met\n     - model" in text
    polar = tmp_path / "plots/polar_states.png"
    assert 0 < polar.stat().st_size < datasheet.PLOT_MAX_BYTES


def test_gds_other_than_the_run_fails(tmp_path):
    run = datasheet.Run(RUN, "test run")
    gds = tmp_path / "vga.gds"
    gds.write_bytes(b"not the simulated cell")
    run.report["inputs"]["build/gds/vga.gds"] = "0" * 64
    with pytest.raises(datasheet.InputError, match="differs from the GDS"):
        datasheet.check_gds(run, gds)


def test_later_run_replaces_and_marks_its_figures(tmp_path):
    later = tmp_path / "later"
    (later / "spec").mkdir(parents=True)
    (later / "spec/values.csv").write_text("row,where,value,unit,netlist\n"
                                           "phase_rms,typ_1p20V_27C,2.5,deg,schematic\n")
    (later / "spec/table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| RMS phase error over 32 states, after trim | at most 5 | 2.5 | deg | typ_1p20V_27C | 2.5 | 2.5 "
        "| met on the schematic |\n")
    runs = [datasheet.Run(RUN, "test run"), datasheet.Run(later, "later run", report=False)]
    config, _ = datasheet.read_config([RUN / "signoff/vecmod.toml"])
    rows = {row["name"]: row for row in datasheet.spec_rows(runs, config, {"phase_rms": "not built"})}
    assert rows["phase_rms"]["figures"] == {"typ_1p20V_27C": 2.5}
    assert rows["phase_rms"]["marks"] == {"typ_1p20V_27C": 1}
    assert rows["phase_rms"]["status"] == "met, 1 of 4 corners"
    assert rows["phase_rms"]["missing"] == ["slow_1p08V_m40C", "slow_1p08V_85C", "fast_1p32V_m40C"]
    assert rows["states_in_order"]["status"] == "missed"
