import numpy as np
import pytest

import post_compression
import post_power
import post_states
import post_tone
import post_wake

F = 28e9


def test_read_states_known_answer(tmp_path):
    path = tmp_path / "states.txt"
    rows = [f"{k} {np.cos(-k * 0.19635):.6f} {np.sin(-k * 0.19635):.6f}" for k in range(32)]
    path.write_text("\n".join(rows) + "\n")
    gains = post_states.read_states(path)
    assert gains[8] == pytest.approx(-1j, abs=1e-5)


def test_read_states_missing_row_fails(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text("\n".join(f"{k} 1 0" for k in range(31)) + "\n")
    with pytest.raises(ValueError):
        post_states.read_states(path)


def test_read_states_out_of_order_fails(tmp_path):
    path = tmp_path / "states.txt"
    order = list(range(32))
    order[3], order[4] = order[4], order[3]
    path.write_text("\n".join(f"{k} 1 0" for k in order) + "\n")
    with pytest.raises(ValueError):
        post_states.read_states(path)


def test_state_powers_pick_each_dwell():
    dwell = post_power.DWELL
    time = np.linspace(0, 32 * dwell, 32 * 400 + 1)
    power = 1e-3 * (1 + np.floor(time / dwell))  # state k draws (k + 1) mW
    powers = post_power.state_powers(time, power)
    assert powers[0] == pytest.approx(1e-3, rel=1e-2)
    assert powers[31] == pytest.approx(32e-3, rel=1e-3)
    assert np.argmax(powers) == 31
    assert np.argmax(post_power.state_powers(time, power[::-1])) == 0


def test_dwell_phasors_follow_the_state():
    dwell = post_tone.DWELL
    time = np.arange(0, 32 * dwell + 0.5e-12, 1e-12)
    state = np.floor(time / dwell)
    value = 0.1 * np.cos(2 * np.pi * F * time - np.radians(11.25) * state)
    phasors = post_tone.dwell_phasors(time, value)
    steps = -np.degrees(np.angle(phasors[1:] / phasors[:-1]))
    assert steps == pytest.approx(np.full(31, 11.25), abs=0.2)
    assert np.abs(phasors) == pytest.approx(np.full(32, 0.1), rel=5e-3)


def test_power_curve_of_a_linear_amplifier():
    time = np.arange(0, 8e-9, 1e-12)
    amplitude = 0.6325 * 10 ** ((-40 + 5 * time / 1e-9) / 20)
    source = amplitude * np.sin(2 * np.pi * F * time)
    out = 2.0 * amplitude / 2 * np.sin(2 * np.pi * F * time)  # matched 50 ohm: half the EMF, then 6 dB
    pin, pout = post_compression.power_curve(time, source, out)
    assert np.median(pout - pin) == pytest.approx(6.02, abs=0.05)


def test_wake_time_of_a_delayed_tone():
    time = np.arange(0, 28e-9, 1e-12)
    value = np.where(time > 9e-9, 1.0, 0.2) * np.cos(2 * np.pi * F * time)
    assert post_wake.wake_time(time, value) == pytest.approx(8e-9, abs=0.1e-9)


def test_gainlaw_csv_round_trip(tmp_path):
    import post_gainlaw
    from vecmeas import table
    lines = []
    for path in "iq":
        for sign in (0, 1):
            for code in range(16):
                gain = (1 - 2 * sign) * max(code, 1e-3) / 15 * (-1j if path == "q" else 1)
                lines.append(f"{path} {sign} {code} {gain.real:.6e} {gain.imag:.6e}")
    (tmp_path / "gainlaw.txt").write_text("\n".join(lines) + "\n")
    post_gainlaw.write_csv(tmp_path / "gainlaw.txt", tmp_path / "gainlaw.csv", "test")
    law_i, law_q = table.read_laws(tmp_path / "gainlaw.csv")
    assert table.choose(law_i, law_q) == table.choose(table.ideal_law())


def test_gainlaw_short_file_fails(tmp_path):
    import post_gainlaw
    (tmp_path / "gainlaw.txt").write_text("i 0 15 1 0\n")
    with pytest.raises(ValueError):
        post_gainlaw.write_csv(tmp_path / "gainlaw.txt", tmp_path / "gainlaw.csv", "test")


def test_reach_ratio_picks_the_side_that_cancels():
    import trim_bench
    # Q 0.2 dB low: the words above mid must lift it, 0.6 dB of reach is 3 times the need
    assert trim_bench.reach_ratio(-1.2, -0.2, 0.4) == pytest.approx(3.0)
    # Q 0.4 dB high: the words below mid must lower it
    assert trim_bench.reach_ratio(-1.2, 0.4, 1.0) == pytest.approx(4.0)
    # the mid word outside the range reached is no reach at all
    assert trim_bench.reach_ratio(-1.2, 1.5, 1.0) == 0.0
