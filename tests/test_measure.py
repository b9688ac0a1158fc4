import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def ramp_clock(period, delay, stop, edge=50e-12, high=1.8, step=5e-12):
    """Trapezoid clock sampled finely, rising edge centred at delay + k*period."""
    time = np.arange(0, stop, step)
    phase = ((time - delay + edge / 2) / period) % 1.0 * period
    value = np.clip(phase / edge, 0, 1) * high
    value = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / edge, 0, 1) * high, value)
    return time, value


# EDGES

def test_rising_edges_known_times():
    time, value = ramp_clock(1e-9, 0.3e-9, 5e-9)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert np.allclose(edges, 0.3e-9 + np.arange(5) * 1e-9, atol=0.2e-12)


def test_falling_edges_are_half_a_period_later():
    time, value = ramp_clock(1e-9, 0.3e-9, 5e-9)
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert np.allclose(fall[:4] - rise[:4], 0.5e-9, atol=0.5e-12)


def test_bad_edge_name_and_garbled_input_fail():
    time, value = ramp_clock(1e-9, 0.3e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.9, "up")
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], value, 0.9)
    value = value.copy()
    value[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.9)


def test_read_wrdata_rejects_missing_and_short_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", ["a"])
    path = tmp_path / "short.dat"
    path.write_text("0 1 0\n1e-9 2 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    time, data = measure.read_wrdata(path, ["a", "b"])
    assert list(data["b"]) == [5, 6] and time[1] == 1e-9


# OFFSETS AND LOCK

def test_offset_sign_follows_feedback_minus_reference():
    reference = np.arange(4) * 8e-9
    assert np.allclose(measure.offsets(reference, reference + 30e-12), 30e-12)
    assert np.allclose(measure.offsets(reference, reference - 30e-12), -30e-12)


def test_lock_error_picks_worst_in_either_order():
    reference = np.arange(20) * 8e-9
    for first, second in ((10e-12, -40e-12), (-40e-12, 10e-12)):
        feedback = reference.copy()
        feedback[10] += first
        feedback[15] += second
        output = np.arange(20 * 8) * 1e-9 + 0.2e-9
        assert measure.lock_error(reference, feedback, output, 8) == pytest.approx(40e-12)


def test_lock_error_needs_exact_output_count():
    reference = np.arange(20) * 8e-9
    output = np.arange(20 * 8) * 1e-9 + 0.2e-9
    output = np.delete(output, 100)
    with pytest.raises(measure.MeasureError):
        measure.lock_error(reference, reference, output, 8)
    with pytest.raises(measure.MeasureError):
        measure.lock_error(reference[:10], reference, output, 8)


def test_lock_error_ignores_edges_after_stop():
    reference = np.arange(30) * 8e-9
    feedback = reference.copy()
    feedback[25:] += 500e-12
    output = np.arange(30 * 8) * 1e-9 + 0.2e-9
    assert measure.lock_error(reference, feedback, output, 8, stop=20 * 8e-9) == pytest.approx(0, abs=1e-15)


def _locked(offset=20e-12, drop=None):
    reference = np.arange(20) * 8e-9
    feedback = reference + offset
    output = np.arange(20 * 8) * 1e-9 + 0.2e-9
    if drop is not None:
        output = np.delete(output, drop)
    time = np.linspace(0, 160e-9, 1601)
    current = np.where(time < 24e-9, 1e-3, 4e-3)
    return time, np.full_like(time, 1.8), current, reference, feedback, output


def test_power_comes_from_a_locked_window():
    time, voltage, current, reference, feedback, output = _locked()
    power = measure.locked_power(time, voltage, current, reference, feedback, output, 8, 50e-12)
    assert power == pytest.approx(7.2e-3, rel=1e-6)  # the last 16 cycles start at 24 ns, where 4 mA starts
    start, stop, worst = measure.lock_window(reference, feedback, output, 8)
    assert (start, stop) == pytest.approx((24e-9, 152e-9))
    assert worst == pytest.approx(20e-12)


@pytest.mark.parametrize("offset, drop", [(60e-12, None), (-60e-12, None), (20e-12, 100)])
def test_unlocked_window_gives_no_power(offset, drop):
    time, voltage, current, reference, feedback, output = _locked(offset, drop)
    with pytest.raises(measure.MeasureError):
        measure.locked_power(time, voltage, current, reference, feedback, output, 8, 50e-12)


# JITTER

def test_tone_plus_drift_reads_the_tone():
    k = np.arange(300)
    twin = k * 1e-9 + 0.3e-12 * k  # still settling 0.3 ps a cycle
    tone = 1e-12 * np.sin(2 * np.pi * k / 50)
    rippled = twin + tone
    assert measure.peak_to_peak(measure.tie(rippled[100:], 1e-9)) > 50e-12
    difference = measure.edge_differences(rippled, twin, twin[100], stop=twin[-1] + 0.5e-9)
    assert difference.size == 200
    assert measure.peak_to_peak(difference) == pytest.approx(2e-12, rel=1e-3)


def test_edge_differences_count_and_order():
    twin = np.arange(50) * 8e-9
    edges = twin + np.where(np.arange(50) >= 10, 100e-12, 0.0)
    assert measure.edge_differences(edges, twin, twin[8], count=4) == pytest.approx([0, 0, 100e-12, 100e-12])
    assert measure.edge_differences(edges[::-1], twin, twin[8], count=4) == pytest.approx([0, 0, 100e-12, 100e-12])


def test_edge_differences_fail_on_a_missing_edge_or_short_window():
    twin = np.arange(50) * 8e-9
    with pytest.raises(measure.MeasureError):
        measure.edge_differences(np.delete(twin, 20), twin, twin[10], count=20)
    with pytest.raises(measure.MeasureError):
        measure.edge_differences(twin, twin, twin[40], count=20)
    with pytest.raises(measure.MeasureError):
        measure.edge_differences(twin, twin, twin[10], stop=twin[20], count=5)
    with pytest.raises(measure.MeasureError):
        measure.edge_differences(twin, twin, twin[10])
    with pytest.raises(measure.MeasureError):
        measure.edge_differences([], twin, twin[10], count=5)



def test_tie_of_a_sine_modulated_clock():
    k = np.arange(400)
    edges = k * 1e-9 + 5e-12 * np.sin(2 * np.pi * k / 50)
    assert measure.peak_to_peak(measure.tie(edges, 1e-9)) == pytest.approx(10e-12, rel=1e-3)


def test_tie_rejects_a_missing_edge():
    edges = np.delete(np.arange(20) * 1e-9, 7)
    with pytest.raises(measure.MeasureError):
        measure.tie(edges, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak([])


def test_detrended_tie_removes_a_frequency_offset_and_keeps_the_tone():
    # a clock 0.01 % slow with 5 ps of sine on its edges, 18 whole tone periods
    k = np.arange(900)
    edges = k * 1.0001e-9 + 5e-12 * np.sin(2 * np.pi * k / 50)
    assert measure.peak_to_peak(measure.tie_detrended(edges, 1e-9)) == pytest.approx(10e-12, rel=0.02)
    assert measure.peak_to_peak(measure.tie(edges, 1e-9)) > 80e-12


def test_detrended_tie_of_a_clean_clock_is_zero_and_keeps_a_single_late_edge():
    edges = np.arange(100) * 1e-9
    assert measure.peak_to_peak(measure.tie_detrended(edges, 1e-9)) == pytest.approx(0, abs=1e-18)
    late = edges.copy()
    late[40] += 20e-12
    error = measure.tie_detrended(late, 1e-9)
    assert measure.peak_to_peak(error) == pytest.approx(20e-12, rel=0.02)
    assert int(np.argmax(error)) == 40


def test_detrended_tie_rejects_missing_short_and_garbled_edges():
    with pytest.raises(measure.MeasureError):
        measure.tie_detrended(np.delete(np.arange(20) * 1e-9, 7), 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.tie_detrended([0.0, 1e-9], 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.tie_detrended(np.arange(20)[::-1] * 1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.tie_detrended(np.arange(20) * 1e-9, 0.0)


# POWER

def test_average_power_of_known_waveform():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    voltage = np.full_like(time, 1.8)
    assert measure.average_power(time, voltage, current, 0, 10e-9) == pytest.approx(3.6e-3, rel=1e-2)
    assert measure.average_power(time, voltage, current, 6e-9, 10e-9) == pytest.approx(5.4e-3, rel=1e-6)


def test_average_power_window_outside_data_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, time, time, 5e-9, 20e-9)


def test_frequency_and_wrap():
    assert measure.frequency(np.arange(11) * 1e-9) == pytest.approx(1e9)
    assert measure.wrap(0.7e-9, 1e-9) == pytest.approx(-0.3e-9)
    assert measure.wrap(-0.2e-9, 1e-9) == pytest.approx(-0.2e-9)
