import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_sequencer_in_ngspice_holds_its_first_count():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    vvp = ROOT / "build" / "selftest_seq.vvp"
    if not vvp.exists():
        pytest.fail(f"{vvp} is missing; run make rtl first")
    result = subprocess.run(
        ["ngspice", "-b", "tests/cases/cosim_seq.sp"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(code|valid_before|valid|count) = (\S+)$", result.stdout, re.MULTILINE))
    # the start code from code_pin on the right bits of the vector
    assert found.get("code") == "128"
    assert found.get("valid_before") == "0"
    assert found.get("valid") == "1"
    # 40 MHz over 16 cycles of 10 MHz
    assert float(found["count"]) == pytest.approx(64, abs=1)
