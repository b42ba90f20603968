import os

import pytest

from bench_times import run_times


def test_times_from_file_stamps(tmp_path):
    run = tmp_path / "spec" / "tone" / "typ"
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("cd x && ngspice")
    (run / "run.log").write_text("done")
    os.utime(run / "run.log.cmd", (1000, 1000))
    os.utime(run / "run.log", (1600, 1600))
    assert run_times(tmp_path) == {"tone/typ run": 600}


def test_missing_log_fails(tmp_path):
    run = tmp_path / "spec" / "tone" / "typ"
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("cd x && ngspice")
    with pytest.raises(FileNotFoundError):
        run_times(tmp_path)
