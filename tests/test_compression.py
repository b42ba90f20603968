import numpy as np
import pytest

from vecmeas import compression


def soft_limiter(pin_dbm, gain_db, psat_dbm):
    # Rapp-like curve with a known 1 dB point
    pin = 10 ** (pin_dbm / 10)
    lin = pin * 10 ** (gain_db / 10)
    sat = 10 ** (psat_dbm / 10)
    return 10 * np.log10(lin / (1 + (lin / sat) ** 2) ** 0.5)


def test_known_compression_point():
    pin = np.arange(-40.0, 5.0, 0.25)
    pout = soft_limiter(pin, 10.0, 0.0)
    # 1 dB down where (1 + x^2)^0.5 = 10^0.1 -> x^2 = 10^0.2 - 1 and pout = psat + 10 log10(x) - 1
    x = np.sqrt(10 ** 0.2 - 1)
    expected = 10 * np.log10(x) - 1.0
    assert compression.op1db_dbm(pin, pout) == pytest.approx(expected, abs=0.05)


def test_gain_offset_does_not_move_the_output_point():
    pin = np.arange(-40.0, 5.0, 0.25)
    assert compression.op1db_dbm(pin, soft_limiter(pin, 20.0, 0.0)) == pytest.approx(
        compression.op1db_dbm(pin, soft_limiter(pin, 10.0, 0.0)), abs=0.05)


def test_linear_sweep_fails():
    pin = np.arange(-40.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        compression.op1db_dbm(pin, pin + 10)


def test_garbled_sweep_fails():
    with pytest.raises(ValueError):
        compression.op1db_dbm([0, -1, -2], [10, 9, 8])
    with pytest.raises(ValueError):
        compression.op1db_dbm([-3, -2, -1], [7, np.nan, 8])


def test_coarse_steps_still_find_the_knee():
    pin = np.arange(-40.0, 5.0, 1.0)
    x = np.sqrt(10 ** 0.2 - 1)
    expected = 10 * np.log10(x) - 1.0
    assert compression.op1db_dbm(pin, soft_limiter(pin, 10.0, 0.0)) == pytest.approx(expected, abs=0.05)
    assert compression.op1db_dbm(pin + 0.5, soft_limiter(pin + 0.5, 10.0, 0.0)) == pytest.approx(expected, abs=0.05)
