import pytest

from vecmeas import deck


def test_inline_nested_relative(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "top.sp").write_text("* title\n.include sub/a.spice\nR1 a 0 1k\n")
    (tmp_path / "sub" / "a.spice").write_text("  .include b.spice\nC1 a 0 1p\n")
    (tmp_path / "sub" / "b.spice").write_text("V1 a 0 1\n")
    assert deck.inline(tmp_path / "top.sp") == ["* title", "V1 a 0 1", "C1 a 0 1p", "R1 a 0 1k"]


def test_absolute_include_is_kept(tmp_path):
    (tmp_path / "top.sp").write_text(".include /opt/models.lib\n")
    assert deck.inline(tmp_path / "top.sp") == [".include /opt/models.lib"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text(".include none.spice\n")
    with pytest.raises(OSError):
        deck.inline(tmp_path / "top.sp")


def test_loop_fails(tmp_path):
    (tmp_path / "a.sp").write_text(".include a.sp\n")
    with pytest.raises(ValueError):
        deck.inline(tmp_path / "a.sp")
