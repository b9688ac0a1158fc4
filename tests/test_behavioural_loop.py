import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "loop_behavioural.sp"


def test_behavioural_loop_locks_from_a_1ns_error(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    found = re.findall(r"^lock_error_ps = (\S+)", result.stdout, re.M)
    assert found, result.stdout[-2000:]
    assert 0 <= float(found[-1]) < 50
    vctrl = re.findall(r"^vctrl_final\s*=\s*(\S+)", result.stdout, re.M)
    assert vctrl and abs(float(vctrl[-1]) - 0.9) < 0.01
