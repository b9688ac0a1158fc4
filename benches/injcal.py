#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
from corner import BenchError, Corner, logic  # noqa: E402

TARGET = 1e9
RATIO = 8
SCAN_CODES = (0, 32, 64, 96, 128, 160, 192, 224, 255)
CODE_LOW = 8
CODE_HIGH = 247
BISECT_STEPS = 5
HOLD = 6                         # reference cycles at each code, the delay settles within five
READ_BEFORE = 1e-9               # det is read and the code changes this long before a reference edge
RING_RUN = 24e-9
RING_SETTLE = 8e-9
FREQUENCY_TOLERANCE = 2e-3
SECANT_STEP = 0.1                # V, second point of the vctrl search
SECANT_TRIES = 4
VCTRL_REACH = 0.4                # V either side of the preset
FIRST_EDGE = 6e-9                # earliest reference edge, after the ring's start
LEAD_CYCLES = 3                  # reference cycles before the scan, for the hold loop to pull in
INJECT_CYCLES = 12               # reference cycles with the pair on after calibration
SETTLED_PULSES = 3
SETTLED_SPREAD = 2e-12           # largest spread of the settled pulse positions


# an error line may follow the prompt in ngspice's pipe mode
ERROR_PATTERN = re.compile(r"^(ngspice \d+ -> )?\s*(error|fatal)|timestep too small|simulation\(s\) aborted",
                           re.I | re.M)


class CalibrationFailed(BenchError):
    """No 1-to-0 change in the scan leads to a code inside the limits, as cal_fail in the logic."""


# CALIBRATION AS THE CONTROL LOGIC RUNS IT

def first_change(bits, start):
    """First scan index from start on whose vote is 1 while the next one's is 0, or None."""
    for index in range(start, len(SCAN_CODES) - 1):
        if bits[index] and not bits[index + 1]:
            return index
    return None


def calibrate(read):
    """Code that CAL_SCAN, CAL_PICK and CAL_BISECT leave, with the visited (code, vote) pairs.

    read(code) applies the code and returns the detector's vote there (1 while the pulse is early).
    """
    votes = []

    def vote(code):
        bit = read(code)
        if bit not in (0, 1):
            raise BenchError(f"the detector vote at code {code} reads {bit}")
        bit = int(bit)
        votes.append((code, bit))
        return bit

    bits = [vote(code) for code in SCAN_CODES]
    start = 0
    while True:
        candidate = first_change(bits, start)
        if candidate is None:
            scan = "".join(str(bit) for bit in bits)
            raise CalibrationFailed(f"cal_fail: no usable 1-to-0 change in the scan votes {scan}")
        low, high = SCAN_CODES[candidate], SCAN_CODES[candidate + 1]
        for _ in range(BISECT_STEPS):
            middle = (low + high) >> 1
            if vote(middle):
                low = middle
            else:
                high = middle
        if low >= CODE_LOW and high <= CODE_HIGH:
            return low, votes
        start = candidate + 1


def timing_error(calibrated, zero, period):
    """Calibrated pulse position less the zero-push position, both in ring cycles, in seconds.

    Positive when the calibrated pulse comes later than the zero.
    """
    if not (math.isfinite(calibrated) and math.isfinite(zero) and period > 0):
        raise BenchError(f"cannot take the timing error of {calibrated} against {zero} cycles")
    return float(measure.wrap(calibrated - zero, 1.0) * period)


def settled_position(positions, count=SETTLED_PULSES, spread=SETTLED_SPREAD, period=1e-9):
    """Mean of the last count pulse positions (cycles), which must agree within spread."""
    positions = np.asarray(positions, dtype=float)
    if positions.size < count:
        raise BenchError(f"{positions.size} injected pulses read, {count} needed")
    last = positions[-count:]
    centre = last[0]
    unwrapped = centre + measure.wrap(last - centre, 1.0)
    if np.ptp(unwrapped) * period > spread or not np.all(np.isfinite(unwrapped)):
        raise BenchError(f"the injected pulse has not settled: last positions spread "
                         f"{np.ptp(unwrapped) * period * 1e12:.2f} ps, {spread * 1e12:.1f} allowed")
    return float(measure.wrap(np.mean(unwrapped), 1.0))


def hold_wander(falls, grid, period, start, stop):
    """Peak-to-peak offset of the ring's falls between start and stop from the hold loop's grid,
    the falls at grid plus whole periods."""
    falls = np.asarray(falls, dtype=float)
    inside = falls[(falls >= start) & (falls <= stop)]
    if inside.size < 2:
        raise BenchError("the calibration run has no ring falls to check the hold against")
    offsets = measure.wrap(inside - grid, period)
    return float(np.ptp(offsets[0] + measure.wrap(offsets - offsets[0], period)))


# TOP AS CALIBRATION SEES IT

# The loop that holds the ring to the reference, as an ideal mixer against a sine on the ring's own
# period, a 1 ns filter and a proportional and integral path into vctrl. Ring late gives a positive
# mixer output, which lowers vctrl and speeds the ring. With A's swing near 0.5 V the mixer gives
# about 0.8 V a cycle, and the gains set the crossover near 20 MHz with the zero a quarter of that. The
# pulse generator and the delay line move the ring by about 1.5 ps a cycle as the codes change, and
# without a loop the ring wandered by 380 ps against the reference over a calibration.
HOLD_LOOP = ("Vset vset 0 0.9\nVhold hold 0 0\nVlo lo 0 sin(0 1 1g 0 0 0)\n"
             "Bmix mix 0 v = (v(o1p) - v(o1n)) * v(lo)\nRmix mix mixf 1k\nCmix mixf 0 1p\n"
             "Gint 0 int mixf 0 2.3e-6\nCint int 0 1p\nRint int 0 1g\n"
             "Bvctrl vctrl 0 v = v(vset) - v(hold) * (0.073 * v(mixf) + v(int))\n.ic v(int)=0\n")


def netlist(corner):
    """Ring, bias, pair, buffers, divider, detector, rail, reference buffer, delay line and pulse
    generator as in lobrin_pll, with vctrl from the hold loop.

    The netlist text is the same for every analysis of a sample, and all of them run in one ngspice
    process, so each device keeps one mismatch draw throughout.
    """
    return (model.supply_and_controls(0, RATIO) + HOLD_LOOP + model.RING + model.top_loads(model.PAIR_ON)
            + "Xrail vdd 0 vdd_inj lobrin_rail\n"
            + "Vref ref_src 0 pulse(0 {vdd} 6n 60p 60p 3.94n 8n)\nRref ref_src ref 50\n"
            + "Xrefbuf vdd_inj 0 ref ref_pfd ref_dly lobrin_refbuf\n"
            + "Xdly vdd_inj 0 ref_dly dly_out vbn dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 pd lobrin_dly\n"
            + "Xpgen vdd vdd_inj 0 dly_out pulse pulseb vbn vbp band0 band1 band2 pd lobrin_pgen\n"
            + "Cw_ref_pfd ref_pfd 0 13f $ wire and PFD input, estimate\nCw_ref_dly ref_dly 0 10f $ wire, estimate\n"
            + "Cw_pulse pulse 0 8f $ wire, estimate\nCw_pulseb pulseb 0 8f $ wire, estimate\n"
            + "".join(logic(f"dly{bit}", 0) for bit in range(8))
            + model.RING_START + ".nodeset v(xpgen.vbf)=0.7\n.options klu\n"
            + ".save v(o1p) v(o1n) v(pulse) v(det) v(ref) v(ref_pfd) v(fb) v(int)\n")


def code_lines(code, vdd):
    return [f"alter vdly{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(8)]


def band_lines(band, vdd):
    return [f"alter vband{bit} dc={vdd * ((band >> bit) & 1)}" for bit in range(3)]


def reference_line(delay, period, vdd):
    return f"alter @vref[pulse] = [ 0 {vdd} {delay:.6e} 60e-12 60e-12 {period / 2 - 60e-12:.6e} {period:.6e} ]"


class Session:
    """One interactive ngspice process on the sample's netlist, driven a command block at a time."""

    def __init__(self, corner, name):
        self.corner, self.name = corner, name
        self.log = corner.folder / f"{name}.log"
        path = corner.folder / f"{name}.sp"
        path.write_text(corner.preamble("injection calibration") + netlist(corner) + ".end\n")
        # stdbuf keeps ngspice's output line-buffered on the pipe, so each block's marker arrives
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(path)], cwd=corner.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.blocks = 0
        self.text = []
        self.closed = False
        # A failed operating point falls back to a transient, which by default runs 10 us with the
        # ring oscillating. One mismatch sample at ff needs it, and 20 ns settle the bias.
        self.send(["set num_threads=1", "option method=trap", "optran 1 1 1 20p 20n 0"])

    def send(self, lines):
        self.blocks += 1
        marker = f"@@block{self.blocks}"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close(failed=True)
            raise BenchError(f"{self.name}: ngspice stopped, see {self.log}") from None
        block = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.text += block
                self.close(failed=True)
                raise BenchError(f"{self.name}: ngspice ended before block {self.blocks}, see {self.log}")
            if line.strip() == marker:
                break
            block.append(line)
        self.text += block
        text = "".join(block)
        bad = ERROR_PATTERN.search(text)
        if bad:
            self.close(failed=True)
            raise BenchError(f"{self.name}: ngspice failed ({bad.group(0).strip()}), see {self.log}")
        return text

    def value(self, vector):
        text = self.send(["let last = length(time) - 1", f"print {vector}[last]"])
        found = re.findall(rf"^{re.escape(vector)}\[last\]\s*=\s*(\S+)", text, re.M)
        if not found:
            self.close(failed=True)
            raise BenchError(f"{self.name}: {vector} was not printed, see {self.log}")
        return float(found[-1])

    def close(self, failed=False):
        if self.closed:
            return
        self.closed = True
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.text.append(self.process.stdout.read())
        _, status, usage = os.wait4(self.process.pid, 0)
        self.corner.cpu[self.name] = self.corner.cpu.get(self.name, 0.0) + usage.ru_utime + usage.ru_stime
        self.log.write_text("".join(self.text))
        code = os.waitstatus_to_exitcode(status)
        if code != 0 and not failed:
            raise BenchError(f"{self.name}: ngspice exit {code}, see {self.log}")


# BAND AND VCTRL

def preset_level(corner):
    """vctrl that the pump's preset switch holds, as the band search sees it.

    The idle preset ladder also solves at a false point with its taps far from the supply, where
    one mismatch sample at ss put the level at -0.22 V, so its nodes start at the supply. Gmin
    stepping overflowed the kit's poly resistor model in one sample at ff, so a failed first
    solution goes to source stepping.
    """
    ladder = " ".join(f"v(xcp.{node})={{vdd}}" for node in ("l1", "l2", "tap", "l4", "l5", "lb"))
    body = ("Vdd vdd 0 {vdd}\n" + logic("pd", 0) + logic("preset", 1) + logic("up", 0) + logic("upb", 1)
            + logic("dn", 0) + logic("dnb", 1) + "".join(logic(f"band{bit}", bit == 2) for bit in range(3))
            + logic("div0", 0) + logic("div1", 1)
            + "Xcp vdd 0 up upb dn dnb vctrl vbp vbn rep band0 band1 band2 div0 div1 preset pd lobrin_cp\n"
            + "Xlf vdd vctrl lobrin_lf\nXbias vdd 0 vctrl vbn vbp rep pd lobrin_bias\n"
            + f".nodeset {ladder}\n.options gminsteps=0\n")
    text = model.run_deck(corner, "preset", "preset level", body,
                          "op\nlet level = v(vctrl)\necho \"preset_level = $&level\"", "v(vctrl)", klu=False)
    level = model.number(text, "preset_level", "preset")
    if not 0.2 < level < corner.vdd - 0.2:
        raise BenchError(f"preset level {level:.4f} V is not a working point")
    return level


def ring_point(session, band, vctrl, name):
    """Ring frequency, the ring's falls, the divider's rises and the reference buffer's delay."""
    corner = session.corner
    session.send(band_lines(band, corner.vdd)
                 + [f"alter vset dc={vctrl:.5f}", reference_line(FIRST_EDGE, 8e-9, corner.vdd),
                    model.transient(RING_RUN), "let a = v(o1p) - v(o1n)",
                    f"wrdata {name}.dat a v(fb) v(ref) v(ref_pfd)", "destroy all"])
    time_s, wave = model.columns(corner, name, f"{name}.dat", ["a", "fb", "ref", "ref_pfd"], RING_RUN)
    falls = measure.crossings(time_s, wave["a"], 0.0, "fall")
    falls = falls[falls > RING_SETTLE]
    frequency = float(measure.frequency(falls)) if falls.size >= 9 else 0.0
    return frequency, falls, time_s, wave


def choose_ring(session, level):
    """Band as the search picks it at the preset level, then vctrl for 1 GHz by secant steps.

    The successive approximation keeps a band bit while the preset frequency is not above the
    target, and the band above it is taken instead when its preset frequency lies nearer.
    """
    checked = {}

    def at_preset(band):
        if band not in checked:
            checked[band] = ring_point(session, band, level, f"ring_band{band}")[0]
        return checked[band]

    band = 0
    for bit in (2, 1, 0):
        if at_preset(band | (1 << bit)) <= TARGET:
            band |= 1 << bit
    if band < 7 and abs(at_preset(band + 1) - TARGET) < abs(at_preset(band) - TARGET):
        band += 1
    low, f_low = level, at_preset(band)
    if not f_low > 0:
        raise BenchError(f"band {band} does not run at the preset level {level:.4f} V")
    high = level + (SECANT_STEP if f_low > TARGET else -SECANT_STEP)
    point = ring_point(session, band, high, "ring_side")
    f_high = point[0]
    for step in range(SECANT_TRIES):
        if not (f_high > 0 and f_high != f_low):
            raise BenchError(f"band {band}: no ring gain between {low:.4f} and {high:.4f} V")
        vctrl = high + (TARGET - f_high) * (high - low) / (f_high - f_low)
        if abs(vctrl - level) > VCTRL_REACH:
            raise BenchError(f"band {band} needs vctrl {vctrl:.4f} V for 1 GHz, over {VCTRL_REACH} V from the preset")
        point = ring_point(session, band, vctrl, f"ring_step{step}")
        low, f_low, high, f_high = high, f_high, vctrl, point[0]
        if abs(f_high - TARGET) < FREQUENCY_TOLERANCE * TARGET:
            return band, vctrl, point
    raise BenchError(f"band {band}: vctrl not found for 1 GHz in {SECANT_TRIES} steps, last {f_high / 1e6:.2f} MHz")


def loop_phase(time_s, wave, falls, vdd, period):
    """Reference edge delay that puts ref_pfd on the divider's rising edge, as the loop holds it, and
    the phase in degrees of the hold loop's sine, which is zero on the ring's falls.

    The ring starts alike in every run, so the ring run gives the places of its edges.
    """
    feedback = measure.crossings(time_s, wave["fb"], vdd / 2, "rise")
    feedback = feedback[feedback > RING_SETTLE]
    reference = measure.crossings(time_s, wave["ref"], vdd / 2, "rise")
    buffered = measure.crossings(time_s, wave["ref_pfd"], vdd / 2, "rise")
    if feedback.size == 0 or reference.size == 0 or buffered.size < reference.size or falls.size == 0:
        raise BenchError("the ring run shows no divider, ring or reference buffer edge")
    buffer_delay = float(np.median(buffered[:reference.size] - reference))
    if not 0 < buffer_delay < 2e-9:
        raise BenchError(f"the reference buffer delay reads {buffer_delay * 1e12:.1f} ps")
    delay = FIRST_EDGE + (feedback[0] - buffer_delay - FIRST_EDGE) % (RATIO * period)
    phase = (90 - 360 * falls[0] / period) % 360
    return float(delay), float(phase), buffer_delay


def sine_line(period, phase):
    return f"alter @vlo[sin] = [ 0 1 {1 / period:.9e} 0 0 {phase:.6f} ]"


# CALIBRATION RUN

def calibration_run(session, band, vctrl, period, delay, phase):
    """Scan and bisection on the running top with the pair off, then the pair on at the chosen code.

    The reference runs on exactly eight of the ring's periods, and the hold loop keeps the ring on
    it as the PLL would. Where the operating point needs the transient fall-back the ring starts at
    another phase, which the loop pulls in during the lead cycles. Each code is held HOLD reference
    cycles and det is read once, before the next reference edge. The transistor runs are
    deterministic, so that one decision stands for the logic's vote over 15 samples at the code.
    """
    corner = session.corner
    tref = RATIO * period
    longest = len(SCAN_CODES) + (len(SCAN_CODES) - 1) * BISECT_STEPS
    state = {"code": SCAN_CODES[0], "cycle": LEAD_CYCLES, "running": False}
    steps = []
    session.send(band_lines(band, corner.vdd) + code_lines(SCAN_CODES[0], corner.vdd)
                 + [f"alter vset dc={vctrl:.5f}", "alter vhold dc=1", "alter vinj_en dc=0", sine_line(period, phase),
                    reference_line(delay, tref, corner.vdd)])

    def read(code):
        lines = [] if code == state["code"] else code_lines(code, corner.vdd)
        state["code"] = code
        steps.append((code, state["cycle"]))
        state["cycle"] += HOLD
        lines += ["delete all", f"stop when time > {delay + state['cycle'] * tref - READ_BEFORE:.6e}"]
        if state["running"]:
            lines.append("resume")
        else:
            # long enough for every candidate of the scan, the run stops early
            lines.append(model.transient(delay + (LEAD_CYCLES + longest * HOLD + INJECT_CYCLES + 1) * tref))
            state["running"] = True
        session.send(lines)
        return session.value("v(det)") > corner.vdd / 2

    code, votes = calibrate(read)
    inject_at = state["cycle"]
    stop = delay + (inject_at + INJECT_CYCLES) * tref - READ_BEFORE
    # The pair goes on at the calibrated code with the hold loop opened at its integrator's level, so
    # the ring settles where the pulse no longer moves it. The proportional path carries the mixer's
    # 2 GHz ripple, which left in moved the free ring by 3 ps a cycle at tt.
    held = vctrl - session.value("v(int)")
    session.send(code_lines(code, corner.vdd) + [f"alter vset dc={held:.6f}", "alter vhold dc=0",
                                                 f"alter vinj_en dc={corner.vdd}", "delete all",
                                                 f"stop when time > {stop:.6e}", "resume",
                                                 "let a = v(o1p) - v(o1n)",
                                                 "wrdata calibration.dat a v(pulse) v(det) v(ref)"])
    time_s, wave = model.columns(corner, "calibration", "calibration.dat", ["a", "pulse", "det", "ref"], stop)
    return code, votes, steps, inject_at, time_s, wave, held


def read_run(time_s, wave, vdd, steps, votes, inject_at, delay, tref):
    """Pulse positions of the calibration run, checked against the votes read while it ran."""
    try:
        rows = model.det_points(time_s, wave["a"], wave["pulse"], wave["det"], vdd / 2)
    except BenchError as failure:
        raise BenchError(f"calibration: {failure}") from failure
    rises = measure.crossings(time_s, wave["ref"], vdd / 2, "rise")
    if rows.shape[0] != rises.size:
        raise BenchError(f"calibration: {rows.shape[0]} pulses for {rises.size} reference edges")
    cycles = np.round((rows[:, 2] - delay) / tref).astype(int)
    if np.any(np.diff(cycles) != 1) or cycles[0] != 0:
        raise BenchError("calibration: the pulses do not follow the reference edges one to one")
    read = {}
    for (code, first), (_, bit) in zip(steps, votes):
        last = first + HOLD - 1
        if rows[last, 1] != bit:
            raise BenchError(f"calibration: det read {bit} live at code {code} but {int(rows[last, 1])} from the run")
        read[code] = (float(rows[last, 0]), float(rows[last, 2] - rises[last]))
    return rows, read, rows[inject_at:, 0]


def main():
    corner = Corner()
    level = preset_level(corner)
    session = Session(corner, "injcal")
    try:
        band, vctrl, (frequency, falls, time_s, wave) = choose_ring(session, level)
        period = 1 / frequency
        delay, phase, buffer_delay = loop_phase(time_s, wave, falls, corner.vdd, period)
        code, votes, steps, inject_at, time_s, wave, held = calibration_run(session, band, vctrl, period, delay,
                                                                            phase)
    finally:
        session.close()
    rows, read, injected = read_run(time_s, wave, corner.vdd, steps, votes, inject_at, delay, RATIO * period)
    tref = RATIO * period
    wander = hold_wander(measure.crossings(time_s, wave["a"], 0.0, "fall"), falls[0], period,
                         delay + LEAD_CYCLES * tref, delay + inject_at * tref)
    calibrated = read[code][0]
    zero = settled_position(injected, period=period)
    error = timing_error(calibrated, zero, period)

    print(f"preset_v = {level:.4f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"ring_mhz = {frequency / 1e6:.4f}")
    print(f"refbuf_delay_ps = {buffer_delay * 1e12:.4g}")
    print(f"held_vctrl_v = {held:.4f}")
    print(f"hold_wander_ps = {wander * 1e12:.3g}")
    print(f"code = {code}")
    print(f"code_steps = {len(votes)}")
    for scan_code in SCAN_CODES:
        print(f"delay_code{scan_code}_ps = {read[scan_code][1] * 1e12:.5g}")
    print(f"calibrated_position_ps = {calibrated * period * 1e12:.4g}")
    print(f"zero_push_position_ps = {zero * period * 1e12:.4g}")
    # move of the injected pulse over the last two reference cycles, left from the slow settling of the bias
    print(f"zero_drift_ps = {measure.wrap(injected[-1] - injected[-3], 1.0) * period * 1e12:.3g}")
    print(f"timing_error_ps = {error * 1e12:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as failure:
        print(f"injcal bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
