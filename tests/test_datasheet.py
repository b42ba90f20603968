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
    # a missed row with no open item of its own is listed as such
    assert "- ``states_in_order``: no open item names this row" in text
    assert "     - met\n     - model" in text
    polar = tmp_path / "plots/polar_states.png"
    assert 0 < polar.stat().st_size < datasheet.PLOT_MAX_BYTES


def test_missed_row_lists_its_open_item(tmp_path):
    run = copy_run(tmp_path)
    pending = run / "signoff/pending"
    pending.write_text(pending.read_text() + "vecmod:spec:states_in_order   one step out of order at slow_1p08V_85C\n")
    datasheet.main([str(run), *make(run, tmp_path)])
    text = (tmp_path / "datasheet.rst").read_text()
    assert "The rows below are missed, as their open items say:" in text
    assert "- ``states_in_order``: one step out of order at slow_1p08V_85C" in text
    # a row without a figure stays in its own list, not in the missed one
    assert "- ``phase_rms``: the trim bench" not in text.split("are missed")[1]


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


def write_wake(folder, printed, records):
    """A wake run: printed figures, and for each state its wake record and its settled record as wrdata."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
    for state, (wake_amplitude, settled_amplitude) in records.items():
        for suffix, amplitude, stop in (("", wake_amplitude, 27e-9), ("_settled", settled_amplitude, 6e-9)):
            time = np.arange(0, stop, 1e-12)
            value = amplitude(time) * np.cos(2 * np.pi * 28e9 * time)
            np.savetxt(folder / f"wake_{state}{suffix}.txt", np.column_stack([time, value]))


def test_wake_envelope_picks_the_state_furthest_off(tmp_path):
    # state 16 never wakes and is furthest off at 20 ns; state 8 wakes at 5 ns
    records = {8: (lambda t: np.where(t > 6e-9, 1.0, 0.1), lambda t: np.ones_like(t)),
               16: (lambda t: np.full_like(t, 1.2), lambda t: np.ones_like(t)),
               23: (lambda t: np.full_like(t, 1.1), lambda t: np.ones_like(t))}
    printed = {"error_20ns_state8_deg": 0.0, "wake_state8_ns": 5.0, "error_20ns_state16_deg": -9.0,
               "error_20ns_state23_deg": 4.0, "wake_ns": 26.0}
    write_wake(tmp_path / "a", printed, records)
    state, wake_ns, time, amplitude_db, _ = datasheet.wake_envelope(tmp_path / "a")
    assert (state, wake_ns) == (16, None)
    assert amplitude_db[-1] == pytest.approx(20 * np.log10(1.2), abs=0.05)
    printed.update({"error_20ns_state16_deg": 3.0, "error_20ns_state23_deg": -6.0})
    write_wake(tmp_path / "b", printed, records)
    assert datasheet.wake_envelope(tmp_path / "b")[0] == 23


def test_wake_envelope_of_a_settled_run_picks_the_last_to_wake(tmp_path):
    records = {0: (lambda t: np.where(t > 4e-9, 1.0, 0.1), lambda t: np.ones_like(t)),
               8: (lambda t: np.where(t > 9e-9, 1.0, 0.1), lambda t: np.ones_like(t))}
    printed = {"error_20ns_state0_deg": 0.0, "wake_state0_ns": 3.0, "error_20ns_state8_deg": 0.0,
               "wake_state8_ns": 8.0, "wake_ns": 8.0}
    write_wake(tmp_path, printed, records)
    assert datasheet.wake_envelope(tmp_path)[:2] == (8, 8.0)
    (tmp_path / "wake_8_settled.txt").write_text("garbled\n")
    with pytest.raises(datasheet.InputError):
        datasheet.wake_envelope(tmp_path)
