import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
from corner import BenchError  # noqa: E402


def params_linear(step=100e6, gain=-2e9):
    """Bands 100 MHz apart at the preset level, each linear in vctrl."""
    params = {"vdd": 1.8, "preset_v": 0.8, "ring_v0": 0.8, "ring_v_min": 0.45, "ring_v_max": 1.15,
              "window_low_v": 0.45, "window_high_v": 1.15, "vmon_low_share": 0.15, "vmon_high_share": 0.85}
    for band in range(8):
        params[f"ring_f_{band}"] = 600e6 + step * band
        params[f"ring_k_{band}"] = gain
        params[f"ring_q_{band}"] = 0.0
    return params


# FILTER AND PRESET

def test_filter_range():
    assert model.fit_filter(20e-12)["c1_f"] == 20e-12
    for wrong in (0.5e-12, 2e-9):
        with pytest.raises(BenchError):
            model.fit_filter(wrong)


def test_preset_time_constant():
    time = np.linspace(0, 2e-6, 401)
    wave = 0.8 + 1.0 * np.exp(-time / 0.2e-6)
    found = model.fit_preset(0.8, time, wave, 1.8)
    assert found["preset_v"] == 0.8
    assert found["preset_tau_s"] == pytest.approx(0.2e-6, rel=1e-3)
    found = model.fit_preset(0.8, time, 0.8 + 1.0 * np.exp(-time / 0.4e-6), 1.8)
    assert found["preset_tau_s"] == pytest.approx(0.4e-6, rel=1e-3)


def test_preset_needs_a_settling_run():
    time = np.linspace(0, 2e-6, 401)
    with pytest.raises(BenchError):
        model.fit_preset(0.8, time, np.full_like(time, 0.8), 1.8)
    with pytest.raises(BenchError):
        model.fit_preset(0.8, time, 0.8 + np.exp(-time / 10e-6), 1.8)
    with pytest.raises(BenchError):
        model.fit_preset(2.0, time, 0.8 + np.exp(-time / 0.2e-6), 1.8)


# PUMPS, WINDOW AND TAIL

def test_steady_drops_a_false_point():
    values = np.array([1.0, 1.01, 1.02, -2.5, 1.04, 1.05, 1.06])
    assert list(model.steady(values)) == [True, True, True, False, True, True, True]


def sweeps_from(vctrl, tail, sink1, source1, source2, sink2):
    """DC sweeps as pump_sweeps returns them, for one group, in the ammeters' signs."""
    up = {"ring": tail * 3, "p1": -sink1, "p2": source2}
    dn = {"ring": tail * 3, "p1": source1, "p2": -sink2}
    return {("k", "up"): (vctrl[::-1], {n: v[::-1] for n, v in up.items()}), ("k", "dn"): (vctrl, dn)}


def test_pump_table_signs_and_order():
    vctrl = np.linspace(0.5, 1.0, 6)
    tail = np.linspace(2e-3, 1e-3, 6)
    table = model.pump_table(sweeps_from(vctrl, tail, 1 * tail, 2 * tail, 3 * tail, 4 * tail))["k"]
    assert np.allclose(table["vctrl"], vctrl)
    assert np.allclose(table["tail"], tail)
    for name, ratio in (("sink1", 1), ("source1", 2), ("source2", 3), ("sink2", 4)):
        assert np.allclose(table[name] / tail, ratio)


def test_pump_table_incomplete_fails():
    vctrl = np.linspace(0.5, 1.0, 6)
    sweeps = sweeps_from(vctrl, vctrl, vctrl, vctrl, vctrl, vctrl)
    del sweeps[("k", "dn")]
    with pytest.raises(BenchError):
        model.pump_table(sweeps)


def window_table(low_edge, high_edge, worse="sink1"):
    vctrl = np.round(np.arange(0.4, 1.51, 0.05), 3)
    ones = np.ones_like(vctrl)
    held = np.where((vctrl >= low_edge) & (vctrl <= high_edge), 1.0, 0.5)
    at = {"vctrl": vctrl, "sink1": ones.copy(), "source1": ones.copy(), "source2": ones.copy(), "sink2": ones.copy()}
    at[worse] = held
    mid = {"vctrl": vctrl, "sink1": ones, "source1": ones, "source2": ones, "sink2": ones}
    return {"7_7": at, "mid": mid}


def test_window_edges_either_pump():
    for worse in ("sink1", "sink2"):
        low, high = model.tuning_window(window_table(0.55, 1.2, worse), 0.8)
        assert 0.5 < low <= 0.55 and 1.2 <= high < 1.25


def test_window_ignores_one_false_point():
    table = window_table(0.55, 1.2)
    table["7_7"]["source1"][np.argmin(np.abs(table["7_7"]["vctrl"] - 1.0))] = -3.0
    low, high = model.tuning_window(table, 0.8)
    assert high >= 1.2


def test_window_centre_must_hold():
    with pytest.raises(BenchError):
        model.tuning_window(window_table(0.9, 1.2), 0.7)


def test_tail_fit_recovers_the_square_law():
    vctrl = np.linspace(0.5, 1.1, 13)
    found = model.fit_tail(vctrl, 2e-3 * (1.8 - vctrl - 0.3) ** 2, 1.8)
    assert found["tail_k"] == pytest.approx(2e-3, rel=1e-6)
    assert found["tail_vt"] == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(BenchError):
        model.fit_tail(vctrl, 2e-3 * (vctrl - 0.3) ** 2, 1.8)


def test_pump_groups_add_up():
    vctrl = np.round(np.arange(0.45, 1.2, 0.05), 3)
    tail = np.full_like(vctrl, 1e-3)
    table = {}
    for band, ratio in model.GROUPS:
        one = 0.004 + (0.003 if band >= 4 else 0.0) + (0.002 if ratio != 8 else 0.0)
        two = 0.1 + (0.02 if ratio != 8 else 0.0)
        table[f"{band}_{ratio}"] = {"vctrl": vctrl, "tail": tail, "sink1": one * tail, "source1": one * tail,
                                    "source2": two * tail, "sink2": two * tail}
    found = model.fit_pumps(table, 0.45, 1.15, 0.8)
    expected = {"cp1_ratio": 0.004, "cp1_ratio_band": 0.003, "cp1_ratio_div": 0.002, "cp2_ratio": 0.1,
                "cp2_ratio_div": 0.02, "cp_slope": 0.0, "cp_curve": 0.0}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-9)
    params = dict(found, vdd=1.8, tail_k=1e-3, tail_vt=0.8, ring_v0=0.8)
    # the tail current is 1e-3 (1.8 - 0.8 - 0.8)^2 = 40 uA at vctrl = 0.8 V
    assert model.pump_current(params, 1, 5, 6, 0.8) == pytest.approx(0.009 * 40e-6, rel=1e-9)
    assert model.pump_current(params, 1, 2, 8, 0.8) == pytest.approx(0.004 * 40e-6, rel=1e-9)
    assert model.pump_current(params, 2, 2, 8, 0.8) == pytest.approx(0.1 * 40e-6, rel=1e-9)


def test_monitor_trips():
    vctrl = np.linspace(0.3, 1.6, 131)
    low = np.where(vctrl < 0.55, 1.8, 0.0)
    high = np.where(vctrl > 1.09, 1.8, 0.0)
    found = model.trip_points(vctrl[::-1], low[::-1], high[::-1], 0.9)
    assert found[0] == pytest.approx(0.545, abs=0.006) and found[1] == pytest.approx(1.095, abs=0.006)
    shares = model.monitor_shares(found, 0.45, 1.45)
    assert shares["vmon_low_share"] == pytest.approx(found[0] - 0.45)
    with pytest.raises(BenchError):
        model.trip_points(vctrl, high, low, 0.9)
    with pytest.raises(BenchError):
        model.monitor_shares(found, 1.0, 1.0)


# RING

def test_level_frequency():
    time = np.arange(0, 10e-9, 5e-12)
    assert model.level_frequency(time, np.sin(2 * np.pi * 700e6 * time), 2e-9, 9e-9) == pytest.approx(700e6, rel=2e-3)
    assert model.level_frequency(time, np.sin(2 * np.pi * 1.4e9 * time), 2e-9, 9e-9) == pytest.approx(1.4e9, rel=2e-3)
    assert model.level_frequency(time, 0.01 * np.sin(2 * np.pi * 700e6 * time), 2e-9, 9e-9) == 0.0


def ring_table(levels, stopped=()):
    table = {}
    for band in range(8):
        for level in levels:
            x = level - 0.8
            table[(band, level)] = 0.0 if (band, level) in stopped else \
                (600e6 + 100e6 * band) - 1.5e9 * x + 0.4e9 * x * x
    return table


def test_ring_fit_recovers_each_band():
    levels = [0.5, 0.7, 0.9, 1.1]
    found = model.fit_ring(ring_table(levels, stopped={(0, 1.1)}), 0.8)
    for band in range(8):
        assert found[f"ring_f_{band}"] == pytest.approx(600e6 + 100e6 * band, rel=1e-9)
        assert found[f"ring_k_{band}"] == pytest.approx(-1.5e9, rel=1e-9)
        assert found[f"ring_q_{band}"] == pytest.approx(0.4e9, rel=1e-6)
    # band 0 does not run at 1.1 V, so the model's ring stops at the level below
    assert found["ring_v_max"] == 0.9
    assert model.ring_gain(found, 3, 0.9) == pytest.approx(-1.5e9 + 0.08e9)
    everywhere = model.fit_ring(ring_table(levels), 0.8)
    assert everywhere["ring_v_max"] == 1.1


def test_ring_fit_fails_on_a_dead_or_swapped_band():
    levels = [0.5, 0.7, 0.9, 1.1]
    with pytest.raises(BenchError):
        model.fit_ring(ring_table(levels, stopped={(2, 0.9), (2, 1.1)}), 0.8)
    swapped = ring_table(levels)
    for level in levels:
        swapped[(3, level)], swapped[(4, level)] = swapped[(4, level)], swapped[(3, level)]
    with pytest.raises(BenchError):
        model.fit_ring(swapped, 0.8)


def test_search_band_follows_the_logic():
    params = params_linear()
    # preset frequencies are 600 to 1300 MHz: the search keeps the fastest band not above the target
    band, vctrl = model.search_band(params, 1000e6)
    assert band == 4 and vctrl == pytest.approx(0.8, abs=1e-6)
    band, vctrl = model.search_band(params, 950e6)
    assert band == 3 and model.ring_frequency(params, band, vctrl) == pytest.approx(950e6)
    # a target that the band below reaches only under the monitor's low trip (0.555 V) makes the
    # settle step move up one band
    params = params_linear(step=200e6, gain=-0.5e9)
    band, vctrl = model.search_band(params, 1150e6)
    assert band == 3 and vctrl == pytest.approx(0.9)
    band, vctrl = model.search_band(params, 1090e6)
    assert band == 2 and vctrl == pytest.approx(0.62)


# PATHS

def test_path_cycles_and_seconds():
    def edges(period, cycles, seconds):
        falls = np.arange(20) * period + 10.5e-9
        return falls, falls[::8] + cycles * period + seconds

    first = model.folded_delay(*edges(1e-9, 0.6, 150e-12))
    second = model.folded_delay(*edges(1.333e-9, 0.6, 150e-12))
    assert first[0] == pytest.approx(0.75e-9)
    cycles, seconds = model.fit_path(first, second)
    assert cycles == pytest.approx(0.6, abs=1e-6) and seconds == pytest.approx(150e-12, abs=1e-15)
    with pytest.raises(BenchError):
        model.fit_path(first, first)
    with pytest.raises(BenchError):
        model.folded_delay(np.array([1e-9]), [2e-9])


# KICK

def test_kick_settling_time_constant():
    period, step, tau, frequency_step = 1e-9, 50e-12, 0.6e-9, 1e6
    pulse = model.KICK_PULSE
    time = np.arange(0, pulse + 15e-9, 2e-12)
    after = np.clip(time - pulse, 0, None)
    shift = step * (1 - np.exp(-after / tau)) + frequency_step * period * after
    still = np.cos(2 * np.pi * time / period)
    kicked = np.cos(2 * np.pi * (time + shift) / period)
    runs = []
    for wave in (still, kicked):
        a = {"a": wave}
        runs.append((time, a, model.measure.crossings(time, wave, 0.0, "fall")))
    found = model.kick_settling(runs[0], runs[1], step, frequency_step, pulse=pulse)
    assert found == pytest.approx(tau, rel=0.1)


def test_kick_resistance_from_the_growth():
    params = dict(params_linear(), cp2_ratio=0.1, cp2_ratio_div=0.0, cp_slope=0.0, cp_curve=0.0,
                  tail_k=1e-3, tail_vt=0.0)
    current = 0.1 * 1e-3 * (1.8 - 0.8) ** 2
    # 30 ps of the step comes from the switch edges, 100 ps a ns of width from the pump
    short = {"ring_mhz": 1000.0, "kick_ps": 30.0 + 50.0, "pulse_ps": 500.0}
    long = {"ring_mhz": 1000.0, "kick_ps": 30.0 + 100.0, "pulse_ps": 1000.0}
    found, fixed = model.fit_kick(short, long, params, 4, 0.8, 1e-9)
    assert found["kick_r_ohm"] == pytest.approx(0.1 / (2e9 * current * 1e-9))
    assert fixed == pytest.approx(30.0)
    with pytest.raises(BenchError):
        model.fit_kick(long, short, params, 4, 0.8, 1e-9)


# INJECTION

def push_wave(positions, pushes, period=1e-9, width=0.45e-9):
    """A with falls on whole cycles until the first pulse, and a pulse every eight cycles whose centre
    sits at the given position (cycles) after the window centre. From each pulse on, every
    crossing is its push (cycles) later."""
    centres, moved = [], 0.0
    for k, position in enumerate(positions):
        centres.append((20 + 8 * k + 0.25 + position + moved) * period)
        moved += pushes[k]
    time = np.arange(0, centres[-1] + 10 * period, 2e-12)
    phase = time / period
    pulse = np.zeros_like(time)
    for centre, push in zip(centres, pushes):
        phase = phase - push * (time > centre)
        pulse[np.abs(time - centre) < width / 2] = 1.8
    return time, np.cos(2 * np.pi * phase + np.pi / 2), pulse


def test_push_points_position_and_sign():
    positions = [0.1, -0.2, 0.3, -0.4, 0.0, 0.2]
    pushes = [0.07, -0.12, 0.1, -0.05, 0.02, 0.09]
    points, share = model.push_points(*push_wave(positions, pushes), 0.9)
    assert np.allclose(points[:, 0], positions, atol=0.01)
    assert np.allclose(points[:, 1], pushes, atol=0.005)
    assert share == pytest.approx(0.45, abs=0.01)


def test_push_points_without_pulses_fails():
    time, a, pulse = push_wave([0.1] * 6, [0.05] * 6)
    with pytest.raises(BenchError):
        model.push_points(time, a, np.zeros_like(pulse), 0.9)
    with pytest.raises(BenchError):
        model.push_points(*push_wave([0.1] * 3, [0.05] * 3), 0.9)


def test_push_fit_zero_and_share():
    zero, beta = -0.12, 0.7
    x = np.linspace(-0.5, 0.45, 10)
    points = np.column_stack([x, beta / (2 * np.pi) * np.sin(2 * np.pi * (x - zero))])
    found = model.fit_push(points)
    assert found["inj_c0"] == pytest.approx(0, abs=1e-12)
    position, slope = model.zero_push(found)
    assert position == pytest.approx(zero, abs=1e-4) and slope == pytest.approx(beta, rel=1e-4)
    with pytest.raises(BenchError):
        model.fit_push(np.array([[0.1, 0.05]] * 6))


def test_push_fit_to_the_third_harmonic():
    x = np.linspace(-0.5, 0.45, 15)
    known = {"inj_c0": 0.01, "inj_s1": 0.1, "inj_c1": 0.09, "inj_s2": -0.03, "inj_c2": -0.02,
             "inj_s3": 0.012, "inj_c3": -0.007}
    found = model.fit_push(np.column_stack([x, model.push_curve(known, x)]))
    assert found == pytest.approx(known, abs=1e-12)
    first = model.fit_push(np.column_stack([x, model.push_curve(known, x)]), harmonics=1)
    assert first["inj_s2"] == first["inj_c3"] == 0.0 and first["inj_s1"] != 0.0
    with pytest.raises(BenchError):
        model.fit_push(np.column_stack([x[:7], model.push_curve(known, x[:7])]))


def test_gap_targets_fill_the_gap_about_the_zero():
    positions = [-0.46, -0.39, -0.27, 0.0, 0.15, 0.22, 0.35]
    targets = model.gap_targets(positions, -0.17, count=5)
    assert sorted(targets) == pytest.approx([-0.225, -0.18, -0.135, -0.09, -0.045])
    assert targets[0] == pytest.approx(-0.18)
    # across the fold of the period, and the zero given on the other side of it
    targets = model.gap_targets([-0.4, 0.0, 0.2, 0.4], 0.45, count=3)
    assert sorted(measure.wrap(np.array(targets) - 0.5, 1.0)) == pytest.approx([-0.05, 0.0, 0.05])
    with pytest.raises(BenchError):
        model.gap_targets([0.1], 0.0)


def test_near_edges_place_the_centres_on_the_undisturbed_ring():
    period, delay = 1e-9, 0.55e-9
    edges = [12e-9 + k * 8.382e-9 for k in range(3)]
    time, a, pulse = push_wave([((edge + delay) / period - 20) % 1 - 0.25 for edge in edges], [0.0] * 3)
    # push_wave starts its pulses at cycle 20, so the edges are moved there
    edges = [edge + 8e-9 for edge in edges]
    targets = [-0.1, -0.15, -0.05]
    placed = model.near_edges(time, a, pulse, edges, targets, 0.9)
    falls = measure.crossings(time, a, 0.0, "fall")
    centres = np.array(placed) + delay
    for centre, target in zip(centres, targets):
        assert measure.wrap((centre - falls[falls < centre][-1]) / period - 0.25, 1.0) == pytest.approx(target, abs=1e-3)
    assert np.all(np.diff(centres) > model.PUSH_SPACING * period)


def test_push_points_least_count():
    wave = push_wave([0.1, -0.2, 0.3, -0.1], [0.01] * 4)
    assert model.push_points(*wave, 0.9, least=4)[0].shape == (4, 2)
    with pytest.raises(BenchError, match="4 injection pulses could be read, 6 needed"):
        model.push_points(*wave, 0.9)


def test_push_zero_in_the_frame_after_a_fall():
    # zero of the push at 0.12 cycles before the window centre, which is 0.13 cycles after A's fall
    x = np.linspace(-0.5, 0.45, 10)
    found = model.fit_push(np.column_stack([x, 0.1 * np.sin(2 * np.pi * (x + 0.12))]))
    assert model.push_zero_cycles(found) == pytest.approx(0.13, abs=1e-4)
    found = model.fit_push(np.column_stack([x, 0.1 * np.sin(2 * np.pi * (x - 0.05))]))
    assert model.push_zero_cycles(found) == pytest.approx(0.30, abs=1e-4)


# DETECTOR ZERO

def detector_wave(positions, bits, swings=None, period=1e-9, width=0.45e-9, spacing=8):
    """A with falls on whole cycles, a pulse every spacing cycles from cycle 20 centred at each position
    (cycles after the window centre), det settling to each bit 1 ns after its pulse, and xp less xn
    stepping to each swing as eval rises at the pulse end."""
    time = np.arange(0, (20 + spacing * len(positions) + 6) * period, 2e-12)
    a = np.cos(2 * np.pi * time / period + np.pi / 2)
    pulse, det, eval_wave, swing = (np.zeros_like(time) for _ in range(4))
    level = 0.0
    for k, position in enumerate(positions):
        centre = (20 + spacing * k + 0.25 + position) * period
        pulse[np.abs(time - centre) < width / 2] = 1.8
        det[time > centre + width / 2 + 1e-9] = 1.8 * bits[k]
        eval_wave[(time > centre + width / 2) & (time < centre + width / 2 + 1e-9)] = 1.8
        if swings is not None:
            swing[time > centre + width / 2 - 10e-12] = swings[k]
    return time, a, pulse, det, (swing, eval_wave)


def test_det_points_positions_bits_and_swing():
    positions, bits, swings = [-0.2, 0.1, -0.1, 0.3], [1, 0, 1, 0], [0.4, -0.2, 0.1, -0.5]
    time, a, pulse, det, swing = detector_wave(positions, bits, swings)
    points = model.det_points(time, a, pulse, det, 0.9, swing)
    assert np.allclose(points[:, 0], positions, atol=0.003)
    assert list(points[:, 1]) == bits
    assert np.allclose(points[:, 3], 1e-9, rtol=1e-3)
    assert np.allclose(points[:, 4], swings)
    assert np.all(np.isnan(model.det_points(time, a, pulse, det, 0.9)[:, 4]))


def test_det_points_missing_or_cut_short_fails():
    time, a, pulse, det, _ = detector_wave([0.1, 0.2], [1, 1])
    with pytest.raises(BenchError):
        model.det_points(time, a, np.zeros_like(pulse), det, 0.9)
    cut = time < (20 + 8 + 0.25 + 0.2) * 1e-9 + 1e-9
    with pytest.raises(BenchError):
        model.det_points(time[cut], a[cut], pulse[cut], det[cut], 0.9)
    with pytest.raises(BenchError):
        model.det_points(time, np.zeros_like(a), pulse, det, 0.9)


def coarse_points(zero, order):
    """Nine positions an eighth of a period apart; det is 1 in the half period before zero, and the
    swing is linear in the distance to it."""
    positions = np.array([measure.wrap(-0.5 + k / 8 + 0.03, 1.0) for k in order])
    bits = (measure.wrap(positions - zero, 1.0) < 0).astype(float)
    swings = -measure.wrap(positions - zero, 1.0)
    return np.column_stack([positions, bits, np.zeros_like(positions), np.ones_like(positions), swings])


@pytest.mark.parametrize("zero", [-0.12, 0.31, -0.46, -0.47])
def test_det_estimate_on_the_swing(zero):
    for order in (range(9), range(8, -1, -1)):
        assert model.det_estimate(coarse_points(zero, order)) == pytest.approx(zero, abs=1e-9)


def test_det_estimate_without_a_swing_takes_the_middle():
    points = coarse_points(-0.12, range(8))
    points[:, 4] = np.nan
    # the pair either side of the change sits at -0.22 and -0.095
    assert model.det_estimate(points) == pytest.approx(-0.1575, abs=1e-9)


def test_det_estimate_needs_one_change():
    points = coarse_points(-0.12, range(8))
    points[5, 1] = 1 - points[5, 1]
    with pytest.raises(BenchError):
        model.det_estimate(points)
    points[:, 1] = 1
    with pytest.raises(BenchError):
        model.det_estimate(points)


def fine_points(positions, zero):
    positions = np.asarray(positions, dtype=float)
    bits = (positions < zero).astype(float)
    return np.column_stack([positions, bits, np.zeros_like(positions), np.ones_like(positions),
                            np.full_like(positions, np.nan)])


def test_det_flip_midway_in_either_order():
    positions = -0.1 + 0.003 * np.arange(8)
    for order in (positions, positions[::-1]):
        zero, gap = model.det_flip(fine_points(order, -0.0905))
        assert zero == pytest.approx(-0.0895, abs=1e-9) and gap == pytest.approx(0.003, abs=1e-9)
    # two runs together, the second closer
    both = np.vstack([fine_points(positions, -0.0905), fine_points([-0.0912, -0.0902, -0.0892], -0.0905)])
    zero, gap = model.det_flip(both)
    assert zero == pytest.approx(-0.0906, abs=1e-9) and gap == pytest.approx(0.0008, abs=1e-9)
    # across the fold of the period
    positions = 0.49 + 0.003 * np.arange(8)
    points = fine_points(positions, 0.4995)
    points[:, 0] = measure.wrap(points[:, 0], 1.0)
    assert model.det_flip(points)[0] == pytest.approx(-0.4995, abs=1e-9)


def test_det_flip_says_which_way_or_fails():
    positions = -0.1 + 0.003 * np.arange(8)
    with pytest.raises(model.Unbracketed) as later:
        model.det_flip(fine_points(positions, 0.2))
    assert later.value.shift == 1
    with pytest.raises(model.Unbracketed) as earlier:
        model.det_flip(fine_points(positions, -0.3))
    assert earlier.value.shift == -1
    points = fine_points(positions, -0.09)
    points[0, 1] = 0
    with pytest.raises(BenchError, match="does not change once"):
        model.det_flip(points)
    with pytest.raises(BenchError, match="does not change once"):
        model.det_flip(points, confusion=0.008)


def test_det_flip_takes_a_mixed_span_within_the_resolution_in_either_order():
    positions = -0.1 + 0.003 * np.arange(7)
    points = fine_points(positions, -0.0875)
    # reads 1 1 1 1 0 1 0: the first 0 at -0.088, the last 1 at -0.085
    points[4, 1], points[5, 1] = 0, 1
    for rows in (points, points[::-1]):
        zero, gap = model.det_flip(rows, confusion=0.006)
        assert zero == pytest.approx(-0.0865, abs=1e-9) and gap == pytest.approx(0.003, abs=1e-9)
    with pytest.raises(BenchError, match="does not change once"):
        model.det_flip(points, confusion=0.002)


def test_fine_edges_place_the_centres():
    period, delay = 1.01e-9, 0.35e-9
    falls = np.arange(200) * period + 0.2e-9
    positions = -0.1 + np.array([-1.5, -0.5, 0.5, 1.5]) * 0.003
    edges = model.fine_edges(falls, positions, delay)
    centres = np.array(edges) + delay
    after = np.array([centre - falls[falls < centre][-1] for centre in centres])
    assert np.allclose(after, (0.25 + positions) * period, atol=1e-15)
    assert np.allclose(np.diff(centres), model.DET_SPACING * period + 0.003 * period, atol=0.02e-9)
    with pytest.raises(BenchError):
        model.fine_edges(falls[:40], np.full(12, -0.1), delay)


# MONITOR TRIPS AND FIT RANGE

def test_trips_inside_the_window_pass():
    model.check_trips((0.545, 1.30), 0.487, 1.709, "tt")
    model.check_trips((0.487, 1.709), 0.487, 1.709, "tt")


@pytest.mark.parametrize("trips, name", [((0.545, 1.30), "vlow trips at 0.545"), ((0.75, 1.75), "vhigh trips at 1.750")])
def test_a_trip_outside_the_window_fails(trips, name):
    with pytest.raises(BenchError, match=name) as failure:
        model.check_trips(trips, 0.696, 1.709, "ss")
    assert "0.696 to 1.709" in str(failure.value) and str(failure.value).startswith("ss:")


def test_fit_range_reaches_the_lower_edge():
    assert model.fit_range(0.696, 1.709, (0.545, 1.30)) == pytest.approx((0.515, 1.35))
    assert model.fit_range(0.487, 1.709, (0.545, 1.30)) == pytest.approx((0.457, 1.35))
    assert model.fit_range(0.487, 1.32, (0.545, 1.30)) == pytest.approx((0.457, 1.32))


# DELAY AND PFD

def test_pulse_delays():
    time = np.arange(0, 24e-9, 5e-12)
    reference = np.where((time % 8e-9 > 2e-9) & (time % 8e-9 < 6e-9), 1.8, 0.0)
    codes = (0, 255)
    centres = {0: 1.0e-9, 255: 2.0e-9}
    pulse = np.zeros_like(time)
    for k, delay in enumerate([1.0e-9, 1.0e-9, 2.0e-9]):
        centre = 2e-9 + k * 8e-9 + delay
        pulse[np.abs(time - centre) < 0.2e-9] = 1.8
    found = model.pulse_delays(time, reference, pulse, 0.9, codes)
    for code in codes:
        assert found[code] == pytest.approx(centres[code], abs=6e-12)
    with pytest.raises(BenchError):
        model.pulse_delays(time, reference, pulse, 0.9, (0, 128, 255))


def delay_points(lines, share=0.5, codes=(0, 128, 255)):
    """Pulse centres of a delay line that is fixed + step code at each vctrl, the ring slower at the
    higher level."""
    points = []
    for vctrl, (fixed, step) in lines.items():
        frequency = 1e9 if vctrl < 0.9 else 0.8e9
        points += [(code, vctrl, fixed + step * code + share / frequency / 2, frequency) for code in codes]
    return points


def test_delay_fit_returns_the_line():
    found, move = model.fit_delay(delay_points({0.8: (0.3e-9, 4e-12), 0.95: (0.3e-9, 4e-12)}), 0.5, 0.8)
    assert found["dly_fixed_s"] == pytest.approx(0.3e-9, rel=1e-9)
    assert found["dly_step_s"] == pytest.approx(4e-12, rel=1e-9)
    assert move == pytest.approx(0, abs=1e-15)
    assert set(found) == {"dly_fixed_s", "dly_step_s"}


@pytest.mark.parametrize("at", [0.8, 0.95])
def test_delay_fit_takes_the_line_at_the_lock_level(at):
    lines = {0.8: (0.3e-9, 4e-12), 0.95: (0.31e-9, 4.1e-12)}
    found, move = model.fit_delay(delay_points(lines), 0.5, at)
    assert found["dly_fixed_s"] == pytest.approx(lines[at][0], rel=1e-9)
    assert found["dly_step_s"] == pytest.approx(lines[at][1], rel=1e-9)
    # 35.5 ps apart at code 255 over 150 mV
    assert move == pytest.approx(35.5e-12 / 0.15, rel=1e-6)


@pytest.mark.parametrize("lines", [
    {0.8: (0.3e-9, 4e-12), 0.95: (0.38e-9, 4e-12)},       # 80 ps apart at every code
    {0.8: (0.38e-9, 4e-12), 0.95: (0.3e-9, 4e-12)},
    {0.8: (0.3e-9, 4e-12), 0.95: (0.3e-9, 4.35e-12)},     # equal at code 0, 89 ps apart at 255
    {0.8: (0.3e-9, 4.35e-12), 0.95: (0.3e-9, 4e-12)},
])
def test_delay_levels_that_disagree_fail(lines):
    with pytest.raises(BenchError, match="ps/mV"):
        model.fit_delay(delay_points(lines), 0.5, 0.8)


def test_delay_fit_needs_two_levels_two_codes_and_the_lock_level():
    points = delay_points({0.8: (0.3e-9, 4e-12), 0.95: (0.3e-9, 4e-12)})
    with pytest.raises(BenchError):
        model.fit_delay([p for p in points if p[1] == 0.8], 0.5, 0.8)
    with pytest.raises(BenchError):
        model.fit_delay([p for p in points if p[1] == 0.8 or p[0] == 0], 0.5, 0.8)
    with pytest.raises(BenchError):
        model.fit_delay(delay_points({0.8: (0.3e-9, -4e-12), 0.95: (0.3e-9, -4e-12)}), 0.5, 0.8)
    with pytest.raises(BenchError, match="lock level"):
        model.fit_delay(points, 0.5, 0.85)


def test_pulse_delays_reads_the_last_cycle_of_a_held_code():
    period = 8e-9
    held = [0, 0, 0, 255, 255, 255]
    centres = [1.0e-9, 1.2e-9, 1.3e-9, 3.0e-9, 3.3e-9, 3.4e-9]     # each hold settles toward its end
    time = np.arange(0, (len(held) + 1) * period, 5e-12)
    reference = np.zeros_like(time)
    pulse = np.zeros_like(time)
    for k in range(len(held) + 1):
        rise = 2e-9 + k * period
        reference[(time >= rise) & (time < rise + 4e-9)] = 1.8
        centre = rise + ([1.0e-9] + centres)[k]
        pulse[(time >= centre - 0.25e-9) & (time < centre + 0.25e-9)] = 1.8
    found = model.pulse_delays(time, reference, pulse, 0.9, held)
    assert found[0] == pytest.approx(1.3e-9, abs=6e-12)
    assert found[255] == pytest.approx(3.4e-9, abs=6e-12)


# LOOP

def second_order(omega_n, zeta, ratio=8, c1=20e-12, gain=2e9):
    """Loop terms whose continuous-time transfer function has natural frequency omega_n and damping zeta."""
    current = omega_n ** 2 * ratio * c1 / gain
    kick = 2 * zeta * omega_n * ratio
    return ratio, gain, current, kick, c1


def test_bandwidth_and_peaking_of_a_known_loop():
    # sampled a thousand times faster than the reference, the loop is the continuous second-order one
    grid = np.geomspace(1e4, 100e6, 20000)
    for zeta in (1.0, 0.5):
        omega_n = 2 * np.pi * 2e6
        response = model.closed_loop(model.sampled_open_loop(2 * np.pi * grid, *second_order(omega_n, zeta),
                                                             period=model.TREF / 1000))
        f3, peak = model.bandwidth_and_peaking(response, grid)
        a = 1 + 2 * zeta ** 2
        assert f3 == pytest.approx(omega_n * np.sqrt(a + np.sqrt(a * a + 1)) / (2 * np.pi), rel=2e-3)
        x = grid * 2 * np.pi / omega_n
        exact = 10 * np.log10(np.max((1 + 4 * zeta ** 2 * x ** 2) / ((1 - x ** 2) ** 2 + 4 * zeta ** 2 * x ** 2)))
        assert peak == pytest.approx(exact, abs=5e-3)
    assert model.bandwidth_and_peaking(np.array([1.0, 0.9, 0.5, 0.1]), np.array([1.0, 2.0, 3.0, 4.0]))[1] == 0.0


def test_sampled_loop_agrees_with_its_step():
    # the closed loop's response at one frequency equals the transform of the sampled step's increments
    terms = second_order(2 * np.pi * 2e6, 1.0)
    step = model.sampled_step(4000, *terms)
    impulse = np.diff(np.concatenate([[0.0], step]))
    omega = 2 * np.pi * 3e6
    z = np.exp(1j * omega * model.TREF)
    transform = np.sum(impulse * z ** -np.arange(impulse.size))
    response = model.closed_loop(model.sampled_open_loop(omega, *terms))
    assert abs(transform - response) < 1e-6 * abs(response)


def test_bandwidth_needs_a_valid_response():
    grid = np.array([1.0, 2.0, 3.0])
    with pytest.raises(BenchError):
        model.bandwidth_and_peaking(np.array([1.0, 0.95, 0.9]), grid)
    with pytest.raises(BenchError):
        model.bandwidth_and_peaking(np.array([2.0, 1.0, 0.1]), grid)
    with pytest.raises(BenchError):
        model.bandwidth_and_peaking(np.array([1.0, 0.1, 0.01]), grid[::-1])


def test_sampled_step_of_a_critically_damped_loop():
    omega_n = 2 * np.pi * 1e6
    period = model.TREF / 1000
    found = model.sampled_step(250001, *second_order(omega_n, 1.0), period=period)
    times = np.arange(found.size) * period
    exact = 1 - np.exp(-omega_n * times) + omega_n * times * np.exp(-omega_n * times)
    assert np.max(np.abs(found - exact)) < 2e-3
    assert found[0] == 0.0


def test_step_error_against_an_exact_response():
    terms = second_order(2 * np.pi * 1e6, 1.0)
    expected = model.sampled_step(200, *terms)
    step, first = 20e-12, 20
    grid = np.arange(100) * model.TREF + 1e-9
    reference = grid + step * (np.arange(100) >= first)
    start = reference[first]
    moved = np.concatenate([np.zeros(first), expected[:100 - first]])
    feedback = grid - 1e-12 + step * moved

    def response(times, scale=1.0):
        return scale * expected[np.round(times / model.TREF).astype(int)]

    assert model.step_error(reference, feedback, start, step, response) < 0.01
    error = model.step_error(reference, feedback, start, step, lambda t: response(t, 0.9))
    assert 8.0 < error < 14.0
    with pytest.raises(BenchError):
        model.step_error(reference, feedback[:30], start, step, response)


def test_choose_worst_both_orders():
    assert model.choose_worst([5.0, 2.5], 3, 8) == 2.5
    assert model.choose_worst([2.5, 5.0], 3, 8) == 2.5
    assert model.choose_worst([7.5, 4.0], 3, 8) == 7.5
    assert model.choose_worst([4.0, 7.5], 3, 8) == 7.5
    assert model.choose_worst([9.0, 2.9], 3, 8) == 9.0
    with pytest.raises(BenchError):
        model.choose_worst([], 3, 8)


def test_printed_edges():
    lines = [f"ref {k * 8000.0 + (20.0 if k >= 5 else 0.0):.6f}" for k in range(12)]
    lines += [f"fb {k * 8000.0 + 100.0:.6f}" for k in range(12)]
    reference, feedback, start = model.printed_edges("\n".join(lines), 20e-12)
    assert start == pytest.approx(40.02e-9)
    with pytest.raises(BenchError):
        model.printed_edges("\n".join(lines[:5]), 20e-12)


# PARAMETER FILE AND MODEL

def full_params():
    return {name: 1.0 for name in model.PARAMETER_ORDER}


def test_parameter_text():
    text = model.parameter_text(full_params(), "a test set")
    lines = text.splitlines()
    assert lines[0] == "// a test set"
    assert lines[1] == ".vdd(1),"
    assert lines[-1].startswith(".det_zero_cycles(") and not lines[-1].endswith(",")
    broken = full_params()
    del broken["c1_f"]
    with pytest.raises(BenchError):
        model.parameter_text(broken, "x")
    broken = full_params()
    broken["c1_f"] = float("nan")
    with pytest.raises(BenchError):
        model.parameter_text(broken, "x")


def tt_set(folder, **values):
    """The committed tt set as model_tt.svh in folder, with the given values put in."""
    committed = model.read_parameters((ROOT / "tests" / "cases" / "model_tt.svh").read_text())
    params = {name: values.get(name, committed.get(name)) for name in model.PARAMETER_ORDER}
    missing = [name for name, value in params.items() if value is None]
    assert not missing, f"the committed tt set lacks {', '.join(missing)}"
    (folder / "model_tt.svh").write_text(model.parameter_text(params, "tt set for a test"))


def run_hand(folder, bench):
    (folder / "hand.sv").write_text(bench)
    built = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "hand"),
                            str(folder / "hand.sv"), str(model.MODEL)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return subprocess.run(["vvp", "-n", str(folder / "hand")], capture_output=True, text=True).stdout


HAND_BENCH = """`timescale 1ps/1fs
module hand;
    logic ref_in = 1'b0, inj_en = 1'b0, preset = 1'b1, pd = 1'b1;
    logic [2:0] band = 3'd5;
    logic [7:0] dly = 8'd184;
    logic [1:0] div = 2'd2;
    wire clk_out, fb, det, vlow, vhigh;
    lobrin_pll_model #(
`include "model_tt.svh"
    ) plant (.*);
    always #4000 ref_in = ~ref_in;
    initial begin
        #100000 pd = 1'b0;
        #3000000 preset = 1'b0;
        #8000000 $display("locked %0.3f %0.6g", plant.phase_err_s * 1e12, plant.freq_hz);
        band = BAD;
        #100000 $finish;
    end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("bad, errors", [("3'd5", False), ("3'bx01", True)])
def test_model_locks_and_flags_an_unknown_band(tmp_path, bad, errors):
    # pumps without offset, so the lock lands on zero error
    tt_set(tmp_path, det_zero_cycles=0.15, push_zero_cycles=0.15, inj_s3=0.0, inj_c3=0.0, cp1_zero_c=0.0,
           cp2_zero_c=0.0)
    output = run_hand(tmp_path, HAND_BENCH.replace("BAD", bad))
    found = [line.split() for line in output.splitlines() if line.startswith("locked")]
    assert abs(float(found[0][1])) < 2.0 and float(found[0][2]) == pytest.approx(1e9, rel=1e-4)
    assert ("ERROR" in output) == errors


ZERO_BENCH = """`timescale 1ps/1fs
module hand;
    logic ref_in = 1'b0, inj_en = 1'b0, preset = 1'b1, pd = 1'b1;
    logic [2:0] band = 3'd5;
    logic [7:0] dly = 8'd0;
    logic [1:0] div = 2'd2;
    wire clk_out, fb, det, vlow, vhigh;
    integer code;
    lobrin_pll_model #(
`include "model_tt.svh"
    ) plant (.*);
    always #4000 ref_in = ~ref_in;
    always @(plant.centre) #1 if (!preset)
        $display("pulse %0.12g %0.12g %0.12g %0.12g %b", plant.pulse_centre_err_s, plant.pulse_push_err_s,
                 plant.det_offset_s, plant.freq_hz, det);
    initial begin
        #100000 pd = 1'b0;
        #3000000 preset = 1'b0;
        // every code twice, the second time with the detector's zero moved
        for (code = 0; code < 512; code = code + 8) begin
            #16000 dly = code % 256;
            if (code == 256) plant.det_offset_s = 80e-12;
        end
        #16000 $finish;
    end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_zeros_in_the_frame_after_a_fall(tmp_path):
    # det changes 0.2 cycles after A's fall and the push is zero at 0.1, the window centre is at 0.25
    tt_set(tmp_path, det_zero_cycles=0.2, push_zero_cycles=0.1, inj_s3=0.0, inj_c3=0.0)
    output = run_hand(tmp_path, ZERO_BENCH)
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("pulse")]
    assert len(rows) > 120 and "ERROR" not in output
    seen = set()
    for centre, push, offset, frequency, det in rows:
        centre, push, offset, frequency = (float(v) for v in (centre, push, offset, frequency))
        # the frequency is printed a picosecond after the centre, and vctrl may have moved it by then
        assert push * frequency == pytest.approx(measure.wrap(centre * frequency + 0.15, 1.0), abs=5e-4)
        after_zero = measure.wrap(centre * frequency + 0.05 + offset * frequency, 1.0)
        if abs(after_zero) > 1e-4:
            assert det == ("1" if after_zero < 0 else "0")
            seen.add((det, offset > 0))
    assert seen == {("0", False), ("1", False), ("0", True), ("1", True)}


# PROPORTIONAL KICK FROM THE LOOP'S OWN COMPARISONS

def _kick_edges(step=-15e-12, ramp=2e-12 / 1e-9, alternate=0.0):
    """Reference edges 16 ns apart and A's crossings each ns, with a step and a frequency ramp after
    the last comparison, and crossings alternating by `alternate` either way after it."""
    reference = 4e-9 + 16e-9 * np.arange(4)
    twin = np.arange(0.3e-9, 68e-9, 1e-9)
    shift = np.zeros_like(twin)
    after = twin > reference[3]
    shift[after] += step + ramp * (twin[after] - reference[3]) + alternate * (-1) ** np.arange(np.count_nonzero(after))
    return reference, twin + shift, twin


@pytest.mark.parametrize("step, ramp", [(-15e-12, 2e-3), (14e-12, -2e-3), (14e-12, 0.0)])
def test_kick_shift_is_read_a_reference_period_after_the_comparison(step, ramp):
    reference, edges, twin = _kick_edges(step, ramp)
    assert model.kick_shift(reference, edges, twin) == pytest.approx(step + ramp * 8e-9, abs=0.01e-12)


def test_kick_shift_is_steady_against_alternating_crossings():
    reference, edges, twin = _kick_edges(14e-12, 0.0, alternate=3e-12)
    assert model.kick_shift(reference, edges, twin) == pytest.approx(14e-12, abs=1.5e-12)


def test_kick_shift_fails_on_missing_or_unpaired_edges():
    reference, edges, twin = _kick_edges()
    with pytest.raises(model.BenchError):
        model.kick_shift(reference[:-1], edges, twin)
    with pytest.raises(model.BenchError):
        model.kick_shift(reference, edges[:20], twin)
    early = edges.copy()
    early[5] += 2e-12
    with pytest.raises(model.BenchError):
        model.kick_shift(reference, early, twin)


def test_loop_kick_resistance_from_each_side_less_pump_one_ramp(monkeypatch):
    monkeypatch.setattr(model, "ring_gain", lambda params, band, vctrl: -2e9)
    currents = {"up": 20e-6, "dn": 25e-6}
    monkeypatch.setattr(model, "pump_current", lambda params, pump, band, ratio, vctrl, side="mean": currents[side])
    params, period = {"c1_f": 20e-12}, 1e-9
    # up: pump 1 takes 0.5 fC from vctrl, the ring speeds up 50 kHz and its edges come 0.4 ps early a period
    charges = [-0.5e-15, 0.6e-15]
    ramps = [-0.4e-12, 0.48e-12]
    kicks = [-2000 * 2e9 * 20e-6 * period * 100e-12, 1600 * 2e9 * 25e-6 * period * 100e-12]
    shifts = [kick + ramp for kick, ramp in zip(kicks, ramps)]
    mean, values = model.fit_loop_kick((100e-12, -100e-12), shifts, charges, params, 5, 0.8, period)
    assert values == pytest.approx([2000, 1600])
    assert mean == pytest.approx(1800)
    with pytest.raises(model.BenchError):
        model.fit_loop_kick((100e-12, -100e-12), [-s for s in shifts], charges, params, 5, 0.8, period)


def test_kick_sides_put_the_dn_ratio_on_pump_two_in_either_order():
    found = model.kick_sides((100e-12, -100e-12), [3000.0, 2250.0], {"cp2_dn_scale": 0.9})
    assert found == pytest.approx({"kick_r_ohm": 3000.0, "cp2_dn_scale": 0.675})
    found = model.kick_sides((-100e-12, 100e-12), [2250.0, 3000.0], {"cp2_dn_scale": 0.9})
    assert found == pytest.approx({"kick_r_ohm": 3000.0, "cp2_dn_scale": 0.675})
    with pytest.raises(model.BenchError):
        model.kick_sides((100e-12, 50e-12), [3000.0, 2250.0], {"cp2_dn_scale": 0.9})
