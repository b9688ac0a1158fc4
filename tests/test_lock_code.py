import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import corner  # noqa: E402
import lock  # noqa: E402

PROBES = np.array([0, 64, 128, 192, 255])


def test_code_puts_pulse_centre_a_quarter_period_after_a():
    centre = 1e-9 + PROBES * 10e-12
    code, residual = lock.choose_code(path=300e-12, period=1e-9, probes=PROBES, centre=centre, pfd=100e-12)
    assert code == 105
    assert residual == pytest.approx(0, abs=1e-15)


def test_path_and_pfd_move_the_code_in_opposite_directions():
    centre = 1e-9 + PROBES * 10e-12
    later, _ = lock.choose_code(path=300e-12, period=1e-9, probes=PROBES, centre=centre, pfd=200e-12)
    earlier, _ = lock.choose_code(path=400e-12, period=1e-9, probes=PROBES, centre=centre, pfd=100e-12)
    assert later == 115
    assert earlier == 95


def test_residual_of_a_coarse_delay_is_reported():
    centre = 1e-9 + PROBES * 40e-12
    code, residual = lock.choose_code(path=310e-12, period=1e-9, probes=PROBES, centre=centre, pfd=100e-12)
    assert abs(residual) <= 20e-12
    assert (1e-9 + code * 40e-12 - (250e-12 + 100e-12 - 310e-12)) % 1e-9 == pytest.approx(residual % 1e-9, abs=1e-15)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lock.BenchError):
        corner.Corner()


def test_log_errors_are_found_and_recovered_warnings_are_not():
    assert corner.ERROR_PATTERN.search("Circuit: x\nError: no such vector\n")
    assert corner.ERROR_PATTERN.search("Fatal error: detected during BSIM4 parameter checking\n")
    assert corner.ERROR_PATTERN.search("doAnalyses: TRAN:  Timestep too small\n")
    assert corner.ERROR_PATTERN.search("tran simulation(s) aborted\n")
    assert not corner.ERROR_PATTERN.search("Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n")


class _Corner:
    vdd = 1.8


def _start_wave(vbp=0.80, rail=1.70):
    time = np.linspace(0, 10e-9, 11)
    return time, {"vctrl": np.full(11, 0.80), "vbp": np.full(11, vbp), "vdd_inj": np.full(11, rail)}


def test_start_check_passes_a_settled_bias_and_a_charged_rail():
    time, wave = _start_wave()
    lock.check_start(_Corner(), time, wave, 8e-9)


@pytest.mark.parametrize("vbp", [0.815, 0.785])
def test_start_check_fails_when_vbp_and_vctrl_part(vbp):
    time, wave = _start_wave(vbp=vbp)
    with pytest.raises(lock.BenchError):
        lock.check_start(_Corner(), time, wave, 8e-9)


def test_start_check_fails_with_the_rail_off():
    time, wave = _start_wave(rail=0.04)
    with pytest.raises(lock.BenchError):
        lock.check_start(_Corner(), time, wave, 8e-9)


def test_hard_start_is_recognised_in_an_ngspice_log():
    assert corner.HARD_START.search("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")
    assert not corner.HARD_START.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_first_row_pairs_names_with_values(tmp_path):
    path = tmp_path / "guess.dat"
    path.write_text("time xpll.vbp time xpll.vdd_inj\n 0 0.75 0 1.7\n 2e-11 0.76 2e-11 1.69\n")
    names, values = lock.read_first_row(path)
    assert names == ["xpll.vbp", "xpll.vdd_inj"]
    assert values == [0.75, 1.7]


@pytest.mark.parametrize("text", ["", "time a time b\n 0 1 0\n", "time a\n 0 x\n"])
def test_garbled_or_missing_guess_fails(tmp_path, text):
    path = tmp_path / "guess.dat"
    if text:
        path.write_text(text)
    with pytest.raises(lock.BenchError):
        lock.read_first_row(path)


# SNAPSHOTS

def test_snapshot_keeps_the_top_and_its_outputs():
    names = ["xpll.vctrl", "xpll.xcp.xmo1.msky130_fd_pr__pfet_01v8#dbody", "ref", "ref_src", "fb", "clk_out",
             "vdd", "xpll.o1p"]
    assert lock.snapshot_nodes(names) == ["xpll.vctrl", "fb", "clk_out", "xpll.o1p"]


def test_snapshot_becomes_initial_conditions():
    text = "Note: x\nsnap 0 0.8125\nsnap 1 1.75 \n"
    assert lock.read_snapshot(text, ["xpll.vctrl", "fb"]) == ".ic v(xpll.vctrl)=0.8125\n.ic v(fb)=1.75\n"


@pytest.mark.parametrize("text", ["snap 0 0.8\n", "snap 1 1\nsnap 0 2\n", "snap 0 nan\nsnap 1 1\n", "snap 0 x\nsnap 1 1\n",
                                  ""])
def test_snapshot_of_the_wrong_nodes_fails(text):
    with pytest.raises(lock.BenchError):
        lock.read_snapshot(text, ["xpll.vctrl", "fb"])


def test_resumed_run_places_its_edges_and_the_step():
    edges = lock.resumed_edges(4, step_at=2, step=100e-12)
    assert edges == pytest.approx([2e-9, 10e-9, 18.1e-9, 26.1e-9])
    assert lock.run_end(edges) == pytest.approx(26.1e-9 + 6e-9)


# BAND SEARCH AND CALIBRATION

TT_PRESET = [508.5e6, 567.4e6, 644.6e6, 742.3e6, 872.8e6, 1050.8e6, 1300.1e6, 1622.6e6]


def test_search_keeps_the_fastest_band_at_or_below_the_target():
    # band 5 lies nearer the target, but above it
    assert lock.search_band(TT_PRESET) == 4
    assert lock.search_band([f * 0.95 for f in TT_PRESET]) == 5
    assert lock.search_band([f + 127.1e6 for f in TT_PRESET]) == 4
    assert lock.search_band([1e8 * (b + 1) for b in range(8)]) == 7
    assert lock.search_band([2e9 + b for b in range(8)]) == 0


def test_search_takes_a_band_at_exactly_the_target():
    table = list(TT_PRESET)
    table[5] = lock.TARGET
    assert lock.search_band(table) == 5


def test_search_of_a_short_or_garbled_table_fails():
    with pytest.raises(lock.BenchError):
        lock.search_band(TT_PRESET[:7])
    table = list(TT_PRESET)
    table[4] = float("nan")
    with pytest.raises(lock.BenchError):
        lock.search_band(table)


def test_detector_vote_reads_logic_levels_and_fails_between():
    assert lock.detector_vote(1.78, 1.8) == 1
    assert lock.detector_vote(0.02, 1.8) == 0
    assert lock.detector_vote(1.60, 1.71) == 1
    for level in (0.9, float("nan")):
        with pytest.raises(lock.BenchError):
            lock.detector_vote(level, 1.8)


def test_snapshot_level_reads_one_node():
    snapshot = ".ic v(xpll.vctrl)=0.8125\n.ic v(vlow)=1.79\n.ic v(vhigh)=0.003\n"
    assert lock.snapshot_level(snapshot, "vlow") == pytest.approx(1.79)
    assert lock.snapshot_level(snapshot, "vhigh") == pytest.approx(0.003)
    with pytest.raises(lock.BenchError):
        lock.snapshot_level(snapshot, "det")


def test_jitter_window_keeps_its_edges_and_needs_its_span():
    edges = 2e-9 + np.arange(920) * 1e-9
    inside = lock.jitter_window(edges, 2e-9, 912e-9)
    assert inside.size == 910 and inside[0] == pytest.approx(2e-9) and inside[-1] == pytest.approx(911e-9)
    with pytest.raises(lock.BenchError):
        lock.jitter_window(edges, 2e-9, 800e-9)
    with pytest.raises(lock.BenchError):
        lock.jitter_window([], 0.0, 1e-6)


# REFERENCE PHASE STEP

def _drifting_feedback(count=60, drift=3e-12):
    """Feedback edges of a loop still drifting, as a twin would show them."""
    k = np.arange(count)
    return 2e-9 + lock.TREF * k + drift * k + 40e-12 * np.exp(-k / 10)


def test_drifting_run_without_a_step_reads_zero():
    twin = _drifting_feedback()
    moved = lock.step_moves(twin.copy(), twin, twin[10], 100e-12, 32)
    assert moved == pytest.approx(np.zeros(32), abs=1e-12)


def test_step_moves_are_the_difference_from_the_twin():
    twin = _drifting_feedback()
    response = 1 - np.exp(-np.arange(40) / 5.0)
    feedback = twin.copy()
    feedback[10:50] += 100e-12 * response
    moved = lock.step_moves(feedback, twin, twin[10], 100e-12, 32)
    assert moved == pytest.approx(response[:32], abs=1e-9)
    assert lock.step_moves(feedback, twin, twin[10], -100e-12, 32) == pytest.approx(-response[:32], abs=1e-9)


def test_step_moves_need_enough_edges_and_a_step():
    twin = _drifting_feedback(count=30)
    with pytest.raises(lock.BenchError):
        lock.step_moves(twin, twin, twin[10], 100e-12, 32)
    with pytest.raises(lock.BenchError):
        lock.step_moves(twin, twin, twin[0], 0.0, 8)
    with pytest.raises(lock.BenchError):
        lock.step_moves(np.delete(twin, 12), twin, twin[10], 100e-12, 8)


def test_wander_is_the_peak_to_peak_offset_in_the_window():
    reference = lock.TREF * np.arange(40)
    feedback = reference + 2e-12 * np.sin(np.arange(40)) - 30e-12
    feedback[35] += 20e-12  # outside the window
    assert lock.wander(reference, feedback, reference[5], reference[30]) == pytest.approx(
        np.ptp(2e-12 * np.sin(np.arange(5, 30))), rel=1e-6)
    with pytest.raises(lock.BenchError):
        lock.wander(reference, feedback, 1.0, 2.0)


# START FROM THE TOP

def test_start_level_moves_vctrl_toward_the_target():
    # the ring slows as vctrl rises
    assert lock.start_level(990e6, 0.826, -2e9) == pytest.approx(0.821)
    assert lock.start_level(1010e6, 0.826, -2e9) == pytest.approx(0.831)
    assert lock.start_level(990e6, 0.826, 2e9) == pytest.approx(0.831)
    with pytest.raises(lock.BenchError):
        lock.start_level(990e6, 0.826, 0.0)


def test_fixture_part_compares_at_the_same_vctrl():
    # the fixture runs 1 GHz at 0.826 V and -2 GHz/V, so 1004 MHz at 0.824 V
    assert lock.fixture_part(1004e6, 0.824, 0.826, 1e9, -2e9) == pytest.approx(0.0)
    assert lock.fixture_part(993.96e6, 0.824, 0.826, 1e9, -2e9) == pytest.approx(-0.01)
    assert lock.fixture_part(1014.04e6, 0.824, 0.826, 1e9, -2e9) == pytest.approx(0.01)


def test_with_level_changes_one_node():
    snapshot = ".ic v(xpll.vctrl)=0.826\n.ic v(xpll.vctrl2)=0.5\n.ic v(fb)=1.8\n"
    assert lock.with_level(snapshot, "xpll.vctrl", 0.823) == ".ic v(xpll.vctrl)=0.823\n.ic v(xpll.vctrl2)=0.5\n.ic v(fb)=1.8\n"
    with pytest.raises(lock.BenchError):
        lock.with_level(snapshot, "xpll.vbp", 0.8)


def test_next_edge_in_the_resumed_run():
    assert lock.next_edge([10e-9, 18e-9], 8e-9, 24e-9) == pytest.approx(2e-9)
    with pytest.raises(lock.BenchError):
        lock.next_edge([], 8e-9, 24e-9)


def _dn(rise, fall, start_high=False):
    time = np.arange(0, 20e-9, 5e-12)
    wave = np.where((time >= rise) & (time < fall), 1.8, 0.0)
    if start_high:
        wave[:10] = 1.8
    return time, wave


def test_first_pulse_start_and_width():
    time, wave = _dn(2e-9, 3.2e-9)
    assert lock.first_pulse(time, wave, 0.9) == pytest.approx((2e-9, 1.2e-9), abs=10e-12)
    time, wave = _dn(2e-9, 12e-9)
    assert lock.first_pulse(time, wave, 0.9) == pytest.approx((2e-9, 10e-9), abs=10e-12)


def _first_cycle(step, drift, rise=2e-9, fall=3.05e-9, pulse_on="dn", ripple=0.0):
    """vctrl with a ramp of `step` inside the pulse, `drift` a second outside it and the pulse's
    margins, and a ripple at the reference frequency."""
    time = np.arange(0, 30e-9, 5e-12)
    before, after = rise - lock.PULSE_MARGIN, fall + lock.PULSE_MARGIN
    inside = np.clip((time - before) / (after - before), 0, 1)
    outside_time = time - np.clip(time - before, 0, after - before)
    vctrl = 0.823 + ripple * np.sin(2 * np.pi * time / lock.TREF) + step * inside + drift * outside_time
    edge = 5e-12
    high = np.interp(time, [rise - edge, rise + edge, fall - edge, fall + edge], [0, 1.8, 1.8, 0])
    low = np.zeros_like(time)
    up, dn = (high, low) if pulse_on == "up" else (low, high)
    return time, vctrl, up, dn


@pytest.mark.parametrize("step, drift", [(0.37e-3, 20.0), (-0.37e-3, -20.0), (0.37e-3, -5.0)])
def test_first_cycle_move_leaves_out_the_pulse(step, drift):
    time, vctrl, up, dn = _first_cycle(step, drift)
    start, end = lock.comparison_pulse(time, up, dn, 0.9)
    assert (start, end) == pytest.approx((2e-9, 3.05e-9), abs=5e-12)
    outside, during = lock.first_cycle_moves(time, vctrl, start, end)
    assert during == pytest.approx(step, abs=1e-9)
    assert outside == pytest.approx(drift * (lock.TREF - 1.05e-9 - 2 * lock.PULSE_MARGIN), abs=1e-9)


def test_first_cycle_ends_are_read_at_the_same_point_of_the_ripple():
    time, vctrl, up, dn = _first_cycle(0.37e-3, 20.0, ripple=0.3e-3)
    outside, during = lock.first_cycle_moves(time, vctrl, *lock.comparison_pulse(time, up, dn, 0.9))
    assert outside + during == pytest.approx(0.37e-3 + 20.0 * (lock.TREF - 1.05e-9 - 2 * lock.PULSE_MARGIN),
                                             abs=1e-9)


def test_first_cycle_move_takes_an_up_pulse_as_well():
    time, vctrl, up, dn = _first_cycle(-0.2e-3, 10.0, rise=4e-9, fall=4.5e-9, pulse_on="up")
    outside, during = lock.first_cycle_moves(time, vctrl, *lock.comparison_pulse(time, up, dn, 0.9))
    assert during == pytest.approx(-0.2e-3, abs=1e-9)
    assert outside == pytest.approx(10.0 * (lock.TREF - 0.5e-9 - 2 * lock.PULSE_MARGIN), abs=1e-9)


def test_first_cycle_move_fails_without_a_pulse_or_a_whole_cycle():
    time, vctrl, up, dn = _first_cycle(0.37e-3, 20.0)
    with pytest.raises(lock.BenchError):
        lock.comparison_pulse(time, up, np.zeros_like(time), 0.9)
    with pytest.raises(lock.BenchError):
        lock.first_cycle_moves(time, vctrl, 25e-9, 26e-9)
    with pytest.raises(lock.BenchError):
        lock.first_cycle_moves(time, vctrl, 3e-9, 2e-9)
    with pytest.raises(lock.BenchError):
        lock.first_cycle_moves(time, vctrl, 2e-9, 12e-9)


def test_start_gate_passes_the_pulse_of_a_one_ns_phase_error():
    time, vctrl, up, dn = _first_cycle(0.368e-3, 0.0, fall=3.41e-9)
    outside, during = lock.first_cycle_moves(time, vctrl, *lock.comparison_pulse(time, up, dn, 0.9))
    assert lock.start_failures(20e-12, outside, 0.5e-12) == []
    assert lock.start_failures(20e-12, during, 0.5e-12) != []


def _pfd_start(feedback, reference, reset, dn_rise=None, cycles=6, later_error=5e-12):
    """ref_pfd, fb, up and dn of a PFD with a reset pulse: the first comparison at the given edges,
    then comparisons a reference period apart with feedback `later_error` ahead."""
    time = np.arange(0, cycles * lock.TREF + 2e-9, 2e-12)
    edge = 20e-12

    def square(starts, width):
        wave = np.zeros_like(time)
        for start in starts:
            wave = np.maximum(wave, np.interp(time, [start - edge / 2, start + edge / 2, start + width - edge / 2,
                                                     start + width + edge / 2],
                                              [0, 1.8, 1.8, 0], left=0, right=0))
        return wave

    references = reference + lock.TREF * np.arange(cycles)
    feedbacks = np.concatenate([[feedback], references[1:] - later_error])
    end = references + reset
    first_dn = feedback if dn_rise is None else dn_rise
    dn = square([first_dn], end[0] - first_dn)
    dn = np.maximum(dn, square(feedbacks[1:], reset + later_error))
    up = square(references, reset)
    return time, {"ref_pfd": square(references, 4e-9), "fb": square(feedbacks, 4e-9), "up": up, "dn": dn}


def test_start_pulse_of_a_clean_ss_start_passes():
    # 1054 ps of start error and the 517 ps reset pulse that the pfd bench reads at ss
    time, wave = _pfd_start(2e-9, 3.054e-9, 0.517e-9)
    width, error, reset = lock.start_pulse(time, wave, 0.9)
    assert width == pytest.approx(1.571e-9, abs=10e-12)
    assert error == pytest.approx(1.054e-9, abs=10e-12)
    assert reset == pytest.approx(0.517e-9, abs=10e-12)
    assert lock.start_failures(width - error - reset, 0.1e-3, 0.5e-12) == []


def test_start_pulse_of_an_uncleared_latch_fails():
    # the fb latch left set at the operating point raises dn at once, an 8.2 ns pulse
    time, wave = _pfd_start(7.3e-9, 8.354e-9, 0.38e-9, dn_rise=0.534e-9)
    width, error, reset = lock.start_pulse(time, wave, 0.9)
    assert width == pytest.approx(8.2e-9, abs=10e-12)
    [failure] = lock.start_failures(width - error - reset, 0.1e-3, 0.5e-12)
    assert "first_pulse_excess_ps = 6766" in failure and "100 ps" in failure


def test_reset_pulse_takes_the_narrower_side_in_either_order():
    time, wave = _pfd_start(2e-9, 3.054e-9, 0.4e-9, later_error=30e-12)
    assert lock.reset_pulse(time, wave, 0.9) == pytest.approx(0.4e-9, abs=10e-12)
    swapped = dict(wave, up=wave["dn"], dn=wave["up"])
    assert lock.reset_pulse(time, swapped, 0.9) == pytest.approx(0.4e-9, abs=10e-12)


def test_start_pulse_fails_without_edges_or_later_comparisons():
    time, wave = _pfd_start(2e-9, 3.054e-9, 0.517e-9)
    with pytest.raises(lock.BenchError):
        lock.start_pulse(time, dict(wave, fb=np.zeros_like(time)), 0.9)
    with pytest.raises(lock.BenchError):
        lock.start_pulse(time, dict(wave, up=np.zeros_like(time)), 0.9)
    late = time < 4.5e-9
    with pytest.raises(lock.BenchError):
        lock.start_pulse(time[late], {name: value[late] for name, value in wave.items()}, 0.9)


@pytest.mark.parametrize("rise, fall, high", [(2e-9, 3e-9, True), (30e-9, 31e-9, False), (2e-9, 40e-9, False)])
def test_first_pulse_fails_high_at_start_missing_or_unended(rise, fall, high):
    time, wave = _dn(rise, fall, high)
    with pytest.raises(lock.BenchError):
        lock.first_pulse(time, wave, 0.9)


def test_drift_is_the_slope_a_cycle():
    k = np.arange(8)
    assert lock.drift(5e-12 + 1.5e-12 * k) == pytest.approx(1.5e-12)
    assert lock.drift(5e-12 - 1.5e-12 * k + 0.1e-12 * (-1) ** k) == pytest.approx(-1.5e-12, abs=0.05e-12)
    with pytest.raises(lock.BenchError):
        lock.drift([1e-12, np.nan, 2e-12, 3e-12])
    with pytest.raises(lock.BenchError):
        lock.drift([1e-12, 2e-12])


def test_start_failures_name_each_check():
    assert lock.start_failures(60e-12, 0.15e-3, 0.5e-12) == []
    assert lock.start_failures(-60e-12, -0.15e-3, -0.5e-12) == []
    [failure] = lock.start_failures(140e-12, 0.15e-3, 0.5e-12)
    assert "first_pulse_excess_ps = 140" in failure and "100 ps" in failure
    [failure] = lock.start_failures(-140e-12, 0.15e-3, 0.5e-12)
    assert "first_pulse_excess_ps = -140" in failure
    [failure] = lock.start_failures(60e-12, -0.25e-3, 0.5e-12)
    assert "first_cycle_vctrl_mv = -0.25" in failure and "0.2 mV" in failure
    [failure] = lock.start_failures(60e-12, 0.15e-3, -1.5e-12)
    assert "acquired_drift_ps = -1.5" in failure and "1 ps" in failure
    assert len(lock.start_failures(6.8e-9, 2.1e-3, 6e-12)) == 3


@pytest.mark.parametrize("missing", range(3))
def test_start_figure_not_taken_fails_by_name(missing):
    figures = [60e-12, 0.15e-3, 0.5e-12]
    figures[missing] = None
    [failure] = lock.start_failures(*figures)
    name = ["first_pulse_excess_ps", "first_cycle_vctrl_mv", "acquired_drift_ps"][missing]
    assert failure.startswith(f"{name} was not taken")


def test_limit_sentence_is_none_inside_and_names_the_figure_outside():
    assert lock.over_limit("twin_on_wander_ps", 4.9e-12, 5e-12, 1e12, "ps") is None
    assert lock.over_limit("twin_on_wander_ps", 5.1e-12, 5e-12, 1e12, "ps") == \
        "twin_on_wander_ps = 5.1 is over its 5 ps limit"
    assert lock.over_limit("top_fixture_pct", -0.02, 0.01, 100, "%") == "top_fixture_pct = -2 is over its 1 % limit"
    assert "not taken" in lock.over_limit("twin_on_wander_ps", float("nan"), 5e-12, 1e12, "ps")


def test_model_error_is_the_largest_difference_in_either_order():
    assert lock.model_error([0.0, 0.5, 1.0], [0.0, 0.3, 1.0]) == pytest.approx(20)
    assert lock.model_error([0.0, 0.3, 1.0], [0.0, 0.5, 1.0]) == pytest.approx(20)
    with pytest.raises(lock.BenchError):
        lock.model_error([0.0, 0.5], [0.0, 0.5, 1.0])
    with pytest.raises(lock.BenchError):
        lock.model_error([], [])


def test_loop_deck_ties_vdd_without_ripple():
    class Corner:
        vdd = 1.8

        def preamble(self, title):
            return title + "\n"
    edges = lock.resumed_edges(2)
    assert "Vtie vdd vdd_dc 0" in lock.loop_deck(Corner(), 5, 100, edges, lock.run_end(edges), 1, "")
    deck = lock.loop_deck(Corner(), 5, 100, edges, lock.run_end(edges), 1, "", ripple=True)
    assert "Vtie" not in deck and "Vripple vdd vdd_dc sin(0 10m 2e+07 0 0 0)" in deck


def test_loop_runs_keep_device_bypass_off():
    class Corner:
        vdd = 1.8

        def preamble(self, title):
            return title + "\n"
    edges = lock.resumed_edges(2)
    for inject in (1, 0):
        deck = lock.loop_deck(Corner(), 5, 100, edges, lock.run_end(edges), inject, "")
        assert ".options klu bypass=0" in deck and "bypass=1" not in deck


def _environment(monkeypatch, folder):
    for name in ("header", "netlist"):
        (folder / name).write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(folder / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_bench_keeps_its_gates_when_a_later_step_stops_it(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path)

    def bench(corner, notes, failures):
        print("first_cycle_vctrl_mv = 0.3000")
        failures.append(lock.over_limit("first_cycle_vctrl_mv", 0.3e-3, lock.FIRST_MOVE, 1e3, "mV"))
        notes.append("band 5")
        raise lock.BenchError("no pulse could be placed against the ring")

    monkeypatch.setattr(lock, "run_bench", bench)
    with pytest.raises(lock.BenchError) as failure:
        lock.main()
    assert "first_cycle_vctrl_mv = 0.3 is over its 0.2 mV limit" in str(failure.value)
    assert "the bench stopped: no pulse could be placed" in str(failure.value)
    assert "first_cycle_vctrl_mv = 0.3000" in capsys.readouterr().out
    assert (tmp_path / "lock_notes.txt").read_text() == "band 5\n"


def test_bench_without_failures_passes(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path)
    monkeypatch.setattr(lock, "run_bench", lambda corner, notes, failures: None)
    assert lock.main() == 0


