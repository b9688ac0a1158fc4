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
PARAMETERS = ROOT / "tests" / "cases"     # model_tt.svh
WORKERS = 3                                # simulations at once, beside the other benches

# each run and the cases it reports, in order
RUNS = {
    "lock_n8": ["lock_n8", "drift", "code_slot", "reset"],
    "lock_n7": ["lock_n7", "ref_stop", "ref_runt"],
    "lock_n6": ["lock_n6", "div_change", "unused_state", "register_restart"],
    "cal_fail": ["cal_fail"],
    "band_edge_n6": ["band_edge_n6"],
    "band_edge_n7": ["band_edge_n7"],
    "band_edge_n8": ["band_edge_n8"],
    "band_step": ["band_step_up", "band_step_down"],
    "band_fail": ["band_fail"],
    "code_end": ["code_end_reject", "code_end_track"],
    **{f"sweep_{step}": [f"sweep_{step}"] for step in range(8)},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:inf|nan)"
CHECK = re.compile(rf"^check (\S+) (PASS|FAIL) (\S+) ({NUMBER})$")
CASE = re.compile(r"^case (\S+) (PASS|FAIL)$")
UNKNOWNS = re.compile(r"^unknowns (\S+) (\d+)$")
DONE = re.compile(r"^done (\S+)$")
RUN = re.compile(r"^run (\S+)$")
KEYWORDS = ("check", "case", "unknowns", "done", "run")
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
        pattern = {"check": CHECK, "case": CASE, "unknowns": UNKNOWNS, "done": DONE, "run": RUN}[word]
        found = pattern.match(stripped)
        if not found:
            raise BenchError(f"{name}: unreadable line: {stripped}")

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


def totals(runs):
    """failures (cases that failed) and reset_unknowns (unknown output bits, summed over the runs)."""
    failed = [case.name for run in runs for case in run.cases.values() if not case.passed]
    return failed, sum(run.unknowns for run in runs)


# SIMULATION

def compile_bench(folder):
    binary = folder / "logic_tb.vvp"
    for source in SOURCES + [PARAMETERS / "model_tt.svh"]:
        if not source.is_file():
            raise BenchError(f"missing {source.relative_to(ROOT)}")
    built = subprocess.run(["iverilog", "-g2012", "-I", str(PARAMETERS), "-o", str(binary)]
                           + [str(source) for source in SOURCES],
                           capture_output=True, text=True, check=False)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed, see {folder / 'build.log'}")
    return binary


def simulate(binary, folder, name):
    log = folder / f"{name}.log"
    # the waits are bounded in simulated time, and a run that stops advancing is ended by the bench time-out
    result = subprocess.run(["vvp", "-n", str(binary), f"+run={name}"], capture_output=True, text=True,
                            check=False, cwd=folder, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exit {result.returncode}, see {log}")
    return parse_run(name, text, RUNS[name])


def report(runs):
    for run in runs:
        for case in run.cases.values():
            figures = ", ".join(f"{figure} {value:g}{'' if ok else ' (miss)'}" for figure, ok, value in case.checks)
            print(f"{case.name}: {'PASS' if case.passed else 'FAIL'} ({figures})")
            for error in case.errors:
                print(f"    {error}")
    failed, unknowns = totals(runs)
    if failed:
        print("failing cases: " + " ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(tempfile.mkdtemp())
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda name: simulate(binary, folder, name), RUNS))
    report(runs)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
