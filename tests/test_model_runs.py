import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from corner import BenchError  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_tt.svh"


# NGSPICE OUTPUT

def test_number_reads_the_last_value():
    text = "c1 = 1.0e-12\nother = 3\nc1 = 2.5e-11\n"
    assert model.number(text, "c1", "filter") == 2.5e-11


@pytest.mark.parametrize("text", ["", "c2 = 1e-12\n", "c1 = nan\n", "c1 = inf\n", "c1 = 1.2.3\n"])
def test_number_missing_or_garbled_names_the_run(text):
    with pytest.raises(BenchError, match="^filter: c1"):
        model.number(text, "c1", "filter")


def write_transient(path, stop, step=20e-12, columns=1):
    time = np.arange(0.0, stop + step / 2, step)
    data = [time, np.sin(time * 1e9)] * columns
    np.savetxt(path, np.column_stack(data))


def test_columns_reach_the_stop(tmp_path):
    write_transient(tmp_path / "ring_0.dat", 48e-9)
    time, wave = model.columns(SimpleNamespace(folder=tmp_path), "ring", "ring_0.dat", ["a"], 48e-9)
    assert time[-1] == pytest.approx(48e-9)
    assert wave["a"].size == time.size


def test_columns_cut_short_missing_or_garbled_fail(tmp_path):
    corner = SimpleNamespace(folder=tmp_path)
    write_transient(tmp_path / "short.dat", 47.9e-9)
    with pytest.raises(BenchError, match="^ring: short.dat ends at 47.9"):
        model.columns(corner, "ring", "short.dat", ["a"], 48e-9)
    with pytest.raises(BenchError, match="^ring: cannot read"):
        model.columns(corner, "ring", "absent.dat", ["a"], 48e-9)
    (tmp_path / "garbled.dat").write_text("0 1\n1e-9 x\n")
    with pytest.raises(BenchError, match="^ring:"):
        model.columns(corner, "ring", "garbled.dat", ["a"], 1e-9)
    write_transient(tmp_path / "narrow.dat", 48e-9)
    with pytest.raises(BenchError, match="^push:"):
        model.columns(corner, "push", "narrow.dat", ["a", "pulse"], 48e-9)


def write_sweep(path, start, stop, step, columns=1):
    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    swept = start + step * np.arange(count)
    np.savetxt(path, np.column_stack([swept, swept * 2] * columns))


@pytest.mark.parametrize("vdd, last", [(1.8, 0.4), (1.71, 0.41), (1.89, 0.44)])
def test_sweep_down_from_the_supply(tmp_path, vdd, last):
    write_sweep(tmp_path / "tail.dat", vdd, 0.4, -0.05)
    swept, wave = model.sweep_columns(tmp_path / "tail.dat", ["ring"], "tail", vdd, 0.4, 0.05)
    assert swept[0] == pytest.approx(vdd) and swept[-1] == pytest.approx(last)
    assert wave["ring"] == pytest.approx(2 * swept)


def test_sweep_up(tmp_path):
    write_sweep(tmp_path / "vmon.dat", 0.35, 1.45, 0.01, columns=2)
    swept, wave = model.sweep_columns(tmp_path / "vmon.dat", ["low", "high"], "vmon", 0.35, 1.45, 0.01)
    assert swept.size == 111 and set(wave) == {"low", "high"}


def test_sweep_cut_short_wrong_start_missing_or_garbled_fails(tmp_path):
    write_sweep(tmp_path / "short.dat", 1.8, 0.9, -0.05)
    with pytest.raises(BenchError, match="^pumps: short.dat sweeps 1.8000 to 0.9000 V"):
        model.sweep_columns(tmp_path / "short.dat", ["ring"], "pumps", 1.8, 0.4, 0.05)
    write_sweep(tmp_path / "late.dat", 1.7, 0.4, -0.05)
    with pytest.raises(BenchError, match="^pumps: late.dat sweeps"):
        model.sweep_columns(tmp_path / "late.dat", ["ring"], "pumps", 1.8, 0.4, 0.05)
    with pytest.raises(BenchError, match="^pumps: cannot read"):
        model.sweep_columns(tmp_path / "absent.dat", ["ring"], "pumps", 1.8, 0.4, 0.05)
    (tmp_path / "garbled.dat").write_text("1.8 1\n1.75 oops\n1.7 1\n")
    with pytest.raises(BenchError, match="^pumps: cannot read"):
        model.sweep_columns(tmp_path / "garbled.dat", ["ring"], "pumps", 1.8, 0.4, 0.05)
    np.savetxt(tmp_path / "back.dat", np.column_stack([[1.8, 1.75, 1.8, 1.7], [0.0] * 4]))
    with pytest.raises(BenchError, match="not monotonic"):
        model.sweep_columns(tmp_path / "back.dat", ["ring"], "pumps", 1.8, 1.7, 0.05)


# ICARUS OUTPUT

def test_end_line():
    model.check_end("fb 1.0\nend 7102000.000000\n", "step_n8 run")
    for text in ("fb 1.0\n", "end\n", "the end 5.0\n", "end 12x\n"):
        with pytest.raises(BenchError, match="^step_n8 run: .* see step_n8_run.log"):
            model.check_end(text, "step_n8 run")


def test_lock_result():
    text = "locked 5123456.000000 band 5 code 184\nend 5173456.000000\n"
    assert model.lock_result(text, "lock 8") == (pytest.approx(5.123456e-6), 5, 184)


def test_lock_time_out_gives_the_state():
    text = "timeout band 3 code 128 vctrl 0.6123\nend 60050000.000000\n"
    with pytest.raises(BenchError, match="^lock 7: the model did not lock within 60 us, band 3 code 128 vctrl 0.6123"):
        model.lock_result(text, "lock 7")


@pytest.mark.parametrize("text", ["", "end 1.0\n", "locked x band 5 code 184\n",
                                  "locked 1.0 band 5 code 184\nlocked 2.0 band 5 code 184\n"])
def test_lock_missing_or_garbled_fails(text):
    with pytest.raises(BenchError, match="^lock 6: .* lock lines .* see lock_6.log"):
        model.lock_result(text, "lock 6")


def test_garbled_edge_names_the_run():
    lines = [f"ref {k * 8000.0:.6f}" for k in range(12)] + [f"fb {k * 8000.0 + 100.0:.6f}" for k in range(12)]
    with pytest.raises(BenchError, match="^step_n7: an edge line is garbled"):
        model.printed_edges("\n".join(lines + ["fb 1.2.3"]), 0.0, "step_n7")
    with pytest.raises(BenchError, match="^step_n7: 12 reference and 5 feedback edges"):
        model.printed_edges("\n".join(lines[:17]), 0.0, "step_n7")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_lock_run_stops_at_its_limit(tmp_path, monkeypatch):
    # far too short for lock, so the run must stop at the limit and report the state
    monkeypatch.setattr(model, "LOCK_LIMIT", 0.3e-6)
    parameters = tmp_path / "model_tt.svh"
    shutil.copy(PARAMETERS, parameters)
    with pytest.raises(BenchError, match=r"^lock 8: the model did not lock within 0.3 us, band \d code \d+ vctrl"):
        model.lock_times(tmp_path, parameters, ratios=(8,))
    assert "end 300000.000000" in (tmp_path / "lock_8.log").read_text()


# RUNS SIDE BY SIDE

def test_settled_returns_the_result():
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(lambda: 3)
        second = pool.submit(lambda: 4)
        assert model.settled(second, [first, second]) == 4


def test_a_failed_run_ends_the_wait_at_once():
    release = threading.Event()

    def fails():
        raise BenchError("pfd: pfd_delay was not printed, see pfd.log")

    with ThreadPoolExecutor(max_workers=2) as pool:
        slow = pool.submit(release.wait, 30)
        failed = pool.submit(fails)
        try:
            with pytest.raises(BenchError, match="^pfd: pfd_delay"):
                model.settled(slow, [slow, failed])
            assert not slow.done()
        finally:
            release.set()


def test_the_awaited_run_failing_raises_its_own_failure():
    def fails():
        raise BenchError("ring: ring_3.dat ends at 20.000 ns, before the stop at 48.000 ns")

    with ThreadPoolExecutor(max_workers=1) as pool:
        failed = pool.submit(fails)
        with pytest.raises(BenchError, match="^ring: ring_3.dat"):
            model.settled(failed, [failed])
