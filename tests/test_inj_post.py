import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import inj_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1e-9
WIDTH = 0.45e-9
VDD = 1.8


def ring_run(offsets, share, zero=-0.1 * PERIOD, period=PERIOD, spacing=7, step=5e-12):
    """A = cos of the ring phase, and pulses at the given offsets from the nominal window centre.

    Each pulse moves the ring by share * (offset - zero), spread over the cycle after the pulse.
    A slow drift of the period, as the ring shows at ss, is in the run and in its baseline alike.
    """
    def drift(t):
        return 2e-3 * period * (t / period) ** 2 / 30

    centres, delays = [], []
    delay = 0.0
    for index, offset in enumerate(offsets):
        centre = (8 + index * spacing) * period + period / 2 + delay + offset
        centre += drift(centre + drift(centre))
        delay += share * (offset - zero)
        centres.append(centre)
        delays.append(delay)
    time = np.arange(0, centres[-1] + 7.5 * period, step)
    lag = np.zeros_like(time)
    before = 0.0
    for centre, after in zip(centres, delays):
        start, stop = centre - WIDTH / 2, centre + WIDTH / 2 + period
        ramp = np.clip((time - start) / (stop - start), 0, 1)
        lag += (after - before) * ramp
        before = after
    a = 0.25 * np.cos(2 * np.pi * (time - lag - drift(time)) / period)
    pulse = np.zeros_like(time)
    for centre in centres:
        pulse += VDD * np.clip((WIDTH / 2 + 25e-12 - np.abs(time - centre)) / 50e-12, 0, 1)
    base = 0.25 * np.cos(2 * np.pi * (time - drift(time)) / period)
    return time, a, pulse, base


def steps_of(run):
    time, a, pulse, base = run
    return inj_post.pulse_steps(time, a, pulse, VDD / 2, time, base)


def sweep_record(levels, pump1, pump2, supply=VDD):
    """A window sweep as the deck writes it: each level held 1 ms, time, vctrl, both pump currents, ladder tap."""
    rows = []
    for index, level in enumerate(levels):
        for k in range(6):
            rows.append([index * 1e-3 + k * 0.99e-3 / 5, level, pump1[index], pump2[index], supply])
    return np.array(rows)


def write_window(folder, low_edge=0.5, high_edge=1.3, preset=0.8, used=None):
    """Window sweeps whose sink side holds 90 % at low_edge and source side at high_edge."""
    levels = np.arange(0.425, 1.65, 0.025)
    sink = np.clip((levels - (low_edge - 0.1)) / 0.1 * 0.9, 0, 1)
    source = np.clip(((high_edge + 0.1) - levels) / 0.1 * 0.9, 0, 1)
    ones = np.ones_like(levels)
    sweeps = {"sink_at": (-2e-6 * sink, -16e-6 * sink), "sink_mid": (-2e-6 * ones, -16e-6 * ones),
              "source_at": (2e-6 * source, 16e-6 * source), "source_mid": (2e-6 * ones, 16e-6 * ones)}
    for name, (pump1, pump2) in sweeps.items():
        np.savetxt(folder / f"inj_window_{name}.txt", sweep_record(levels, pump1, pump2))
    used = (preset, low_edge, high_edge) if used is None else used
    (folder / "inj_window.txt").write_text(" ".join(f"{value:.6f}" for value in used) + "\n")
    (folder / "inj_upper.txt").write_text(f"{min(used[2], 1.1):.6f}\n")


def write_point(folder, point, offsets, share, zero=0.0):
    """One run for each offset, and the baseline. share is one value, or one for each offset."""
    shares = np.broadcast_to(share, (len(offsets),))
    for number, (offset, value) in enumerate(zip(offsets, shares), 1):
        time, a, pulse, base = ring_run([offset], value, zero=zero)
        np.savetxt(folder / f"inj_{point}_{number}.txt", np.column_stack([time, a, time, pulse]))
    time, a, pulse, base = ring_run([0.0], shares[0], zero=zero)
    np.savetxt(folder / f"inj_{point}_0.txt", np.column_stack([time, base, time, 0 * pulse]))


# KNOWN ANSWERS

def test_share_and_zero_push_recovered():
    zero = -0.1 * PERIOD
    offsets = [zero, zero + 0.05 * PERIOD, zero - 0.05 * PERIOD]
    figures = inj_post.share(steps_of(ring_run(offsets, 0.6)))
    assert figures["beta_{}"] == pytest.approx(0.6, abs=0.01)
    assert figures["beta_{}_late"] == pytest.approx(0.6, abs=0.01)
    assert figures["beta_{}_early"] == pytest.approx(0.6, abs=0.01)
    assert figures["zero_push_{}_pct"] == pytest.approx(-10, abs=0.3)
    assert figures["push_{}_ps"] == pytest.approx(0, abs=1)
    assert figures["delta_{}_late_pct"] == pytest.approx(5, abs=0.3)


def test_offsets_and_steps_have_their_signs():
    offsets = [0.0, 0.05 * PERIOD, -0.05 * PERIOD]
    steps = steps_of(ring_run(offsets, 0.5, zero=0.0))
    late, early = steps[1], steps[2]
    assert late[0] == pytest.approx(50e-12, abs=2e-12)
    assert late[1] == pytest.approx(25e-12, abs=1e-12)
    assert early[0] == pytest.approx(-50e-12, abs=2e-12)
    assert early[1] == pytest.approx(-25e-12, abs=1e-12)
    assert late[3] == pytest.approx(WIDTH, abs=10e-12)


def fitted_shares(late, early):
    """Late and early shares read from pulses at zero and either side, moved by their own shares.

    A line through (0, 0), (d, late d) and (-d, -early d) has the slope (late + early) / 2 and
    crosses zero at (early - late) d / 3 over that slope, so the shares are read from there.
    """
    zero = (early - late) / 3 / ((late + early) / 2)
    return late / (1 - zero), early / (1 + zero)


@pytest.mark.parametrize("late, early", [(0.43, 0.61), (0.61, 0.43)])
def test_point_share_is_the_smaller_of_late_and_early(late, early):
    distance = 50e-12
    results = [(0.0, 0.0, PERIOD, WIDTH), (distance, late * distance, PERIOD, WIDTH),
               (-distance, -early * distance, PERIOD, WIDTH)]
    figures = inj_post.share(results)
    late_share, early_share = fitted_shares(late, early)
    assert figures["beta_{}_late"] == pytest.approx(late_share, rel=1e-9)
    assert figures["beta_{}_early"] == pytest.approx(early_share, rel=1e-9)
    assert figures["beta_{}"] == pytest.approx(min(late_share, early_share), rel=1e-9)
    # their mean would pass 0.5, and the smaller does not
    assert (late_share + early_share) / 2 > 0.5 > figures["beta_{}"]


@pytest.mark.parametrize("late, early", [(0.4, 0.7), (0.7, 0.4)])
def test_report_takes_the_smaller_share_from_the_runs(tmp_path, late, early):
    write_window(tmp_path)
    for point in inj_post.POINTS:
        write_point(tmp_path, point, [0.0, 0.05 * PERIOD, -0.05 * PERIOD], [0.5 * (late + early), late, early])
    figures = inj_post.report(str(tmp_path), VDD)
    late_share, early_share = fitted_shares(late, early)
    for point in inj_post.POINTS:
        assert figures[f"beta_{point}_late"] == pytest.approx(late_share, abs=0.01)
        assert figures[f"beta_{point}_early"] == pytest.approx(early_share, abs=0.01)
        assert figures[f"beta_{point}"] == min(figures[f"beta_{point}_late"], figures[f"beta_{point}_early"])
    assert figures["beta_min"] == pytest.approx(min(late_share, early_share), abs=0.01)


def test_unstable_point_fails():
    offsets = [0.0, 0.05 * PERIOD, -0.05 * PERIOD]
    with pytest.raises(MeasureError):
        inj_post.share(steps_of(ring_run(offsets, -0.5, zero=0.0)))


def test_pulses_on_one_side_fail():
    offsets = [0.1 * PERIOD, 0.15 * PERIOD, 0.2 * PERIOD]
    with pytest.raises(MeasureError):
        inj_post.share(steps_of(ring_run(offsets, 0.5, zero=0.0)))


# LEAST OF THE THREE POINTS

@pytest.mark.parametrize("shares", [(0.9, 0.5, 0.7), (0.5, 0.7, 0.9), (0.7, 0.9, 0.5)])
def test_least_share_is_reported(tmp_path, shares):
    write_window(tmp_path)
    for point, value in zip(inj_post.POINTS, shares):
        write_point(tmp_path, point, [0.0, 0.05 * PERIOD, -0.05 * PERIOD], value)
    figures = inj_post.report(str(tmp_path), VDD)
    assert figures["beta_min"] == pytest.approx(0.5, abs=0.01)
    for point, value in zip(inj_post.POINTS, shares):
        assert figures[f"beta_{point}"] == pytest.approx(value, abs=0.01)


# WINDOW

def test_window_of_the_sweeps_is_reported(tmp_path):
    write_window(tmp_path, 0.55, 1.25, 0.8)
    figures = inj_post.window_used(str(tmp_path), VDD)
    assert figures["window_low_v"] == pytest.approx(0.55, abs=1e-4)
    assert figures["window_high_v"] == pytest.approx(1.25, abs=1e-4)
    assert figures["upper_point_v"] == pytest.approx(1.1, abs=1e-4)


@pytest.mark.parametrize("upper", ["0.75\n", "1.3\n", "", "1.0 1.1\n"])
def test_upper_point_outside_the_window_or_garbled_fails(tmp_path, upper):
    write_window(tmp_path, 0.55, 1.25, 0.8)
    (tmp_path / "inj_upper.txt").write_text(upper)
    with pytest.raises(MeasureError):
        inj_post.window_used(str(tmp_path), VDD)


@pytest.mark.parametrize("used", [(0.8, 0.56, 1.25), (0.8, 0.55, 1.24), (0.8, 1.25, 0.55)])
def test_window_that_the_sweeps_do_not_give_fails(tmp_path, used):
    write_window(tmp_path, 0.55, 1.25, 0.8, used=used)
    with pytest.raises(MeasureError):
        inj_post.window_used(str(tmp_path), VDD)


def test_window_without_a_sweep_or_garbled_fails(tmp_path):
    write_window(tmp_path)
    (tmp_path / "inj_window_source_mid.txt").unlink()
    with pytest.raises(MeasureError):
        inj_post.window_used(str(tmp_path), VDD)
    write_window(tmp_path)
    (tmp_path / "inj_window.txt").write_text("0.8 0.5\n")
    with pytest.raises(MeasureError):
        inj_post.window_used(str(tmp_path), VDD)
    (tmp_path / "inj_window.txt").write_text("0.8 x 1.3\n")
    with pytest.raises(MeasureError):
        inj_post.window_used(str(tmp_path), VDD)


# RUN ENDS

def test_last_pulse_is_read_to_the_end_of_its_run():
    # The run stops 4.1 periods after the skipped recovery, which holds the four rising and four
    # falling crossings read, and 2.9 periods cannot.
    time, a, pulse, base = ring_run([0.0], 0.6, zero=-0.1 * PERIOD)
    whole = inj_post.pulse_steps(time, a, pulse, VDD / 2, time, base)[0]
    centre, width = inj_post.pulse_centres(time, pulse, VDD / 2)
    end = centre[0] + width[0] / 2 + (inj_post.SKIP_CYCLES + 4.1) * PERIOD
    short = time <= end
    cut = inj_post.pulse_steps(time[short], a[short], pulse[short], VDD / 2, time, base)[0]
    assert cut[1] == pytest.approx(whole[1], abs=0.5e-12)
    assert cut[1] == pytest.approx(0.6 * 0.1 * PERIOD, abs=2e-12)
    too_short = time <= end - 1.2 * PERIOD
    with pytest.raises(MeasureError):
        inj_post.pulse_steps(time[too_short], a[too_short], pulse[too_short], VDD / 2, time, base)


# BAD INPUT

def test_missing_run_fails(tmp_path):
    write_window(tmp_path)
    for point in inj_post.POINTS:
        write_point(tmp_path, point, [0.0, 0.05 * PERIOD], 0.6)
    with pytest.raises(MeasureError):
        inj_post.report(str(tmp_path), VDD)


def test_run_with_two_pulses_fails(tmp_path):
    write_window(tmp_path)
    for point in inj_post.POINTS:
        write_point(tmp_path, point, [0.0, 0.05 * PERIOD, -0.05 * PERIOD], 0.6)
    time, a, pulse, base = ring_run([0.0, 0.05 * PERIOD], 0.6, zero=0.0)
    np.savetxt(tmp_path / "inj_low_2.txt", np.column_stack([time, a, time, pulse]))
    with pytest.raises(MeasureError):
        inj_post.report(str(tmp_path), VDD)


def test_garbled_run_fails(tmp_path):
    write_window(tmp_path)
    for point in inj_post.POINTS:
        for run in range(4):
            (tmp_path / f"inj_{point}_{run}.txt").write_text("time a\n0 1 0 x\n")
    with pytest.raises(MeasureError):
        inj_post.report(str(tmp_path), VDD)


def test_run_without_pulses_fails():
    time, a, pulse, base = ring_run([0.0, 0.05 * PERIOD, -0.05 * PERIOD], 0.6, zero=0.0)
    with pytest.raises(MeasureError):
        inj_post.pulse_steps(time, a, np.zeros_like(pulse), VDD / 2, time, base)


def test_stopped_ring_fails():
    time, a, pulse, base = ring_run([0.0, 0.05 * PERIOD, -0.05 * PERIOD], 0.6, zero=0.0)
    with pytest.raises(MeasureError):
        inj_post.pulse_steps(time, np.full_like(a, 0.1), pulse, VDD / 2, time, base)


def test_baseline_that_parts_before_the_pulse_fails():
    time, a, pulse, base = ring_run([0.0], 0.6, zero=0.0)
    late = 0.25 * np.cos(2 * np.pi * (time - 0.02 * PERIOD) / PERIOD)
    with pytest.raises(MeasureError):
        inj_post.pulse_steps(time, a, pulse, VDD / 2, time, late)


def test_script_exits_non_zero_without_runs(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "inj_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "beta_min" not in result.stdout
