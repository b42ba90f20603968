import pytest

import wake_selft


def test_every_hbt_instance_loses_self_heating():
    text = "X1 c b e vss npn13g2 nx=1\nXQB2a pt nb eb vss npn13G2 Nx=8\nXM1 d g s b sg13_lv_nmos w=1u\n"
    changed, count = wake_selft.without_self_heating(text)
    assert count == 2
    assert changed.splitlines()[0] == "X1 c b e vss npn13g2 selft=0 nx=1"
    assert changed.splitlines()[1] == "XQB2a pt nb eb vss npn13G2 selft=0 Nx=8"
    assert changed.splitlines()[2] == "XM1 d g s b sg13_lv_nmos w=1u"


def test_a_netlist_without_hbts_fails():
    with pytest.raises(ValueError):
        wake_selft.without_self_heating("XM1 d g s b sg13_lv_nmos w=1u\n")


def test_an_hbt_on_a_continuation_line_fails():
    with pytest.raises(ValueError):
        wake_selft.without_self_heating("X1 c b e vss\n+ npn13g2 nx=1\n")
