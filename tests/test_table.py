from pathlib import Path

import numpy as np
import pytest

from vecmeas import table

CASES = Path(__file__).parent / "cases"


def test_ideal_table_axes_and_diagonal():
    rows = table.choose(table.ideal_law())
    assert rows[0] == (0, 15, 0, 0)
    assert rows[8] == (0, 0, 0, 15)
    assert rows[16] == (1, 15, 0, 0)
    assert rows[24] == (0, 0, 1, 15)
    assert rows[4] == (0, 11, 0, 11)
    assert rows[20] == (1, 11, 1, 11)


def test_first_state_lags():
    # state 1 lags state 0: Q positive, small
    assert table.choose(table.ideal_law())[1] == (0, 15, 0, 3)
    assert table.choose(table.ideal_law())[31] == (0, 15, 1, 3)


def test_read_laws_matches_ideal():
    law_i, law_q = table.read_laws(CASES / "gainlaw_linear.csv")
    assert law_q[0, 15] == pytest.approx(1.0)
    assert table.choose(law_i, law_q) == table.choose(table.ideal_law())


def test_weaker_q_path_gets_higher_q_codes():
    law_i = table.ideal_law()
    law_q = {key: 0.8 * value for key, value in law_i.items()}
    si, ci, sq, cq = table.choose(law_i, law_q)[4]
    assert cq > ci


def test_svh_round_trip():
    rows = table.choose(table.ideal_law())
    assert table.parse_svh(table.svh(rows, "test")) == rows


def test_svh_missing_state_fails():
    text = table.svh(table.choose(table.ideal_law()), "test").replace("5'd7:", "5'd77:")
    with pytest.raises(ValueError):
        table.parse_svh(text)


def test_compressive_law_moves_the_diagonal_down():
    # a VGA whose gain saturates near full code needs lower codes on the diagonal
    law = {(s, c): (1 - 2 * s) * np.sqrt(c / 15) for s in (0, 1) for c in range(16)}
    si, ci, sq, cq = table.choose(law)[4]
    assert ci == cq and ci < 11


def test_quantisation_of_ideal_table_is_small():
    rows = table.choose(table.ideal_law())
    phase, gain = table.quantisation(rows, table.ideal_law())
    assert 0.1 < phase < 0.8
    assert gain < 0.5


def test_short_law_fails():
    with pytest.raises(ValueError):
        table.read_laws(CASES / "gainlaw_short.csv")


def test_missing_law_fails():
    with pytest.raises(OSError):
        table.read_laws(CASES / "no_such_law.csv")


def test_enable_follows_the_code():
    text = table.svh(table.choose(table.ideal_law()), "test").split("\n")
    assert "en_i = 1'b0; code_i = 4'd0" in text[10]
    assert "en_q = 1'b1; code_q = 4'd15" in text[10]
