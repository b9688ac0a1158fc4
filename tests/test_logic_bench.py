import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import logic  # noqa: E402
from logic import BenchError, parse_run, totals  # noqa: E402

BENCH_MISSES = dict(logic.LISTED_MISSES)     # the bench's own list, before a test replaces it

LOCK_RUN = """run lock_n7
check lock_n7 PASS lock_time_us 17.048
check lock_n7 PASS pulse_error_ps 6.97
case lock_n7 PASS
check ref_stop PASS drop_ns 55
check ref_stop FAIL relock_us 30
case ref_stop FAIL
check ref_runt PASS held_through_runt 1
case ref_runt PASS
unknowns lock_n7 0
done lock_n7
logic_tb.sv:648: $finish called at 53849500000 (1fs)
"""

SWEEP_RUN = """run sweep_2
check sweep_2 PASS calibrated 0
check sweep_2 PASS landing_ps -1.5e+00
case sweep_2 PASS
unknowns sweep_2 3
done sweep_2
"""

LOCK_CASES = ["lock_n7", "ref_stop", "ref_runt"]


def test_known_log_gives_its_counts():
    runs = [parse_run("lock_n7", LOCK_RUN, LOCK_CASES), parse_run("sweep_2", SWEEP_RUN, ["sweep_2"])]
    failed, unknowns = totals(runs)
    assert failed == ["ref_stop"]
    assert unknowns == 3
    assert runs[0].cases["lock_n7"].checks[0] == ("lock_time_us", True, pytest.approx(17.048))
    assert runs[1].cases["sweep_2"].checks[1][2] == pytest.approx(-1.5)


def test_unknowns_add_over_runs_in_either_order():
    first = parse_run("sweep_2", SWEEP_RUN, ["sweep_2"])
    second = parse_run("lock_n7", LOCK_RUN.replace("unknowns lock_n7 0", "unknowns lock_n7 5"), LOCK_CASES)
    assert totals([first, second])[1] == 8
    assert totals([second, first])[1] == 8


def test_failed_check_fails_a_case_that_says_pass():
    text = LOCK_RUN.replace("case ref_stop FAIL", "case ref_stop PASS")
    assert totals([parse_run("lock_n7", text, LOCK_CASES)])[0] == ["ref_stop"]


def test_simulator_error_fails_the_case_in_progress():
    text = LOCK_RUN.replace("check ref_runt PASS held_through_runt 1\n",
                            "check ref_runt PASS held_through_runt 1\nERROR: model.sv:672: vctrl outside the rails\n")
    run = parse_run("lock_n7", text, LOCK_CASES)
    assert not run.cases["ref_runt"].passed
    assert run.cases["lock_n7"].passed


@pytest.mark.parametrize("garble", [
    ("check lock_n7 PASS lock_time_us 17.048", "check lock_n7 PASS lock_time_us"),
    ("check lock_n7 PASS lock_time_us 17.048", "check lock_n7 OK lock_time_us 17.048"),
    ("check lock_n7 PASS lock_time_us 17.048", "check lock_n7 PASS lock_time_us 17.0x"),
    ("case ref_runt PASS", "case ref_runt"),
    ("unknowns lock_n7 0", "unknowns lock_n7 none"),
])
def test_garbled_line_fails(garble):
    with pytest.raises(BenchError):
        parse_run("lock_n7", LOCK_RUN.replace(*garble), LOCK_CASES)


@pytest.mark.parametrize("cut", [
    "case ref_runt PASS\n",                  # last case never reported
    "check ref_runt PASS held_through_runt 1\ncase ref_runt PASS\n",
    "done lock_n7\n",                        # the run stopped early
    "unknowns lock_n7 0\n",
])
def test_missing_line_fails(cut):
    with pytest.raises(BenchError):
        parse_run("lock_n7", LOCK_RUN.replace(cut, ""), LOCK_CASES)


def test_case_that_never_reports_before_the_next_fails():
    text = LOCK_RUN.replace("case lock_n7 PASS\n", "")
    with pytest.raises(BenchError):
        parse_run("lock_n7", text, LOCK_CASES)


def test_unexpected_or_repeated_case_fails():
    with pytest.raises(BenchError):
        parse_run("lock_n7", LOCK_RUN, ["lock_n7", "ref_stop"])
    with pytest.raises(BenchError):
        parse_run("lock_n7", LOCK_RUN.replace("unknowns", "check ref_stop PASS drop_ns 55\ncase ref_stop PASS\nunknowns"),
                  LOCK_CASES)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        parse_run("lock_n7", "", LOCK_CASES)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "SOURCES", [Path(logic.ROOT) / "rtl" / "no_such_file.sv"])
    with pytest.raises(BenchError):
        logic.compile_bench(tmp_path, "tt")


# LISTED MISSES

DRIFT_RUN = """run lock_n8
check lock_n8 PASS lock_time_us 17.088
case lock_n8 PASS
check drift_fast FAIL pulse_error_ps 156.235
check drift_fast PASS locked_through 1
case drift_fast FAIL
check code_slot PASS slot_violations 0
case code_slot PASS
check reset PASS reset_outputs 1
case reset PASS
unknowns lock_n8 0
done lock_n8
"""

DRIFT_CASES = ["lock_n8", "drift_fast", "code_slot", "reset"]


@pytest.fixture(autouse=True)
def listed_drift(monkeypatch):
    """drift_fast on the list of misses, whatever the bench's own list holds today."""
    monkeypatch.setattr(logic, "LISTED_MISSES", {"drift_fast": ("pulse_error_ps", "a reason")})


def test_listed_miss_stays_out_of_failures_and_prints_its_figure(capsys):
    runs = [parse_run("lock_n8", DRIFT_RUN, DRIFT_CASES)]
    assert totals(runs)[0] == []
    logic.report(runs)
    printed = capsys.readouterr().out
    assert "listed miss drift_fast: pulse_error_ps 156.235" in printed
    assert "failures = 0" in printed


def test_listed_miss_that_passes_is_reported(capsys):
    text = DRIFT_RUN.replace("FAIL pulse_error_ps 156.235", "PASS pulse_error_ps 41.5").replace(
        "case drift_fast FAIL", "case drift_fast PASS")
    logic.report([parse_run("lock_n8", text, DRIFT_CASES)])
    printed = capsys.readouterr().out
    assert "listed miss drift_fast passes: pulse_error_ps 41.5" in printed
    assert "failures = 0" in printed


@pytest.mark.parametrize("change", [
    ("PASS locked_through 1", "FAIL locked_through 0"),              # another figure missed
    ("case drift_fast FAIL", "ERROR: model.sv:672: vctrl outside the rails\ncase drift_fast FAIL"),
])
def test_listed_case_failing_otherwise_counts(change, capsys):
    runs = [parse_run("lock_n8", DRIFT_RUN.replace(*change), DRIFT_CASES)]
    assert totals(runs)[0] == ["drift_fast"]
    logic.report(runs)
    printed = capsys.readouterr().out
    assert "listed miss drift_fast:" not in printed
    assert "failures = 1" in printed


def test_unlisted_case_missing_the_same_figure_counts():
    text = DRIFT_RUN.replace("drift_fast", "drift")
    assert totals([parse_run("lock_n8", text, ["lock_n8", "drift", "code_slot", "reset"])])[0] == ["drift"]


def test_listed_misses_name_cases_of_the_bench():
    cases = {case for plan in logic.RUNS.values() for case in plan.cases}
    assert set(BENCH_MISSES) <= cases
    for figure, reason in BENCH_MISSES.values():
        assert figure and reason


# PARAMETER SETS

def test_sweep_runs_are_named_by_their_set():
    for name in logic.SETS:
        sweeps = [run for run, plan in logic.RUNS.items() if run.startswith(f"sweep_{name}_")]
        assert sorted(sweeps) == [f"sweep_{name}_{step}" for step in range(8)]
        for run in sweeps:
            assert logic.RUNS[run].set == name
            assert logic.RUNS[run].cases == [run]
    assert all(plan.set == "tt" for run, plan in logic.RUNS.items() if not run.startswith("sweep_"))
    assert len({case for plan in logic.RUNS.values() for case in plan.cases}) \
        == sum(len(plan.cases) for plan in logic.RUNS.values())


def test_sweep_of_another_set_parses_under_its_own_name():
    text = SWEEP_RUN.replace("sweep_2", "sweep_ss_2")
    assert totals([parse_run("sweep_ss_2", text, ["sweep_ss_2"])]) == ([], 3)
    with pytest.raises(BenchError):
        parse_run("sweep_ss_2", SWEEP_RUN, ["sweep_ss_2"])


def test_missing_set_fails_before_any_run(tmp_path, monkeypatch):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "model_tt.svh").write_text((logic.PARAMETERS / "model_tt.svh").read_text())
    monkeypatch.setattr(logic, "PARAMETERS", cases)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    monkeypatch.setattr(logic, "simulate", lambda *arguments: pytest.fail("a run started"))
    with pytest.raises(BenchError, match="model_ss.svh"):
        logic.main()


# SIMULATED RUNS

def run_bench(binary, folder, *arguments):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True,
                            check=False, cwd=folder, stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0
    return result.stdout + result.stderr


def test_run_with_vctrl_at_a_rail_ends(tmp_path):
    # no band holds the target here, so the loop drives vctrl into ground before the band fails
    binary = logic.compile_bench(tmp_path, "tt")
    plan = logic.RUNS["band_fail"]
    text = run_bench(binary, tmp_path, "+run=band_fail", f"+limit_us={plan.limit_us}")
    run = parse_run("band_fail", text, plan.cases)
    assert run.cases["band_fail"].errors == []


def test_watchdog_ends_a_run_with_its_name_and_case(tmp_path):
    binary = logic.compile_bench(tmp_path, "tt")
    text = run_bench(binary, tmp_path, "+run=band_fail", "+limit_us=5")
    assert "watchdog band_fail 5 band_fail" in text
    with pytest.raises(BenchError, match="band_fail: stopped by its watchdog at 5 us .* in case band_fail"):
        parse_run("band_fail", text, logic.RUNS["band_fail"].cases)


@pytest.mark.parametrize("arguments", [
    ["+run=band_fail"],                      # no watchdog
    ["+run=sweep_ss_3", "+limit_us=40"],     # a sweep of another set on the tt binary
])
def test_run_that_cannot_start_fails(tmp_path, arguments):
    binary = logic.compile_bench(tmp_path, "tt")
    name = arguments[0].removeprefix("+run=")
    with pytest.raises(BenchError):
        parse_run(name, run_bench(binary, tmp_path, *arguments), [name])
