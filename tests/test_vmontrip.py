import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))

import vmontrip  # noqa: E402
from cpwindow import WindowError  # noqa: E402
from test_cpwindow import PRESET, synthetic_bench, write_level  # noqa: E402
from vmontrip import fine_trip, trip  # noqa: E402

VDD = 1.8
LOW, HIGH = 0.455, 1.155


def bench(folder, preset=PRESET, **options):
    """The synthetic pump records with the idle ladder at the supply, and the preset level."""
    synthetic_bench(folder, tap=VDD, **options)
    write_level(folder / vmontrip.PRESET, preset)


def flags(v, low_trip, high_trip):
    """Flags that switch linearly within 10 mV centred on their trip points."""
    vlow = np.clip((low_trip + 0.005 - v) / 0.01, 0, 1) * VDD
    vhigh = np.clip((v - high_trip + 0.005) / 0.01, 0, 1) * VDD
    return vlow, vhigh


def write_ramp(folder, low_trip, high_trip, tap=VDD, step=0.0015, swap=False):
    """The bench's ramp from 0.46 V to 1.70 V over 41.33 ms, sampled every step volts."""
    v = np.arange(0.46, 1.70 + step / 2, step)
    vlow, vhigh = flags(v, low_trip, high_trip)
    if swap:
        vlow, vhigh = vhigh, vlow
    time = (v - 0.46) / 1.24 * 41.33e-3
    np.savetxt(folder / vmontrip.RAMP, np.column_stack([time, v, vlow, vhigh, np.broadcast_to(tap, v.shape)]))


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


# RAMP

def test_ramp_is_read_and_must_rise(tmp_path):
    write_ramp(tmp_path, 0.55, 1.0)
    v, vlow, vhigh, tap = vmontrip.read_ramp(str(tmp_path / vmontrip.RAMP))
    assert v[0] == pytest.approx(0.46) and v[-1] == pytest.approx(1.70, abs=0.0015)
    assert fine_trip(v, vlow, VDD / 2, rising=False) == pytest.approx(0.55, abs=1e-9)
    data = np.loadtxt(tmp_path / vmontrip.RAMP)
    np.savetxt(tmp_path / vmontrip.RAMP, data[::-1])
    with pytest.raises(WindowError):
        vmontrip.read_ramp(str(tmp_path / vmontrip.RAMP))
    np.savetxt(tmp_path / vmontrip.RAMP, data[:, :4])
    with pytest.raises(WindowError):
        vmontrip.read_ramp(str(tmp_path / vmontrip.RAMP))


def test_trip_between_far_samples_fails():
    coarse = 0.46 + 0.015 * np.arange(47)
    vlow, _ = flags(coarse, 0.5537, 1.0012)
    with pytest.raises(WindowError):
        fine_trip(coarse, vlow, VDD / 2, rising=False)


# REPORT

def test_report_gives_trip_points_as_shares_of_the_window(tmp_path):
    bench(tmp_path)
    # 20% and 80% of the synthetic window, written as a downward sweep
    low_trip = LOW + 0.20 * (HIGH - LOW)
    high_trip = LOW + 0.80 * (HIGH - LOW)
    write_ramp(tmp_path, low_trip, high_trip)
    figures = vmontrip.report(str(tmp_path), VDD)
    assert figures["low_trip_v"] == pytest.approx(low_trip, abs=1e-6)
    assert figures["high_trip_v"] == pytest.approx(high_trip, abs=1e-6)
    assert figures["low_trip_pct"] == pytest.approx(20, abs=0.5)
    assert figures["high_trip_pct"] == pytest.approx(80, abs=0.5)
    assert figures["low_error_pct"] == pytest.approx(5, abs=0.5)
    assert figures["high_error_pct"] == pytest.approx(-5, abs=0.5)
    assert figures["preset_pct"] == pytest.approx((PRESET - LOW) / (HIGH - LOW) * 100, abs=0.1)


def test_preset_level_comes_from_the_bench(tmp_path):
    write_ramp(tmp_path, 0.6, 1.0)
    for preset in (0.6, 0.9):
        bench(tmp_path, preset=preset)
        assert vmontrip.report(str(tmp_path), VDD)["preset_pct"] == pytest.approx(
            (preset - LOW) / (HIGH - LOW) * 100, abs=0.1)
    # outside the window the pumps do not hold their current, and outside the supply it is no level
    for preset in (0.4, 1.9, -0.1):
        bench(tmp_path, preset=preset)
        with pytest.raises(WindowError):
            vmontrip.report(str(tmp_path), VDD)
    bench(tmp_path)
    (tmp_path / vmontrip.PRESET).unlink()
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)


def test_edge_outside_the_sweep_or_false_point_fails(tmp_path):
    write_ramp(tmp_path, 0.6, 1.0)
    bench(tmp_path, knee_source=2.0)
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    bench(tmp_path)
    vmontrip.report(str(tmp_path), VDD)
    v = np.arange(0.46, 1.70 + 0.00075, 0.0015)
    write_ramp(tmp_path, 0.6, 1.0, tap=np.where(np.isclose(v, 0.76), 2.97, VDD))
    with pytest.raises(WindowError, match="0.760 V"):
        vmontrip.report(str(tmp_path), VDD)
    synthetic_bench(tmp_path, tap=-4.81)
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    synthetic_bench(tmp_path)
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)


def test_swapped_flags_fail(tmp_path):
    bench(tmp_path)
    write_ramp(tmp_path, 0.5, 0.8, swap=True)
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch):
    bench(tmp_path)
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    write_ramp(tmp_path, 0.55, 1.0)
    vmontrip.report(str(tmp_path), VDD)
    (tmp_path / "cp_dn_held.txt").unlink()
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    bench(tmp_path)
    (tmp_path / vmontrip.RAMP).write_text("no data\n")
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WindowError):
        vmontrip.main()
