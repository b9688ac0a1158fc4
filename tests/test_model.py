import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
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
    assert found["ring_v_max"] == 1.1
    assert model.ring_gain(found, 3, 0.9) == pytest.approx(-1.5e9 + 0.08e9)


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


def test_delay_fit():
    params = {"vdd": 1.8, "tail_k": 1e-3, "tail_vt": 0.3, "dly_vctrl_v": 0.8, "pulse_share": 0.5}
    points = []
    for vctrl in (0.8, 0.95):
        scale = model.tail_current(params, 0.8) / model.tail_current(params, vctrl)
        for code in (0, 128, 255):
            points.append((code, vctrl, 0.3e-9 + (0.6e-9 + 4e-12 * code) * scale + 0.25e-9, 1e9))
    found = model.fit_delay(points, params)
    assert found["dly_fixed_s"] == pytest.approx(0.3e-9, rel=1e-6)
    assert found["dly_ramp_s"] == pytest.approx(0.6e-9, rel=1e-6)
    assert found["dly_step_s"] == pytest.approx(4e-12, rel=1e-6)
    with pytest.raises(BenchError):
        model.fit_delay([p for p in points if p[1] == 0.8], params)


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
    assert lines[-1].startswith(".pulse_share(") and not lines[-1].endswith(",")
    broken = full_params()
    del broken["c1_f"]
    with pytest.raises(BenchError):
        model.parameter_text(broken, "x")
    broken = full_params()
    broken["c1_f"] = float("nan")
    with pytest.raises(BenchError):
        model.parameter_text(broken, "x")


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
    (tmp_path / "hand.sv").write_text(HAND_BENCH.replace("BAD", bad))
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "cases"), "-o", str(tmp_path / "hand"),
                            str(tmp_path / "hand.sv"), str(model.MODEL)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "hand")], capture_output=True, text=True)
    found = [line.split() for line in run.stdout.splitlines() if line.startswith("locked")]
    assert abs(float(found[0][1])) < 2.0 and float(found[0][2]) == pytest.approx(1e9, rel=1e-4)
    assert ("ERROR" in run.stdout) == errors
