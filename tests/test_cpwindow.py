import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import cpwindow  # noqa: E402
from cpwindow import WindowError, hold_window, worst_mismatch  # noqa: E402

VCTRL = np.round(np.linspace(0.3, 1.3, 101), 6)


def falling_below(v, knee, slope=2.0):
    return np.where(v < knee, 1 - slope * (knee - v), 1.0)


def falling_above(v, knee, slope=2.0):
    return np.where(v > knee, 1 - slope * (v - knee), 1.0)


# HOLD WINDOW

def test_window_edges_are_interpolated():
    # Each ratio falls by 2 per volt past its knee, so 0.9 is reached 50 mV past the knee.
    low, high, low_found, high_found = hold_window(
        VCTRL, [falling_below(VCTRL, 0.505), falling_above(VCTRL, 1.105)], 0.8)
    assert low == pytest.approx(0.455, abs=1e-9)
    assert high == pytest.approx(1.155, abs=1e-9)
    assert low_found and high_found


def test_nearest_failure_sets_the_edge_in_either_order():
    early = falling_above(VCTRL, 0.95)
    late = falling_above(VCTRL, 1.105)
    for ratios in ([early, late], [late, early]):
        _, high, _, _ = hold_window(VCTRL, ratios, 0.8)
        assert high == pytest.approx(1.0, abs=1e-9)


def test_edge_without_failure_is_the_sweep_end():
    low, high, low_found, high_found = hold_window(VCTRL, [falling_above(VCTRL, 1.105)], 0.8)
    assert low == pytest.approx(0.3) and not low_found
    assert high_found


def test_centre_outside_sweep_or_ratio_low_at_centre_fails():
    with pytest.raises(WindowError):
        hold_window(VCTRL, [np.ones_like(VCTRL)], 1.5)
    with pytest.raises(WindowError):
        hold_window(VCTRL, [0.5 * np.ones_like(VCTRL)], 0.8)
    with pytest.raises(WindowError):
        hold_window(VCTRL, [np.ones(5)], 0.8)


# MISMATCH

def test_mismatch_inside_the_window_only_and_in_either_order():
    up = np.full_like(VCTRL, 10e-6)
    dn = up.copy()
    dn[50] = 11e-6          # 0.8 V, inside
    dn[5] = 20e-6           # 0.35 V, outside
    for a, b in ((up, dn), (dn, up)):
        assert worst_mismatch(VCTRL, a, b, 0.5, 1.1) == pytest.approx(100 / 10.5, rel=1e-9)


def test_mismatch_with_no_point_or_no_current_fails():
    with pytest.raises(WindowError):
        worst_mismatch(VCTRL, VCTRL, VCTRL, 0.801, 0.802)
    with pytest.raises(WindowError):
        worst_mismatch(VCTRL, np.zeros_like(VCTRL), np.zeros_like(VCTRL), 0.5, 1.1)


# FILES

def write_sweep(path, vctrl, ring, pump1, pump2, tap=None):
    """A DC sweep as the cp bench writes it or, with tap given, a record of levels as the vmon bench does."""
    if tap is None:
        np.savetxt(path, np.column_stack([vctrl, ring, vctrl, pump1, vctrl, pump2])[::-1])
    else:
        np.savetxt(path, level_record(vctrl, [ring, pump1, pump2, np.broadcast_to(tap, vctrl.shape)]))


def level_record(levels, columns, samples=8, settling=None):
    """A slow transient holding each level 1 ms with the given column values, and two ramp samples between.

    With settling given, the first column approaches its value as 1 + settling*exp(-k) over the samples
    of each level, so the last step moves by settling*(exp(-(samples-2)) - exp(-(samples-1))) of it.
    """
    rows = []
    for index, level in enumerate(levels):
        start = index * 1e-3
        for k in range(samples):
            values = [np.asarray(column, dtype=float)[index] for column in columns]
            if settling is not None:
                values[0] *= 1 + settling * np.exp(-k)
            rows.append([start + k * 0.99e-3 / (samples - 1), level] + values)
        if index + 1 < len(levels):
            for share in (1 / 3, 2 / 3):
                ramp = level + share * (levels[index + 1] - level)
                rows.append([start + 0.99e-3 + share * 0.01e-3, ramp] + [np.asarray(c, dtype=float)[index] for c in columns])
    return np.array(rows)


def write_level(path, value):
    np.savetxt(path, [[0.0, value], [1e-9, value]])


KNEE_SINK = 0.505
KNEE_SOURCE = 1.105
TAIL_SLOPE = 4.0
PRESET = 0.7


def tail_at(v):
    return 1e-3 * np.exp(-TAIL_SLOPE * (v - 0.3))


def synthetic_bench(folder, charge_fc=-1.0, knee_source=KNEE_SOURCE, tap=None):
    """Sweeps with known edges.

    Sinks fall below 0.505 V and reach 90% at 0.455 V, sources fall above 1.105 V and reach
    90% at 1.155 V. The ring tail is exp(-4 v), 1 mA at 0.3 V. Pump 1 sinks 1% and sources
    1.02% of the tail, pump 2 sources on up and sinks on dn at 10% each way, and pump 2 has 2 uA of
    idle current into its output. With tap given, each sweep carries the ladder tap as the vmon
    bench writes it.
    """
    tail = tail_at(VCTRL)
    sink = falling_below(VCTRL, KNEE_SINK)
    source = falling_above(VCTRL, knee_source)
    idle1 = np.zeros_like(VCTRL)
    idle2 = np.full_like(VCTRL, 2e-6)
    ring = -3 * tail
    write_sweep(folder / "cp_off.txt", VCTRL, ring, idle1, idle2, tap)
    write_sweep(folder / "cp_up.txt", VCTRL, ring, idle1 - 0.01 * tail * sink, idle2 + 0.1 * tail * source, tap)
    write_sweep(folder / "cp_dn.txt", VCTRL, ring, idle1 + 0.0102 * tail * source, idle2 - 0.1 * tail * sink, tap)
    write_sweep(folder / "cp_off_held.txt", VCTRL, ring, idle1, idle2, tap)
    write_sweep(folder / "cp_up_held.txt", VCTRL, ring, idle1 - 0.01 * tail, idle2 + 0.1 * tail, tap)
    write_sweep(folder / "cp_dn_held.txt", VCTRL, ring, idle1 + 0.0102 * tail, idle2 - 0.1 * tail, tap)
    write_level(folder / "cp_preset.txt", PRESET)
    write_level(folder / "cp_held.txt", PRESET)
    write_level(folder / "cp_charge.txt", charge_fc)


def test_report_notes_an_edge_that_no_pump_sets(tmp_path):
    synthetic_bench(tmp_path, knee_source=2.0)
    figures, notes = cpwindow.report(str(tmp_path))
    assert figures["window_high_v"] == pytest.approx(1.3)
    assert len(notes) == 1 and "high side" in notes[0]


def test_report_on_synthetic_sweeps(tmp_path):
    synthetic_bench(tmp_path)
    figures, notes = cpwindow.report(str(tmp_path))
    low, high = 0.455, 1.155
    assert figures["window_low_v"] == pytest.approx(low, abs=1e-6)
    assert figures["window_high_v"] == pytest.approx(high, abs=1e-6)
    assert figures["preset_pct"] == pytest.approx((PRESET - low) / (high - low) * 100, abs=0.5)
    # The worst points are 0.46 V, where the sink holds 91%, and 1.15 V, where the source holds 91%.
    assert figures["mismatch1_pct"] == pytest.approx(200 * (0.0102 - 0.0091) / (0.0102 + 0.0091), rel=1e-6)
    assert figures["mismatch2_pct"] == pytest.approx(200 * (0.1 - 0.091) / (0.1 + 0.091), rel=1e-6)
    assert figures["mismatch_pct"] == figures["mismatch1_pct"]
    middle = (low + high) / 2
    assert figures["i1_ua"] == pytest.approx(0.0101 * tail_at(middle) * 1e6, rel=2e-3)
    assert figures["i2_ua"] == pytest.approx(0.1 * tail_at(middle) * 1e6, rel=2e-3)
    assert figures["offset_ps"] == pytest.approx(-1e-15 / (0.0101 * tail_at(PRESET)) * 1e12, rel=1e-3)
    assert notes == []


def test_offset_follows_the_sign_of_the_charge(tmp_path):
    synthetic_bench(tmp_path, charge_fc=0.5)
    figures, _ = cpwindow.report(str(tmp_path))
    assert figures["offset_ps"] == pytest.approx(0.5e-15 / (0.0101 * tail_at(PRESET)) * 1e12, rel=1e-3)


def test_missing_or_garbled_files_fail(tmp_path):
    synthetic_bench(tmp_path)
    (tmp_path / "cp_dn_held.txt").unlink()
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path))
    synthetic_bench(tmp_path)
    (tmp_path / "cp_up.txt").write_text("Error: simulation aborted\n")
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path))
    synthetic_bench(tmp_path)
    np.savetxt(tmp_path / "cp_dn.txt", np.ones((5, 4)))
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path))
    synthetic_bench(tmp_path)
    (tmp_path / "cp_charge.txt").write_text("")
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path))


# SLOW TRANSIENT LEVELS

def test_levels_give_the_end_of_each_level():
    levels = np.array([0.42, 0.44, 0.46, 0.48])
    current = np.array([5e-6, 4e-6, 3e-6, 2e-6])
    rows = cpwindow.settled_levels(level_record(levels, [current, -current]), watch=(2, 3))
    assert rows[:, 1] == pytest.approx(levels)
    assert rows[:, 2] == pytest.approx(current)
    assert rows[:, 3] == pytest.approx(-current)


def test_level_that_has_not_settled_fails():
    levels = np.array([0.42, 0.44, 0.46])
    current = np.full(3, 5e-6)
    # exp(-6) - exp(-7) is 1.6e-3, so a 100% start leaves 0.16% in the last step and 10% leaves 0.016%
    cpwindow.settled_levels(level_record(levels, [current], settling=0.1), watch=(2,))
    with pytest.raises(WindowError, match="0.420 V"):
        cpwindow.settled_levels(level_record(levels, [current], settling=1.0), watch=(2,))
    # the same column left unwatched is taken as it is
    cpwindow.settled_levels(level_record(levels, [current, current], settling=1.0)[:, [0, 1, 3, 2]], watch=(2,))


def test_garbled_level_records_fail():
    levels = np.array([0.42, 0.44, 0.46])
    good = level_record(levels, [np.full(3, 5e-6)])
    with pytest.raises(WindowError):
        cpwindow.settled_levels(good[::-1], watch=(2,))
    with pytest.raises(WindowError):
        cpwindow.settled_levels(level_record(levels[::-1], [np.full(3, 5e-6)]), watch=(2,))
    with pytest.raises(WindowError):
        cpwindow.settled_levels(good[:9], watch=(2,))
    bad = good.copy()
    bad[4, 2] = np.nan
    with pytest.raises(WindowError):
        cpwindow.settled_levels(bad, watch=(2,))


def test_records_give_the_window_of_the_sweeps(tmp_path):
    synthetic_bench(tmp_path, tap=1.8 - 0.003)
    _, _, _, (low, high, low_found, high_found) = cpwindow.pump_window(
        str(tmp_path), PRESET, reader=lambda path: cpwindow.read_levels(path, 1.8))
    assert low == pytest.approx(0.455, abs=1e-6) and high == pytest.approx(1.155, abs=1e-6)
    assert low_found and high_found


def test_false_ladder_sample_fails_and_names_the_worst(tmp_path):
    # false points seen at tt: the tap at -4.81 V and at 2.97 V
    tail = tail_at(VCTRL)
    for first, second, worst in ((-4.81, 2.97, "0.700 V"), (2.97, -4.81, "0.900 V")):
        synthetic_bench(tmp_path, tap=1.8)
        tap = np.full_like(VCTRL, 1.8)
        tap[np.isclose(VCTRL, 0.7)] = first
        tap[np.isclose(VCTRL, 0.9)] = second
        write_sweep(tmp_path / "cp_up_held.txt", VCTRL, -3 * tail, -0.01 * tail, 2e-6 + 0.1 * tail, tap)
        with pytest.raises(WindowError, match=worst):
            cpwindow.read_levels(str(tmp_path / "cp_up_held.txt"), 1.8)
    synthetic_bench(tmp_path, tap=1.8)
    with pytest.raises(WindowError):
        cpwindow.read_levels(str(tmp_path / "cp_up.txt"), 1.71)
    synthetic_bench(tmp_path)
    with pytest.raises(WindowError):
        cpwindow.read_levels(str(tmp_path / "cp_up.txt"), 1.8)
