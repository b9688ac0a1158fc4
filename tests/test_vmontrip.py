import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))

import vmontrip  # noqa: E402
from cpwindow import WindowError  # noqa: E402
from test_cpwindow import synthetic_bench  # noqa: E402
from vmontrip import trip  # noqa: E402

VDD = 1.8
LOW, HIGH = 0.455, 1.155


def flags(v, low_trip, high_trip):
    """Flags that switch linearly within 10 mV centred on their trip points."""
    vlow = np.clip((low_trip + 0.005 - v) / 0.01, 0, 1) * VDD
    vhigh = np.clip((v - high_trip + 0.005) / 0.01, 0, 1) * VDD
    return vlow, vhigh


def write_flags(path, v, vlow, vhigh):
    np.savetxt(path, np.column_stack([v, vlow, v, vhigh]))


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


# REPORT

def test_report_gives_trip_points_as_shares_of_the_window(tmp_path):
    synthetic_bench(tmp_path)
    # 20% and 80% of the synthetic window, written as a downward sweep
    low_trip = LOW + 0.20 * (HIGH - LOW)
    high_trip = LOW + 0.80 * (HIGH - LOW)
    v = np.linspace(1.2, 0.4, 801)
    write_flags(tmp_path / "vmon_sweep.txt", v, *flags(v, low_trip, high_trip))
    figures, _ = vmontrip.report(str(tmp_path), VDD)
    assert figures["low_trip_pct"] == pytest.approx(20, abs=0.5)
    assert figures["high_trip_pct"] == pytest.approx(80, abs=0.5)
    assert figures["low_error_pct"] == pytest.approx(5, abs=0.5)
    assert figures["high_error_pct"] == pytest.approx(-5, abs=0.5)


def test_swapped_flags_fail(tmp_path):
    synthetic_bench(tmp_path)
    v = np.linspace(0.4, 1.2, 801)
    vlow, vhigh = flags(v, 0.5, 0.8)
    write_flags(tmp_path / "vmon_sweep.txt", v, vhigh, vlow)
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch):
    synthetic_bench(tmp_path)
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    (tmp_path / "vmon_sweep.txt").write_text("no data\n")
    with pytest.raises(WindowError):
        vmontrip.report(str(tmp_path), VDD)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WindowError):
        vmontrip.main()
