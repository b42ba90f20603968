import numpy as np
import pytest

import post_power
import post_states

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


def test_bisection_follows_the_gains():
    import trim_bench
    # Q-only under I-only until the word passes 21: bisection must end on 21
    rows, word = [], 0
    for step in range(5):
        trial = word + (16 >> step)
        gain_q = 1.0 + 0.01 * (trial - 21.5)
        rows.append((trial, 1.0, gain_q))
        if gain_q < 1.0:
            word = trial
    assert trim_bench.bisected_word(rows) == 21
    # Q always above I: every bit is cleared
    assert trim_bench.bisected_word([(16, 1, 2), (8, 1, 2), (4, 1, 2), (2, 1, 2), (1, 1, 2)]) == 0
    # Q always under I: every bit is kept
    assert trim_bench.bisected_word([(16, 2, 1), (24, 2, 1), (28, 2, 1), (30, 2, 1), (31, 2, 1)]) == 31


def test_bisection_refuses_trials_out_of_order_or_missing():
    import trim_bench
    with pytest.raises(ValueError):
        trim_bench.bisected_word([(16, 1, 2), (24, 1, 2), (4, 1, 2), (2, 1, 2), (1, 1, 2)])
    with pytest.raises(ValueError):
        trim_bench.bisected_word([(16, 1, 2), (8, 1, 2), (4, 1, 2), (2, 1, 2)])
    with pytest.raises(ValueError):
        trim_bench.bisected_word([(16, 1, 0), (8, 1, 2), (4, 1, 2), (2, 1, 2), (1, 1, 2)])
