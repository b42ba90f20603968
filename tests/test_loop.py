import numpy as np
import pytest

from vecmeas import loop


def probe_runs(forward, z_in, z_out):
    """Probe readings of a loop whose driver is -forward x v(load side) behind z_out, loaded by z_in."""
    readings = []
    for source_v, source_i in ((1, 0), (0, 1)):
        matrix = np.array([[1, -1, 0], [forward / z_out, 1 / z_out, 1], [-1 / z_in, 0, 1]], dtype=complex)
        load, driver, current = np.linalg.solve(matrix, np.array([source_v, 0, -source_i], dtype=complex))
        readings += [load, -current]
    return readings


def test_tian_gain_matches_the_loaded_loop():
    for forward, z_in, z_out in ((5 - 2j, 3 + 1j, 1 - 0.5j), (-0.3 + 4j, 0.5 + 0j, 2 + 3j)):
        expected = forward * z_in / (z_in + z_out)
        assert loop.tian_gain(*probe_runs(forward, z_in, z_out)) == pytest.approx(expected)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    gain = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    margin, crossing = loop.phase_margin_deg(frequency, gain)
    # unity at 7.86 MHz: 90 deg from the first pole, 38.2 from the second
    crossing_true = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    assert crossing == pytest.approx(crossing_true, rel=0.02)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 1e7))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 54


def test_a_third_pole_takes_margin_away():
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    two = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    three = two / (1 + s / (2 * np.pi * 2e7))
    assert loop.phase_margin_deg(frequency, three)[0] < loop.phase_margin_deg(frequency, two)[0] - 15


def test_positive_feedback_and_missing_crossing_fail():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency, -1000 / (1 + 1j * frequency / 1e4))
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency, np.full(71, 10.0 + 0j))
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency[::-1], 1000 / (1 + 1j * frequency / 1e4))


def test_break_at_driver_cuts_one_device():
    netlist = ".subckt vga a line vdd\nXMP line drive vdd vdd sg13_lv_pmos w=8u\nR1 line a 1k\n.ends\n"
    text = loop.break_at_driver(netlist, "vga", "line", "drive")
    assert "XMP line_drv drive vdd vdd sg13_lv_pmos w=8u" in text
    assert "vprobe line line_drv dc 0 ac 0" in text
    assert text.index("iprobe") < text.index(".ends")
    with pytest.raises(ValueError):
        loop.break_at_driver(netlist, "vga", "line", "nothing")
    with pytest.raises(ValueError):
        loop.break_at_driver(netlist, "dac4", "line", "drive")


def test_break_at_driver_cuts_every_extracted_finger():
    netlist = (".subckt vga a line vdd\nX1 line drive vdd vdd sg13_lv_pmos w=1u\nX2 vdd drive line vdd sg13_lv_pmos w=1u\n"
               "X3 vdd drive idac vss sg13_lv_nmos w=1u\nX4 drive drive vdd vdd sg13_lv_pmos w=1u\n.ends\n")
    text = loop.break_at_driver(netlist, "vga", "line", "drive")
    assert "X1 line_drv drive vdd vdd" in text
    assert "X2 vdd drive line_drv vdd" in text
    assert "X3 vdd drive idac vss" in text
    assert "X4 drive drive vdd vdd" in text
    assert text.count("line_drv") == 3
