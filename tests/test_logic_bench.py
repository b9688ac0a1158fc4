import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import logic  # noqa: E402
from logic import BenchError, parse_run, totals  # noqa: E402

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
        logic.compile_bench(tmp_path)


def test_run_with_vctrl_at_a_rail_ends(tmp_path):
    # no band holds the target here, so the loop drives vctrl into ground before the band fails
    binary = logic.compile_bench(tmp_path)
    result = subprocess.run(["vvp", "-n", str(binary), "+run=band_fail"], capture_output=True, text=True,
                            check=False, cwd=tmp_path, stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0
    run = parse_run("band_fail", result.stdout + result.stderr, logic.RUNS["band_fail"])
    assert run.cases["band_fail"].errors == []
