import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring_post as rp  # noqa: E402


def sine(freq, stop=12e-9, step=5e-12, amplitude=0.3, phase=0.0):
    t = np.arange(0.0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * freq * t + phase)


# WAVEFORMS

def test_frequency_of_known_sine():
    t, x = sine(1.25e9)
    assert rp.oscillation_mhz(t, x) == pytest.approx(1250.0, rel=1e-3)


def test_inverted_signal_gives_same_frequency_but_shifted_edges():
    t, x = sine(1e9)
    rising = rp.rising_crossings(t, x)
    falling = rp.rising_crossings(t, -x)
    assert rising[0] == pytest.approx(0.0, abs=1e-12) or rising[0] == pytest.approx(1e-9, rel=1e-3)
    assert falling[0] == pytest.approx(0.5e-9, rel=1e-3)


def test_stopped_ring_reads_zero():
    t, x = sine(1e9)
    decay = x * np.exp(-t / 0.5e-9)
    assert rp.oscillation_mhz(t, decay) == 0.0
    assert rp.oscillation_mhz(t, np.full_like(t, 0.4)) == 0.0


@pytest.mark.parametrize("phase", np.linspace(0.0, 2 * np.pi, 12, endpoint=False))
def test_slow_ring_reads_at_every_phase(phase):
    # 300 MHz showed one rising crossing or two in a 6 ns level, as its phase fell
    t, x = sine(300e6, phase=phase)
    assert rp.oscillation_mhz(t, x) == pytest.approx(300.0, rel=1e-3)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
def test_ring_below_the_least_frequency_reads_stopped(phase):
    t, x = sine(190e6, stop=40e-9, phase=phase)
    assert rp.oscillation_mhz(t, x) == 0.0
    t, x = sine(210e6, phase=phase)
    assert rp.oscillation_mhz(t, x) == pytest.approx(210.0, rel=1e-3)


def test_level_too_short_for_the_least_frequency_raises():
    t, x = sine(1e9, stop=11e-9)
    with pytest.raises(rp.DataError, match="too short"):
        rp.oscillation_mhz(t, x)
    with pytest.raises(rp.DataError, match="too short"):
        rp.sweep_curves(staircase(27.0, 0, [1500e6, 1200e6], step=6e-9))


def test_band_order_from_levels_with_slow_bands():
    # bands 0 to 7 at two levels either side of the preset, as the -40 C run at ss: band 5 near 320 MHz at the
    # upper level, bands 0 to 2 under the least frequency there
    upper = [147e6, 164e6, 187e6, 216e6, 261e6, 321e6, 414e6, 573e6]
    lower = [219e6, 246e6, 281e6, 326e6, 385e6, 474e6, 619e6, 836e6]
    data = np.vstack([staircase(-40.0, band, [lower[band], upper[band]]) for band in range(8)])
    data[:, 2] += 0.3
    curves = rp.sweep_curves(data)
    assert [curves[(-40.0, band)][1][1] > 0 for band in range(8)] == [False] * 3 + [True] * 5
    assert rp.band_order(curves, 0.77) == 1.0
    swapped = {(-40.0, band): curves[(-40.0, 5 if band == 6 else 6 if band == 5 else band)] for band in range(8)}
    assert rp.band_order(swapped, 0.77) == 0.0


def test_garbled_waveform_raises():
    t, x = sine(1e9)
    with pytest.raises(rp.DataError):
        rp.rising_crossings(t, x[:-1])
    with pytest.raises(rp.DataError):
        rp.rising_crossings(t[::-1], x)
    bad = x.copy()
    bad[10] = np.nan
    with pytest.raises(rp.DataError):
        rp.rising_crossings(t, bad)


def test_supply_sensitivity_of_known_modulation():
    # 1 GHz carrier whose frequency moves 0.1 % pp at 20 MHz, against 20 mV pp on 1.8 V
    f0, hz, dev = 1e9, 20e6, 0.0005
    t = np.arange(0.0, 120e-9, 2e-12)
    phase = 2 * np.pi * f0 * t - (f0 * dev / hz) * np.cos(2 * np.pi * hz * t)
    x = np.sin(phase)
    expected = (2 * dev) / (0.02 / 1.8)
    assert rp.supply_sensitivity(t, x, 1.8) == pytest.approx(expected, rel=0.03)


def test_supply_sensitivity_needs_a_full_tone_period():
    t, x = sine(1e9, stop=40e-9)
    with pytest.raises(rp.DataError):
        rp.supply_sensitivity(t, x, 1.8)


# WINDOW

def window_data(low_edge, high_edge):
    v = np.arange(0.2, 1.7, 0.01)
    sink = np.clip((v - (low_edge - 0.1)) / 0.1 * 0.9, 0, 1.0)
    source = np.clip(((high_edge + 0.1) - v) / 0.1 * 0.9, 0, 1.0)
    return np.column_stack([v, sink, np.ones_like(v), source, np.ones_like(v)])


def test_window_edges():
    low, high = rp.tuning_window(window_data(0.5, 1.4), 0.9)
    assert low == pytest.approx(0.5, abs=0.002)
    assert high == pytest.approx(1.4, abs=0.002)


def test_window_edge_outside_the_sweep_raises():
    with pytest.raises(rp.DataError):
        rp.tuning_window(window_data(0.1, 1.4), 0.9)
    with pytest.raises(rp.DataError):
        rp.tuning_window(window_data(0.5, 1.8), 0.9)


def test_window_uses_the_worst_pump():
    data = window_data(0.5, 1.4)
    data[:, 2] = np.where(data[:, 0] < 0.6, 0.5, 1.0)
    low, _ = rp.tuning_window(data, 0.9)
    assert low == pytest.approx(0.6, abs=0.011)


def test_window_ratios_of_known_currents():
    v = np.arange(0.2, 1.7, 0.02)
    tap = np.full_like(v, 1.8)
    mid = np.column_stack([v, np.full_like(v, -2e-6), np.full_like(v, -16e-6), tap])
    at = np.column_stack([v, -2e-6 * np.clip(v / 0.5, 0, 1), np.full_like(v, -16e-6), tap])
    ratios = rp.window_ratios(at, mid, mid, mid)
    assert ratios[0, 1] == pytest.approx(0.4)
    assert ratios[-1, 1] == pytest.approx(1.0)
    assert np.allclose(ratios[:, 2:], 1.0)


def test_window_ratios_mismatched_sweeps_raise():
    v = np.arange(0.2, 1.7, 0.02)
    good = np.column_stack([v, np.ones_like(v), np.ones_like(v), np.full_like(v, 1.8)])
    with pytest.raises(rp.DataError):
        rp.window_ratios(good, good[:-1], good, good)
    with pytest.raises(rp.DataError):
        rp.window_ratios(good, good, good[:, :3], good)


def window_record(levels, pump1, pump2, taps, samples=8):
    """A slow transient holding each vctrl level 1 ms, with two ramp samples between levels."""
    rows = []
    for index, level in enumerate(levels):
        for k in range(samples):
            rows.append([index * 1e-3 + k * 0.99e-3 / (samples - 1), level, pump1[index], pump2[index], taps[index]])
        if index + 1 < len(levels):
            ramp = 0.5 * (level + levels[index + 1])
            rows.append([index * 1e-3 + 0.995e-3, ramp, pump1[index], pump2[index], taps[index]])
    return np.array(rows)


LEVELS = np.arange(0.425, 1.7, 0.025)


def test_window_levels_give_the_level_ends():
    pump1 = -5e-6 * np.exp(-2 * (LEVELS - 0.425))
    pump2 = 80e-6 * np.exp(-2 * (LEVELS - 0.425))
    # 125 C leakage leaves the idle tap a few mV under the supply
    levels = rp.window_levels(window_record(LEVELS, pump1, pump2, np.full_like(LEVELS, 1.71 - 0.004)), 1.71)
    assert levels.shape == (len(LEVELS), 4)
    assert levels[:, 0] == pytest.approx(LEVELS)
    assert levels[:, 1] == pytest.approx(pump1)
    assert levels[:, 2] == pytest.approx(pump2)


def test_false_ladder_sample_fails_and_names_the_worst():
    pump = np.full_like(LEVELS, 1e-6)
    # false points seen at tt: the tap at -4.81 V (0.675 V) and at 2.97 V (0.85 V)
    for first, second, worst in ((-4.81, 2.97, "0.675 V"), (2.97, -4.81, "0.850 V")):
        taps = np.full_like(LEVELS, 1.8)
        taps[np.isclose(LEVELS, 0.675)] = first
        taps[np.isclose(LEVELS, 0.85)] = second
        with pytest.raises(rp.DataError, match=worst):
            rp.window_levels(window_record(LEVELS, pump, pump, taps), 1.8)
    with pytest.raises(rp.DataError):
        rp.window_levels(window_record(LEVELS, pump, pump, np.full_like(LEVELS, 1.78)), 1.8)


def test_window_level_that_has_not_settled_fails():
    pump = np.full_like(LEVELS, 1e-6)
    record = window_record(LEVELS, pump, pump, np.full_like(LEVELS, 1.8))
    last = np.where(np.isclose(record[:, 1], 0.5))[0][-1]
    record[last, 3] *= 1.01
    with pytest.raises(rp.DataError, match="0.500 V"):
        rp.window_levels(record, 1.8)
    with pytest.raises(rp.DataError):
        rp.window_levels(record[:, :4], 1.8)


def test_window_garbled_raises():
    data = window_data(0.5, 1.4)
    with pytest.raises(rp.DataError):
        rp.tuning_window(data[:, :4], 0.9)
    data[:, 1] = 0.2
    with pytest.raises(rp.DataError):
        rp.tuning_window(data, 0.9)


# BANDS

def linear_curves(temp, tops, slope=-1000.0, vctrl=np.arange(0.4, 1.31, 0.1)):
    """Band b runs at tops[b] MHz at 0.4 V and falls by slope MHz/V."""
    return {(temp, b): (vctrl.copy(), np.maximum(top + slope * (vctrl - 0.4), 0.0))
            for b, top in enumerate(tops)}


def test_cover_and_overlap_of_known_bands():
    # spans over 0.5..1.0 V are [top-600, top-100]
    tops = [900 + 100 * b for b in range(8)]
    spans = rp.band_spans(linear_curves(27.0, tops), 27.0, 0.5, 1.0)
    assert spans[0] == pytest.approx((300.0, 800.0), abs=1.0)
    # 1000 MHz is best centred in band 4 (span 700..1200, margin 200 of 500)
    assert rp.cover_margin(spans, targets=(1000.0,)) == pytest.approx(40.0, abs=0.5)
    # adjacent bands overlap by 400 of 500
    assert rp.least_adjacent_overlap(spans) == pytest.approx(80.0, abs=0.5)


def test_uncovered_target_is_negative():
    tops = [900 + 100 * b for b in range(8)]
    spans = rp.band_spans(linear_curves(27.0, tops), 27.0, 0.5, 1.0)
    assert rp.cover_margin(spans, targets=(2000.0,)) < 0


def test_least_overlap_is_found_in_either_order():
    spans = {0: (100.0, 200.0), 1: (190.0, 300.0), 2: (250.0, 400.0)}
    assert rp.least_adjacent_overlap(spans) == pytest.approx(10.0)
    spans = {0: (100.0, 200.0), 1: (150.0, 300.0), 2: (290.0, 390.0)}
    assert rp.least_adjacent_overlap(spans) == pytest.approx(10.0)


def test_swapped_band_order_fails_overlap():
    spans = {0: (100.0, 200.0), 1: (400.0, 500.0), 2: (150.0, 300.0)}
    assert rp.least_adjacent_overlap(spans) < 0


def test_stopped_points_are_left_out_of_the_span():
    v = np.arange(0.4, 1.31, 0.1)
    f = np.array([1500, 1300, 1100, 900, 700, 0, 0, 0, 0, 0], dtype=float)
    assert rp.frequency_range(v, f, 0.5, 1.2) == pytest.approx((700.0, 1300.0))


def test_range_past_the_sweep_raises():
    v = np.arange(0.4, 1.31, 0.1)
    with pytest.raises(rp.DataError):
        rp.frequency_range(v, 1000 - v, 0.3, 1.0)
    with pytest.raises(rp.DataError):
        rp.frequency_range(v, 1000 - v, 0.5, 1.4)


def test_range_past_a_stopped_end_is_stopped():
    v = np.arange(0.4, 1.31, 0.1)
    f = np.array([1500, 1300, 1100, 900, 700, 0, 0, 0, 0, 0], dtype=float)
    assert rp.frequency_range(v, f, 0.5, 1.4) == pytest.approx((700.0, 1300.0))


def test_search_pick_and_held_margin():
    tops = [900 + 100 * b for b in range(8)]
    curves = linear_curves(27.0, tops)
    # frequencies at a 0.75 V preset are top-350, so 1000 MHz picks band 4 (950)
    assert rp.search_pick(curves, 27.0, 0.75, 1000.0) == 4
    # monitor range 0.585..0.915 V gives 785..1115 MHz, 1000 sits 115 inside of a 500 span
    assert rp.held_margin(curves, 27.0, 4, 0.5, 1.0, 1000.0) == pytest.approx(23.0, abs=0.5)


def test_search_pick_follows_the_preset_level():
    # frequency falls as vctrl rises, so a lower preset picks a slower band and a higher one a faster band
    curves = linear_curves(27.0, [900 + 100 * b for b in range(8)])
    assert rp.search_pick(curves, 27.0, 0.6, 1000.0) == 3
    assert rp.search_pick(curves, 27.0, 0.9, 1000.0) == 6
    assert rp.preset_mhz(curves, 27.0, 3, 0.6) == pytest.approx(1000.0, abs=0.5)


def test_preset_level_file(tmp_path):
    path = tmp_path / "ring_preset.txt"
    path.write_text(" vdd             v(vctrl)\n 1.80000000e+00  7.71400000e-01\n")
    assert rp.read_preset(str(path), 1.8) == pytest.approx(0.7714)
    path.write_text(" vdd             v(vctrl)\n 1.80000000e+00  2.1\n")
    with pytest.raises(rp.DataError):
        rp.read_preset(str(path), 1.8)
    path.write_text(" vdd             v(vctrl)\n 1.8 0.7\n 1.8 0.8\n")
    with pytest.raises(rp.DataError):
        rp.read_preset(str(path), 1.8)
    with pytest.raises(FileNotFoundError):
        rp.read_preset(str(tmp_path / "missing.txt"), 1.8)


def test_temp_hold_margin_takes_the_worse_direction():
    tops = [900 + 100 * b for b in range(8)]
    cold = linear_curves(-40.0, tops)
    hot = linear_curves(125.0, [t - 150 for t in tops])
    curves = {**cold, **hot}
    forward = rp.temp_hold_margin(curves, 0.5, 1.0, 0.75, targets=(1000.0,))
    shifted = {**linear_curves(-40.0, [t - 150 for t in tops]), **linear_curves(125.0, tops)}
    backward = rp.temp_hold_margin(shifted, 0.5, 1.0, 0.75, targets=(1000.0,))
    assert forward == pytest.approx(backward, abs=0.5)
    assert forward < rp.temp_hold_margin({**cold, **linear_curves(125.0, tops)}, 0.5, 1.0, 0.75,
                                          targets=(1000.0,))


def test_temp_hold_needs_the_held_band_over_the_window():
    tops = [900 + 100 * b for b in range(8)]
    curves = {**linear_curves(-40.0, tops), **linear_curves(125.0, tops)}
    vctrl, mhz = curves[(125.0, 4)]
    curves[(125.0, 4)] = (vctrl[3:5], mhz[3:5])
    with pytest.raises(rp.DataError):
        rp.temp_hold_margin(curves, 0.5, 1.0, 0.75, targets=(1000.0,))
    # a band that no extreme picks may keep only its levels at the preset
    curves[(125.0, 4)] = (vctrl, mhz)
    curves[(125.0, 6)] = (vctrl[3:5], curves[(125.0, 6)][1][3:5])
    assert rp.temp_hold_margin(curves, 0.5, 1.0, 0.75, targets=(1000.0,)) == pytest.approx(
        rp.held_margin(curves, 125.0, 4, 0.5, 1.0, 1000.0), abs=1e-9)


def test_missing_band_raises():
    curves = linear_curves(27.0, [900 + 100 * b for b in range(7)])
    with pytest.raises(rp.DataError):
        rp.band_spans(curves, 27.0, 0.5, 1.0)


def test_gain_sign_and_size():
    curves = linear_curves(27.0, [900 + 100 * b for b in range(8)], slope=-2000.0)
    assert rp.gain_near(curves, 27.0, 3, 1000.0) == pytest.approx(-2000.0, rel=1e-6)


# FILES

def test_read_columns_skips_repeated_headers(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("time diff\n0 1\n1 2\ntime diff\n2 3\n")
    assert rp.read_columns(str(path)).shape == (3, 2)


def test_read_columns_garbled_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("time diff\n0 1\n1 2.3.4\n")
    with pytest.raises(rp.DataError):
        rp.read_columns(str(path))
    path.write_text("")
    with pytest.raises(rp.DataError):
        rp.read_columns(str(path))
    with pytest.raises(FileNotFoundError):
        rp.read_columns(str(tmp_path / "missing.txt"))


def staircase(temp, band, freqs, step=12e-9, dt=5e-12, ladder=-1e-5):
    """A run whose vctrl steps through 0.45, 0.55, ... with the given frequency on each level."""
    rows = []
    for k, f in enumerate(freqs):
        t = np.arange(k * step, (k + 1) * step - dt / 2, dt)
        level = np.where(t < (k + 1) * step - 0.1e-9, 0.45 + 0.1 * k, 0.5 + 0.1 * k)
        x = 0.3 * np.sin(2 * np.pi * f * t) if f > 0 else np.full_like(t, 0.2)
        rows.append(np.column_stack([t, x, level, np.full_like(t, temp), np.full_like(t, band),
                                     np.full_like(t, ladder)]))
    return np.vstack(rows)


def test_sweep_curves_reads_each_level():
    data = np.vstack([staircase(27.0, 0, [1500e6, 1200e6, 900e6, 0.0]),
                      staircase(27.0, 1, [1800e6, 1400e6, 1100e6, 700e6])])
    curves = rp.sweep_curves(data)
    vctrl, mhz = curves[(27.0, 0)]
    assert vctrl == pytest.approx([0.45, 0.55, 0.65, 0.75])
    assert mhz == pytest.approx([1500, 1200, 900, 0], rel=2e-3)
    assert curves[(27.0, 1)][1][3] == pytest.approx(700, rel=2e-3)


def test_sweep_curves_joins_runs_of_one_band():
    whole = staircase(27.0, 2, [1500e6, 1200e6, 900e6, 700e6])
    levels = np.round(whole[:, 2], 3)
    middle = (levels == 0.65) | (levels == 0.75) | (levels == 0.6) | (levels == 0.7)
    part_a, part_b = whole[middle], whole[~middle]
    part_a[:, 0] -= part_a[0, 0]
    for runs in ((part_a, part_b), (part_b, part_a)):
        curves = rp.sweep_curves(np.vstack(runs))
        vctrl, mhz = curves[(27.0, 2)]
        assert vctrl == pytest.approx([0.45, 0.55, 0.65, 0.75])
        assert mhz == pytest.approx([1500, 1200, 900, 700], rel=2e-3)


def test_sweep_curves_garbled_raise():
    data = staircase(27.0, 0, [1500e6, 1200e6])
    with pytest.raises(rp.DataError):
        rp.sweep_curves(data[:, :5])
    with pytest.raises(rp.DataError):
        rp.sweep_curves(np.vstack([data, data]))


def test_sweep_with_the_ladder_off_the_supply_fails():
    good = staircase(27.0, 0, [1500e6, 1200e6])
    # a run whose idle tap sits 12 mV off the supply for a while, in either direction
    for offset in (0.012, -0.012):
        bad = staircase(27.0, 1, [1400e6, 1100e6])
        bad[100:200, 5] = offset
        with pytest.raises(rp.DataError, match="false operating point"):
            rp.sweep_curves(np.vstack([good, bad]))
    assert set(rp.sweep_curves(np.vstack([good, staircase(27.0, 1, [1400e6], ladder=0.008)]))) == {
        (27.0, 0), (27.0, 1)}


def test_ladder_offset_names_the_worst_sample():
    time = np.arange(6) * 1e-9
    for offset, worst in (([0, 0.02, 0, -4.8, 0, 0], "3.00 ns"), ([0, -4.8, 0, 0.02, 0, 0], "1.00 ns")):
        with pytest.raises(rp.DataError, match=worst):
            rp.check_ladder_offset(time, np.array(offset))
    rp.check_ladder_offset(time, np.full(6, -0.009))


def test_curves_round_trip(tmp_path):
    curves = linear_curves(27.0, [900 + 100 * b for b in range(8)])
    path = str(tmp_path / "curves.csv")
    rp.write_curves(path, curves)
    back = rp.read_curves(path)
    assert np.allclose(back[(27.0, 5)][1], curves[(27.0, 5)][1], atol=0.01)


def test_mid_overlap_counts_only_bands_near_a_target():
    spans = {0: (100.0, 300.0), 1: (250.0, 500.0), 2: (700.0, 1100.0), 3: (900.0, 1300.0)}
    mids = {0: None, 1: (300.0, 450.0), 2: (760.0, 1040.0), 3: (960.0, 1240.0)}
    # pair 1-2 counts through band 2; first it does not overlap, then 40 of 400 against 80 of 400 for pair 2-3
    assert rp.least_mid_overlap(spans, mids, targets=(1000.0,)) < 0
    spans[1] = (250.0, 690.0)
    mids[1] = (300.0, 800.0)
    assert rp.least_mid_overlap(spans, mids, targets=(1000.0,)) == pytest.approx(10.0)
    assert rp.least_mid_overlap({0: spans[0], 1: spans[1]}, {0: None, 1: mids[1]}, targets=(600.0,)) == -100.0


def test_mid_overlap_without_any_target_raises():
    spans = {0: (100.0, 300.0), 1: (250.0, 500.0)}
    with pytest.raises(rp.DataError):
        rp.least_mid_overlap(spans, {0: spans[0], 1: spans[1]}, targets=(1000.0,))


# BAND ORDER

def test_band_order_of_rising_bands_at_every_temperature():
    tops = [900 + 100 * b for b in range(8)]
    curves = {**linear_curves(-40.0, tops), **linear_curves(27.0, [t - 50 for t in tops]),
              **linear_curves(125.0, [t - 150 for t in tops])}
    assert rp.band_order(curves, 0.75) == 1.0


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_band_order_of_a_swapped_bank_is_zero(temp):
    # least and most significant bits swapped: code b runs where code b with bits 0 and 2 exchanged should
    tops = [900 + 100 * b for b in range(8)]
    swapped = [tops[(b & 2) | (b >> 2 & 1) | (b & 1) << 2] for b in range(8)]
    curves = {}
    for t in (-40.0, 27.0, 125.0):
        curves.update(linear_curves(t, swapped if t == temp else tops))
    assert rp.band_order(curves, 0.75) == 0.0


def test_band_order_needs_strictly_rising_bands():
    tops = [900 + 100 * b for b in range(8)]
    tops[5] = tops[4]
    assert rp.band_order(linear_curves(27.0, tops), 0.75) == 0.0
    tops = [900 + 100 * b for b in range(8)][::-1]
    assert rp.band_order(linear_curves(27.0, tops), 0.75) == 0.0


def test_band_order_with_a_stopped_band_above_a_running_one_is_zero():
    tops = [900 + 100 * b for b in range(8)]
    tops[3] = 300
    assert rp.band_order(linear_curves(27.0, tops), 0.75) == 0.0


def test_band_order_allows_stopped_bands_only_at_the_lowest_codes():
    # at 0.75 V a band runs at its top less 350 MHz, so tops of 300 leave it stopped
    tops = [300, 300, 700, 800, 900, 1000, 1100, 1200]
    assert rp.band_order(linear_curves(-40.0, tops), 0.75) == 1.0
    tops = [300, 700, 300, 800, 900, 1000, 1100, 1200]
    assert rp.band_order(linear_curves(-40.0, tops), 0.75) == 0.0
    assert rp.band_order(linear_curves(-40.0, [300] * 8), 0.75) == 0.0


def test_band_order_with_a_missing_band_fails():
    curves = linear_curves(27.0, [900 + 100 * b for b in range(8)])
    curves.update(linear_curves(125.0, [800 + 100 * b for b in range(8)]))
    del curves[(125.0, 6)]
    with pytest.raises(rp.DataError):
        rp.band_order(curves, 0.75)
    with pytest.raises(rp.DataError):
        rp.band_order({}, 0.75)
