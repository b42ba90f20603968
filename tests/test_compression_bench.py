import numpy as np
import pytest

import compression_bench as bench

F = 28e9


def stepped(levels, gain_db, squash_dbm=None, settle=0.0, dwell=bench.DWELL):
    """Source and output of a stepped tone through an amplifier that clips its output at squash_dbm."""
    time = np.arange(0, len(levels) * dwell, 0.5e-12)
    index = np.minimum((time // dwell).astype(int), len(levels) - 1)
    emf = 0.6325 * 10 ** (np.asarray(levels)[index] / 20)
    port = emf / 2 * 10 ** (gain_db / 20)
    if squash_dbm is not None:
        ceiling = np.sqrt(2 * 50 * 1e-3 * 10 ** (squash_dbm / 10))
        port = port / np.sqrt(1 + (port / ceiling) ** 2)
    within = time - index * dwell
    port = port * (1 - settle * np.exp(-within / 0.3e-9))
    carrier = np.sin(2 * np.pi * F * time)
    return time, emf * carrier, port * carrier


def test_linear_gain_reads_back():
    levels = [-25.0, -10.0, -5.0]
    time, source, out = stepped(levels, 10.0)
    pin, pout, drift = bench.level_powers(time, source, out, levels)
    assert pin == pytest.approx(levels, abs=0.02)
    assert pout - pin == pytest.approx(np.full(3, 10.0), abs=0.02)
    assert np.abs(drift) == pytest.approx(np.zeros(3), abs=1e-3)


def test_soft_limiter_compresses_at_its_knee():
    levels = bench.LEVELS_DBM
    time, source, out = stepped(levels, 10.0, squash_dbm=0.0)
    pin, pout, drift = bench.level_powers(time, source, out, levels)
    # the -25 dBm level already sits 0.135 dB into the limiter (x0^2 = 10^-1.5), so the point 1 dB under it
    # is where 1 + x^2 = 10^0.1 (1 + x0^2), and the output there is x^2 / (1 + x^2) of the knee's 0 dBm
    first_squared = 10 ** -1.5
    knee_squared = 10 ** 0.1 * (1 + first_squared) - 1
    assert bench.compression.op1db_dbm(pin, pout) == pytest.approx(10 * np.log10(knee_squared / (1 + knee_squared)), abs=0.05)
    assert bench.settle_drift_db(pin, pout, drift) < 1e-3


def test_a_level_still_settling_shows_drift():
    levels = [-25.0, -10.0, -5.0]
    time, source, out = stepped(levels, 10.0, settle=0.5)
    pin, pout, drift = bench.level_powers(time, source, out, levels)
    assert bench.settle_drift_db(pin, pout, drift) > 0.01


def test_level_source_holds_each_level_a_dwell():
    line = bench.level_source([-25.0, -16.0, -15.0], dwell=1e-9, edge=1e-11)
    assert line == "Vlevel level 0 pwl(0.0000e+00 -25 1.0000e-09 -25 1.0100e-09 -16 2.0000e-09 -16 2.0100e-09 -15)"


def test_levels_run_counts_whole_dwells():
    dwell = bench.DWELL
    assert bench.levels_run(np.array([0.0, 3.2 * dwell])) == bench.LEVELS_DBM[:3]
    assert bench.levels_run(np.array([0.0, 21 * dwell])) == bench.LEVELS_DBM


def test_a_sweep_ended_before_the_level_after_compression_fails():
    levels = bench.LEVELS_DBM[:8]
    time, source, out = stepped(levels, 10.0, squash_dbm=-6.0)
    pin, pout, drift = bench.level_powers(time, source, out, levels)
    compressed = np.nonzero((pout[0] - pin[0]) - (pout - pin) >= 1.0)[0][0]
    bench.check_levels(pin[:compressed + 2], pout[:compressed + 2])
    with pytest.raises(SystemExit):
        bench.check_levels(pin[:compressed + 1], pout[:compressed + 1])


def test_control_pauses_at_each_level():
    lines = bench.control(4, "compression_4")
    assert "alterparam p2 = 1" in lines
    assert lines.count("    resume") == 1
    assert f"stop when time > {bench.DWELL:.4e}" in lines
    assert lines[-1] == ".endc"
