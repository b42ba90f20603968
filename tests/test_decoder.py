import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def run(sources, tmp_path, defines=()):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    binary = tmp_path / "sim"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), *defines, "-o", str(binary),
                    str(ROOT / "tests/decoder_tb.sv"), *map(str, sources)], check=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = [tuple(int(x, 2) if i in (1, 3) else int(x) for i, x in enumerate(m.groups()))
            for m in re.finditer(r"STATE (\d+) ([01xz]) (\d+) ([01xz]) (\d+)", text)]
    assert len(rows) == 32, text
    return rows


def check(rows):
    for state, sign_i, code_i, sign_q, code_q in rows:
        i = (1 - 2 * sign_i) * code_i
        q = (1 - 2 * sign_q) * code_q
        lag = -math.degrees(math.atan2(-q, i))
        assert abs((lag - 11.25 * state + 180) % 360 - 180) < 6.0, (state, i, q)
        assert 13.5 < math.hypot(i, q) < 16.5, (state, i, q)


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
