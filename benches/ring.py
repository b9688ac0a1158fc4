#!/usr/bin/env python3
import heapq
import itertools
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import ring_post  # noqa: E402
from corner import BenchError, environment  # noqa: E402

TEMPLATE = BENCHES / "ring.sp"
WORKERS = 3              # ngspice runs at once
BANDS = range(8)
EXTREMES = ("-40", "125")
NEAR_SHARE = 0.03        # a second band counts when this near a target, in share of the target
WINDOW_SWEEPS = ("sink_at", "sink_mid", "source_mid", "source_at")

# blocks of the template before a run's own
BEFORE_WINDOW = ["SETTINGS", "AFTER THE PRESET"]
BEFORE_SEARCH = BEFORE_WINDOW + ["AFTER THE WINDOW SWEEP"]

# the band runs expect measures that find no crossing, so only other errors void a run
ERROR_PATTERN = re.compile(r"^\s*(error|fatal).*|timestep too small|simulation\(s\) aborted", re.I | re.M)
EXPECTED_ERROR = re.compile(r"^\s*error: measure\s+tr[12]\s+when", re.I)


# TEMPLATE

def split_template(text):
    """Circuit and control blocks of the template, each block under its heading in capitals."""
    circuit, found, rest = text.partition("\n.control\n")
    if not found:
        raise BenchError("the template has no control block")
    blocks = {}
    for chunk in rest.split("\n.control\n"):
        body, closed, _ = chunk.partition("\n.endc")
        heading = body.partition("\n")[0]
        if not closed or not heading.startswith("* ") or not heading[2:].isupper():
            raise BenchError(f"control block without a heading or an end: {heading!r}")
        blocks[heading[2:]] = body
    return circuit, blocks


def build_deck(circuit, blocks, parts, values, header, netlist):
    """A deck of the circuit with the values that its blocks read and the blocks in parts."""
    title, _, body = circuit.partition("\n")
    missing = [part for part in parts if part not in blocks]
    if missing:
        raise BenchError(f"the template has no {missing[0]} block")
    control = [f"set {name} = {value}" for name, value in values.items()] + [blocks[part] for part in parts]
    return "\n".join([title, f".include {header}", f".include {netlist}", body, ".control", *control,
                      ".endc", ".end", ""])


# NGSPICE OUTPUT

def check_log(name, text):
    for match in ERROR_PATTERN.finditer(text):
        if not EXPECTED_ERROR.match(match.group(0)):
            raise BenchError(f"{name}: ngspice failed ({match.group(0).strip()})")


def echoed(text, key, name, count=1):
    """The words of the last line 'key = ...' of a run's log, count of them, each a finite number."""
    found = re.findall(rf"^{re.escape(key)} = (.*)$", text, re.M)
    if not found:
        raise BenchError(f"{name}: no {key} in the log")
    words = found[-1].split()
    try:
        good = len(words) == count and all(math.isfinite(float(word)) for word in words)
    except ValueError:
        good = False
    if not good:
        raise BenchError(f"{name}: garbled {key}: {found[-1]!r}")
    return words if count > 1 else words[0]


def echoed_all(text, key, name):
    """Every value printed as 'key = number', in order."""
    values = []
    for line in re.findall(rf"^{re.escape(key)} = (.*)$", text, re.M):
        try:
            if not math.isfinite(float(line)):
                raise ValueError(line)
        except ValueError:
            raise BenchError(f"{name}: garbled {key}: {line!r}") from None
        values.append(line.strip())
    return values


# SEARCH

def sweep_temperatures(corner):
    """The corner temperature first, then whichever extremes it is not."""
    value = float(corner)
    if value < -39:
        return [corner, "125"]
    if value > 124:
        return [corner, "-40"]
    return [corner, *EXTREMES]


def band_run(temp, bands):
    return f"band_{temp}_{bands[0]}" if len(bands) == 1 else f"band_{temp}"


def nearest_point(results):
    """Band and vctrl nearest 1 GHz from each run's (error, band, vctrl), in run order, the earlier on a tie."""
    best = ("1e12", "0", "0.8")
    for key in sorted(results):
        if float(results[key][0]) < float(best[0]):
            best = results[key]
    return best[1], best[2]


def picked_bands(found, targets=ring_post.TARGETS_MHZ):
    """Bands the search could pick from the frequencies at the preset level, in band order.

    The band nearest each target counts, and so does the next one when it is within 3 % of the target
    as near, because the frequencies come from two cycles a level and not from every edge.
    """
    found = [float(mhz) for mhz in found]
    if len(found) != len(BANDS):
        raise BenchError(f"{len(found)} band frequencies, {len(BANDS)} expected")
    picked = []
    for band, mhz in enumerate(found):
        for target in targets:
            own = abs(mhz - target)
            closer = sum(1 for other in found if abs(other - target) < own)
            best = min(abs(other - target) for other in found)
            if closer == 0 or (closer == 1 and own - best < NEAR_SHARE * target):
                picked.append(band)
                break
    return picked


def join_files(folder, parts, target):
    """Concatenate the sweep files of the runs in their order."""
    texts = []
    for part in parts:
        try:
            texts.append((folder / part).read_text())
        except OSError as error:
            raise BenchError(f"cannot read {part}: {error}") from error
    (folder / target).write_text("".join(texts))


# SCHEDULE

class Gate:
    """At most `slots` runs at once. A waiting run of lower rank goes first, then the earlier one."""

    def __init__(self, slots):
        self.free = slots
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()
        self.stopped = False

    @contextmanager
    def slot(self, rank):
        with self.condition:
            ticket = (rank, next(self.order))
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.stopped or (self.free > 0 and self.waiting[0] == ticket))
            if self.stopped:
                self.waiting.remove(ticket)
                heapq.heapify(self.waiting)
                raise BenchError("not run, the bench stopped")
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()

    def stop(self):
        with self.condition:
            self.stopped = True
            self.condition.notify_all()


# BENCH

class Bench:
    def __init__(self):
        self.header, self.netlist, self.folder = environment()
        self.circuit, self.blocks = split_template(TEMPLATE.read_text())
        self.values = {}
        self.cpu = {}

    def run(self, name, parts, outputs, **values):
        path = self.folder / f"ring_{name}.sp"
        log = self.folder / f"ring_{name}.log"
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        path.write_text(build_deck(self.circuit, self.blocks, parts, {**self.values, **values},
                                   self.header, self.netlist))
        process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(path)], cwd=self.folder,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace") if log.exists() else ""
        code = os.waitstatus_to_exitcode(status)
        if code != 0:
            raise BenchError(f"{name}: ngspice failed (exit {code}), see {log}")
        check_log(name, text)
        self.check_outputs(name, outputs)
        return text

    def check_outputs(self, name, outputs):
        for output in outputs:
            target = self.folder / output
            if not target.is_file() or target.stat().st_size == 0:
                raise BenchError(f"{name}: ngspice wrote no {output}")

    def sweep(self, name, parts, **values):
        """A sweep and its further levels, whose file must exist when the sweep lists a key."""
        output, further = f"ring_{name}.txt", f"ring_{name}_further.txt"
        (self.folder / further).unlink(missing_ok=True)
        text = self.run(name, parts, [output], output=output, further_output=further, **values)
        echoed(text, "done", name)
        keys = echoed_all(text, "extend", name)
        if keys:
            self.check_outputs(name, [further])
        return text, keys

    def preset(self):
        text = self.run("preset", ["SETTINGS", "PRESET LEVEL"], ["ring_preset.txt"])
        self.values = {"preset": echoed(text, "preset_v", "preset"),
                       "supply": echoed(text, "supply", "preset"),
                       "tcorner": echoed(text, "corner_temp", "preset")}
        return self.values

    def window(self):
        outputs = [f"ring_window_{name}.txt" for name in WINDOW_SWEEPS]
        text = self.run("window", BEFORE_WINDOW + ["WINDOW SWEEP"], outputs)
        echoed(text, "done", "window")

    def band(self, temp, bands):
        name = band_run(temp, bands)
        listed = " ".join(str(band) for band in bands)
        text, keys = self.sweep(name, BEFORE_SEARCH + ["BAND SWEEP", "FURTHER LEVELS"], t=temp,
                                bands=f"( {listed} )")
        found = {"mhz": {band: echoed(text, f"preset_mhz_{band}", name) for band in bands}, "extend": keys}
        if temp == self.values["tcorner"]:
            found["nearest"] = echoed(text, "nearest", name, count=3)
        return found

    def others(self, temp, band):
        return self.sweep(f"others_{temp}_{band}", BEFORE_SEARCH + ["OTHER LEVELS", "FURTHER LEVELS"], t=temp,
                          bands=f"( {band} )")[1]

    def ripple(self, band, level):
        text = self.run("ripple", BEFORE_SEARCH + ["SUPPLY RIPPLE"], ["ring_ripple.txt"], best_band=band,
                        best_vc=level)
        power = echoed(text, "ring_power_mw", "ripple")
        point = re.findall(r"^ripple point: .*$", text, re.M)
        if not point:
            raise BenchError("ripple: no ripple point in the log")
        return power, point[-1]


def run_bench(bench):
    values = bench.preset()
    print(f"preset_v = {values['preset']}")
    corner = values["tcorner"]
    temps = sweep_temperatures(corner)
    # Each extreme runs its bands in one deck in band order. At ss the operating point of band 6 at -40 C
    # fails from a cold start, and the transient op that replaces it depends on the band run before it.
    groups = [(corner, [band]) for band in BANDS] + [(temp, list(BANDS)) for temp in temps[1:]]

    # The ripple run waits for every band at the corner, and the other levels for every band at the
    # extremes, so those go first. The window sweep has no part after it and takes the last free slot.
    gate = Gate(WORKERS)
    pool = ThreadPoolExecutor(max_workers=64)   # runs wait at the gate, not for a thread

    def launch(rank, method, *args):
        def held():
            with gate.slot(rank):
                return method(*args)
        return pool.submit(held)

    try:
        sweeps = [launch(2, bench.band, temp, bands) for temp, bands in groups]
        window = launch(3, bench.window)
        nearest = {bands[0]: sweep.result()["nearest"] for (temp, bands), sweep in zip(groups, sweeps)
                   if temp == corner}
        ripple = launch(0, bench.ripple, *nearest_point(nearest))
        found = [sweep.result() for sweep in sweeps]

        mhz = {temp: {} for temp in temps}
        for (temp, bands), run in zip(groups, found):
            mhz[temp].update(run["mhz"])
        cold = [mhz[temp][band] for temp in temps if float(temp) < 0 for band in BANDS]
        hot = [mhz[temp][band] for temp in temps if float(temp) > 100 for band in BANDS]
        others = {}
        for temp, picked_at in (("-40", hot), ("125", cold)):
            if temp != corner:
                for band in picked_bands(picked_at):
                    others[(temp, band)] = launch(1, bench.others, temp, band)
        further = [f"ring_{band_run(temp, bands)}_further.txt" for (temp, bands), run in zip(groups, found)
                   if run["extend"]]
        further += [f"ring_others_{temp}_{band}_further.txt" for (temp, band), run in others.items()
                    if run.result()]
        window.result()
        power, point = ripple.result()
    finally:
        gate.stop()
        pool.shutdown()

    parts = [f"ring_{band_run(temp, bands)}.txt" for temp, bands in groups]
    parts += [f"ring_others_{temp}_{band}.txt" for temp, band in others]
    join_files(bench.folder, parts + further, "ring_sweep.txt")
    print(f"ring_power_mw = {power}")
    print(point)
    lines = [f"{name} {seconds / 60:.2f}" for name, seconds in bench.cpu.items()]
    lines.append(f"all {sum(bench.cpu.values()) / 60:.2f}")
    (bench.folder / "ring_cpu.txt").write_text("CPU minutes of each ngspice run\n" + "\n".join(lines) + "\n")


def main():
    try:
        bench = Bench()
        run_bench(bench)
        return ring_post.main([])
    except (BenchError, ring_post.DataError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
