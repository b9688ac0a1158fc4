#!/usr/bin/env python3
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import injcal  # noqa: E402
from corner import BenchError, Corner, codes, logic  # noqa: E402

FREF = 125e6
RATIO = 8
TARGET = FREF * RATIO
TREF = 1 / FREF
TOUT = 1 / TARGET

PHASE_ERROR = 1e-9       # reference lags feedback at the first comparison
ACQUIRE = 0.8e-6         # injection off, from the phase error, until the pulse can be placed
ACQUIRE_MORE = 0.1e-6    # added from the snapshot while the offset still drifts
ACQUIRE_LIMIT = 1.4e-6
CAL_HOLD = 6             # reference cycles at each calibration code, the delay settles within five
INJECT_FIRST = 50        # reference cycles of the first run with the pair on at the calibrated code
INJECT_MORE = 25         # added from the snapshot while the tail after injection-on still drifts
INJECT_RUNS = 2          # runs with the pair on at most, 0.6 us, before the ripple pair starts
INJECT_SETTLED = 24      # last reference cycles whose offset drift shows the tail has settled
RIPPLE_CYCLES = 114      # reference cycles of the jitter window, 0.91 us
RIPPLE_SPAN = 0.9e-6     # least span of clk_out's edges in the jitter window
RIPPLE_HZ = 20e6
RESUME = TREF / 4        # runs stop three quarters of a period after a reference edge, with the pulse over
PHASE_STEP = 100e-12     # reference phase step against the model
STEP_BEFORE = 2          # reference cycles before the step
STEP_AFTER = 32          # reference cycles compared after it
ALIGN_CYCLES = 3         # reference edges on the fixture's feedback period, from the cold start
ZERO_CYCLES = 5          # reference edges on the top's own feedback period
TOP_NODES = ("clk_out", "fb", "det", "vlow", "vhigh")
WAVES = ["ref", "ref_pfd", "fb", "clk", "vctrl", "vbp", "vdd_inj", "i", "v", "o1p", "o1n", "pulse", "up", "dn",
         "det"]
STEP = "20p"             # 50 points a cycle at 1 GHz while settling
JITTER_STEP = "10p"      # 100 points a cycle in the ripple window
INJECT_STEP = "20p"      # pair on, up to 19 ps of offset error in ten cycles against 5 ps at a third of its CPU
WORKERS = 4              # ngspice runs at once
# The step with injection on and its twin run only when this is set (make lock)
FULL = os.environ.get("LOBRIN_LOCK_FULL") == "1"
# The ripple's twin shows steady lock by its offsets, at the settling step. make lock runs it at the
# jitter step, which gives its own jitter and the ripple's part alone, at about 40 more CPU minutes
# a corner.
TWIN_STEP = JITTER_STEP if FULL else INJECT_STEP
RING_RUN = 40e-9         # long enough for eight cycles of the slowest band at ss
BIAS_PART = 10e-3        # vbp and vctrl may part by this much at the start
RAIL_DROP = 0.3          # vdd_inj below vdd by more than this at the start means the rail is off

# START AND TWIN LIMITS
START_TOLERANCE = 100e-12  # first dn pulse against the start error plus the top's own reset pulse
FIRST_MOVE = 0.2e-3      # largest vctrl move over the first reference cycle, outside the first pulse
PULSE_MARGIN = 0.2e-9    # the pumps switch this long after up or dn crosses half supply
SETTLED_DRIFT = 1e-12    # largest offset drift a cycle over the last cycles of the acquisition
SETTLED_CYCLES = 8
FIXTURE_SHARE = 0.01     # largest part between the top's ring and the fixture's at the same vctrl
TWIN_WANDER = 5e-12      # largest peak-to-peak offset of a twin run over its window
LOCK_LIMIT = 50e-12


# FIXTURES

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
    text = corner.run("preset", deck, first=True)
    return _number(text, "preset_level")


def ring_frequencies(corner, points, name="ring"):
    """Frequency of the loaded ring at each (band, vctrl) point, all from one ngspice run.

    A band too slow to give eight cycles after the first 10 ns reads 0 Hz, far from any target.
    """
    body = "Vdd vdd 0 {vdd}\nVctrl vctrl 0 0.8\n" + ring_fixture(0)
    lines = ["set num_threads=1", "option method=trap"]
    for k, (band, vctrl) in enumerate(points):
        lines += [f"alter vctrl dc={vctrl}"]
        lines += [f"alter vband{bit} dc={corner.vdd * ((band >> bit) & 1)}" for bit in range(3)]
        lines += [f"tran 20p {RING_RUN * 1e9:g}n 0 20p", "let a = v(o1p) - v(o1n)", f"wrdata {name}_{k}.dat a",
                  "destroy all"]
    deck = (corner.preamble("ring frequency") + body + ".options klu\n.save v(o1p) v(o1n)\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    corner.run(name, deck, first=True)
    table = {}
    for k, point in enumerate(points):
        time, wave = measure.read_wrdata(corner.folder / f"{name}_{k}.dat", ["a"])
        falls = measure.crossings(time, wave["a"], 0.0, "fall")
        falls = falls[falls > 10e-9]
        table[point] = measure.frequency(falls) if falls.size >= 9 else 0.0
    return table


def ring_table(corner, points, pool, name):
    """ring_frequencies with the points split over side-by-side runs."""
    parts = [points[k::WORKERS] for k in range(WORKERS) if points[k::WORKERS]]
    table = {}
    for part in pool.map(lambda k: ring_frequencies(corner, parts[k], f"{name}{k}"), range(len(parts))):
        table.update(part)
    return table


def search_band(at_preset):
    """Band that the band search's successive approximation leaves. A bit is kept while the divided
    ring's count stays at most the expected one, that is while the ring at the preset level runs at
    or below the target, so the search keeps the fastest such band."""
    if len(at_preset) != 8:
        raise BenchError(f"{len(at_preset)} band frequencies, 8 expected")
    band = 0
    for bit in (4, 2, 1):
        if not np.isfinite(at_preset[band | bit]):
            raise BenchError(f"band {band | bit} has no frequency at the preset level")
        if at_preset[band | bit] <= TARGET:
            band |= bit
    return band


def choose_band(corner, level, pool):
    """Band as the band search picks it at the preset level, then vctrl for the target by secant steps.

    Returns the band, that vctrl, the frequency there and the ring gain in Hz/V of the last step.
    """
    at_preset = ring_table(corner, [(band, level) for band in range(8)], pool, "ring_bands")
    band = search_band([at_preset[(b, level)] for b in range(8)])
    low, high = level - 0.1, level + 0.1
    table = ring_table(corner, [(band, low), (band, high)], pool, "ring_sides")
    f_low, f_high = table[(band, low)], table[(band, high)]
    if not (f_low > 0 and f_high > 0 and f_low != f_high):
        raise BenchError(f"band {band} does not run on both sides of the preset: {f_low:.4g}, {f_high:.4g} Hz")
    vctrl = level
    for step in range(3):
        gain = (f_high - f_low) / (high - low)
        vctrl = low + (TARGET - f_low) / gain
        vctrl = float(np.clip(vctrl, level - 0.5, level + 0.5))
        frequency = ring_frequencies(corner, [(band, vctrl)], f"ring_step{step}")[(band, vctrl)]
        if abs(frequency - TARGET) < 0.5e-3 * TARGET:
            break
        low, f_low, high, f_high = high, f_high, vctrl, frequency
    if not (np.isfinite(gain) and abs(gain) > 0):
        raise BenchError(f"band {band} has a ring gain of {gain:.3g} Hz/V")
    return band, vctrl, frequency, gain, at_preset


def feedback_path(corner, band, vctrl):
    """Time from A's falling crossing to the divider's rising edge, folded into one ring period."""
    deck = corner.preamble("feedback path") + "Vdd vdd 0 {vdd}\n" + f"Vctrl vctrl 0 {vctrl}\n" \
        + ring_fixture(band) + ".control\nset num_threads=1\ntran 4p 40n 0 4p\n" \
        + "let a = v(o1p) - v(o1n)\nwrdata path.dat a v(fb)\n.endc\n.end\n"
    corner.run("path", deck, first=True)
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
    # 247 is the top code that calibration keeps, and at slow and cold code 255 gives no pulse
    probes = [0, 64, 128, 192, 247]
    lines = ["set num_threads=1"]
    # The delay line's bias settles over about five reference cycles from its operating point, and
    # the first pulse comes up to 130 ps early at the top codes, so the sixth is read.
    for k, code in enumerate(probes):
        lines += [f"alterparam code={code}", "reset", "tran 4p 48n 0 4p",
                  "meas tran t_ref when v(ref)={vdd/2} rise=6",
                  "meas tran t_pfd when v(ref_pfd)={vdd/2} rise=6",
                  "meas tran t_up when v(pulse)={vdd/2} rise=6",
                  "meas tran t_down when v(pulse)={vdd/2} fall=6",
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
    text = corner.run("inject_path", deck, first=True)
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
            "v(xpll.o1p) v(xpll.o1n) v(xpll.pulse) v(xpll.up) v(xpll.dn) v(det)")


def loop_deck(corner, band, code, edges, stop, inject, start, ripple=False, snapshot=(), name="loop",
              guess_run=False, step=STEP):
    """The transistor top with its controls as sources.

    A run that takes a snapshot writes every node in `snapshot` at its last point, so that a later
    run can start from there. `start` holds the initial conditions or node sets.
    """
    supply = "Vdd vdd_dc 0 {vdd}\n" + (f"Vripple vdd vdd_dc sin(0 10m {RIPPLE_HZ:g} 0 0 0)\n"
                                       if ripple else "Vtie vdd vdd_dc 0\n")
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
        lines = ["set num_threads=1", "option method=trap", f"tran {step} {stop:.6e} 0 {step}",
                 f"wrdata {name}.dat {probe_list()}"]
        if snapshot:
            lines += ["let last = length(time) - 1"]
            for k, node in enumerate(snapshot):
                lines += [f"let s{k} = v({node})[last]", f'echo "snap {k} $&s{k}"']
        # Device bypass stays off. With the pair on it moved the ring's mean period by about 0.5 % at
        # tt, and in the delay line it let the ramp source's filtered gate settle about 20 mV off, which
        # moved the pulse by hundreds of ps. It costs about a tenth more CPU.
        control = (".options klu bypass=0\n" + "".join(f".save {line}\n" for line in saves)
                   + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    return (corner.preamble("Lobrin loop") + supply + reference_source(corner, edges) + controls + top + start
            + control)


# The kit's poly resistor model lets the idle preset ladder converge far outside the rails, where its
# model overflows, so every cold start has the ladder at the supply, where it sits with preset low.
LADDER_NODESET = ".nodeset" + "".join(f" v(xpll.xcp.{node})={{vdd}}" for node in ("l1", "l2", "tap", "l4", "l5", "lb")) + "\n"


def cold_start(vctrl):
    """PFD reset, ring started and vctrl at its preset. The bias and the filtered rail are left to the
    operating point, so that the start check reads them as solved.

    Both PFD latches are set to their cleared state. With the outputs alone set, a feedback that is
    high at the operating point leaves the fb latch set and dn rises at once.
    """
    return (f".ic v(xpll.vctrl)={vctrl} v(xpll.o1p)={{vdd}} v(xpll.o1n)={{vdd-0.6}}"
            " v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)={vdd} v(xpll.dnb)={vdd}"
            " v(xpll.xpfd.a1)=0 v(xpll.xpfd.l1)={vdd} v(xpll.xpfd.l2)=0"
            " v(xpll.xpfd.m1)=0 v(xpll.xpfd.m2)={vdd}\n"
            + LADDER_NODESET)


def operating_guess(corner, band, vctrl, code):
    """Every node of the top at a first operating point, as .nodeset lines for the loop runs, and the
    names of those nodes.

    From ngspice's zero start the loop's operating point needs true gmin stepping at ss and ff.
    This run may use it. Its point must be the physical one, and the loop runs that start from
    it must then converge without any stepping.
    """
    deck = loop_deck(corner, band, code, [1.0], 40e-12, 1, cold_start(vctrl), guess_run=True)
    corner.run("guess", deck, first=True)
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
    corner.run("first", deck, physical_start=True, first=True)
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


# CALIBRATION ON THE TRANSISTOR DETECTOR

def detector_vote(level, vdd):
    """det at the end of a calibration run as the logic samples it, 1 while the pulse is early. A level
    between the logic thresholds is not a decision."""
    if not np.isfinite(level):
        raise BenchError(f"det reads {level}")
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    raise BenchError(f"det sits at {level:.3f} V, between the logic levels")


def snapshot_level(snapshot, node):
    """Voltage of one node in a snapshot's initial conditions."""
    found = re.findall(rf"^\.ic v\({re.escape(node)}\)=(\S+)$", snapshot, re.M)
    if len(found) != 1:
        raise BenchError(f"the snapshot holds {len(found)} lines for {node}, one expected")
    return float(found[0])


def jitter_window(edges, start, stop, span=RIPPLE_SPAN):
    """clk_out's edges in [start, stop), which must span at least `span`."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 2 or inside[-1] - inside[0] < span:
        reach = inside[-1] - inside[0] if inside.size >= 2 else 0.0
        raise BenchError(f"the jitter window's edges span {reach * 1e9:.3f} ns, {span * 1e9:.0f} needed")
    return inside


# START FROM THE TOP

def ring_window(corner, time, wave, start, stop):
    """Ring frequency from A's falling crossings and mean vctrl, both over [start, stop]."""
    falls = measure.crossings(time, wave["o1p"] - wave["o1n"], 0.0, "fall")
    falls = falls[(falls >= start) & (falls <= stop)]
    if falls.size < 9:
        raise BenchError(f"{falls.size} ring cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    inside = (time >= falls[0]) & (time <= falls[-1])
    return measure.frequency(falls), float(np.mean(wave["vctrl"][inside]))


def start_level(frequency, vctrl, gain):
    """vctrl that brings a ring running at `frequency` at `vctrl` onto the target."""
    if not (np.isfinite(gain) and abs(gain) > 0):
        raise BenchError(f"ring gain {gain:.3g} Hz/V")
    return vctrl + (TARGET - frequency) / gain


def fixture_part(top, vctrl, fixture_vctrl, fixture_frequency, gain):
    """Part between the top's ring and the fixture's at the same vctrl and band, as a share of the
    fixture's frequency, which is carried from its own point by the ring gain."""
    fixture = fixture_frequency + gain * (vctrl - fixture_vctrl)
    return top / fixture - 1


def with_level(snapshot, node, value):
    """Initial conditions of a snapshot with one node set to a new value."""
    line = re.compile(rf"^\.ic v\({re.escape(node)}\)=\S+$", re.M)
    changed, found = line.subn(f".ic v({node})={value:.9g}", snapshot)
    if found != 1:
        raise BenchError(f"the snapshot holds {found} lines for {node}, one expected")
    return changed


def next_edge(edges, period, resumed_at):
    """The edge after the last of `edges`, in the time of a run resumed at `resumed_at`."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise BenchError("no feedback edge before the snapshot")
    return float(edges[-1] + period - resumed_at)


def first_pulse(time, wave, level, name="dn"):
    """Start and width of the first pulse of a PFD output."""
    rises = measure.crossings(time, wave, level, "rise")
    if wave[0] >= level:
        raise BenchError(f"{name} is high at the start, so the PFD was not cleared")
    if rises.size == 0:
        raise BenchError(f"no {name} pulse")
    falls = measure.crossings(time, wave, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError(f"the first {name} pulse does not end")
    return float(rises[0]), float(falls[0] - rises[0])


def pulses(time, wave, level):
    """Rise and width of every whole pulse of a PFD output."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            found.append((float(rise), float(after[0] - rise)))
    return found


def reset_pulse(time, wave, level, skip=1, count=4):
    """Width of the PFD's reset pulse as the top shows it: the median of the narrower of up and dn at
    `count` comparisons after the first `skip`, where both outputs pulse."""
    references = measure.crossings(time, wave["ref_pfd"], level, "rise")
    up, dn = pulses(time, wave["up"], level), pulses(time, wave["dn"], level)
    widths = []
    for edge in references[skip:skip + count]:
        near = [[width for rise, width in side if abs(rise - edge) < TREF / 2] for side in (up, dn)]
        if all(near):
            widths.append(min(near[0][0], near[1][0]))
    if len(widths) < 2:
        raise BenchError(f"{len(widths)} comparisons with both up and dn pulses after the first")
    return float(np.median(widths))


def start_pulse(time, wave, level):
    """First dn pulse, the start error at the PFD inputs and the reset pulse of the same run.

    A clean start lets dn rise on the first feedback edge and fall a reset pulse after the first
    reference edge, so the width less the other two is near zero.
    """
    _, width = first_pulse(time, wave["dn"], level)
    references = measure.crossings(time, wave["ref_pfd"], level, "rise")
    feedback = measure.crossings(time, wave["fb"], level, "rise")
    if references.size == 0 or feedback.size == 0:
        raise BenchError("no reference or feedback edge at the PFD inputs")
    before = feedback[feedback <= references[0]]
    if before.size == 0:
        raise BenchError("the first reference edge comes before any feedback edge, so dn cannot lead")
    return width, float(references[0] - before[0]), reset_pulse(time, wave, level)


def comparison_pulse(time, up, dn, level):
    """Start and end of the first comparison's pulse, whichever of up and dn rises first."""
    start, width = first_pulse(time, np.maximum(up, dn), level, "up or dn")
    return start, start + width


def first_cycle_moves(time, vctrl, start, end):
    """vctrl change over the first reference cycle outside the first comparison's pulse, and during it.

    The cycle starts PULSE_MARGIN before the pulse, so both of its ends are read at the same point of
    the cycle. The pulse's share is read from PULSE_MARGIN before it to PULSE_MARGIN after it. Note
    that vctrl rings by about 0.1 mV for a few ns after the pulse, and the part of that ringing left
    after the read falls outside the pulse.
    """
    before, after = start - PULSE_MARGIN, end + PULSE_MARGIN
    if not (time[0] <= before < after < before + TREF <= time[-1]):
        raise BenchError("the first cycle and its pulse are not inside the run")

    def level(at):
        return float(np.interp(at, time, vctrl))

    during = level(after) - level(before)
    return level(before + TREF) - level(before) - during, during


def drift(offsets):
    """Least-squares slope of offsets a cycle."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 3 or not np.all(np.isfinite(offsets)):
        raise BenchError(f"drift needs three or more finite offsets, has {offsets.size}")
    return float(np.polyfit(np.arange(offsets.size), offsets, 1)[0])


def over_limit(name, value, limit, scale, unit):
    """A sentence naming the figure and its limit when the figure's size is over the limit or the
    figure was not taken, otherwise None."""
    if value is None or not np.isfinite(value):
        return f"{name} was not taken, so its {limit * scale:g} {unit} limit is not met"
    if abs(value) > limit:
        return f"{name} = {value * scale:.4g} is over its {limit * scale:g} {unit} limit"
    return None


def start_failures(excess, move, slope):
    """The start checks that fail, as sentences."""
    found = [over_limit("first_pulse_excess_ps", excess, START_TOLERANCE, 1e12, "ps"),
             over_limit("first_cycle_vctrl_mv", move, FIRST_MOVE, 1e3, "mV"),
             over_limit("acquired_drift_ps", slope, SETTLED_DRIFT, 1e12, "ps a cycle")]
    return [failure for failure in found if failure]


def top_start(corner, band, code, fixture_vctrl, fixture_frequency, gain, pfd, guess, nodes, notes):
    """Initial conditions of the acquisition, with vctrl read from the top, and the first feedback
    edge that follows, in the time of the run that resumes from them.

    The reference follows the fixture's feedback period for a few cycles from the cold start, then
    the top's own period, so the pumps are clocked at nearly zero error while the top's ring is
    timed. vctrl is then moved by the frequency error over the ring gain. Also returns that vctrl
    and the part between the top's ring and the fixture's.
    """
    fb_edge = first_feedback_edge(corner, band, fixture_vctrl, code, guess)
    fixture_period = RATIO / fixture_frequency
    align_edges = fb_edge - pfd + fixture_period * np.arange(ALIGN_CYCLES)
    text = corner.run("align", loop_deck(corner, band, code, align_edges, run_end(align_edges), 0,
                                         cold_start(fixture_vctrl) + guess, snapshot=nodes, name="align"),
                      physical_start=True, first=True)
    time, wave = measure.read_wrdata(corner.folder / "align.dat", WAVES)
    aligned, _ = ring_window(corner, time, wave, align_edges[1], time[-1])
    _, feedback, _ = edges_of(corner, time, wave)
    top_period = RATIO / aligned
    zero_edges = next_edge(feedback, top_period, time[-1]) - pfd + top_period * np.arange(ZERO_CYCLES)
    text = corner.run("zero", loop_deck(corner, band, code, zero_edges, run_end(zero_edges), 0,
                                        read_snapshot(text, nodes), snapshot=nodes, name="zero"), first=True)
    time, wave = measure.read_wrdata(corner.folder / "zero.dat", WAVES)
    top_frequency, top_vctrl = ring_window(corner, time, wave, zero_edges[0], time[-1])
    reference, feedback, _ = edges_of(corner, time, wave)
    zero_offsets = measure.offsets(reference, feedback)
    part = fixture_part(top_frequency, top_vctrl, fixture_vctrl, fixture_frequency, gain)
    start_vctrl = start_level(top_frequency, top_vctrl, gain)
    notes.append(f"top ring {top_frequency / 1e6:.2f} MHz at {top_vctrl * 1e3:.2f} mV with the pumps clocked at "
                 f"{np.max(np.abs(zero_offsets)) * 1e12:.0f} ps error at most, fixture {fixture_frequency / 1e6:.2f} "
                 f"MHz at {fixture_vctrl * 1e3:.2f} mV, start vctrl {start_vctrl * 1e3:.2f} mV")
    start = with_level(read_snapshot(text, nodes), "xpll.vctrl", start_vctrl)
    # the rest of the ring's last feedback period runs at the target frequency once vctrl is moved
    top_period = RATIO / top_frequency
    following = next_edge(feedback, top_period, time[-1]) * TREF / top_period
    return start, start_vctrl, following, part


# REFERENCE PHASE STEP AND TWINS

def step_moves(feedback, twin, start, step, cycles):
    """Feedback moves after a reference phase step in parts of the step, at the `cycles` comparisons
    from the step on: each edge of the run with the step less the same edge of its twin."""
    if step == 0:
        raise BenchError("a step of zero")
    try:
        moved = measure.edge_differences(feedback, twin, start - TREF / 2, count=cycles)
    except measure.MeasureError as failure:
        raise BenchError(f"step: {failure}") from failure
    return moved / step


def wander(reference, feedback, start, stop):
    """Peak-to-peak of a twin's own reference-to-feedback offset over [start, stop)."""
    reference = np.asarray(reference, dtype=float)
    inside = reference[(reference >= start) & (reference < stop)]
    if inside.size < 2:
        raise BenchError(f"{inside.size} reference edges in the twin's window")
    return measure.peak_to_peak(measure.offsets(inside, feedback))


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
    """The model's parameters from its own block runs at the corner, in a folder of its own, and
    their CPU seconds."""
    folder = corner.folder / "model"
    folder.mkdir(exist_ok=True)
    own = Corner()
    own.folder = folder
    # one run at a time, beside the ripple pair and the acquisition's later runs
    params, _ = model.fit_corner(own, workers=1)
    name = model.corner_name()
    parameters = folder / f"model_{name}.svh"
    parameters.write_text(model.parameter_text(params, f"{name} set from the lock bench's transistor block runs "
                                                       f"at {name}, schematic with estimated wire loads"))
    (folder / "cpu.txt").write_text("".join(f"{run} {seconds:.1f}\n" for run, seconds in own.cpu.items()))
    return params, parameters, sum(own.cpu.values())


def model_moves(params, parameters, band, code, vctrl, inject):
    """The model's moves after the same phase step, at the transistors' band, code and start vctrl,
    against its own twin."""
    runs = {}
    for name, step in (("step", PHASE_STEP), ("twin", 0.0)):
        runs[name] = model.model_step(parameters.parent, parameters, params, RATIO, band=band, code=code,
                                      inject=inject, step=step, vctrl=vctrl,
                                      name=f"model_{'on' if inject else 'off'}_{name}")
    _, feedback, start = runs["step"]
    _, twin, _ = runs["twin"]
    return step_moves(feedback, twin, start, PHASE_STEP, STEP_AFTER)


# MAIN

def edges_of(corner, time, wave):
    half = corner.vdd / 2
    return (measure.crossings(time, wave["ref_pfd"], half, "rise"), measure.crossings(time, wave["fb"], half, "rise"),
            measure.crossings(time, wave["clk"], half, "rise"))


def minutes(corner, names):
    """CPU minutes of the runs named, or whose names start with a name that ends in '*'."""
    def counted(run):
        return any(run == name or (name.endswith("*") and run.startswith(name[:-1])) for name in names)
    return sum(seconds for run, seconds in corner.cpu.items() if counted(run)) / 60


def run_bench(corner, notes, failures):
    """Every run and figure of the bench. Gates that fail are added to `failures` and the figures
    after them are still taken."""

    def take(name, measurement, scale=1e12, digits=2):
        """Print a figure, or leave it out with a note, so that its row reads as not measured."""
        try:
            value = measurement()
        except (measure.MeasureError, BenchError) as failure:
            notes.append(f"{name} not taken: {failure}")
            return None
        print(f"{name} = {value * scale:.{digits}f}")
        return value

    def gate(name, value, limit, scale, unit):
        failure = over_limit(name, value, limit, scale, unit)
        if failure:
            failures.append(failure)

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    fitter = ThreadPoolExecutor(max_workers=1)
    readers = ThreadPoolExecutor(max_workers=len(injcal.SCAN_CODES))  # the scan in one go

    # BLOCK RUNS
    level = preset_level(corner)
    band, fixture_vctrl, fixture_frequency, gain, at_preset = choose_band(corner, level, pool)
    paths = pool.submit(feedback_path, corner, band, fixture_vctrl)
    probes, centre, pfd = injection_path(corner, band, fixture_vctrl)
    path, period = paths.result()
    code, _ = choose_code(path, period, probes, centre, pfd)
    notes.append(f"preset {level:.3f} V, band {band}, fixture vctrl {fixture_vctrl:.4f} V at "
                 f"{fixture_frequency / 1e6:.2f} MHz, ring gain {gain / 1e9:.3f} GHz/V, acquisition code {code}, "
                 f"ring period {period * 1e12:.1f} ps")
    notes.append("band frequencies at preset (MHz): "
                 + " ".join(f"{at_preset[(b, level)] / 1e6:.0f}" for b in range(8)))
    print(f"band = {band}")

    # START FROM THE TOP
    guess, nodes = operating_guess(corner, band, fixture_vctrl, code)
    start, start_vctrl, first_feedback, part = top_start(corner, band, code, fixture_vctrl, fixture_frequency, gain,
                                                         pfd, guess, nodes, notes)
    print(f"top_fixture_pct = {part * 100:.3f}")
    print(f"start_vctrl_mv = {start_vctrl * 1e3:.2f}")
    gate("top_fixture_pct", part, FIXTURE_SHARE, 100, "%")

    # ACQUISITION, INJECTION OFF
    edges = first_feedback - pfd + PHASE_ERROR + TREF * np.arange(int(np.ceil(ACQUIRE / TREF)))
    text = corner.run("acquire", loop_deck(corner, band, code, edges, run_end(edges), 0, start, snapshot=nodes,
                                           name="acquire"), first=True)
    time, wave = measure.read_wrdata(corner.folder / "acquire.dat", WAVES)
    reference, feedback, _ = edges_of(corner, time, wave)
    print(f"start_offset_ps = {measure.offsets(reference[:1], feedback)[0] * 1e12:.1f}")
    half = corner.vdd / 2
    try:
        width, error, reset = start_pulse(time, wave, half)
        excess = width - error - reset
        for name, value in (("first_dn_pulse", width), ("start_error", error), ("reset_pulse", reset),
                            ("first_pulse_excess", excess)):
            print(f"{name}_ps = {value * 1e12:.1f}")
    except (BenchError, measure.MeasureError) as failure:
        excess = None
        notes.append(f"first_pulse_excess_ps not taken: {failure}")
    try:
        move, during = first_cycle_moves(time, wave["vctrl"], *comparison_pulse(time, wave["up"], wave["dn"], half))
        print(f"first_cycle_vctrl_mv = {move * 1e3:.4f}")
        print(f"first_pulse_vctrl_mv = {during * 1e3:.4f}")
    except BenchError as failure:
        move = None
        notes.append(f"first_cycle_vctrl_mv not taken: {failure}")
    history = list(measure.offsets(reference, feedback))
    slope = drift(history[-SETTLED_CYCLES:])
    acquire_time = run_end(edges)
    acquired = read_snapshot(text, nodes)
    acquire_code = code

    # CALIBRATION AND INJECTION
    # The control logic's scan, pick and bisection, one detector decision a code. Each decision is a
    # run of CAL_HOLD cycles at its code from the end of the first acquisition run, with det read
    # at the run's end, where the last pulse is over. A drift of a few tenths of a ps a cycle left
    # there moves the ring by about a ps over a read, well inside a code step. The scan codes run side
    # by side. This chain sets the bench's run time, so the model fit and the acquisition's later
    # runs, which only the step with injection off needs, wait until the ripple pair has started.
    hold_edges = resumed_edges(CAL_HOLD)
    reads = {}

    def submit_read(cal_code):
        if cal_code not in reads:
            name = f"cal_{cal_code}"
            deck = loop_deck(corner, band, cal_code, hold_edges, run_end(hold_edges), 0, acquired, snapshot=nodes,
                             name=name)
            reads[cal_code] = readers.submit(corner.run, name, deck, first=True)
        return reads[cal_code]

    def read(cal_code):
        submit_read(cal_code).result()
        _, read_wave = measure.read_wrdata(corner.folder / f"cal_{cal_code}.dat", WAVES)
        return detector_vote(read_wave["det"][-1], corner.vdd)

    def ripple_run(name, ripple, start):
        """The jitter window from the snapshot, at the jitter step with the ripple and at TWIN_STEP
        without it."""
        window_edges = resumed_edges(RIPPLE_CYCLES)
        return corner.run(name, loop_deck(corner, band, calibrated, window_edges, run_end(window_edges), 1, start,
                                          ripple=ripple, name=name, step=JITTER_STEP if ripple else TWIN_STEP),
                          first=ripple)

    # The pair pulls the ring onto the pulse at once, and pump 1 then takes microseconds to walk away
    # the offset that this leaves at the PFD, because the ring's phase follows the pulse. Runs follow
    # from the snapshot until that tail drifts by less than the twin may wander over the jitter
    # window, INJECT_RUNS at most, and the ripple pair starts from the last snapshot. The twin
    # without ripple gives the lock window at its end.
    def calibrate_and_inject():
        nonlocal calibrated
        for scan_code in injcal.SCAN_CODES:
            submit_read(scan_code)
        try:
            calibrated, votes = injcal.calibrate(read)
        finally:
            for future in reads.values():
                future.exception()
        notes.append("calibration votes (code: det) " + ", ".join(f"{code}: {bit}" for code, bit in votes))
        print(f"delay_code = {calibrated}")
        locked = read_snapshot(reads[calibrated].result(), nodes)
        settled_drift = TWIN_WANDER / RIPPLE_CYCLES
        offsets, names = [], [f"cal_{calibrated}"]
        for run in range(INJECT_RUNS):
            name = f"inject_{run}"
            inject_edges = resumed_edges(INJECT_FIRST if run == 0 else INJECT_MORE)
            text = corner.run(name, loop_deck(corner, band, calibrated, inject_edges, run_end(inject_edges), 1,
                                              locked, snapshot=nodes, name=name, step=INJECT_STEP), first=True)
            names.append(name)
            locked = read_snapshot(text, nodes)
            time, wave = measure.read_wrdata(corner.folder / f"{name}.dat", WAVES)
            reference, feedback, _ = edges_of(corner, time, wave)
            offsets += list(measure.offsets(reference, feedback))
            inject_drift = drift(offsets[-INJECT_SETTLED:]) if len(offsets) >= INJECT_SETTLED else np.inf
            settled = abs(inject_drift) <= settled_drift
            if settled:
                break
        print(f"inject_us = {len(offsets) * TREF * 1e6:.3f}")
        print(f"inject_drift_ps = {inject_drift * 1e12:.4f}")
        if not settled:
            notes.append(f"the tail after injection-on still drifted more than {settled_drift * 1e12:.3f} ps a "
                         f"cycle when the ripple pair started, so the loop was not in steady lock")
        runs["ripple"] = pool.submit(ripple_run, "ripple", True, locked)
        runs["twin_ripple"] = pool.submit(ripple_run, "twin_ripple", False, locked)
        return locked, settled, names + ["twin_ripple"]

    calibrated = None
    runs = {}
    locked, ripple_settled, names = calibrate_and_inject()
    (corner.folder / "lock_chain.txt").write_text("\n".join(["align", "zero", "acquire"] + names) + "\n")
    fitted = fitter.submit(fit_model, corner)

    # THE STEP WITH INJECTION ON, FROM THE INJECTION'S END
    step_edges = resumed_edges(STEP_BEFORE + STEP_AFTER, STEP_BEFORE, PHASE_STEP)
    twin_edges = resumed_edges(STEP_BEFORE + STEP_AFTER)
    if FULL:
        for name, edges_now in (("step_on", step_edges), ("twin_on", twin_edges)):
            runs[name] = pool.submit(corner.run, name, loop_deck(corner, band, calibrated, edges_now,
                                                                 run_end(step_edges), 1, locked, name=name,
                                                                 step=INJECT_STEP))

    # REST OF THE ACQUISITION
    # The loop's tail is slow. Runs of ACQUIRE_MORE follow from the snapshot until the drift is
    # small enough for a twin of the step runs to stay inside TWIN_WANDER, up to ACQUIRE_LIMIT in
    # all. That is well below SETTLED_DRIFT, which alone fails the start.
    more = 0
    target = TWIN_WANDER / (STEP_BEFORE + STEP_AFTER)
    while abs(slope) > target and acquire_time + ACQUIRE_MORE <= ACQUIRE_LIMIT + TREF / 2:
        more += 1
        edges = resumed_edges(int(round(ACQUIRE_MORE / TREF)))
        text = corner.run(f"acquire_{more}", loop_deck(corner, band, acquire_code, edges, run_end(edges), 0,
                                                       read_snapshot(text, nodes), snapshot=nodes,
                                                       name=f"acquire_{more}"))
        time, wave = measure.read_wrdata(corner.folder / f"acquire_{more}.dat", WAVES)
        reference, feedback, _ = edges_of(corner, time, wave)
        history += list(measure.offsets(reference, feedback))
        slope = drift(history[-SETTLED_CYCLES:])
        acquire_time += run_end(edges)
    print(f"acquire_us = {acquire_time * 1e6:.3f}")
    print(f"acquired_offset_ps = {np.max(np.abs(history[-SETTLED_CYCLES:])) * 1e12:.2f}")
    print(f"acquired_drift_ps = {slope * 1e12:.3f}")
    failures += start_failures(excess, move, slope)
    unlocked = read_snapshot(text, nodes)
    # the loop settle would step the band here, which this bench does not follow
    trips = [node for node in ("vlow", "vhigh") if snapshot_level(unlocked, node) > half]
    print(f"monitor_trips = {len(trips)}")
    if trips:
        notes.append(f"{' and '.join(trips)} set at the acquisition's end, where the logic would step the band")

    # THE STEP WITH INJECTION OFF
    # It keeps the acquisition's code. The delay line and pulse generator load vbn and vbp at the
    # pulse, so a new code kicks the ring even with the pair off.
    for name, edges_now in (("step_off", step_edges), ("twin_off", twin_edges)):
        runs[name] = pool.submit(corner.run, name, loop_deck(corner, band, acquire_code, edges_now,
                                                             run_end(step_edges), 0, unlocked, name=name))

    # LOCK WINDOW, AT THE TWIN'S END
    runs["twin_ripple"].result()
    time, wave = measure.read_wrdata(corner.folder / "twin_ripple.dat", WAVES)
    reference, feedback, output = edges_of(corner, time, wave)
    window = reference[-17:]
    print(f"output_cycles = {measure.count_between(output, window[0], window[-1])}")
    take("lock_error_ps", lambda: measure.lock_error(reference, feedback, output, RATIO))
    take("power_mw", lambda: measure.locked_power(time, wave["v"], -wave["i"], reference, feedback, output, RATIO,
                                                  LOCK_LIMIT), scale=1e3, digits=3)
    for name in ("ripple", "twin_ripple"):
        runs[name].result()
    ripple_figures(corner, take, ripple_settled, time[-1], (reference, feedback, output))
    params, parameters, model_cpu = fitted.result()
    for run in runs.values():
        run.result()
    step_figures(corner, take, gate, params, parameters, band, calibrated, acquire_code, start_vctrl, step_edges)
    if not FULL:
        notes.append("step with injection on left out: LOBRIN_LOCK_FULL is not 1")
    cpu_figures(corner, more, model_cpu)
    pool.shutdown()
    fitter.shutdown()
    readers.shutdown()


def ripple_figures(corner, take, settled, twin_end, twin_edges):
    """Jitter of clk_out with the ripple on, and without it where the twin ran at the jitter step.
    The twin's run end and its reference, feedback and output edges come from the lock window.

    The twin without ripple is not subtracted. It shows whether the loop is in steady lock over the
    window, and where the tail after injection-on had not settled or the twin wanders, the ripple row
    is left unmeasured, so it fails, while the TIE read over the window is still printed.
    """
    time, wave = measure.read_wrdata(corner.folder / "ripple.dat", WAVES)
    start, end = RESUME, min(time[-1], twin_end)
    _, _, ripple_output = edges_of(corner, time, wave)
    reference, feedback, twin_output = twin_edges
    ripple = take("ripple_tie_pp_ps", lambda: measure.peak_to_peak(
        measure.tie_detrended(jitter_window(ripple_output, start, end), TOUT)))
    if TWIN_STEP == JITTER_STEP:
        take("quiet_jitter_pp_ps", lambda: measure.peak_to_peak(
            measure.tie_detrended(jitter_window(twin_output, start, end), TOUT)))
        take("ripple_twin_difference_pp_ps", lambda: measure.peak_to_peak(
            measure.edge_differences(ripple_output, twin_output, start, stop=end - TOUT / 2)))
    twin_wander = take("twin_ripple_wander_ps", lambda: wander(reference, feedback, start, end))

    def steady_ripple():
        if not settled:
            raise BenchError("the tail after injection-on had not settled")
        wandered = over_limit("twin_ripple_wander_ps", twin_wander, TWIN_WANDER, 1e12, "ps")
        if wandered:
            raise BenchError(wandered)
        if ripple is None:
            raise BenchError("no TIE with the ripple on")
        return ripple

    take("ripple_jitter_pp_ps", steady_ripple)


def step_figures(corner, take, gate, params, parameters, band, code, acquire_code, start_vctrl, step_edges):
    """The model's agreement on each phase step, as a difference from its twin."""
    wanders = {}

    # MODEL AGAINST TRANSISTORS
    errors = []
    start_at = step_edges[STEP_BEFORE]
    steps = [(False, "off", acquire_code)] + ([(True, "on", code)] if FULL else [])
    for inject, name, step_code in steps:
        time, wave = measure.read_wrdata(corner.folder / f"step_{name}.dat", WAVES)
        _, feedback, _ = edges_of(corner, time, wave)
        time, wave = measure.read_wrdata(corner.folder / f"twin_{name}.dat", WAVES)
        twin_reference, twin, _ = edges_of(corner, time, wave)
        wanders[f"twin_{name}"] = take(f"twin_{name}_wander_ps",
                                       lambda: wander(twin_reference, twin, start_at, time[-1]))

        def compare():
            moved = step_moves(feedback, twin, start_at, PHASE_STEP, STEP_AFTER)
            expected = model_moves(params, parameters, band, step_code, start_vctrl, inject)
            np.savetxt(corner.folder / f"step_{name}_moves.txt", np.column_stack([moved, expected]),
                       header="transistors model")
            return model_error(moved, expected)

        errors.append(take(f"model_error_step_{name}_pct", compare, scale=1, digits=3))
    if None not in errors:
        print(f"model_error_pct = {max(errors):.3g}")
    for name, value in wanders.items():
        gate(f"{name}_wander_ps", value, TWIN_WANDER, 1e12, "ps")


def cpu_figures(corner, more, model_cpu):
    stages = {
        "blocks": ["preset", "ring_*", "path", "inject_path"],
        "start": ["guess", "first", "align", "zero"],
        "acquire": ["acquire"] + [f"acquire_{k}" for k in range(1, more + 1)],
        "calibrate": ["cal_*"],
        "inject": [f"inject_{k}" for k in range(INJECT_RUNS)],
        "step_off": ["step_off", "twin_off"],
        "ripple": ["ripple", "twin_ripple"],
        "step_on": ["step_on", "twin_on"],
    }
    for stage, names in stages.items():
        spent = minutes(corner, names)
        if spent > 0:
            print(f"cpu_{stage}_min = {spent:.2f}")
    print(f"cpu_model_min = {model_cpu / 60:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def main():
    corner = Corner()
    notes, failures = [], []
    try:
        run_bench(corner, notes, failures)
    except (BenchError, measure.MeasureError) as failure:
        failures.append(f"the bench stopped: {failure}")
    finally:
        (corner.folder / "lock_notes.txt").write_text("\n".join(notes) + "\n")
    if failures:
        raise BenchError("; ".join(failures))
    return 0


if __name__ == "__main__":
    # the model bench imports this file as lock, and must find the same classes
    sys.modules.setdefault("lock", sys.modules["__main__"])
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as failure:
        print(f"lock bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
