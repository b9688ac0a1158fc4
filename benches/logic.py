#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
SOURCES = [TESTBENCH, ROOT / "rtl" / "lobrin_ctrl.sv", ROOT / "model" / "lobrin_pll_model.sv"]
PARAMETERS = ROOT / "tests" / "cases"     # model_tt.svh, model_ss.svh, model_ff.svh
SETS = ("tt", "ss", "ff")                  # fitted parameter sets, one binary each
WORKERS = 3                                # simulations at once, beside the other benches


@dataclass(frozen=True)
class Plan:
    set: str
    cases: list
    limit_us: int                           # simulated time before the run's watchdog ends it


# each run, its parameter set and the cases it reports, in order
RUNS = {
    "drift": Plan("tt", ["drift"], 480),
    "lock_n8": Plan("tt", ["lock_n8", "drift_fast", "code_slot", "reset"], 200),
    "code_end": Plan("tt", ["code_end_reject", "code_end_track"], 250),
    "lock_n7": Plan("tt", ["lock_n7", "ref_stop", "ref_runt", "flag_block", "lock_timeout"], 200),
    "lock_n6": Plan("tt", ["lock_n6", "div_change", "unused_state", "register_restart"], 120),
    "lost": Plan("tt", ["lost"], 80),
    **{f"noisy_{share}": Plan("tt", [f"noisy_{share}"], 60) for share in (10, 25)},
    "cal_fail": Plan("tt", ["cal_fail"], 40),
    **{f"band_edge_n{ratio}": Plan("tt", [f"band_edge_n{ratio}"], 60) for ratio in (6, 7, 8)},
    "band_step": Plan("tt", ["band_step_up", "band_step_down"], 80),
    "band_fail": Plan("tt", ["band_fail"], 40),
    "band_fail_steps": Plan("tt", ["band_fail_steps"], 40),
    **{f"sweep_{name}_{step}": Plan(name, [f"sweep_{name}_{step}"], 40) for name in SETS for step in range(8)},
}

# Cases that miss for a known reason, each with the one figure it may miss. They print on a line of
# their own and stay out of failures, unless another check fails or the simulator reports an error.
LISTED_MISSES = {}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:inf|nan)"
CHECK = re.compile(rf"^check (\S+) (PASS|FAIL) (\S+) ({NUMBER})$")
CASE = re.compile(r"^case (\S+) (PASS|FAIL)$")
UNKNOWNS = re.compile(r"^unknowns (\S+) (\d+)$")
DONE = re.compile(r"^done (\S+)$")
RUN = re.compile(r"^run (\S+)$")
WATCHDOG = re.compile(r"^watchdog (\S+) (\d+) (\S+)$")
KEYWORDS = ("check", "case", "unknowns", "done", "run", "watchdog")
# simulator messages: an assertion or error fails the case in progress
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL|Error|error)\b")


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    passed: bool = True
    checks: list = field(default_factory=list)
    errors: list = field(default_factory=list)


@dataclass
class Run:
    name: str
    cases: dict
    unknowns: int


# PARSING

def parse_run(name, text, expected):
    """Cases of one run from its output. A run that did not finish, a missing or unexpected case, or
    a bench line that does not parse raises BenchError."""
    cases = {}
    current = None
    pending_errors = []
    unknowns = None
    finished = False

    for line in text.splitlines():
        stripped = line.strip()
        if SIMULATOR_ERROR.match(stripped):
            (current.errors if current else pending_errors).append(stripped)
            continue
        word = stripped.split()[0] if stripped else ""
        if word not in KEYWORDS:
            continue
        if finished:
            raise BenchError(f"{name}: output after its end: {stripped}")
        pattern = {"check": CHECK, "case": CASE, "unknowns": UNKNOWNS, "done": DONE, "run": RUN,
                   "watchdog": WATCHDOG}[word]
        found = pattern.match(stripped)
        if not found:
            raise BenchError(f"{name}: unreadable line: {stripped}")
        if word == "watchdog":
            raise BenchError(f"{found.group(1)}: stopped by its watchdog at {found.group(2)} us of simulated "
                             f"time, in case {found.group(3)}")

        if word == "check":
            case_name, verdict, figure, value = found.groups()
            if case_name not in expected or case_name in cases:
                raise BenchError(f"{name}: check of an unexpected case: {stripped}")
            if current is None:
                current = Case(case_name, errors=pending_errors)
                pending_errors = []
            elif current.name != case_name:
                raise BenchError(f"{name}: case {current.name} did not report")
            current.checks.append((figure, verdict == "PASS", float(value)))
        elif word == "case":
            case_name, verdict = found.groups()
            if current is None or current.name != case_name:
                raise BenchError(f"{name}: case {case_name} reported no check")
            # a case passes only if it says so, and every check and the simulator agree
            current.passed = verdict == "PASS" and all(ok for _, ok, _ in current.checks) and not current.errors
            cases[case_name] = current
            current = None
        elif word == "unknowns" or word == "done" or word == "run":
            if found.group(1) != name:
                raise BenchError(f"{name}: line of another run: {stripped}")
            if word == "unknowns":
                unknowns = int(found.group(2))
            finished = word == "done"

    if not finished:
        raise BenchError(f"{name}: the run did not finish")
    missing = [case for case in expected if case not in cases]
    if missing:
        raise BenchError(f"{name}: no result for {', '.join(missing)}")
    if unknowns is None:
        raise BenchError(f"{name}: no count of unknown outputs")
    if pending_errors:
        last = cases[expected[-1]]
        last.errors += pending_errors
        last.passed = False
    return Run(name, cases, unknowns)


def listed_miss(case):
    """True when a failed case is on the list and missed only its listed figure."""
    if case.passed or case.name not in LISTED_MISSES or case.errors:
        return False
    figure = LISTED_MISSES[case.name][0]
    missed = [name for name, ok, _ in case.checks if not ok]
    return bool(missed) and all(name == figure for name in missed)


def totals(runs):
    """failures (cases that failed, listed misses left out) and reset_unknowns (unknown output bits,
    summed over the runs)."""
    failed = [case.name for run in runs for case in run.cases.values() if not case.passed and not listed_miss(case)]
    return failed, sum(run.unknowns for run in runs)


# SIMULATION

def compile_bench(folder, name):
    """One binary for the parameter set model_NAME.svh."""
    parameters = PARAMETERS / f"model_{name}.svh"
    for source in SOURCES + [parameters]:
        if not source.is_file():
            raise BenchError(f"missing {source}")
    binary = folder / f"logic_tb_{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(PARAMETERS), f'-DMODEL_SET="model_{name}.svh"',
                            f'-DMODEL_SET_NAME="{name}"', "-o", str(binary)] + [str(source) for source in SOURCES],
                           capture_output=True, text=True, check=False)
    (folder / f"build_{name}.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed on the {name} set, see {folder / f'build_{name}.log'}")
    return binary


def simulate(binaries, folder, name):
    plan = RUNS[name]
    log = folder / f"{name}.log"
    # Every run ends at its watchdog in simulated time. A run that stops advancing is ended by the
    # bench time-out.
    result = subprocess.run(["vvp", "-n", str(binaries[plan.set]), f"+run={name}", f"+limit_us={plan.limit_us}"],
                            capture_output=True, text=True, check=False, cwd=folder, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exit {result.returncode}, see {log}")
    return parse_run(name, text, plan.cases)


def report(runs):
    for run in runs:
        for case in run.cases.values():
            figures = ", ".join(f"{figure} {value:g}{'' if ok else ' (miss)'}" for figure, ok, value in case.checks)
            print(f"{case.name}: {'PASS' if case.passed else 'FAIL'} ({figures})")
            for error in case.errors:
                print(f"    {error}")
    for run in runs:
        for case in run.cases.values():
            if case.name not in LISTED_MISSES:
                continue
            figure, reason = LISTED_MISSES[case.name]
            values = " ".join(f"{value:g}" for name, _, value in case.checks if name == figure)
            if case.passed:
                print(f"listed miss {case.name} passes: {figure} {values}, so it can leave the list")
            elif listed_miss(case):
                print(f"listed miss {case.name}: {figure} {values} ({reason})")
    failed, unknowns = totals(runs)
    if failed:
        print("failing cases: " + " ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(tempfile.mkdtemp())
    folder.mkdir(parents=True, exist_ok=True)
    binaries = {name: compile_bench(folder, name) for name in SETS}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda name: simulate(binaries, folder, name), RUNS))
    report(runs)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
