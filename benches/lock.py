#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FREF = 125e6
RATIO = 8
TARGET = FREF * RATIO
TREF = 1 / FREF
TOUT = 1 / TARGET

PHASE_ERROR = 1e-9       # reference lags feedback at the first comparison
ACQUIRE = 0.9e-6         # injection off, from the phase error, until the pulse can be placed
INJECT = 0.5e-6          # injection on at the placed code, up to the lock window's end
RIPPLE = 400e-9          # 20 mV pp, 20 MHz on vdd, from the locked state
RIPPLE_TAIL = 300e-9     # ripple jitter is taken over the end of the ripple
RESUME = TREF / 4        # runs stop three quarters of a period after a reference edge, with the pulse over
PHASE_STEP = 100e-12     # reference phase step against the model
STEP_BEFORE = 8          # reference cycles before the step
STEP_AFTER = 32          # reference cycles compared after it
CAL_PULSES = 8           # pulses read at the end of the acquisition to place the pulse
TOP_NODES = ("clk_out", "fb", "det", "vlow", "vhigh")
WAVES = ["ref", "ref_pfd", "fb", "clk", "vctrl", "vbp", "vdd_inj", "i", "v", "o1p", "o1n", "pulse"]
STEP = "20p"             # 50 points a cycle at 1 GHz while settling
RING_RUN = 40e-9         # long enough for eight cycles of the slowest band at ss
BIAS_PART = 10e-3        # vbp and vctrl may part by this much at the start
RAIL_DROP = 0.3          # vdd_inj below vdd by more than this at the start means the rail is off

# a singular matrix that gmin stepping resolves is only a warning, so it is not matched here
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", re.I | re.M)
# the loop must start from a physical operating point, which these fall-backs do not give
HARD_START = re.compile(r"starting true gmin stepping|starting source stepping|transient op started", re.I)


class BenchError(RuntimeError):
    pass


# NGSPICE

class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"environment variable {missing} is not set") from missing
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BenchError(f"missing {path}")

    def preamble(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n"

    def run(self, name, deck, physical_start=False):
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=self.folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                stderr=subprocess.STDOUT, check=False)
        text = log.read_text(errors="replace") if log.exists() else ""
        bad = ERROR_PATTERN.search(text)
        if result.returncode != 0 or bad:
            where = bad.group(0) if bad else f"exit {result.returncode}"
            raise BenchError(f"{name}: ngspice failed ({where}), see {log}")
        if physical_start and HARD_START.search(text):
            raise BenchError(f"{name}: the operating point needed {HARD_START.search(text).group(0).lower()}")
        return text


def logic(name, level):
    return f"V{name} {name} 0 {'{vdd}' if level else 0}\n"


def codes(prefix, value, width):
    return "".join(logic(f"{prefix}{bit}", (value >> bit) & 1) for bit in range(width))


def ring_fixture(band):
    """Ring, bias, injection pair, detector and both buffers with the divider, as loaded in the top."""
    return (
        logic("pd", 0) + codes("band", band, 3) + logic("inj_en", 0)
        + logic("div0", 0) + logic("div1", 1)
        + "Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias\n"
        + "Xring vdd 0 vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring\n"
        + "Xinj vdd 0 o1p o1n pulse pulseb vbn inj_en lobrin_inj\n"
        + "Vpulse pulse 0 0\nVpulseb pulseb 0 {vdd}\n"
        + "Xd2c_clk vdd 0 o2p o2n clk_out pd lobrin_d2c\nCclk clk_out 0 100f\n"
        + "Xd2c_div vdd 0 o3p o3n div_clk pd lobrin_d2c\n"
        + "Xdiv vdd 0 div_clk div0 div1 fb pd lobrin_div\nCfb fb 0 5f\n"
        + "Xdet vdd 0 o2p o2n o3p o3n pulse pulseb det pd lobrin_det\nRdet det 0 1meg\n"
        + ".ic v(o1p)={vdd} v(o1n)={vdd-0.6}\n"
    )


# PRESETS FROM SHORT BLOCK RUNS

def preset_level(corner):
    """vctrl held by the pump's preset switch, as the band search sees it."""
    deck = corner.preamble("preset level") + "Vdd vdd 0 {vdd}\n" + logic("pd", 0) + logic("preset", 1) \
        + logic("up", 0) + logic("upb", 1) + logic("dn", 0) + logic("dnb", 1) \
        + codes("band", 4, 3) + logic("div0", 0) + logic("div1", 1) \
        + "Xcp vdd 0 up upb dn dnb vctrl vbp vbn rep band0 band1 band2 div0 div1 preset pd lobrin_cp\n" \
        + "Xlf vdd vctrl lobrin_lf\nXbias vdd 0 vctrl vbn vbp rep pd lobrin_bias\n" \
        + ".control\nset num_threads=1\nop\nlet level = v(vctrl)\necho \"preset_level = $&level\"\n.endc\n.end\n"
    text = corner.run("preset", deck)
    return _number(text, "preset_level")


def ring_frequencies(corner, points):
    """Frequency of the loaded ring at each (band, vctrl) point, all from one ngspice run.

    A band too slow to give eight cycles after the first 10 ns reads 0 Hz, far from any target.
    """
    body = "Vdd vdd 0 {vdd}\nVctrl vctrl 0 0.8\n" + ring_fixture(0)
    lines = ["set num_threads=1", "option method=trap"]
    for k, (band, vctrl) in enumerate(points):
        lines += [f"alter vctrl dc={vctrl}"]
        lines += [f"alter vband{bit} dc={corner.vdd * ((band >> bit) & 1)}" for bit in range(3)]
        lines += [f"tran 20p {RING_RUN * 1e9:g}n 0 20p", "let a = v(o1p) - v(o1n)", f"wrdata ring_{k}.dat a",
                  "destroy all"]
    deck = (corner.preamble("ring frequency") + body + ".options klu\n.save v(o1p) v(o1n)\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    corner.run("ring", deck)
    table = {}
    for k, point in enumerate(points):
        time, wave = measure.read_wrdata(corner.folder / f"ring_{k}.dat", ["a"])
        falls = measure.crossings(time, wave["a"], 0.0, "fall")
        falls = falls[falls > 10e-9]
        table[point] = measure.frequency(falls) if falls.size >= 9 else 0.0
    return table


def choose_band(corner, level):
    """Band whose preset frequency is nearest the target, then vctrl for the target by secant steps."""
    at_preset = ring_frequencies(corner, [(band, level) for band in range(8)])
    band = min(range(8), key=lambda b: abs(at_preset[(b, level)] - TARGET))
    low, high = level - 0.1, level + 0.1
    table = ring_frequencies(corner, [(band, low), (band, high)])
    f_low, f_high = table[(band, low)], table[(band, high)]
    if not (f_low > 0 and f_high > 0 and f_low != f_high):
        raise BenchError(f"band {band} does not run on both sides of the preset: {f_low:.4g}, {f_high:.4g} Hz")
    vctrl = level
    for step in range(3):
        vctrl = low + (TARGET - f_low) * (high - low) / (f_high - f_low)
        vctrl = float(np.clip(vctrl, level - 0.5, level + 0.5))
        frequency = ring_frequencies(corner, [(band, vctrl)])[(band, vctrl)]
        if abs(frequency - TARGET) < 0.5e-3 * TARGET:
            break
        low, f_low, high, f_high = high, f_high, vctrl, frequency
    return band, vctrl, at_preset


def feedback_path(corner, band, vctrl):
    """Time from A's falling crossing to the divider's rising edge, folded into one ring period."""
    deck = corner.preamble("feedback path") + "Vdd vdd 0 {vdd}\n" + f"Vctrl vctrl 0 {vctrl}\n" \
        + ring_fixture(band) + ".control\nset num_threads=1\ntran 4p 40n 0 4p\n" \
        + "let a = v(o1p) - v(o1n)\nwrdata path.dat a v(fb)\n.endc\n.end\n"
    corner.run("path", deck)
    time, wave = measure.read_wrdata(corner.folder / "path.dat", ["a", "fb"])
    falls = measure.crossings(time, wave["a"], 0.0, "fall")
    falls = falls[falls > 10e-9]
    feedback = measure.crossings(time, wave["fb"], corner.vdd / 2, "rise")
    feedback = feedback[feedback > 20e-9]
    if falls.size < 4 or feedback.size < 1:
        raise BenchError("feedback path run: ring or divider did not run")
    period = float(np.mean(np.diff(falls)))
    before = falls[falls < feedback[0]][-1]
    return float((feedback[0] - before) % period), period


def injection_path(corner, band, vctrl):
    """Pulse centre after the reference at several delay codes, and the PFD input's delay."""
    probes = [0, 64, 128, 192, 255]
    lines = ["set num_threads=1"]
    for k, code in enumerate(probes):
        lines += [f"alterparam code={code}", "reset", "tran 4p 16n 0 4p",
                  "meas tran t_ref when v(ref)={vdd/2} rise=1",
                  "meas tran t_pfd when v(ref_pfd)={vdd/2} rise=1",
                  "meas tran t_up when v(pulse)={vdd/2} rise=1",
                  "meas tran t_down when v(pulse)={vdd/2} fall=1",
                  "let centre = (t_up + t_down)/2 - t_ref",
                  "let pfd = t_pfd - t_ref",
                  f'echo "centre_{k} = $&centre"', f'echo "pfd_{k} = $&pfd"']
    dly_bits = "".join(
        f"Vdly{bit} dly{bit} 0 {{vdd*floor(code/{2 ** bit}-2*floor(code/{2 ** (bit + 1)}))}}\n" for bit in range(8))
    body = ("Vdd vdd 0 {vdd}\n" + f"Vctrl vctrl 0 {vctrl}\n.param code=0\n" + dly_bits
            + logic("pd", 0) + codes("band", band, 3) + logic("inj_en", 0)
            + "Vref ref_src 0 pulse(0 {vdd} 2n 60p 60p 3.94n 8n)\nRref ref_src ref 50\n"
            + "Xrail vdd 0 vdd_inj lobrin_rail\nXrefbuf vdd_inj 0 ref ref_pfd ref_dly lobrin_refbuf\n"
            + "Xpfd vdd 0 ref_pfd fb up upb dn dnb lobrin_pfd\nVfb fb 0 0\n"
            + "Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias\n"
            + "Xdly vdd_inj 0 ref_dly dly_out vbn dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 pd lobrin_dly\n"
            + "Xpgen vdd vdd_inj 0 dly_out pulse pulseb vbn vbp band0 band1 band2 pd lobrin_pgen\n"
            + "Xinj vdd 0 o1p o1n pulse pulseb vbn inj_en lobrin_inj\n"
            + "Ro1p o1p vdd 2k\nRo1n o1n vdd 2k\n")
    deck = corner.preamble("injection path") + body + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    text = corner.run("inject", deck)
    centre = np.array([_number(text, f"centre_{k}") for k in range(len(probes))])
    pfd = _number(text, "pfd_0")
    if np.any(np.diff(centre) <= 0):
        raise BenchError(f"pulse centre is not monotonic in code: {centre}")
    return np.array(probes), centre, pfd


def choose_code(path, period, probes, centre, pfd):
    """Delay code that puts the pulse centre a quarter period after A's falling crossing at lock."""
    codes_all = np.arange(256)
    delay = np.interp(codes_all, probes, centre)
    wanted = period / 4 + pfd - path
    error = measure.wrap(delay - wanted, period)
    middle = np.abs(codes_all - 127.5)
    best = min(codes_all, key=lambda code: (round(abs(error[code]) / 2e-12), middle[code]))
    return int(best), float(error[best])


# CLOSED LOOP

def reference_source(corner, edges):
    """The reference as a pulse at each of the given rising edges, through its 50 Ohm source."""
    vdd = corner.vdd
    points = ["0 0"] if len(edges) else ["0 0", "1e-6 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 60e-12:.6e} {vdd}", f"{edge + TREF / 2:.6e} {vdd}",
                   f"{edge + TREF / 2 + 60e-12:.6e} 0"]
    return "Vref ref_src 0 pwl(" + " ".join(points) + ")\nRref ref_src ref 50\n"


def probe_list():
    return ("v(ref) v(xpll.ref_pfd) v(fb) v(clk_out) v(xpll.vctrl) v(xpll.vbp) v(xpll.vdd_inj) i(Vdd) v(vdd) "
            "v(xpll.o1p) v(xpll.o1n) v(xpll.pulse)")


def loop_deck(corner, band, code, edges, stop, inject, start, ripple=False, snapshot=(), name="loop",
              guess_run=False):
    """The transistor top with its controls as sources.

    A run that takes a snapshot writes every node in `snapshot` at its last point, so that a later
    run can start from there. `start` holds the initial conditions or node sets.
    """
    supply = "Vdd vdd_dc 0 {vdd}\n" + ("Vripple vdd vdd_dc sin(0 10m 20meg 0)\n" if ripple
                                       else "Vtie vdd vdd_dc 0\n")
    controls = (codes("band", band, 3) + codes("dly", code, 8) + logic("inj_en", inject) + logic("div0", 0)
                + logic("div1", 1) + logic("preset", 0) + logic("pd", 0))
    top = ("Xpll vdd 0 ref clk_out fb det vlow vhigh band0 band1 band2 dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 "
           "inj_en div0 div1 preset pd lobrin_pll\n"
           "Cclk clk_out 0 100f\nCfb fb 0 5f\nRdet det 0 1meg\nCvlow vlow 0 2f\nCvhigh vhigh 0 2f\n")
    if guess_run:
        # bypass sends the gmin steps at ff onto a point with every gate at mid-rail
        control = (".options klu\n.control\nset num_threads=1\nset wr_vecnames\n"
                   f"tran {STEP} 40p 0 {STEP}\nwrdata guess.dat all\n.endc\n.end\n")
    else:
        saves = [probe_list()] + [" ".join(f"v({node})" for node in snapshot[k:k + 40])
                                  for k in range(0, len(snapshot), 40)]
        lines = ["set num_threads=1", "option method=trap", f"tran {STEP} {stop:.6e} 0 {STEP}",
                 f"wrdata {name}.dat {probe_list()}"]
        if snapshot:
            lines += ["let last = length(time) - 1"]
            for k, node in enumerate(snapshot):
                lines += [f"let s{k} = v({node})[last]", f'echo "snap {k} $&s{k}"']
        control = (".options klu bypass=1\n" + "".join(f".save {line}\n" for line in saves)
                   + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    return (corner.preamble("Lobrin loop") + supply + reference_source(corner, edges) + controls + top + start
            + control)


def cold_start(vctrl):
    """PFD reset, ring started and vctrl at its preset. The bias and the filtered rail are left to the
    operating point, so that the start check reads them as solved."""
    return (f".ic v(xpll.vctrl)={vctrl} v(xpll.o1p)={{vdd}} v(xpll.o1n)={{vdd-0.6}}"
            " v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)={vdd} v(xpll.dnb)={vdd}\n")


def operating_guess(corner, band, vctrl, code):
    """Every node of the top at a first operating point, as .nodeset lines for the loop runs, and the
    names of those nodes.

    From ngspice's zero start the loop's operating point needs true gmin stepping at ss and ff.
    This run may use it. Its point must be the physical one, and the loop runs that start from
    it must then converge without any stepping.
    """
    deck = loop_deck(corner, band, code, [1.0], 40e-12, 1, cold_start(vctrl), guess_run=True)
    corner.run("guess", deck)
    names, values = read_first_row(corner.folder / "guess.dat")
    point = dict(zip(names, values))
    for node in ("xpll.vdd_inj", "xpll.up", "xpll.dn", "xpll.vbp", "xpll.vctrl"):
        if node not in point:
            raise BenchError(f"guess run: {node} was not written")
    if point["xpll.vdd_inj"] < corner.vdd - RAIL_DROP:
        raise BenchError(f"guess run: vdd_inj is {point['xpll.vdd_inj']:.3f} V")
    if max(point["xpll.up"], point["xpll.dn"]) > 0.1 * corner.vdd:
        raise BenchError("guess run: the PFD is not reset")
    nodes = snapshot_nodes(names)
    return "".join(f".nodeset v({name})={point[name]:.6g}\n" for name in nodes if name.startswith("xpll.")), nodes


def snapshot_nodes(names):
    """Nodes that hold the top's state: every node inside it, and its loaded outputs."""
    return [name for name in names
            if "#" not in name and (name.startswith("xpll.") or name in TOP_NODES)]


def read_first_row(path):
    """Vector names and first values of an ngspice wrdata file with a time column before every vector."""
    try:
        lines = Path(path).read_text().splitlines()
        header, row = lines[0].split(), lines[1].split()
    except (OSError, IndexError) as missing:
        raise BenchError(f"{path} is missing or empty") from missing
    if len(header) != len(row) or len(header) % 2:
        raise BenchError(f"{path}: header and first row do not pair up")
    try:
        values = [float(row[k]) for k in range(1, len(row), 2)]
    except ValueError as garbled:
        raise BenchError(f"{path}: {garbled}") from garbled
    return header[1::2], values


def read_snapshot(text, nodes):
    """Node voltages a run printed at its last point, as .ic lines for the next run."""
    found = re.findall(r"^snap (\d+) (\S+)\s*$", text, re.M)
    if [int(k) for k, _ in found] != list(range(len(nodes))):
        raise BenchError(f"{len(found)} node voltages printed where {len(nodes)} nodes were asked for")
    try:
        values = [float(value) for _, value in found]
    except ValueError as garbled:
        raise BenchError(f"snapshot: {garbled}") from garbled
    if not all(np.isfinite(values)):
        raise BenchError("snapshot: non-finite node voltage")
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in zip(nodes, values))


def first_feedback_edge(corner, band, vctrl, code, guess):
    """Feedback's first rising edge with the reference held low, so the real run can place its own."""
    deck = loop_deck(corner, band, code, [], 20e-9, 0, cold_start(vctrl) + guess, name="first")
    corner.run("first", deck, physical_start=True)
    time, wave = measure.read_wrdata(corner.folder / "first.dat", WAVES)
    edges = measure.crossings(time, wave["fb"], corner.vdd / 2, "rise")
    if edges.size == 0:
        raise BenchError("no feedback edge in the first 20 ns")
    # the loop run starts from the same operating point, so its start is checked here
    check_start(corner, time, wave, 0.0)
    return float(edges[0])


def check_start(corner, time, wave, at):
    """At the operating point the bias replicas must agree and the filtered rail be up.

    The ring's own start-up moves vbp by up to 0.2 V in the first nanoseconds, so only the
    operating point, before the ring swings, shows a static part between vbp and vctrl.
    """
    part = abs(np.interp(at, time, wave["vbp"]) - np.interp(at, time, wave["vctrl"]))
    if part > BIAS_PART:
        raise BenchError(f"vbp and vctrl part by {part * 1e3:.1f} mV at the start")
    rail = np.interp(at, time, wave["vdd_inj"])
    if rail < corner.vdd - RAIL_DROP:
        raise BenchError(f"vdd_inj is {rail:.3f} V at the start")


def resumed_edges(cycles, step_at=None, step=0.0):
    """Reference edges of a run that starts from a snapshot, the edges from step_at on moved by step."""
    edges = RESUME + TREF * np.arange(cycles)
    if step_at is not None:
        edges[step_at:] += step
    return edges


def run_end(edges):
    return float(edges[-1] + TREF - RESUME)


# PULSE PLACEMENT

def pulse_positions(time, a, pulse, level):
    """Each pulse centre less a quarter period after A's falling crossing before it, in ring periods
    folded into half a period either side, as the injection push curve is taken."""
    rises = measure.crossings(time, pulse, level, "rise")
    ends = measure.crossings(time, pulse, level, "fall")
    falls = measure.crossings(time, a, 0.0, "fall")
    positions = []
    for rise in rises:
        end = ends[ends > rise]
        if end.size == 0:
            continue
        centre = (rise + end[0]) / 2
        before = falls[falls < centre]
        if before.size < 2:
            continue
        period = before[-1] - before[-2]
        positions.append(float(measure.wrap((centre - before[-1]) / period - 0.25, 1.0)))
    if not positions:
        raise BenchError("no pulse could be placed against the ring")
    return np.array(positions)


def mean_position(positions):
    """Circular mean of positions in ring periods, which fails when they spread over the period."""
    positions = np.asarray(positions, dtype=float)
    if positions.size == 0:
        raise BenchError("no pulse positions")
    vector = np.mean(np.exp(2j * np.pi * positions))
    if abs(vector) < 0.95:
        raise BenchError(f"the pulse positions spread over the ring period: {np.round(positions, 3)}")
    return float(np.angle(vector) / (2 * np.pi))


def recentred_code(code, position, zero, period, probes, centre, margin=8):
    """Delay code that moves a pulse at `position` to the zero-push point, and the residual in seconds.

    The pulse may land a whole ring period later or earlier. Codes within `margin` of either end
    are used only when no other code reaches.
    """
    every = np.arange(256)
    delay = np.interp(every, probes, centre)
    wanted = np.interp(code, probes, centre) + measure.wrap(zero - position, 1.0) * period
    for low, high in ((margin, 255 - margin), (0, 255)):
        choices = []
        for turn in range(-4, 5):
            target = wanted + turn * period
            if delay[low] - period / 512 <= target <= delay[high] + period / 512:
                best = int(np.argmin(np.abs(delay - target)))
                choices.append((abs(best - 127.5), best, float(delay[best] - target)))
        if choices:
            _, best, residual = min(choices)
            return best, residual
    raise BenchError(f"no delay code reaches the zero-push point, {wanted * 1e12:.0f} ps after the reference")


# REFERENCE PHASE STEP

def step_moves(reference, feedback, start, step, cycles):
    """Moves of the feedback edges after a reference phase step, in parts of the step, at the
    `cycles` comparisons from the step on, against a grid drawn through the 8 edges before it."""
    feedback = np.asarray(feedback, dtype=float)
    before = feedback[feedback < start - TREF / 2][-8:]
    after = feedback[feedback >= start - TREF / 2][:cycles]
    if before.size < 8 or after.size < cycles:
        raise BenchError("too few feedback edges around the step")
    if np.ptp(np.diff(before)) > 0.02 * TREF:
        raise BenchError("the loop is not steady before the step")
    grid = np.mean(before - TREF * np.arange(before.size))
    index = np.round((after - grid) / TREF)
    return (after - grid - index * TREF) / step


def model_error(transistor, model):
    """Largest difference of two step responses, in % of the step."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.size == 0 or transistor.size != model.size:
        raise BenchError(f"step responses of {transistor.size} and {model.size} comparisons")
    return float(np.max(np.abs(transistor - model)) * 100)


def _number(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError(f"{name} was not printed")
    value = float(found[-1])
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


# MODEL

def fit_model(corner):
    """The model's parameters from its own block runs at the corner, in a folder of its own."""
    import model
    folder = corner.folder / "model"
    folder.mkdir(exist_ok=True)
    own = Corner()
    own.folder = folder
    params, _ = model.fit_corner(own)
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    parameters = folder / f"model_{name}.svh"
    parameters.write_text(model.parameter_text(params, f"{name} set from the lock bench's transistor block runs "
                                                       f"at {name}, schematic with estimated wire loads"))
    return params, parameters


def model_lock(parameters):
    """Band and code that the logic picks on the model at N = 8."""
    import model
    _, band, code = model.lock_times(parameters.parent, parameters, ratios=(RATIO,))[RATIO]
    return band, code


def model_moves(params, parameters, band, code, inject):
    """The model's moves after the same phase step, from its own lock."""
    import model
    reference, feedback, start = model.model_step(parameters.parent, parameters, params, RATIO, band=band,
                                                  code=code, inject=inject, step=PHASE_STEP)
    return step_moves(reference, feedback, start, PHASE_STEP, STEP_AFTER)


# MAIN

def ring_position(corner, time, wave, edges):
    """Mean place of the pulses after the last CAL_PULSES reference edges against the ring, in periods."""
    late = time > edges[-CAL_PULSES] - TREF / 4
    return mean_position(pulse_positions(time[late], wave["o1p"][late] - wave["o1n"][late], wave["pulse"][late],
                                         corner.vdd / 2))


def edges_of(corner, time, wave):
    half = corner.vdd / 2
    return (measure.crossings(time, wave["ref_pfd"], half, "rise"), measure.crossings(time, wave["fb"], half, "rise"),
            measure.crossings(time, wave["clk"], half, "rise"))


def main():
    corner = Corner()
    notes = []

    def take(name, measurement):
        """Print a figure in ps, or leave it out with a note, so that its row reads as not measured."""
        try:
            print(f"{name} = {measurement() * 1e12:.2f}")
        except measure.MeasureError as failure:
            notes.append(f"{name} not taken: {failure}")
    pool = ThreadPoolExecutor(max_workers=2)

    # BLOCK RUNS
    level = preset_level(corner)
    band, vctrl, at_preset = choose_band(corner, level)
    path, period = feedback_path(corner, band, vctrl)
    probes, centre, pfd = injection_path(corner, band, vctrl)
    code, residual = choose_code(path, period, probes, centre, pfd)
    notes.append(f"preset {level:.3f} V, band {band}, vctrl {vctrl:.4f} V, first code {code}, "
                 f"ring period {period * 1e12:.1f} ps")
    notes.append("band frequencies at preset (MHz): "
                 + " ".join(f"{at_preset[(b, level)] / 1e6:.0f}" for b in range(8)))
    fitted = pool.submit(fit_model, corner)

    # ACQUISITION, INJECTION OFF
    guess, nodes = operating_guess(corner, band, vctrl, code)
    fb_edge = first_feedback_edge(corner, band, vctrl, code, guess)
    first_edge = fb_edge + PHASE_ERROR - pfd
    edges = first_edge + TREF * np.arange(int(np.ceil(ACQUIRE / TREF)))
    text = corner.run("acquire", loop_deck(corner, band, code, edges, run_end(edges), 0, cold_start(vctrl) + guess,
                                    snapshot=nodes, name="acquire"), physical_start=True)
    time, wave = measure.read_wrdata(corner.folder / "acquire.dat", WAVES)
    reference, feedback, _ = edges_of(corner, time, wave)
    print(f"start_offset_ps = {measure.offsets(reference[:1], feedback)[0] * 1e12:.1f}")
    acquired = measure.offsets(reference[-CAL_PULSES:], feedback)
    take("acquired_offset_ps", lambda: float(np.max(np.abs(acquired))))
    unlocked = read_snapshot(text, nodes)

    # PULSE ON THE ZERO-PUSH POINT
    # The pulses of the last cycles, which run while the pair is off, show where the ring sits.
    position = ring_position(corner, time, wave, edges)
    import model
    params, parameters = fitted.result()
    zero, _ = model.zero_push(params)
    code, residual = recentred_code(code, position, zero, period, probes, centre)
    notes.append(f"pulse at {position * 100:.1f} % of the period against the zero-push point at {zero * 100:.1f} %, "
                 f"code {code}, residual {residual * 1e12:.1f} ps")
    print(f"band = {band}")
    print(f"delay_code = {code}")

    # INJECTION ON, AND THE STEP WITH IT OFF
    # The code is not moved again in lock: with the pair on, the ring follows the pulse at once and
    # pump 1 takes microseconds to walk the offset that a move leaves at the PFD.
    inject_edges = resumed_edges(int(np.ceil(INJECT / TREF)))
    step_edges = resumed_edges(STEP_BEFORE + STEP_AFTER, STEP_BEFORE, PHASE_STEP)
    runs = {
        "inject": pool.submit(corner.run, "inject", loop_deck(corner, band, code, inject_edges, run_end(inject_edges),
                                                              1, unlocked, snapshot=nodes, name="inject")),
        "step_off": pool.submit(corner.run, "step_off", loop_deck(corner, band, code, step_edges, run_end(step_edges),
                                                                  0, unlocked, name="step_off")),
    }
    locked = read_snapshot(runs["inject"].result(), nodes)
    runs["step_off"].result()
    time, wave = measure.read_wrdata(corner.folder / "inject.dat", WAVES)
    position = ring_position(corner, time, wave, inject_edges)
    print(f"pulse_error_ps = {measure.wrap(position - zero, 1.0) * period * 1e12:.2f}")
    reference, feedback, output = edges_of(corner, time, wave)
    window = reference[-17:]
    quiet = output[(output >= window[0]) & (output < window[-1])]
    power = measure.average_power(time, wave["v"], -wave["i"], window[0], window[-1])
    print(f"output_cycles = {quiet.size}")
    print(f"power_mw = {power * 1e3:.3f}")
    take("lock_error_ps", lambda: measure.lock_error(reference, feedback, output, RATIO))
    take("quiet_jitter_pp_ps", lambda: measure.peak_to_peak(measure.tie(quiet, TOUT)))

    # RIPPLE AND THE STEP WITH INJECTION ON, FROM LOCK
    ripple_edges = resumed_edges(int(np.ceil(RIPPLE / TREF)))
    runs = {
        "ripple": pool.submit(corner.run, "ripple", loop_deck(corner, band, code, ripple_edges, run_end(ripple_edges),
                                                              1, locked, ripple=True, name="ripple")),
        "step_on": pool.submit(corner.run, "step_on", loop_deck(corner, band, code, step_edges, run_end(step_edges),
                                                                1, locked, name="step_on")),
    }
    for run in runs.values():
        run.result()
    time, wave = measure.read_wrdata(corner.folder / "ripple.dat", WAVES)
    _, _, ripple_output = edges_of(corner, time, wave)
    ripple = ripple_output[ripple_output >= time[-1] - RIPPLE_TAIL]
    take("ripple_jitter_pp_ps", lambda: measure.peak_to_peak(measure.tie(ripple, TOUT)))

    # MODEL AGAINST TRANSISTORS
    errors = []
    model_band, model_code = model_lock(parameters)
    notes.append(f"model locked in band {model_band} at code {model_code}")
    for inject, name in ((False, "step_off"), (True, "step_on")):
        time, wave = measure.read_wrdata(corner.folder / f"{name}.dat", WAVES)
        _, feedback, _ = edges_of(corner, time, wave)
        moved = step_moves(step_edges, feedback, step_edges[STEP_BEFORE], PHASE_STEP, STEP_AFTER)
        expected = model_moves(params, parameters, model_band, model_code, inject)
        errors.append(model_error(moved, expected))
        np.savetxt(corner.folder / f"{name}_moves.txt", np.column_stack([moved, expected]),
                   header="transistors model")
        print(f"model_error_{name}_pct = {errors[-1]:.3g}")
    print(f"model_error_pct = {max(errors):.3g}")

    (corner.folder / "lock_notes.txt").write_text("\n".join(notes) + "\n")
    pool.shutdown()
    return 0


if __name__ == "__main__":
    # the model bench imports this file as lock, and must find the same classes
    sys.modules.setdefault("lock", sys.modules["__main__"])
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as failure:
        print(f"lock bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
