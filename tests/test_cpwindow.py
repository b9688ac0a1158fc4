import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import cpwindow  # noqa: E402
import model  # noqa: E402
import ring_post  # noqa: E402
from cpwindow import WindowError, hold_window, worst_mismatch  # noqa: E402
from corner import BenchError  # noqa: E402

VCTRL = np.round(np.linspace(0.3, 1.3, 101), 6)
SUPPLY = 1.3            # V, where the synthetic cp levels end


def falling_below(v, knee, slope=2.0):
    return np.where(v < knee, 1 - slope * (knee - v), 1.0)


def falling_above(v, knee, slope=2.0):
    return np.where(v > knee, 1 - slope * (v - knee), 1.0)


# HOLD WINDOW

def test_window_edges_are_interpolated():
    # Each ratio falls by 2 per volt past its knee, so 0.9 is reached 50 mV past the knee.
    low, high = hold_window(VCTRL, [falling_below(VCTRL, 0.505), falling_above(VCTRL, 1.105)], 0.8)
    assert low == pytest.approx(0.455, abs=1e-9)
    assert high == pytest.approx(1.155, abs=1e-9)


def test_nearest_failure_sets_the_edge_in_either_order():
    early = falling_above(VCTRL, 0.95)
    late = falling_above(VCTRL, 1.105)
    for ratios in ([early, late], [late, early]):
        _, high = hold_window(VCTRL, ratios + [falling_below(VCTRL, 0.505)], 0.8)
        assert high == pytest.approx(1.0, abs=1e-9)
    early = falling_below(VCTRL, 0.6)
    late = falling_below(VCTRL, 0.505)
    for ratios in ([early, late], [late, early]):
        low, _ = hold_window(VCTRL, ratios + [falling_above(VCTRL, 1.105)], 0.8)
        assert low == pytest.approx(0.55, abs=1e-9)


def test_side_without_an_edge_in_the_sweep_fails():
    with pytest.raises(WindowError, match="low side"):
        hold_window(VCTRL, [falling_above(VCTRL, 1.105)], 0.8)
    with pytest.raises(WindowError, match="high side"):
        hold_window(VCTRL, [falling_below(VCTRL, 0.505)], 0.8)
    # falling, but still at 0.92 where the sweep ends
    with pytest.raises(WindowError, match="high side"):
        hold_window(VCTRL, [falling_below(VCTRL, 0.505), falling_above(VCTRL, 1.26)], 0.8)


def test_garbled_sweep_fails():
    ratio = falling_below(VCTRL, 0.505) * falling_above(VCTRL, 1.105)
    with pytest.raises(WindowError):
        hold_window(VCTRL[::-1], [ratio[::-1]], 0.8)
    broken = ratio.copy()
    broken[70] = np.nan
    with pytest.raises(WindowError):
        hold_window(VCTRL, [broken], 0.8)
    with pytest.raises(WindowError):
        hold_window(VCTRL, [], 0.8)


def test_centre_outside_sweep_or_ratio_low_at_centre_fails():
    with pytest.raises(WindowError):
        hold_window(VCTRL, [np.ones_like(VCTRL)], 1.5)
    with pytest.raises(WindowError):
        hold_window(VCTRL, [0.5 * np.ones_like(VCTRL)], 0.8)
    with pytest.raises(WindowError):
        hold_window(VCTRL, [np.ones(5)], 0.8)


# ONE WINDOW FOR EVERY BENCH

def bench_windows(sink1, sink2, source1, source2, centre=0.8):
    """One set of pump ratios read as the cp and vmon posts, the ring and inj posts and the model bench read it."""
    cp = hold_window(VCTRL, [sink1, sink2, source1, source2], centre)
    ring = ring_post.tuning_window(np.column_stack([VCTRL, sink1, sink2, source1, source2]), centre)
    held = {name: np.ones_like(VCTRL) for name in ("sink1", "source1", "source2", "sink2")}
    at = {"sink1": sink1, "source1": source1, "source2": source2, "sink2": sink2}
    table = {"7_7": {"vctrl": VCTRL, **at}, "mid": {"vctrl": VCTRL, **held}}
    return cp, ring, model.tuning_window(table, centre)


def test_every_bench_takes_the_same_window():
    near = (falling_below(VCTRL, 0.6), falling_above(VCTRL, 0.95))
    far = (falling_below(VCTRL, 0.505), falling_above(VCTRL, 1.105))
    for ratios in ((near[0], far[0], far[1], near[1]), (far[0], near[0], near[1], far[1])):
        for window in bench_windows(*ratios):
            assert window == pytest.approx((0.55, 1.0), abs=1e-9)


def test_every_bench_fails_without_an_upper_edge():
    sink = falling_below(VCTRL, 0.505)
    flat = np.ones_like(VCTRL)
    with pytest.raises(WindowError):
        hold_window(VCTRL, [sink, sink, flat, flat], 0.8)
    with pytest.raises(ring_post.DataError):
        ring_post.tuning_window(np.column_stack([VCTRL, sink, sink, flat, flat]), 0.8)
    table = {"7_7": {"vctrl": VCTRL, "sink1": sink, "sink2": sink, "source1": flat, "source2": flat},
             "mid": {"vctrl": VCTRL, "sink1": flat, "sink2": flat, "source1": flat, "source2": flat}}
    with pytest.raises(BenchError, match="high side"):
        model.tuning_window(table, 0.8)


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
    """A record of levels as the cp and vmon benches write it or, with no tap, a DC sweep of the same
    currents, which no level reader may take."""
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
    idle current into its output. With tap given, each sweep is a record of levels carrying the
    ladder tap, as the benches write it.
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


def test_report_without_an_upper_edge_fails(tmp_path, monkeypatch, capsys):
    synthetic_bench(tmp_path, knee_source=2.0, tap=SUPPLY)
    with pytest.raises(WindowError, match="high side"):
        cpwindow.report(str(tmp_path), SUPPLY)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(WindowError):
        cpwindow.main()
    assert "mismatch_pct" not in capsys.readouterr().out


def test_report_on_synthetic_levels(tmp_path):
    synthetic_bench(tmp_path, tap=SUPPLY)
    figures = cpwindow.report(str(tmp_path), SUPPLY)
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
    assert figures["tail_ua"] == pytest.approx(tail_at(middle) * 1e6, rel=2e-3)
    assert figures["offset_ps"] == pytest.approx(-1e-15 / (0.0101 * tail_at(PRESET)) * 1e12, rel=1e-3)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    synthetic_bench(tmp_path, tap=SUPPLY)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    cpwindow.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["window_low_v"]) == pytest.approx(0.455, abs=1e-5)
    assert float(printed["window_high_v"]) == pytest.approx(1.155, abs=1e-5)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(WindowError, match="SIGNOFF_VDD"):
        cpwindow.main()


def test_offset_follows_the_sign_of_the_charge(tmp_path):
    synthetic_bench(tmp_path, charge_fc=0.5, tap=SUPPLY)
    figures = cpwindow.report(str(tmp_path), SUPPLY)
    assert figures["offset_ps"] == pytest.approx(0.5e-15 / (0.0101 * tail_at(PRESET)) * 1e12, rel=1e-3)


def test_missing_or_garbled_files_fail(tmp_path):
    synthetic_bench(tmp_path, tap=SUPPLY)
    (tmp_path / "cp_dn_held.txt").unlink()
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path), SUPPLY)
    synthetic_bench(tmp_path, tap=SUPPLY)
    (tmp_path / "cp_up.txt").write_text("Error: simulation aborted\n")
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path), SUPPLY)
    synthetic_bench(tmp_path, tap=SUPPLY)
    np.savetxt(tmp_path / "cp_dn.txt", np.ones((5, 4)))
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path), SUPPLY)
    synthetic_bench(tmp_path, tap=SUPPLY)
    (tmp_path / "cp_charge.txt").write_text("")
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path), SUPPLY)
    # a DC sweep in place of the level records, and a supply the ladder does not sit at
    synthetic_bench(tmp_path)
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path), SUPPLY)
    synthetic_bench(tmp_path, tap=SUPPLY)
    with pytest.raises(WindowError):
        cpwindow.report(str(tmp_path), SUPPLY - 0.09)


def test_levels_short_of_the_supply_fail(tmp_path):
    # 20 mV short and 20 mV over, with the ladder at that supply so that only the top level is wrong
    synthetic_bench(tmp_path, tap=SUPPLY + 0.02)
    with pytest.raises(WindowError, match="end at 1.300 V, not at the supply 1.320 V"):
        cpwindow.report(str(tmp_path), SUPPLY + 0.02)
    synthetic_bench(tmp_path, tap=SUPPLY - 0.02)
    with pytest.raises(WindowError, match="end at 1.300 V, not at the supply 1.280 V"):
        cpwindow.report(str(tmp_path), SUPPLY - 0.02)
    synthetic_bench(tmp_path, tap=SUPPLY)
    cpwindow.report(str(tmp_path), SUPPLY)


def test_unsettled_ring_current_fails_the_cp_report_only(tmp_path):
    synthetic_bench(tmp_path, tap=SUPPLY)
    tail = tail_at(VCTRL)
    columns = [-3 * tail, np.zeros_like(VCTRL), np.full_like(VCTRL, 2e-6), np.full_like(VCTRL, SUPPLY)]
    np.savetxt(tmp_path / "cp_off.txt", level_record(VCTRL, columns, settling=1.0))
    with pytest.raises(WindowError, match="cp_off.txt: the level at 0.300 V has not settled"):
        cpwindow.report(str(tmp_path), SUPPLY)
    # the vmon bench reads a total supply current there and watches the pumps alone
    cpwindow.pump_window(str(tmp_path), PRESET, lambda path: cpwindow.read_levels(path, SUPPLY))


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
    _, _, _, (low, high) = cpwindow.pump_window(
        str(tmp_path), PRESET, reader=lambda path: cpwindow.read_levels(path, 1.8))
    assert low == pytest.approx(0.455, abs=1e-6) and high == pytest.approx(1.155, abs=1e-6)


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
