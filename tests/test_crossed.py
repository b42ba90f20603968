import crossed


def test_parse_reads_every_figure():
    text = "noise\nbalun_ac fast_1p08V_85C: s11_active_db=-25.995, gain_p_db=6.6159, imbalance_deg=-0.07\nNot a sign-off.\n"
    assert crossed.parse(text, "balun_ac", "fast_1p08V_85C") == {"s11_active_db": -25.995, "gain_p_db": 6.6159,
                                                                 "imbalance_deg": -0.07}


def test_parse_of_another_corner_or_a_failed_run_is_none():
    text = "balun_ac slow_1p32V_m40C: s11_active_db=-25.995\n"
    assert crossed.parse(text, "balun_ac", "fast_1p08V_85C") is None
    assert crossed.parse("balun_ac fast_1p08V_85C: ngspice: Error: unknown subckt\n", "balun_ac", "fast_1p08V_85C") is None


def test_crossings_are_not_locked_corners():
    names = {crossing["name"] for crossing in crossed.CROSSINGS}
    assert not names & {"typ_1p20V_27C", "slow_1p08V_m40C", "slow_1p08V_85C", "fast_1p32V_m40C"}
    assert len(names) == len(crossed.CROSSINGS)


def test_parse_reads_a_range_and_refuses_garbage():
    text = "bias_dc fast_1p08V_85C: cb=2.4979e-05..2.5e-05, ii=5.2e-07\n"
    assert crossed.parse(text, "bias_dc", "fast_1p08V_85C") == {"cb": (2.4979e-05, 2.5e-05), "ii": 5.2e-07}
    assert crossed.parse("bias_dc fast_1p08V_85C: cb=1..2..3\n", "bias_dc", "fast_1p08V_85C") is None


def test_parse_keeps_what_a_cut_printout_shows():
    text = "bias_dc fast_1p08V_85C: cb=2.5e-05, own=0.52789 and 36 more\n"
    assert crossed.parse(text, "bias_dc", "fast_1p08V_85C") == {"cb": 2.5e-05, "own": 0.52789}
