import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))

import vmontrip  # noqa: E402
from cpwindow import WindowError  # noqa: E402
from test_cpwindow import synthetic_bench  # noqa: E402
from vmontrip import fine_trip, merge_flags, trip  # noqa: E402

VDD = 1.8
LOW, HIGH = 0.455, 1.155


def flags(v, low_trip, high_trip):
    """Flags that switch linearly within 10 mV centred on their trip points."""
    vlow = np.clip((low_trip + 0.005 - v) / 0.01, 0, 1) * VDD
    vhigh = np.clip((v - high_trip + 0.005) / 0.01, 0, 1) * VDD
    return vlow, vhigh


def write_flags(path, v, vlow, vhigh):
    np.savetxt(path, np.column_stack([v, vlow, v, vhigh]))


def write_sweeps(folder, low_trip, high_trip, downward=False):
    """The bench's 15 mV sweep from 0.46 V and a 3 mV sweep over the 15 mV interval of each trip and a step either side."""
    coarse = 0.46 + 0.015 * np.arange(47)
    sweeps = {"vmon_sweep.txt": coarse}
    for name, point in (("vmon_fine_low.txt", low_trip), ("vmon_fine_high.txt", high_trip)):
        start = 0.46 + 0.015 * np.floor((point - 0.46) / 0.015) - 0.003
        sweeps[name] = start + 0.003 * np.arange(8)
    for name, v in sweeps.items():
        if downward:
            v = v[::-1]
        write_flags(folder / name, v, *flags(v, low_trip, high_trip))


# TRIP

def test_trip_is_interpolated_on_a_ramp():
    v = np.linspace(0.4, 1.2, 801)
    vlow, vhigh = flags(v, 0.5123, 0.9876)
    assert trip(v, vlow, VDD / 2, rising=False) == pytest.approx(0.5123, abs=1e-9)
    assert trip(v, vhigh, VDD / 2, rising=True) == pytest.approx(0.9876, abs=1e-9)


def test_trip_in_the_wrong_direction_or_twice_or_never_fails():
    v = np.linspace(0.4, 1.2, 801)
    vlow, vhigh = flags(v, 0.5, 1.0)
    with pytest.raises(WindowError):
        trip(v, vlow, VDD / 2, rising=True)
    with pytest.raises(WindowError):
        trip(v, np.minimum(vlow + vhigh, VDD), VDD / 2, rising=True)
    with pytest.raises(WindowError):
        trip(v, np.zeros_like(v), VDD / 2, rising=True)


# MERGED SWEEPS

def test_merged_sweeps_give_the_dense_sweep_trip():
    dense = 0.46 + 0.003 * np.arange(231)
    low_trip, high_trip = 0.5537, 1.0012
    coarse = dense[::5]
    fine = dense[(dense > 0.54) & (dense < 0.56)]
    for parts in ((coarse, fine), (fine, coarse)):
        v, vlow, _ = merge_flags([(p, *flags(p, low_trip, high_trip)) for p in parts])
        assert np.all(np.diff(v) > 0)
        assert fine_trip(v, vlow, VDD / 2, rising=False) == pytest.approx(
            trip(dense, flags(dense, low_trip, high_trip)[0], VDD / 2, rising=False), abs=1e-9)


def test_repeated_points_are_kept_once():
    v = np.array([0.5, 0.515, 0.53])
    parts = [(v, v * 0, v * 0), (v[1:2] + 1e-9, v[1:2] * 0, v[1:2] * 0)]
    assert len(merge_flags(parts)[0]) == 3


def test_trip_between_coarse_points_fails():
    coarse = 0.46 + 0.015 * np.arange(47)
    vlow, _ = flags(coarse, 0.5537, 1.0012)
    with pytest.raises(WindowError):
        fine_trip(coarse, vlow, VDD / 2, rising=False)
    with pytest.raises(WindowError):
        merge_flags([])


# REPORT

def test_report_gives_trip_points_as_shares_of_the_window(tmp_path):
    synthetic_bench(tmp_path)
    # 20% and 80% of the synthetic window, written as a downward sweep
    low_trip = LOW + 0.20 * (HIGH - LOW)
    high_trip = LOW + 0.80 * (HIGH - LOW)
    write_sweeps(tmp_path, low_trip, high_trip, downward=True)
    figures, _ = vmontrip.report(str(tmp_path), VDD)
    assert figures["low_trip_v"] == pytest.approx(low_trip, abs=1e-6)
    assert figures["high_trip_v"] == pytest.approx(high_trip, abs=1e-6)
    assert figures["low_trip_pct"] == pytest.approx(20, abs=0.5)
    assert figures["high_trip_pct"] == pytest.approx(80, abs=0.5)
    assert figures["low_error_pct"] == pytest.approx(5, abs=0.5)
    assert figures["high_error_pct"] == pytest.approx(-5, abs=0.5)


def test_swapped_flags_fail(tmp_path):
    synthetic_bench(tmp_path)
    write_sweeps(tmp_path, 0.5, 0.8)
    for name in vmontrip.SWEEPS:
        v, vlow, _, vhigh = np.loadtxt(tmp_path / name, unpack=True)
        write_flags(tmp_path / name, v, vhigh, vlow)
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch):
    synthetic_bench(tmp_path)
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    write_sweeps(tmp_path, 0.55, 1.0)
    (tmp_path / "vmon_fine_high.txt").unlink()
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    (tmp_path / "vmon_sweep.txt").write_text("no data\n")
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WindowError):
        vmontrip.main()
