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


# SNAPSHOTS

def test_snapshot_keeps_the_top_and_its_outputs():
    names = ["xpll.vctrl", "xpll.xcp.xmo1.msky130_fd_pr__pfet_01v8#dbody", "ref", "ref_src", "fb", "clk_out",
             "vdd", "xpll.o1p"]
    assert lock.snapshot_nodes(names) == ["xpll.vctrl", "fb", "clk_out", "xpll.o1p"]


def test_snapshot_becomes_initial_conditions():
    text = "Note: x\nsnap 0 0.8125\nsnap 1 1.75 \n"
    assert lock.read_snapshot(text, ["xpll.vctrl", "fb"]) == ".ic v(xpll.vctrl)=0.8125\n.ic v(fb)=1.75\n"


@pytest.mark.parametrize("text", ["snap 0 0.8\n", "snap 1 1\nsnap 0 2\n", "snap 0 nan\nsnap 1 1\n", "snap 0 x\nsnap 1 1\n",
                                  ""])
def test_snapshot_of_the_wrong_nodes_fails(text):
    with pytest.raises(lock.BenchError):
        lock.read_snapshot(text, ["xpll.vctrl", "fb"])


def test_resumed_run_places_its_edges_and_the_step():
    edges = lock.resumed_edges(4, step_at=2, step=100e-12)
    assert edges == pytest.approx([2e-9, 10e-9, 18.1e-9, 26.1e-9])
    assert lock.run_end(edges) == pytest.approx(26.1e-9 + 6e-9)


# PULSE PLACEMENT

def _ring_and_pulses(position, period=1e-9, count=6):
    time = np.arange(0, 40e-9, 1e-12)
    a = np.cos(2 * np.pi * time / period)  # A falls through zero a quarter period after each maximum
    fall = period / 4
    pulse = np.zeros_like(time)
    for k in range(count):
        centre = fall + (3 + 5 * k) * period + (0.25 + position) * period
        pulse[np.abs(time - centre) < 0.2 * period] = 1.8
    return time, a, pulse


@pytest.mark.parametrize("position", [-0.14, 0.0, 0.3])
def test_pulse_position_is_read_against_a_quarter_period_after_a(position):
    time, a, pulse = _ring_and_pulses(position)
    found = lock.pulse_positions(time, a, pulse, 0.9)
    assert found.size == 6
    assert found == pytest.approx(position, abs=2e-3)


def test_pulse_position_without_pulses_fails():
    time, a, _ = _ring_and_pulses(0.0)
    with pytest.raises(lock.BenchError):
        lock.pulse_positions(time, a, np.zeros_like(time), 0.9)


def test_mean_position_wraps_and_rejects_a_spread():
    assert lock.mean_position([0.49, -0.49]) == pytest.approx(0.5, abs=0.011) or \
        lock.mean_position([0.49, -0.49]) == pytest.approx(-0.5, abs=0.011)
    assert lock.mean_position([-0.15, -0.13]) == pytest.approx(-0.14, abs=1e-3)
    with pytest.raises(lock.BenchError):
        lock.mean_position([0.0, 0.25, 0.5, -0.25])
    with pytest.raises(lock.BenchError):
        lock.mean_position([])


def test_recentred_code_moves_the_pulse_by_the_missing_share():
    centre = 1e-9 + PROBES * 5e-12
    # the pulse is 0.1 period late, so it must come 100 ps earlier: 20 codes
    code, residual = lock.recentred_code(128, -0.04, -0.14, 1e-9, PROBES, centre)
    assert code == 108
    assert residual == pytest.approx(0, abs=1e-15)
    code, _ = lock.recentred_code(128, -0.24, -0.14, 1e-9, PROBES, centre)
    assert code == 148


def test_recentred_code_takes_the_turn_nearest_the_middle():
    centre = 1e-9 + PROBES * 5e-12  # 1.275 ns over the codes, more than a period
    code, _ = lock.recentred_code(20, 0.3, 0.2, 1e-9, PROBES, centre)
    assert code == 200  # code 0 is inside the end margin, so a period later is taken


def test_recentred_code_fails_when_no_code_reaches():
    centre = 1e-9 + PROBES * 1e-12  # 255 ps of span
    with pytest.raises(lock.BenchError):
        lock.recentred_code(128, 0.0, 0.45, 1e-9, PROBES, centre)


# REFERENCE PHASE STEP

def test_step_moves_follow_the_feedback_after_the_step():
    start = 100e-9
    before = start - lock.TREF * np.arange(8, 0, -1) + 20e-12
    response = np.array([0.0, 0.5, 0.8, 1.0])
    after = start + lock.TREF * np.arange(4) + 20e-12 + response * 100e-12
    moved = lock.step_moves([], np.concatenate([before, after]), start, 100e-12, 4)
    assert moved == pytest.approx(response, abs=1e-9)
    assert lock.step_moves([], np.concatenate([before, after]), start, -100e-12, 4) == pytest.approx(-response)


def test_step_moves_need_a_steady_loop_and_enough_edges():
    start = 100e-9
    before = start - lock.TREF * np.arange(8, 0, -1)
    after = start + lock.TREF * np.arange(4)
    with pytest.raises(lock.BenchError):
        lock.step_moves([], np.concatenate([before[2:], after]), start, 100e-12, 4)
    shaken = before + np.array([0, 300e-12, 0, 0, 0, 0, 0, 0])
    with pytest.raises(lock.BenchError):
        lock.step_moves([], np.concatenate([shaken, after]), start, 100e-12, 4)


def test_model_error_is_the_largest_difference_in_either_order():
    assert lock.model_error([0.0, 0.5, 1.0], [0.0, 0.3, 1.0]) == pytest.approx(20)
    assert lock.model_error([0.0, 0.3, 1.0], [0.0, 0.5, 1.0]) == pytest.approx(20)
    with pytest.raises(lock.BenchError):
        lock.model_error([0.0, 0.5], [0.0, 0.5, 1.0])
    with pytest.raises(lock.BenchError):
        lock.model_error([], [])
