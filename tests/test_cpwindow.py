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

def write_sweep(path, vctrl, ring, pump1, pump2):
    rows = np.column_stack([vctrl, ring, vctrl, pump1, vctrl, pump2])[::-1]
    np.savetxt(path, rows)


def write_level(path, value):
    np.savetxt(path, [[0.0, value], [1e-9, value]])


KNEE_SINK = 0.505
KNEE_SOURCE = 1.105
TAIL_SLOPE = 4.0
PRESET = 0.7


def tail_at(v):
    return 1e-3 * np.exp(-TAIL_SLOPE * (v - 0.3))


def synthetic_bench(folder, charge_fc=-1.0, knee_source=KNEE_SOURCE):
    """Sweeps with known edges.

    Sinks fall below 0.505 V and reach 90% at 0.455 V, sources fall above 1.105 V and reach
    90% at 1.155 V. The ring tail is exp(-4 v), 1 mA at 0.3 V. Pump 1 sinks 1% and sources
    1.02% of the tail, pump 2 sources on up and sinks on dn at 10% each way, and pump 2 has 2 uA of
    idle current into its output.
    """
    tail = tail_at(VCTRL)
    sink = falling_below(VCTRL, KNEE_SINK)
    source = falling_above(VCTRL, knee_source)
    idle1 = np.zeros_like(VCTRL)
    idle2 = np.full_like(VCTRL, 2e-6)
    ring = -3 * tail
    write_sweep(folder / "cp_off.txt", VCTRL, ring, idle1, idle2)
    write_sweep(folder / "cp_up.txt", VCTRL, ring, idle1 - 0.01 * tail * sink, idle2 + 0.1 * tail * source)
    write_sweep(folder / "cp_dn.txt", VCTRL, ring, idle1 + 0.0102 * tail * source, idle2 - 0.1 * tail * sink)
    write_sweep(folder / "cp_off_held.txt", VCTRL, ring, idle1, idle2)
    write_sweep(folder / "cp_up_held.txt", VCTRL, ring, idle1 - 0.01 * tail, idle2 + 0.1 * tail)
    write_sweep(folder / "cp_dn_held.txt", VCTRL, ring, idle1 + 0.0102 * tail, idle2 - 0.1 * tail)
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
