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


class _Corner:
    vdd = 1.8


def _start_wave(vbp=0.80, rail=1.70):
    time = np.linspace(0, 10e-9, 11)
    return time, {"vctrl": np.full(11, 0.80), "vbp": np.full(11, vbp), "vdd_inj": np.full(11, rail)}


def test_start_check_passes_a_settled_bias_and_a_charged_rail():
    time, wave = _start_wave()
    lock.check_start(_Corner(), time, wave, 8e-9)


@pytest.mark.parametrize("vbp", [0.815, 0.785])
def test_start_check_fails_when_vbp_and_vctrl_part(vbp):
    time, wave = _start_wave(vbp=vbp)
    with pytest.raises(lock.BenchError):
        lock.check_start(_Corner(), time, wave, 8e-9)


def test_start_check_fails_with_the_rail_off():
    time, wave = _start_wave(rail=0.04)
    with pytest.raises(lock.BenchError):
        lock.check_start(_Corner(), time, wave, 8e-9)


def test_hard_start_is_recognised_in_an_ngspice_log():
    assert lock.HARD_START.search("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")
    assert not lock.HARD_START.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_first_row_pairs_names_with_values(tmp_path):
    path = tmp_path / "guess.dat"
    path.write_text("time xpll.vbp time xpll.vdd_inj\n 0 0.75 0 1.7\n 2e-11 0.76 2e-11 1.69\n")
    names, values = lock.read_first_row(path)
    assert names == ["xpll.vbp", "xpll.vdd_inj"]
    assert values == [0.75, 1.7]


@pytest.mark.parametrize("text", ["", "time a time b\n 0 1 0\n", "time a\n 0 x\n"])
def test_garbled_or_missing_guess_fails(tmp_path, text):
    path = tmp_path / "guess.dat"
    if text:
        path.write_text(text)
    with pytest.raises(lock.BenchError):
        lock.read_first_row(path)
