import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pumps_post  # noqa: E402

PERIOD = 8e-9
FIRST = 2e-9
RESET = 200e-12
ERRORS = [0, 0, 0, 0, 50e-12, 0, -50e-12, 0, 100e-12, 0, -100e-12, 0, 200e-12, 0, -200e-12, 0]
STEP = 2e-12  # each sampled pulse reads one step short


def square(time, edges, level=1.8):
    """A clock rising at each edge and falling half a period later."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += level * np.clip((time - edge) / 50e-12, 0, 1) * np.clip((edge + PERIOD / 2 - time) / 50e-12, 0, 1)
    return wave


def bench(up1=6e-6, dn1=6e-6, up2=28e-6, dn2=28e-6, errors=ERRORS, bumps=None):
    """Waves of the pumps bench where pump 1 sinks on up and sources on dn, and pump 2 the other way.

    Each up pulse runs from the reference edge and each dn pulse from the fb edge, and both end a
    reset time after the later one. bumps gives the height of a step on a gate line during pulses.
    """
    bumps = bumps or {}
    time = np.arange(0, FIRST + len(errors) * PERIOD, STEP)
    reference = FIRST + PERIOD * np.arange(len(errors)) + 25e-12
    feedback = reference + np.array(errors)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for ref, fb in zip(reference, feedback):
        end = max(ref, fb) + RESET
        up += (time >= ref) & (time < end)
        dn += (time >= fb) & (time < end)
    pulse = np.zeros_like(time)
    for ref in reference:
        pulse += (time >= ref) & (time < ref + 1e-9)
    wave = {"ref": square(time, reference - 25e-12), "fb": square(time, feedback - 25e-12),
            "i1": -up1 * up + dn1 * dn, "i2": up2 * up - dn2 * dn}
    for name, level in (("pm2", 0.65), ("gn2_a", 0.92), ("gn2_n", 0.92)):
        wave[name] = level + bumps.get(name, 0.0) * pulse
    return time, wave


def write(folder, time, wave, dc):
    columns = []
    for name in pumps_post.COLUMNS:
        columns += [time, wave[name]]
    np.savetxt(folder / "pumps_tran.txt", np.column_stack(columns))
    np.savetxt(folder / "pumps_dc.txt", np.column_stack([np.arange(6), dc]))


def dc_currents(up1=6e-6, dn1=6e-6, up2=28e-6, dn2=28e-6, idle1=1e-9, idle2=-2e-9):
    return [idle1, idle1 - up1, idle1 + dn1, idle2, idle2 + up2, idle2 - dn2]


def test_known_charges_slopes_and_offset(tmp_path):
    time, wave = bench(up1=6e-6, dn1=5e-6, bumps={"pm2": 2e-3, "gn2_a": 4e-3, "gn2_n": 3e-3})
    write(tmp_path, time, wave, dc_currents(up1=6e-6, dn1=5e-6))
    figures = pumps_post.report(tmp_path)
    # at zero error both pulses last the reset time, so pump 1 is left with (5 - 6) uA * 200 ps
    assert figures["pump1_zero_fc"] == pytest.approx(-0.2, abs=0.005)
    # below zero error the dn side's slope holds
    assert figures["pump1_offset_ps"] == pytest.approx(-40, abs=1)
    assert figures["pump2_zero_charge_fc"] == pytest.approx(0, abs=0.01)
    assert figures["pump1_up_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["pump1_dn_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["charge_slope_error_pct"] < 1
    assert figures["pump1_up_ua"] == pytest.approx(6)
    assert figures["pump2_dn_ua"] == pytest.approx(28)
    assert figures["pm2_move_mv"] == pytest.approx(2, rel=1e-6)
    assert figures["gate_move_mv"] == pytest.approx(4, rel=1e-6)


def test_pump2_intercept_from_unequal_currents(tmp_path):
    time, wave = bench(up2=33e-6, dn2=28e-6)
    write(tmp_path, time, wave, dc_currents(up2=33e-6, dn2=28e-6))
    assert pumps_post.report(tmp_path)["pump2_zero_charge_fc"] == pytest.approx(1.0, abs=0.02)


def test_half_dc_current_reads_double_slope(tmp_path):
    time, wave = bench()
    write(tmp_path, time, wave, dc_currents(up2=14e-6))
    figures = pumps_post.report(tmp_path)
    assert figures["pump2_up_ratio"] == pytest.approx(2, abs=0.02)
    assert figures["charge_slope_error_pct"] == pytest.approx(100, abs=2)


def test_swapped_inputs_give_wrong_sign():
    time, wave = bench()
    wave["ref"], wave["fb"] = wave["fb"], wave["ref"]
    rows = pumps_post.periods(time, wave)
    fit = pumps_post.fit_charge(rows[:, 1], rows[:, 3])
    up_ratio, dn_ratio = pumps_post.slope_ratios(fit, dc_currents()[3:])
    assert up_ratio < 0 and dn_ratio < 0


@pytest.mark.parametrize("up, dn", [(0.9, 1.05), (1.05, 0.9)])
def test_worst_slope_side_in_both_orders(tmp_path, up, dn):
    time, wave = bench(up1=6e-6 * up, dn1=6e-6 * dn)
    write(tmp_path, time, wave, dc_currents())
    assert pumps_post.report(tmp_path)["charge_slope_error_pct"] == pytest.approx(10, abs=0.5)


@pytest.mark.parametrize("first, second", [(3e-3, 7e-3), (7e-3, 3e-3)])
def test_worst_gate_line_in_both_orders(tmp_path, first, second):
    time, wave = bench(bumps={"pm2": first, "gn2_n": second})
    write(tmp_path, time, wave, dc_currents())
    assert pumps_post.report(tmp_path)["gate_move_mv"] == pytest.approx(7, rel=1e-6)


def test_one_sided_errors_fail():
    with pytest.raises(measure.MeasureError):
        pumps_post.fit_charge([0, 50e-12, 100e-12, -50e-12], [0, 1, 2, -1])


def test_missing_files_fail(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError):
        pumps_post.report(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pumps_post.main() == 1


def test_garbled_dc_file_fails(tmp_path):
    time, wave = bench()
    write(tmp_path, time, wave, dc_currents())
    (tmp_path / "pumps_dc.txt").write_text("0 1e-6\n1 nan\n")
    with pytest.raises(measure.MeasureError):
        pumps_post.report(tmp_path)


def test_short_transient_fails(tmp_path):
    time, wave = bench(errors=ERRORS[:5])
    write(tmp_path, time, wave, dc_currents())
    with pytest.raises(measure.MeasureError):
        pumps_post.report(tmp_path)
