import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import injcal  # noqa: E402
from corner import BenchError  # noqa: E402

PERIOD = 1e-9
TREF = 8 * PERIOD


# CALIBRATION

def threshold(last_early):
    return lambda code: int(code <= last_early)


def test_calibration_bisects_the_first_change():
    code, votes = injcal.calibrate(threshold(76))
    assert code == 76
    assert [code for code, _ in votes] == list(injcal.SCAN_CODES) + [80, 72, 76, 78, 77]


def test_calibration_ignores_a_change_from_0_to_1():
    early = lambda code: int(64 <= code <= 140)  # noqa: E731
    code, _ = injcal.calibrate(early)
    assert code == 140


def test_calibration_takes_the_first_of_two_falling_changes():
    early = lambda code: int(code <= 40 or 100 <= code <= 200)  # noqa: E731
    assert injcal.calibrate(early)[0] == 40


def test_calibration_moves_on_from_a_code_below_the_limit():
    early = lambda code: int(code <= 3 or 100 <= code <= 130)  # noqa: E731
    code, votes = injcal.calibrate(early)
    assert code == 130
    assert len(votes) == len(injcal.SCAN_CODES) + 2 * injcal.BISECT_STEPS


@pytest.mark.parametrize("early", [lambda code: 1, lambda code: 0, lambda code: int(code >= 100),
                                   lambda code: int(code >= 230)])
def test_scan_without_a_usable_change_fails(early):
    with pytest.raises(injcal.CalibrationFailed, match="cal_fail"):
        injcal.calibrate(early)


def test_change_past_the_top_limit_fails():
    # the last pair of scan codes ends at 255, above the logic's highest code
    with pytest.raises(injcal.CalibrationFailed):
        injcal.calibrate(threshold(250))


@pytest.mark.parametrize("vote", [2, -1, None, float("nan")])
def test_garbled_vote_fails(vote):
    with pytest.raises(BenchError, match="vote"):
        injcal.calibrate(lambda code: vote)


# DISTANCE FROM THE ZERO

def test_timing_error_sign_and_scale():
    assert injcal.timing_error(-0.10, -0.12, PERIOD) == pytest.approx(20e-12)
    assert injcal.timing_error(-0.12, -0.10, PERIOD) == pytest.approx(-20e-12)
    assert injcal.timing_error(-0.10, -0.12, 2 * PERIOD) == pytest.approx(40e-12)


def test_timing_error_wraps_across_the_period():
    assert injcal.timing_error(0.49, -0.49, PERIOD) == pytest.approx(-20e-12)


@pytest.mark.parametrize("values", [(float("nan"), 0.1, PERIOD), (0.1, float("inf"), PERIOD), (0.1, 0.1, 0.0)])
def test_timing_error_of_garbled_input_fails(values):
    with pytest.raises(BenchError):
        injcal.timing_error(*values)


def test_settled_position_is_the_mean_of_the_last_pulses():
    positions = [-0.30, -0.15, -0.1005, -0.100, -0.0995]
    assert injcal.settled_position(positions, period=PERIOD) == pytest.approx(-0.100)


def test_settled_position_across_the_wrap():
    assert injcal.settled_position([0.2, 0.4995, -0.4995, 0.4995], period=PERIOD) == pytest.approx(0.4998333, abs=1e-6)


@pytest.mark.parametrize("positions", [[-0.1, -0.1], [-0.2, -0.15, -0.10], [0.1, float("nan"), 0.1]])
def test_unsettled_or_short_injection_fails(positions):
    with pytest.raises(BenchError):
        injcal.settled_position(positions, period=PERIOD)


# RUN READ-BACK

def synthetic_run(delays, bits, first_fall=0.3e-9, delay=6.5e-9, step=5e-12):
    """Ring A falling at first_fall plus whole periods, a 500 ps pulse at each reference edge
    plus its delay, and det holding each pulse's bit from 1 ns after its end."""
    stop = delay + len(delays) * TREF - 1e-9
    time = np.arange(0.0, stop, step)
    a = -np.sin(2 * np.pi * (time - first_fall) / PERIOD)
    pulse = np.zeros_like(time)
    det = np.zeros_like(time)
    ref = np.zeros_like(time)
    level = 1.8
    for k, (centre, bit) in enumerate(zip(delays, bits)):
        rise = delay + k * TREF
        ref[(time >= rise) & (time < rise + TREF / 2)] = level
        pulse[(time >= rise + centre - 250e-12) & (time < rise + centre + 250e-12)] = level
        det[time >= rise + centre + 1.25e-9] = level * bit
    return time, {"a": a, "pulse": pulse, "det": det, "ref": ref}, delay


def test_read_run_gives_positions_and_delays():
    delays = [1.50e-9] * 6 + [1.80e-9] * 6 + [1.65e-9] * 3
    bits = [1] * 6 + [0] * 6 + [1] * 3
    time, wave, delay = synthetic_run(delays, bits)
    steps, votes = [(0, 0), (32, 6)], [(0, 1), (32, 0)]
    rows, read, injected = injcal.read_run(time, wave, 1.8, steps, votes, 12, delay, TREF)
    # A falls at 7.3 ns, so a pulse centred 1.5 ns after the 6.5 ns edge sits 0.7 cycles after
    # that fall and 0.45 after the window centre; 1.8 ns wraps to a quarter cycle early
    assert read[0][0] == pytest.approx(0.45, abs=0.01)
    assert read[32][0] == pytest.approx(-0.25, abs=0.01)
    assert read[0][1] == pytest.approx(1.50e-9, abs=5e-12)
    assert read[32][1] == pytest.approx(1.80e-9, abs=5e-12)
    assert injected.size == 3


def test_read_run_fails_when_the_live_vote_disagrees():
    delays = [1.50e-9] * 12
    bits = [1] * 6 + [0] * 6
    time, wave, delay = synthetic_run(delays, bits)
    with pytest.raises(BenchError, match="live"):
        injcal.read_run(time, wave, 1.8, [(0, 0), (32, 6)], [(0, 1), (32, 1)], 12, delay, TREF)


def test_read_run_fails_on_a_missing_pulse():
    delays = [1.50e-9] * 12
    time, wave, delay = synthetic_run(delays, [1] * 12)
    wave["pulse"][(time > delay + 3 * TREF) & (time < delay + 4 * TREF)] = 0.0
    with pytest.raises(BenchError):
        injcal.read_run(time, wave, 1.8, [(0, 0), (32, 6)], [(0, 1), (32, 1)], 12, delay, TREF)


# HOLD LOOP PLACES

def test_loop_phase_puts_the_reference_buffer_on_the_divider():
    time = np.arange(0.0, 24e-9, 5e-12)
    fb = np.where(((time - 9.3e-9) % TREF) < TREF / 2, 1.8, 0.0)
    fb[time < 9.3e-9] = 0.0
    ref = np.where(((time - 6e-9) % 8e-9) < 4e-9, 1.8, 0.0)
    ref[time < 6e-9] = 0.0
    buffered = np.where(((time - 6.09e-9) % 8e-9) < 4e-9, 1.8, 0.0)
    buffered[time < 6.09e-9] = 0.0
    falls = np.array([8.25e-9, 9.25e-9])
    delay, phase, buffer_delay = injcal.loop_phase(time, {"fb": fb, "ref": ref, "ref_pfd": buffered}, falls, 1.8,
                                                   PERIOD)
    assert buffer_delay == pytest.approx(90e-12, abs=6e-12)
    assert delay == pytest.approx(9.3e-9 - 90e-12, abs=6e-12)
    # the cosine's zero lies a quarter period before its own peak, so a fall at 8.25 periods takes 0 degrees
    assert (phase + 180) % 360 - 180 == pytest.approx(0.0, abs=1e-6)
    waves = {"fb": fb, "ref": ref, "ref_pfd": buffered}
    assert injcal.loop_phase(time, waves, np.array([8.0e-9]), 1.8, PERIOD)[1] == pytest.approx(90.0, abs=1e-6)


def test_loop_phase_without_a_divider_edge_fails():
    time = np.arange(0.0, 24e-9, 5e-12)
    flat = np.zeros_like(time)
    ref = np.where(((time - 6e-9) % 8e-9) < 4e-9, 1.8, 0.0)
    with pytest.raises(BenchError):
        injcal.loop_phase(time, {"fb": flat, "ref": ref, "ref_pfd": ref}, np.array([8.25e-9]), 1.8, PERIOD)


def test_hold_wander_is_the_spread_of_the_falls_about_the_grid():
    falls = 0.3e-9 + np.arange(40) * PERIOD
    falls[10:20] += 12e-12
    falls[25] -= 3e-12
    assert injcal.hold_wander(falls, 0.3e-9, PERIOD, 2e-9, 38e-9) == pytest.approx(15e-12)
    assert injcal.hold_wander(falls, 0.3e-9 + 3 * PERIOD, PERIOD, 2e-9, 38e-9) == pytest.approx(15e-12)


def test_hold_wander_without_falls_fails():
    with pytest.raises(BenchError):
        injcal.hold_wander(np.array([1e-9]), 0.0, PERIOD, 2e-9, 38e-9)
