import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lock  # noqa: E402

PROBES = np.array([0, 64, 128, 192, 255])


def test_code_puts_pulse_centre_a_quarter_period_after_a():
    centre = 1e-9 + PROBES * 10e-12
    code, residual = lock.choose_code(path=300e-12, period=1e-9, probes=PROBES, centre=centre, pfd=100e-12)
    assert code == 105
    assert residual == pytest.approx(0, abs=1e-15)


def test_path_and_pfd_move_the_code_in_opposite_directions():
    centre = 1e-9 + PROBES * 10e-12
    later, _ = lock.choose_code(path=300e-12, period=1e-9, probes=PROBES, centre=centre, pfd=200e-12)
    earlier, _ = lock.choose_code(path=400e-12, period=1e-9, probes=PROBES, centre=centre, pfd=100e-12)
    assert later == 115
    assert earlier == 95


def test_residual_of_a_coarse_delay_is_reported():
    centre = 1e-9 + PROBES * 40e-12
    code, residual = lock.choose_code(path=310e-12, period=1e-9, probes=PROBES, centre=centre, pfd=100e-12)
    assert abs(residual) <= 20e-12
    assert (1e-9 + code * 40e-12 - (250e-12 + 100e-12 - 310e-12)) % 1e-9 == pytest.approx(residual % 1e-9, abs=1e-15)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lock.BenchError):
        lock.Corner()


def test_log_errors_are_found_and_recovered_warnings_are_not():
    assert lock.ERROR_PATTERN.search("Circuit: x\nError: no such vector\n")
    assert lock.ERROR_PATTERN.search("Fatal error: detected during BSIM4 parameter checking\n")
    assert lock.ERROR_PATTERN.search("doAnalyses: TRAN:  Timestep too small\n")
    assert lock.ERROR_PATTERN.search("tran simulation(s) aborted\n")
    assert not lock.ERROR_PATTERN.search("Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n")
