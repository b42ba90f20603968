import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vecmeas import phase, table

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def run(sources, tmp_path, defines=()):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    binary = tmp_path / "sim"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), *defines, "-o", str(binary),
                    str(ROOT / "tests/decoder_tb.sv"), *map(str, sources)], check=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = []
    for match in re.finditer(r"STATE (\d+) ([01xz]) (\d+) ([01xz]) (\d+) ([01xz]) ([01xz])", text):
        state, sign_i, code_i, sign_q, code_q, en_i, en_q = match.groups()
        assert en_i == str(int(code_i != "0")) and en_q == str(int(code_q != "0")), match[0]
        rows.append((int(state), int(sign_i), int(code_i), int(sign_q), int(code_q)))
    assert len(rows) == 32, text
    return rows


def expected():
    rows = table.parse_svh((ROOT / "rtl/phase_table.svh").read_text())
    return [(state, *row) for state, row in enumerate(rows)]


def check(rows):
    assert rows == expected()


def test_rtl(tmp_path):
    check(run([ROOT / "rtl/phase_decoder.sv"], tmp_path))


def test_gates_match_rtl(tmp_path):
    gates = ROOT / "build/logic/phase_decoder.v"
    if not gates.exists():
        pytest.fail("build/logic/phase_decoder.v is missing; run make logic")
    rows = run([gates, KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"], tmp_path, ["-DFUNCTIONAL"])
    check(rows)
    (tmp_path / "rtl").mkdir()
    assert rows == run([ROOT / "rtl/phase_decoder.sv"], tmp_path / "rtl")


def test_table_against_the_committed_law():
    law_i, law_q = table.read_laws(ROOT / "rtl/gainlaw_typ.csv")
    rows = table.parse_svh((ROOT / "rtl/phase_table.svh").read_text())
    gains = [table.combine(law_i, law_q, *row) for row in rows]
    errors = phase.phase_errors(gains)
    assert max(abs(errors)) < 4.0
    assert phase.steps_in_order(gains) == 32
