#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from cpwindow import WindowError, check_idle_ladder, hold_window  # noqa: E402
from kick_post import kick as kick_figures  # noqa: E402
from corner import BenchError, Corner, codes, logic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "lobrin_pll_model.sv"
CONTROL = ROOT / "rtl" / "lobrin_ctrl.sv"

FREF = 125e6
TREF = 1 / FREF
RATIOS = (6, 7, 8)
DIV_CODE = {6: 0, 7: 1, 8: 2}
STEP = 20e-12                    # 50 steps a cycle at 1 GHz
SWEEP = (0.4, 0.05)              # lowest vctrl and step of the pump and tail sweeps from the supply, V
RING_LEVEL = 12e-9               # each vctrl level of a band run, long enough for the slowest band at ss
RING_LEVELS = 6                  # vctrl levels of the ring fit
RING_SETTLE = 1.5e-9             # left out at the start of each level
KICK_PULSE = 15e-9               # up pulse start in the kick runs
KICK_SETTLED = 14e-9             # the kick's frequency step is read from here after the pulse
KICK_STOP = 42e-9
PUSH_PULSES = 10
PUSH_SPACING = 8                 # ring periods between injection pulses
PUSH_SETTLE = 12e-9
PUSH_NEAR = 5                    # pulses of the second push run, in the gap about the push zero
DET_SETTLE = 8e-9                # first pulse of a detector run
DET_SPACING = 5                  # ring periods between detector pulses
DET_COARSE = 8                   # pulses of the coarse detector run, an eighth of a period apart
DET_FINE = 7                     # pulses of each fine detector run
DET_FINE_STEP = 3e-12            # pulse centre step of the fine runs
DET_RESOLUTION = 6e-12           # largest gap between the pulses either side of the detector zero
DET_TRIES = 3                    # fine runs at most
DET_READ = 1.5e-9                # det is read this long after each pulse ends, it settles within 1 ns
WINDOW_CENTRE = 0.25             # cycles after A's falling crossing, the frame of the push curve
FIT_MARGIN = 0.03                # V, ring and pump fits reach this far below the lowest working vctrl
DELAY_SENSITIVITY = 0.5e-9       # largest move of the pulse at any code per volt of vctrl, 0.5 ps/mV
PHASE_STEP = 20e-12              # reference phase step of the model's cross-check
STEP_CYCLES = 64                 # reference cycles compared after that step
LOCK_LIMIT = 60e-6               # model lock runs stop here without lock
LOCK_RESET = 50e-9               # reset before power-up, from which lock time counts
FREQUENCY_GRID = np.geomspace(1e4, 62.5e6, 4000)
WORKERS = 3                      # ngspice runs at once


# DECK PARTS

def supply_and_controls(band, ratio, preset=0, inj_en=0):
    return ("Vdd vdd 0 {vdd}\n" + logic("pd", 0) + logic("preset", preset) + codes("band", band, 3)
            + codes("div", DIV_CODE[ratio], 2) + logic("inj_en", inj_en))


def top_loads(pair):
    """Injection pair as given, output buffers, divider and detector as in lobrin_pll."""
    pulses = "pulse pulseb" if " pulse pulseb " in pair else "0 vdd"
    return (pair
            + "Xd2c_clk vdd 0 o2p o2n clk_out pd lobrin_d2c\nCclk clk_out 0 100f\n"
            + "Xd2c_div vdd 0 o3p o3n div_clk pd lobrin_d2c\n"
            + "Xdiv vdd 0 div_clk div0 div1 fb pd lobrin_div\nCfb fb 0 15f\n"
            + f"Xdet vdd 0 o2p o2n o3p o3n {pulses} det pd lobrin_det\nRdet det 0 1meg\n"
            + "Cwn vbn 0 20f $ route across the macro, estimate\nCwp vbp 0 20f\n")


PAIR_OFF = "Xinj vdd 0 o1p o1n 0 vdd vbn 0 lobrin_inj\n"
PAIR_ON = "Xinj vdd 0 o1p o1n pulse pulseb vbn inj_en lobrin_inj\n"
RING = "Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias\n" \
       "Xring vdd 0 vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring\n"
RING_START = ".ic v(o1p)={vdd} v(o1n)={vdd-0.5} v(o2p)={vdd-0.125} v(o2n)={vdd-0.375} " \
             "v(o3p)={vdd-0.375} v(o3n)={vdd-0.125}\n"


def run_deck(corner, name, title, body, control, saves, klu=True):
    deck = (corner.preamble(title) + body + (".options klu\n" if klu else "") + f".save {saves}\n"
            + ".control\nset num_threads=1\noption method=trap\n" + control + "\n.endc\n.end\n")
    return corner.run(name, deck)


def number(text, name, run):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError(f"{run}: {name} was not printed, see {run}.log")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{run}: {name} reads {found[-1]}, see {run}.log") from None
    if not math.isfinite(value):
        raise BenchError(f"{run}: {name} is not finite")
    return value


def columns(corner, run, file_name, names, stop):
    """Columns of a transient's wrdata file, which must reach the transient's stop time."""
    try:
        time_s, wave = measure.read_wrdata(corner.folder / file_name, names)
    except measure.MeasureError as failure:
        raise BenchError(f"{run}: {failure}") from failure
    # one picosecond covers the rounding of the stop time in the deck
    if time_s[-1] < stop - 1e-12:
        raise BenchError(f"{run}: {file_name} ends at {time_s[-1] * 1e9:.3f} ns, before the stop at {stop * 1e9:.3f} ns")
    return time_s, wave


def sweep_columns(path, names, run, start, stop, step):
    """A wrdata file of a DC sweep from start toward stop, as the swept value and named columns.

    The sweep must begin at start and end within one step of stop.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise BenchError(f"{run}: cannot read {path}: {failure}") from failure
    if data.shape[0] < 3 or data.shape[1] != 2 * len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{run}: {path.name}: expected {2 * len(names)} finite columns, found shape {data.shape}")
    swept = data[:, 0]
    moves = np.diff(swept)
    if not (np.all(moves > 0) or np.all(moves < 0)):
        raise BenchError(f"{run}: {path.name}: the swept value is not monotonic")
    if abs(swept[0] - start) > step / 2 or abs(swept[-1] - stop) > step * 1.001:
        raise BenchError(f"{run}: {path.name} sweeps {swept[0]:.4f} to {swept[-1]:.4f} V, "
                         f"not {start:.4f} to {stop:.4f} V")
    return swept, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def transient(stop):
    step = f"{STEP * 1e12:g}p"
    return f"tran {step} {stop * 1e9:.4f}n 0 {step}"


# FILTER

def filter_capacitance(corner):
    """C1 of the netlist's lobrin_lf, from the ramp that a 10 uA sink gives it."""
    body = "Vdd vdd 0 {vdd}\nXlf vdd vctrl lobrin_lf\nIsink vctrl 0 10u\n.ic v(vctrl)=0.9\n"
    control = ("tran 1n 100n 0 1n uic\nmeas tran va find v(vctrl) at=10n\nmeas tran vb find v(vctrl) at=90n\n"
               "let cap = 10u*80n/(va - vb)\necho \"c1 = $&cap\"")
    return number(run_deck(corner, "filter", "loop filter capacitance", body, control, "v(vctrl)"), "c1", "filter")


def fit_filter(c1):
    if not 1e-12 < c1 < 1e-9:
        raise BenchError(f"C1 of {c1:.3g} F is not a loop filter")
    return {"c1_f": float(c1)}


# PRESET

def preset_run(corner):
    """vctrl from vdd on the preset ladder, as after power-down."""
    body = (supply_and_controls(4, 8, preset=1)
            + "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
            + "Xcp vdd 0 up upb dn dnb vctrl vbp vbn rep band0 band1 band2 div0 div1 preset pd lobrin_cp\n"
            + "Xlf vdd vctrl lobrin_lf\nXbias vdd 0 vctrl vbn vbp rep pd lobrin_bias\n")
    body += ".ic v(vctrl)={vdd}\n"
    control = ("op\nlet level = v(vctrl)\necho \"preset_level = $&level\"\n"
               "tran 5n 2.5u 0 5n\nwrdata preset.dat v(vctrl)")
    text = run_deck(corner, "preset", "preset settling", body, control, "v(vctrl)")
    time_s, wave = columns(corner, "preset", "preset.dat", ["vctrl"], 2.5e-6)
    return number(text, "preset_level", "preset"), time_s, wave["vctrl"]


def fit_preset(level, time_s, vctrl, vdd):
    """Level and time constant, from the log of the error between 30 % and 2 % of its start."""
    if not 0 < level < vdd:
        raise BenchError(f"preset level {level} V outside the supply")
    error = np.abs(np.asarray(vctrl, dtype=float) - level)
    start = error[0]
    if start < 0.05:
        raise BenchError("the preset run does not start away from the preset level")
    part = (error < 0.3 * start) & (error > 0.02 * start)
    if np.count_nonzero(part) < 5:
        raise BenchError("the preset run does not settle through 30 % to 2 % of its start")
    slope, _ = np.polyfit(np.asarray(time_s, dtype=float)[part], np.log(error[part]), 1)
    if not slope < 0:
        raise BenchError("vctrl moves away from the preset level")
    return {"preset_v": float(level), "preset_tau_s": float(-1 / slope)}


# PUMPS AND TAIL CURRENT

GROUPS = ((3, 8), (7, 8), (3, 7), (7, 7))   # band 3 or 7 at N = 8 or 7 switch every pump group
STATES = {"up": (1, 0), "dn": (0, 1)}


def pump_sweeps(corner):
    """Ring tail current and pump currents against a forced vctrl, on up and on dn.

    Pump 1's output is on vctrl, and pump 2's on the same level, at which the amplifier holds its
    replica node in the loop. For the window, band 7 at N = 7 is swept again with both outputs at
    vdd/2. The ring draws no DC current from the bias, so the pump sweeps leave it out, and the
    tail current comes from one sweep of the ring on its own supply.
    """
    controls = logic("pd", 0) + logic("preset", 0) + codes("band", 3, 3) + codes("div", 2, 2)
    # Every sweep starts at the supply, where a source pump gives nothing, so the window's upper edge is in it.
    lowest, step = SWEEP
    sweep = f"dc Vc {corner.vdd:.4f} {lowest} -{step}"
    highest = float(f"{corner.vdd:.4f}")
    body = ("Vdd vdd 0 {vdd}\nVring vdd vddr 0\n" + controls + "Vc vc 0 0.8\n"
            + "Xbias vdd 0 vc vbn vbp rep pd lobrin_bias\n"
            + "Xring vddr 0 vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring\n")
    run_deck(corner, "tail", "ring tail current", body, sweep + "\nwrdata tail.dat i(vring)", "i(vring)", klu=False)

    body = ("Vdd vdd 0 {vdd}\n" + controls
            + "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\nVc vc 0 0.8\nVmid mid 0 {vdd/2}\n"
            + "Xcp vdd 0 up upb dn dnb p1 vbp vbn p2 band0 band1 band2 div0 div1 preset pd lobrin_cp\n"
            + "Vp1 p1 q1 0\nVp2 p2 q2 0\nR1a q1 vc 1\nR1m q1 mid 1e12\nR2a q2 vc 1\nR2m q2 mid 1e12\n"
            + "Xbias vdd 0 vc vbn vbp rep pd lobrin_bias\n"
            # The idle preset ladder floats while preset is low, and without a shunt on every node
            # the kit's resistor model overflows on its nodes during the sweeps.
            + ".options rshunt=1e12\n"
            # The same model lets the idle ladder converge far outside the rails, which drives current
            # into pump 1's output through the off preset switch and read as pump 1 switched off over
            # whole stretches of the sweep. Every solve starts with the ladder at the supply, and the
            # tap is written so that a point where it has left the supply fails.
            + ".nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} "
            + "v(xcp.l5)={vdd} v(xcp.lb)={vdd}\n")

    def drive(up, dn):
        return [f"alter vup dc={corner.vdd * up}", f"alter vupb dc={corner.vdd * (1 - up)}",
                f"alter vdn dc={corner.vdd * dn}", f"alter vdnb dc={corner.vdd * (1 - dn)}"]

    saves = "i(vp1) i(vp2) v(xcp.tap)"
    lines = []
    for band, ratio in GROUPS:
        lines += [f"alter vband{bit} dc={corner.vdd * ((band >> bit) & 1)}" for bit in range(3)]
        lines += [f"alter vdiv{bit} dc={corner.vdd * ((DIV_CODE[ratio] >> bit) & 1)}" for bit in range(2)]
        for state, (up, dn) in STATES.items():
            lines += drive(up, dn) + [sweep, f"wrdata pump_{band}_{ratio}_{state}.dat {saves}", "destroy all"]
    lines += ["alter r1a = 1e12", "alter r1m = 1", "alter r2a = 1e12", "alter r2m = 1"]
    for state, (up, dn) in STATES.items():
        lines += drive(up, dn) + [sweep, f"wrdata pump_mid_{state}.dat {saves}", "destroy all"]
    run_deck(corner, "pumps", "pump currents", body, "\n".join(lines), saves, klu=False)

    swept, tail = sweep_columns(corner.folder / "tail.dat", ["ring"], "tail", highest, lowest, step)
    sweeps = {}
    for key in [f"{band}_{ratio}" for band, ratio in GROUPS] + ["mid"]:
        for state in STATES:
            path = corner.folder / f"pump_{key}_{state}.dat"
            vctrl, wave = sweep_columns(path, ["p1", "p2", "tap"], "pumps", highest, lowest, step)
            if not np.allclose(vctrl, swept):
                raise BenchError("the tail and pump sweeps differ in vctrl")
            try:
                check_idle_ladder(vctrl, wave.pop("tap"), corner.vdd)
            except WindowError as failure:
                raise BenchError(f"{path.name}: {failure}") from failure
            wave["ring"] = tail["ring"]
            sweeps[(key, state)] = (vctrl, wave)
    return sweeps


def pump_table(sweeps):
    """Tail current of one ring cell and the four pump currents against vctrl.

    Every current is positive in its working direction. Pump 1 sinks from vctrl on up and sources
    on dn, and pump 2 sources into its node on up and sinks on dn. The ammeters read the current
    out of each pump and out of vdd into the ring. The idle current is not removed, because both
    pumps steer or switch theirs off the output, and an idle sweep lands on false DC points of the
    pump's start-up devices.
    """
    table = {}
    for (key, state), (vctrl, wave) in sweeps.items():
        order = np.argsort(vctrl)
        entry = table.setdefault(key, {})
        if "vctrl" in entry and not np.allclose(entry["vctrl"], vctrl[order]):
            raise BenchError(f"pump sweeps of {key} differ in vctrl")
        entry["vctrl"] = vctrl[order]
        entry[state] = {name: values[order] for name, values in wave.items()}
    result = {}
    for key, entry in table.items():
        if not all(state in entry for state in STATES):
            raise BenchError(f"pump sweep {key} is incomplete")
        up, dn = entry["up"], entry["dn"]
        result[key] = {"vctrl": entry["vctrl"], "tail": up["ring"] / 3,
                       "sink1": -up["p1"], "source1": dn["p1"], "source2": up["p2"], "sink2": -dn["p2"]}
    return result


def steady(values, limit=0.25):
    """True where a value lies within limit (a share) of the median of it and its four neighbours.

    A DC sweep can land on a false solution at a single point, and this leaves such points out.
    """
    values = np.asarray(values, dtype=float)
    keep = np.zeros(values.size, dtype=bool)
    for k in range(values.size):
        middle = np.median(values[max(0, k - 2):k + 3])
        keep[k] = bool(np.isfinite(values[k]) and abs(values[k] - middle) <= limit * abs(middle))
    return keep


def tuning_window(table, centre):
    """vctrl range about centre where every pump keeps 90 % of the current it gives at vdd/2.

    The edges come from the benches' shared window function. A point where the least ratio lies far
    from its neighbours is a false DC solution and is left out first.
    """
    at, mid = table["7_7"], table["mid"]
    if not np.allclose(at["vctrl"], mid["vctrl"]):
        raise BenchError("window sweeps differ in vctrl")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratios = np.array([at[name] / mid[name] for name in ("sink1", "source1", "source2", "sink2")])
    ratios = np.where(np.isfinite(ratios), ratios, 0.0)
    keep = steady(ratios.min(axis=0), 0.5)
    try:
        return hold_window(at["vctrl"][keep], ratios[:, keep], centre)
    except WindowError as failure:
        raise BenchError(f"tuning window: {failure}") from failure


def monitor_trips(corner):
    """vctrl where vlow falls and where vhigh rises, from a sweep of lobrin_vmon."""
    body = ("Vdd vdd 0 {vdd}\n" + logic("pd", 0) + "Vc vctrl 0 0.8\n"
            + "Xvmon vdd 0 vctrl vlow vhigh pd lobrin_vmon\nClow vlow 0 2f\nChigh vhigh 0 2f\n"
            + ".options rshunt=1e12\n")
    # vhigh sits at 85 % of a window that reaches nearly to the supply
    top = round(corner.vdd - 0.05, 2)
    run_deck(corner, "vmon", "monitor trip points", body,
             f"dc Vc 0.35 {top:.2f} 0.01\nwrdata vmon.dat v(vlow) v(vhigh)", "v(vlow) v(vhigh)", klu=False)
    vctrl, wave = sweep_columns(corner.folder / "vmon.dat", ["low", "high"], "vmon", 0.35, top, 0.01)
    try:
        return trip_points(vctrl, wave["low"], wave["high"], corner.vdd / 2)
    except BenchError as failure:
        raise BenchError(f"vmon: {failure}") from failure


def trip_points(vctrl, low, high, level):
    """The one vctrl where low falls through level and the one where high rises through it."""
    order = np.argsort(vctrl)
    vctrl, low, high = (np.asarray(x, dtype=float)[order] for x in (vctrl, low, high))
    falls = measure.crossings(vctrl, low, level, "fall")
    rises = measure.crossings(vctrl, high, level, "rise")
    if falls.size != 1 or rises.size != 1:
        raise BenchError(f"vlow falls {falls.size} times and vhigh rises {rises.size} times over the sweep")
    if not falls[0] < rises[0]:
        raise BenchError("vhigh trips below vlow")
    return float(falls[0]), float(rises[0])


def monitor_shares(trips, low, high):
    """The monitor's trip points as shares of the tuning window."""
    span = high - low
    if not span > 0:
        raise BenchError("the tuning window is empty")
    return {"vmon_low_share": (trips[0] - low) / span, "vmon_high_share": (trips[1] - low) / span}


def check_trips(trips, low, high, corner_name):
    """Both monitor trips must lie inside the pump window, where the loop still has its gain."""
    for name, trip in (("vlow", trips[0]), ("vhigh", trips[1])):
        if not low <= trip <= high:
            raise BenchError(f"{corner_name}: {name} trips at {trip:.3f} V, outside the pump window "
                             f"{low:.3f} to {high:.3f} V")


def fit_range(low, high, trips):
    """vctrl range of the ring, tail and pump fits.

    It reaches from the lower of the window's low edge and the vlow trip, less FIT_MARGIN, so the
    model's ring has its fitted gain wherever the loop can work, up to 50 mV past the vhigh trip.
    """
    return min(low, trips[0]) - FIT_MARGIN, min(high, trips[1] + 0.05)


def fit_tail(vctrl, tail, vdd):
    """tail_k (vdd - vctrl - tail_vt)^2, a line through the square root of the tail current."""
    vctrl = np.asarray(vctrl, dtype=float)
    tail = np.asarray(tail, dtype=float)
    keep = (tail > 0) & steady(tail)
    if np.count_nonzero(keep) < 3:
        raise BenchError("too few tail current points")
    slope, intercept = np.polyfit(vctrl[keep], np.sqrt(tail[keep]), 1)
    if not slope < 0:
        raise BenchError("the tail current does not fall with vctrl")
    return {"tail_k": float(slope * slope), "tail_vt": float(vdd + intercept / slope)}


def tail_current(params, vctrl):
    over = params["vdd"] - np.asarray(vctrl, dtype=float) - params["tail_vt"]
    return params["tail_k"] * np.clip(over, 0, None) ** 2


def fit_pumps(table, low, high, centre):
    """Pump ratios to the tail current for every group, and a common shape against vctrl.

    Each pump's ratio is the mean of its two directions. Its level at centre comes from a
    quadratic through the steady points inside the window, and the shape is the mean of the
    quadratics over the groups, each divided by its level. The groups add as lobrin_cp switches
    them. Pump 1 has a base group, one for bands 4 to 7 and one for N = 6 and 7, pump 2 a base group
    and one for N = 6 and 7.
    """
    one, two, shapes = {}, {}, []
    for band, ratio in GROUPS:
        data = table[f"{band}_{ratio}"]
        vctrl = data["vctrl"]
        inside = (vctrl >= low) & (vctrl <= high)
        for pump, store in (("1", one), ("2", two)):
            with np.errstate(divide="ignore", invalid="ignore"):
                mean = (data[f"sink{pump}"] + data[f"source{pump}"]) / 2 / data["tail"]
            keep = inside & steady(mean) & (mean > 0)
            if np.count_nonzero(keep) < 5:
                raise BenchError(f"pump {pump} ratio is steady at fewer than five points in the window")
            curve, slope, level = np.polyfit(vctrl[keep] - centre, mean[keep], 2)
            store[(band, ratio)] = level
            shapes.append((slope / level, curve / level))
    rows = np.array([[1, band >= 4, ratio != 8] for band, ratio in GROUPS], dtype=float)
    base1, band1, div1 = np.linalg.lstsq(rows, np.array([one[g] for g in GROUPS]), rcond=None)[0]
    rows = np.array([[1, ratio != 8] for _, ratio in GROUPS], dtype=float)
    base2, div2 = np.linalg.lstsq(rows, np.array([two[g] for g in GROUPS]), rcond=None)[0]
    if min(base1, base2) <= 0:
        raise BenchError("a pump base ratio is not positive")
    slope, curve = np.mean(shapes, axis=0)
    return {"cp1_ratio": float(base1), "cp1_ratio_band": float(band1), "cp1_ratio_div": float(div1),
            "cp2_ratio": float(base2), "cp2_ratio_div": float(div2),
            "cp_slope": float(slope), "cp_curve": float(curve)}


def pump_current(params, pump, band, ratio, vctrl, side="mean"):
    """Model current (A) of pump 1 or 2 at a band, N and vctrl.

    side picks the pulse scale of the up or dn side, their mean, or "dc" for the DC fit alone. A set
    without the scales takes 1, as the model module does.
    """
    if pump == 1:
        share = params["cp1_ratio"] + (params["cp1_ratio_band"] if band >= 4 else 0.0) \
            + (params["cp1_ratio_div"] if ratio != 8 else 0.0)
    else:
        share = params["cp2_ratio"] + (params["cp2_ratio_div"] if ratio != 8 else 0.0)
    up, dn = (params.get(f"cp{pump}_{name}_scale", 1.0) for name in ("up", "dn"))
    scale = {"up": up, "dn": dn, "mean": (up + dn) / 2, "dc": 1.0}[side]
    x = np.asarray(vctrl, dtype=float) - params["ring_v0"]
    return scale * share * tail_current(params, vctrl) * (1 + params["cp_slope"] * x + params["cp_curve"] * x * x)


# PUMP CHARGE FROM THE PFD

CHARGE_ERRORS = (40e-12, -100e-12, 200e-12, 0.0, -40e-12, 100e-12, -200e-12)  # at the PFD inputs
CHARGE_SETTLE = 3                # comparisons at zero error before the measured ones
CHARGE_SPACING = 16e-9           # two reference periods between comparisons
CHARGE_WINDOW = (1e-9, 7e-9)     # one reference period about each reference edge at the PFD
CHARGE_FIRST = 4e-9
FB_LEAD = -23e-12                # fb source edge less reference source edge at zero error, from a tt run


def edge_source(name, node, rises, high=4e-9, ramp=60e-12):
    """A pwl source at vdd for `high` after each rise, and at 0 otherwise."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise * 1e9:.4f}n 0", f"{(rise + ramp) * 1e9:.4f}n {{vdd}}",
                   f"{(rise + high) * 1e9:.4f}n {{vdd}}", f"{(rise + high + ramp) * 1e9:.4f}n 0"]
    return f"V{name} {node} 0 pwl({' '.join(points)})\n"


# the divider's output stage
FB_DRIVER = (
    "XMf1n fbm fbsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42\n"
    "XMf1p fbm fbsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26\n"
    "XMf2n fb fbm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    "XMf2p fb fbm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
    "Cw_fb fb 0 15f $ wire, estimate\n")


def pfd_drive(rises, errors):
    """The reference through its buffer and fb through the divider's output stage into the PFD, fb
    `error` after each reference rise."""
    return (edge_source("src", "src", rises) + "Rsrc src ref 50\n"
            + "Xrail vdd 0 vdd_inj lobrin_rail\nXrefbuf vdd_inj 0 ref ref_pfd ref_dly lobrin_refbuf\n"
            + "Cw_ref_pfd ref_pfd 0 10f $ wire, estimate\nCw_ref_dly ref_dly 0 10f $ wire, estimate\n"
            + edge_source("fbsrc", "fbsrc", [rise + error + FB_LEAD for rise, error in zip(rises, errors)])
            + FB_DRIVER
            + "Xpfd vdd 0 ref_pfd fb up upb dn dnb lobrin_pfd\n")


def pump_charge_run(corner, band, vctrl):
    """Phase error at the PFD inputs and the charge of each pump, for one comparison at each error.

    The PFD drives both pumps as in the top. Pump 1's output is held at vctrl and pump 2's at the
    level the bias holds its replica at, each through an ammeter, with the ring running at N = 8.
    Comparisons are CHARGE_SPACING apart, so each starts from settled pumps.
    """
    errors = (0.0,) * CHARGE_SETTLE + CHARGE_ERRORS
    rises = [CHARGE_FIRST + k * CHARGE_SPACING for k in range(len(errors))]
    stop = rises[-1] + CHARGE_SPACING
    body = (supply_and_controls(band, 8)
            + pfd_drive(rises, errors)
            + "Xcp vdd 0 up upb dn dnb p1 vbp vbn p2 band0 band1 band2 div0 div1 preset pd lobrin_cp\n"
            + f"Vctrl vctrl 0 {vctrl:.5f}\nVq1 p1 vctrl 0\nVq2 p2 hold2 0\nVhold2 hold2 0 {vctrl:.5f}\n"
            + RING + PAIR_OFF + "Cwn vbn 0 20f $ route across the macro, estimate\nCwp vbp 0 20f\n" + RING_START
            + ".nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} "
            + "v(xcp.l5)={vdd} v(xcp.lb)={vdd}\n")
    # Pump 2 is held at the replica's own level, which the bias sets with nothing on rep.
    step = "10p"
    control = ("op\nlet level = v(rep)\necho \"rep_level = $&level\"\nalter vhold2 dc=$&level\n"
               f"tran {step} {stop * 1e9:.4f}n 0 {step}\nwrdata charge.dat v(ref_pfd) v(fb) i(vq1) i(vq2)")
    text = run_deck(corner, "charge", "pump charge against phase error", body, control,
                    "v(ref_pfd) v(fb) i(vq1) i(vq2) v(rep)")
    time_s, wave = columns(corner, "charge", "charge.dat", ["ref", "fb", "p1", "p2"], stop)
    number(text, "rep_level", "charge")
    try:
        return comparison_charges(time_s, wave, corner.vdd / 2, len(errors))[CHARGE_SETTLE:]
    except BenchError as failure:
        raise BenchError(f"charge: {failure}") from failure


def comparison_charges(time_s, wave, level, count, window=CHARGE_WINDOW, spacing=CHARGE_SPACING):
    """Rows of phase error (fb less reference at the PFD), pump 1 charge and pump 2 charge, one a
    comparison, each charge over `window` about its reference edge.

    The charge over the next window, where the pumps are idle, must not depend on the error, or the
    pumps had not settled.
    """
    time_s = np.asarray(time_s, dtype=float)
    reference = measure.crossings(time_s, wave["ref"], level, "rise")
    feedback = measure.crossings(time_s, wave["fb"], level, "rise")
    if reference.size != count or feedback.size != count:
        raise BenchError(f"{reference.size} reference and {feedback.size} fb edges, {count} of each expected")
    errors = measure.offsets(reference, feedback)
    if np.max(np.abs(errors)) > window[0]:
        raise BenchError("an fb edge lies outside the window of its reference edge")
    rows, idle = [], []
    for edge, error in zip(reference, errors):
        start, stop = edge - window[0], edge + window[1]
        if start < time_s[0] or stop + window[0] + window[1] > time_s[-1] or stop > edge + spacing - window[0]:
            raise BenchError(f"the comparison at {edge * 1e9:.2f} ns does not fit in the run")
        rows.append([error] + [integrate(time_s, wave[name], start, stop) for name in ("p1", "p2")])
        idle.append([integrate(time_s, wave[name], stop, stop + window[0] + window[1]) for name in ("p1", "p2")])
    rows, idle = np.array(rows), np.array(idle)
    for k, name in enumerate(("pump 1", "pump 2")):
        if np.ptp(idle[:, k]) > 0.02 * np.ptp(rows[:, k + 1]):
            raise BenchError(f"{name} is still settling a window after the comparison")
    return rows


def integrate(time_s, current, start, stop):
    """Charge between start and stop, trapezoidal on the simulator's own points."""
    inside = (time_s > start) & (time_s < stop)
    grid = np.concatenate(([start], time_s[inside], [stop]))
    values = np.interp(grid, time_s, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def fit_pump_charge(errors, charges):
    """Charge at zero error and charge per second of error on the up (positive) and dn sides.

    A line on each side through a common zero. Each side needs two errors beyond 10 ps, and one
    error within 25 ps ties the zero.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise BenchError("errors and charges must be equal 1-D arrays")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise BenchError("a phase error or charge is not finite")
    for side, count in (("positive", np.count_nonzero(errors > 10e-12)),
                        ("negative", np.count_nonzero(errors < -10e-12)),
                        ("near-zero", np.count_nonzero(np.abs(errors) <= 25e-12))):
        if count < (1 if side == "near-zero" else 2):
            raise BenchError(f"too few {side} phase errors for the charge fit")
    basis = np.column_stack([np.ones_like(errors), np.clip(errors, 0, None), np.clip(errors, None, 0)])
    (zero, up, dn), *_ = np.linalg.lstsq(basis, charges, rcond=None)
    return float(zero), float(up), float(dn)


def charge_scales(params, fits, band, vctrl):
    """Up and dn scales of each pump's DC-fitted current, and its charge at zero error, from the
    charge fits (zero, up slope, dn slope) at band, N = 8 and vctrl.

    Pump 1 sinks from vctrl on up and sources on dn, so both its slopes are negative. Pump 2
    sources into its node on up and sinks on dn, so both of its are positive.
    """
    found = {}
    for pump, sign in ((1, -1.0), (2, 1.0)):
        zero, up, dn = fits[pump]
        current = float(pump_current(params, pump, band, 8, vctrl, side="dc"))
        for name, slope in (("up", up), ("dn", dn)):
            scale = sign * slope / current
            if not 0.2 < scale < 5:
                raise BenchError(f"pump {pump} {name} charge slope {slope * 1e6:.4g} uA is {scale:.3g} "
                                 "times its DC current")
            found[f"cp{pump}_{name}_scale"] = scale
        found[f"cp{pump}_zero_c"] = zero
    return found


# RING

def ring_run(corner, levels):
    """Ring frequency in every band at each vctrl level, one transient a band, fast levels first."""
    levels = sorted(levels)
    pwl = []
    for k, level in enumerate(levels):
        pwl += [f"{k * RING_LEVEL * 1e9:.3f}n {level:.4f}", f"{((k + 1) * RING_LEVEL - 0.1e-9) * 1e9:.3f}n {level:.4f}"]
    body = (supply_and_controls(0, 8) + f"Vctrl vctrl 0 pwl({' '.join(pwl)})\n" + RING
            + top_loads(PAIR_OFF) + RING_START)
    lines = []
    for band in range(8):
        lines += [f"alter vband{bit} dc={corner.vdd * ((band >> bit) & 1)}" for bit in range(3)]
        lines += [transient(len(levels) * RING_LEVEL), "let a = v(o1p) - v(o1n)", f"wrdata ring_{band}.dat a",
                  "destroy all"]
    run_deck(corner, "ring", "ring frequency against vctrl", body, "\n".join(lines), "v(o1p) v(o1n)")
    table = {}
    for band in range(8):
        time_s, wave = columns(corner, "ring", f"ring_{band}.dat", ["a"], len(levels) * RING_LEVEL)
        for k, level in enumerate(levels):
            table[(band, level)] = level_frequency(time_s, wave["a"], k * RING_LEVEL + RING_SETTLE,
                                                   (k + 1) * RING_LEVEL - 0.1e-9)
    return table


def level_frequency(time_s, a, start, stop):
    """Frequency from every zero crossing of A between start and stop, 0 when the ring has stopped."""
    time_s = np.asarray(time_s, dtype=float)
    a = np.asarray(a, dtype=float)
    crossings = np.sort(np.concatenate([measure.crossings(time_s, a, 0.0, "rise"),
                                        measure.crossings(time_s, a, 0.0, "fall")]))
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    inside = (time_s >= start) & (time_s <= stop)
    if crossings.size < 3 or np.ptp(a[inside]) < 0.1:
        return 0.0
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]) / 2)


def fit_ring(table, centre):
    """Quadratic in vctrl less ring_v0 for each band, through the levels at which every band runs.

    Near the top of the window the slow bands run too slowly to read in a level, and the model's
    ring is held at its frequency at the highest level that every band reaches.
    """
    levels = sorted({level for _, level in table})
    running = [level for level in levels if all(table[(band, level)] > 0 for band in range(8))]
    if len(running) < 3:
        raise BenchError(f"every band runs at only {len(running)} vctrl levels, three needed")
    levels = [level for level in levels if level <= max(running)]
    params = {"ring_v0": float(centre), "ring_v_min": float(min(levels)), "ring_v_max": float(max(levels))}
    for band in range(8):
        points = np.array([(level, table[(band, level)]) for level in levels if table[(band, level)] > 0])
        if points.shape[0] < 3:
            raise BenchError(f"band {band} runs at fewer than three vctrl levels")
        q, k, f = np.polyfit(points[:, 0] - centre, points[:, 1], 2)
        if not k < 0:
            raise BenchError(f"band {band}: frequency does not fall with vctrl")
        params[f"ring_f_{band}"], params[f"ring_k_{band}"], params[f"ring_q_{band}"] = float(f), float(k), float(q)
    for band in range(8):
        # a slow band too slow to read at the top level is extrapolated there, and must stay positive
        if not min(ring_frequency(params, band, params["ring_v_max"]),
                   ring_frequency(params, band, params["ring_v_min"])) > 0:
            raise BenchError(f"band {band}: the fit is not positive over {min(levels):.3f} to {max(levels):.3f} V")
    for band in range(7):
        if not params[f"ring_f_{band + 1}"] > params[f"ring_f_{band}"]:
            raise BenchError(f"band {band + 1} is not faster than band {band} at {centre:.3f} V")
    return params


def ring_frequency(params, band, vctrl):
    x = np.clip(vctrl, params["ring_v_min"], params["ring_v_max"]) - params["ring_v0"]
    return params[f"ring_f_{band}"] + params[f"ring_k_{band}"] * x + params[f"ring_q_{band}"] * x * x


def ring_gain(params, band, vctrl):
    """Slope of the ring frequency against vctrl (Hz/V, negative)."""
    x = np.clip(vctrl, params["ring_v_min"], params["ring_v_max"]) - params["ring_v0"]
    return params[f"ring_k_{band}"] + 2 * params[f"ring_q_{band}"] * x


def vctrl_for(params, band, target):
    """vctrl that gives target in band, by bisection inside the fitted range, or None."""
    low, high = params["ring_v_min"], params["ring_v_max"]
    if not ring_frequency(params, band, high) <= target <= ring_frequency(params, band, low):
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if ring_frequency(params, band, middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def search_band(params, target):
    """Band and vctrl as the control logic's search would leave them.

    The successive approximation keeps a band bit when the preset frequency is not above the
    target, and the settle step then moves the band toward the target at most twice while vctrl
    lies outside the monitor range.
    """
    level = params["preset_v"]
    band = 0
    for bit in (2, 1, 0):
        if ring_frequency(params, band | (1 << bit), level) <= target:
            band |= 1 << bit
    span = params["window_high_v"] - params["window_low_v"]
    low = params["window_low_v"] + params["vmon_low_share"] * span
    high = params["window_low_v"] + params["vmon_high_share"] * span
    for _ in range(2):
        vctrl = vctrl_for(params, band, target)
        if vctrl is not None and low <= vctrl <= high:
            break
        if vctrl is None:
            faster = ring_frequency(params, band, params["ring_v_min"]) < target
        else:
            faster = vctrl < low
        band = min(7, band + 1) if faster else max(0, band - 1)
    vctrl = vctrl_for(params, band, target)
    if vctrl is None:
        raise BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    return band, vctrl


# OUTPUT AND FEEDBACK PATHS

def path_run(corner, band, ratio, vctrl, name):
    """A falls, fb rises and clk_out rises of the loaded ring at a fixed vctrl."""
    body = supply_and_controls(band, ratio) + f"Vctrl vctrl 0 {vctrl:.5f}\n" + RING + top_loads(PAIR_OFF) + RING_START
    control = transient(40e-9) + f"\nlet a = v(o1p) - v(o1n)\nwrdata {name}.dat a v(fb) v(clk_out)"
    run_deck(corner, name, "output and feedback paths", body, control, "v(o1p) v(o1n) v(fb) v(clk_out)")
    time_s, wave = columns(corner, name, f"{name}.dat", ["a", "fb", "clk"], 40e-9)
    falls = measure.crossings(time_s, wave["a"], 0.0, "fall")
    feedback = measure.crossings(time_s, wave["fb"], corner.vdd / 2, "rise")
    output = measure.crossings(time_s, wave["clk"], corner.vdd / 2, "rise")
    falls, feedback, output = falls[falls > 10e-9], feedback[feedback > 15e-9], output[output > 10e-9]
    if falls.size < 4 or feedback.size == 0 or output.size == 0:
        raise BenchError(f"{name}: {falls.size} A falls, {feedback.size} fb rises and {output.size} clk_out rises, "
                         "at least 4, 1 and 1 needed")
    return falls, feedback, output


def folded_delay(falls, edges):
    """Median of each edge less the A fall before it, folded into one ring period, and the period."""
    falls = np.asarray(falls, dtype=float)
    if falls.size < 4 or len(edges) < 1:
        raise BenchError("the ring or its buffer did not run")
    period = float(np.mean(np.diff(falls)))
    delays = [(edge - falls[falls < edge][-1]) % period for edge in edges if np.any(falls < edge)]
    if not delays:
        raise BenchError("no edge follows an A fall")
    return float(np.median(delays)), period


def fit_path(first, second):
    """Path as cycles of the ring period plus seconds, from (delay, period) at two frequencies.

    The folds of the two runs may differ by a whole period, and the reading with the fewest
    cycles is taken.
    """
    (delay_a, period_a), (delay_b, period_b) = first, second
    if abs(period_a - period_b) < 0.05 * period_a:
        raise BenchError("the path runs need periods at least 5 % apart")
    cycles = [(delay_b + n * period_b - delay_a) / (period_b - period_a) for n in (-1, 0, 1)]
    path_cycles = min(cycles, key=abs)
    return float(path_cycles), float(delay_a - path_cycles * period_a)


# PROPORTIONAL KICK

UP_DRIVER = (
    "XMu1n upb usrcr 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88\n"
    "XMu1p upb usrcr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18\n"
    "XMu2n up upb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88\n"
    "XMu2p up upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18\n")


KICK_WIDTHS = (0.44e-9, 0.94e-9)  # drive of the two up pulses, flat top


def kick_run(corner, band, level):
    """Up pulses of two widths on the loop at N = 8 with vctrl starting at level, one a run, and a
    run without a pulse.

    The pumps run from the operating point on. Released from preset, pump 2's source took more
    than 20 ns to start in one netlist order at tt, which cut the kick to a tenth. The delay line
    and the pulse generator reach vbn through their own RC filters, so they are left out as loads.
    """
    body = ("Vdd vdd 0 {vdd}\n" + logic("pd", 0) + logic("preset", 0) + codes("band", band, 3) + codes("div", 2, 2)
            + "Vlow low 0 0\n"
            + f"Vusrc usrc 0 pulse(0 {{vdd}} {KICK_PULSE * 1e9:g}n 60p 60p 0.44n 1)\nRus usrc usrcr 50\n"
            + UP_DRIVER + "Vdnb dnb 0 {vdd}\nVdn dn 0 0\n"
            + "Xcp vdd 0 up upb dn dnb p1 vbp vbn rep band0 band1 band2 div0 div1 preset pd lobrin_cp\n"
            + "Vq1 p1 vctrl 0\nXlf vdd vctrl lobrin_lf\n"
            + "Cvmon vctrl 0 60f $ vmon comparator gates and wire, estimate\n" + RING
            + top_loads(PAIR_OFF) + RING_START + f".ic v(vctrl)={level:.5f}\n")
    names = ["kick_ref.txt"] + [f"kick_{k}.txt" for k in range(len(KICK_WIDTHS))]
    control = []
    for name, amplitude, width in zip(names, [0] + [corner.vdd] * len(KICK_WIDTHS), (KICK_WIDTHS[0],) + KICK_WIDTHS):
        control += [f"alter @vusrc[pulse] = [ 0 {amplitude} {KICK_PULSE} 60e-12 60e-12 {width} 1 ]",
                    transient(KICK_STOP), "let a = v(o1p) - v(o1n)", f"wrdata {name} a i(vq1) v(vctrl) v(vbp)",
                    "destroy all"]
    run_deck(corner, "kick", "proportional kick", body, "\n".join(control), "v(o1p) v(o1n) i(vq1) v(vctrl) v(vbp)")
    runs = []
    for name in names:
        time_s, wave = columns(corner, "kick", name, ["a", "i", "vctrl", "vbp"], KICK_STOP)
        runs.append((time_s, wave, measure.crossings(time_s, wave["a"], 0.0, "fall")))
    return runs


def kick_settling(reference, pulsed, step_s, frequency_step, pulse=KICK_PULSE, span=6e-9):
    """Time constant of the kick, from every crossing of A within span after the pulse.

    The shift of a kicked crossing against the reference run is taken as
    -step_s (1 - exp(-t/tau)) - frequency_step T t, where T is the ring period, and tau is the
    value on a log grid from 10 ps to 5 ns that fits best.
    """
    (time_r, wave_r, falls_r), (time_p, wave_p, _) = reference, pulsed
    period = float(np.mean(np.diff(falls_r[falls_r < pulse][-6:])))
    times, shifts = [], []
    for edge in ("rise", "fall"):
        edges_r = measure.crossings(time_r, wave_r["a"], 0.0, edge)
        edges_p = measure.crossings(time_p, wave_p["a"], 0.0, edge)
        count = min(edges_r.size, edges_p.size)
        near = (edges_r[:count] > pulse) & (edges_r[:count] < pulse + span)
        times.append(edges_r[:count][near] - pulse)
        shifts.append(edges_p[:count][near] - edges_r[:count][near])
    times, shifts = np.concatenate(times), np.concatenate(shifts)
    if times.size < 4:
        raise BenchError("too few ring crossings after the kick")
    grid = np.geomspace(10e-12, 5e-9, 300)
    errors = [np.sum((-step_s * (1 - np.exp(-times / tau)) - frequency_step * period * times - shifts) ** 2)
              for tau in grid]
    return float(grid[int(np.argmin(errors))])


def fit_kick(short, long, params, band, vctrl, tau):
    """kick_r_ohm from the growth of the ring's phase step with the pump pulse width.

    short and long are the kick figures of two pulse widths. Each step also holds a part that does
    not grow with the width, from the switches' edges, which up and dn pulses of a locked loop
    share and so cancel. Only the growth sets the loop's proportional gain, over the ring gain
    and pump 2's current. The fixed part is returned in ps.
    """
    period = 1e-6 / short["ring_mhz"]
    growth = (long["kick_ps"] - short["kick_ps"]) * 1e-12
    width = (long["pulse_ps"] - short["pulse_ps"]) * 1e-12
    current = float(pump_current(params, 2, band, 8, vctrl, side="up"))
    gain = abs(float(ring_gain(params, band, vctrl)))
    if not (growth > 0 and width > 0 and current > 0 and gain > 0):
        raise BenchError("the kick does not grow with the pump pulse width")
    fixed = short["kick_ps"] - growth / width * short["pulse_ps"]
    return {"kick_r_ohm": float(growth / period / (gain * current * width)), "kick_tau_s": float(tau)}, float(fixed)


KICK_ERRORS = (100e-12, -100e-12)  # phase errors at the PFD of the loop kick runs, fb less reference
KICK_SPACING = 16e-9               # two reference periods from the comparison to the run's end, the bias rings for about 6 ns
KICK_READ = (5e-9, 14e-9)          # the shift is a line over this span after the comparison, read at TREF


def loop_kick_run(corner, band, vctrl, error, name):
    """Ring edges with the PFD driving both pumps as in the top: pump 1 into the filter, pump 2 into
    the bias replica, the ring loaded by the injection pair alone, one comparison at `error` after
    three at zero, KICK_SPACING apart.

    Returns the reference edges at the PFD and A's falling crossings. Device bypass is off, as in the
    loop runs, since it moved this step by about a tenth at tt.
    """
    errors = (0.0,) * CHARGE_SETTLE + (error,)
    rises = [CHARGE_FIRST + k * KICK_SPACING for k in range(len(errors))]
    stop = rises[-1] + KICK_SPACING
    body = (supply_and_controls(band, 8)
            + pfd_drive(rises, errors)
            + "Xcp vdd 0 up upb dn dnb vctrl vbp vbn rep band0 band1 band2 div0 div1 preset pd lobrin_cp\n"
            + "Xlf vdd vctrl lobrin_lf\nCvmon vctrl 0 60f $ vmon comparator gates and wire, estimate\n"
            # with the buffers, divider and detector on the ring the operating point fails every
            # stepping method at tt, so the ring carries only the pair and the bias routes here
            + RING + PAIR_OFF + "Cwn vbn 0 20f $ route across the macro, estimate\nCwp vbp 0 20f\n" + RING_START
            + f".ic v(vctrl)={vctrl:.5f}\n.options bypass=0\n"
            + ".nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} "
            + "v(xcp.l5)={vdd} v(xcp.lb)={vdd}\n")
    control = transient(stop) + f"\nlet a = v(o1p) - v(o1n)\nwrdata {name}.dat a v(ref_pfd)"
    run_deck(corner, name, "proportional kick from the PFD", body, control, "v(o1p) v(o1n) v(ref_pfd)")
    time_s, wave = columns(corner, name, f"{name}.dat", ["a", "ref"], stop)
    return (measure.crossings(time_s, wave["ref"], corner.vdd / 2, "rise"),
            measure.crossings(time_s, wave["a"], 0.0, "fall"))


def kick_shift(reference, edges, twin, settle=CHARGE_SETTLE, read=KICK_READ):
    """Move of A's edges one reference period after the last comparison, in seconds, positive when
    the edges come later, from the run with the error against its twin at zero error.

    The bias rings for several ns after a comparison, with crossings alternating by a few ps, so the
    shift is a line through the crossings over `read` after the comparison, taken at TREF.
    """
    reference = np.asarray(reference, dtype=float)
    if reference.size != settle + 1:
        raise BenchError(f"{reference.size} reference edges in the kick run, {settle + 1} expected")
    if not read[0] < TREF < read[1]:
        raise BenchError("the kick is read outside its span")
    paired = min(edges.size, twin.size)
    if paired < 10 or abs(edges.size - twin.size) > 1:
        raise BenchError(f"ring edges of the kick run and its twin do not pair ({edges.size}, {twin.size})")
    times, shifts = twin[:paired], edges[:paired] - twin[:paired]
    at = reference[settle]
    if np.max(np.abs(shifts[times < at])) > 0.5e-12:
        raise BenchError("the kick run and its twin differ before the error")
    inside = (times > at + read[0]) & (times < at + read[1])
    if np.count_nonzero(inside) < 4:
        raise BenchError("fewer than four ring edges after the comparison")
    return float(np.polyval(np.polyfit(times[inside] - at, shifts[inside], 1), TREF))


def fit_loop_kick(errors, shifts, charges, params, band, vctrl, period):
    """kick_r_ohm from the ring's move one reference period after each comparison, less the ramp that
    pump 1's charge starts, over the ring gain and pump 2's current on that side.

    charges holds pump 1's charge into vctrl at each error. An up comparison (fb late) must pull the
    ring's edges earlier.
    """
    gain = float(ring_gain(params, band, vctrl))
    values = []
    for error, shift, charge in zip(errors, shifts, charges):
        side = "up" if error > 0 else "dn"
        current = float(pump_current(params, 2, band, 8, vctrl, side=side))
        ramp = -gain * charge / params["c1_f"] * period * TREF
        rate = -(shift - ramp) / error
        if not (rate > 0 and abs(gain) > 0 and current > 0):
            raise BenchError(f"the ring moved {shift * 1e12:.2f} ps the wrong way for {error * 1e12:.0f} ps of error")
        values.append(rate / period / (abs(gain) * current))
    return float(np.mean(values)), np.array(values)


def kick_sides(errors, values, params):
    """kick_r_ohm from the up side, and pump 2's dn scale as the ring sees it through the bias.

    The dn side's kick through the bias replica is weaker than the up side's for the same charge, and
    the model's only per-side term on that path is pump 2's scale, so the dn scale takes the ratio.
    """
    sides = {("up" if error > 0 else "dn"): value for error, value in zip(errors, values)}
    if set(sides) != {"up", "dn"}:
        raise BenchError("the loop kick needs an up and a dn comparison")
    return {"kick_r_ohm": float(sides["up"]),
            "cp2_dn_scale": float(params["cp2_dn_scale"] * sides["dn"] / sides["up"])}


# INJECTION PUSH CURVE

def push_edges(period):
    """Edge times of the first push run, about PUSH_SPACING periods apart."""
    # the golden-ratio share spreads the positions over the period in spite of each pulse's push
    spacing = (PUSH_SPACING + 0.382) * period
    return [PUSH_SETTLE + k * spacing for k in range(PUSH_PULSES)]


def pulsed_ring(band, vctrl, edges, inj_en):
    """Ring with the top's loads, the pair and the pulse generator, which an edge after each of the
    given times drives through a kit inverter on vdd_inj in place of the delay line."""
    points = ["0 {vdd}"]
    for edge in edges:
        points += [f"{edge * 1e9:.4f}n {{vdd}}", f"{(edge + 60e-12) * 1e9:.4f}n 0",
                   f"{(edge + 2e-9) * 1e9:.4f}n 0", f"{(edge + 2.06e-9) * 1e9:.4f}n {{vdd}}"]
    return (supply_and_controls(band, 8, inj_en=inj_en) + f"Vctrl vctrl 0 {vctrl:.5f}\n" + RING + top_loads(PAIR_ON)
            + "Xrail vdd 0 vdd_inj lobrin_rail\nVedge edges 0 pwl(" + " ".join(points) + ")\n"
            + "XMep dly_out edges vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1\n"
            + "XMen dly_out edges 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26\n"
            + "Cwe dly_out 0 5f $ wire, estimate\n"
            + "Xpgen vdd vdd_inj 0 dly_out pulse pulseb vbn vbp band0 band1 band2 pd lobrin_pgen\n"
            + "Cw_pulse pulse 0 8f $ wire, estimate\nCw_pulseb pulseb 0 8f $ wire, estimate\n"
            + RING_START + ".nodeset v(xpgen.vbf)=0.7\n")


def push_run(corner, band, vctrl, period, name, edges):
    """Injection pulses from the given edge times, with the ring run on one stop after the last.

    The delay line is replaced by a kit inverter on vdd_inj driven by an edge source, which gives
    the pulse generator a real edge.
    """
    stop = edges[-1] + (PUSH_SPACING + 0.382) * period
    body = pulsed_ring(band, vctrl, edges, inj_en=1)
    control = transient(stop) + f"\nlet a = v(o1p) - v(o1n)\nwrdata {name}.dat a v(pulse)"
    run_deck(corner, name, "injection push curve", body, control, "v(o1p) v(o1n) v(pulse)")
    time_s, wave = columns(corner, name, f"{name}.dat", ["a", "pulse"], stop)
    return time_s, wave["a"], wave["pulse"]


def gap_targets(positions, zero, count=PUSH_NEAR):
    """count positions spread evenly inside the gap between the measured positions either side of zero,
    nearest zero first."""
    positions = np.asarray(positions, dtype=float)
    if positions.size < 2:
        raise BenchError("the push zero needs two measured positions")
    distance = measure.wrap(positions - zero, 1.0)
    below = distance[distance <= 0].max() if np.any(distance <= 0) else distance.max() - 1.0
    above = distance[distance > 0].min() if np.any(distance > 0) else distance.min() + 1.0
    targets = zero + below + (above - below) * np.arange(1, count + 1) / (count + 1)
    return [float(measure.wrap(target, 1.0)) for target in sorted(targets, key=lambda x: abs(x - zero))]


def near_edges(time_s, a, pulse, edges, targets, level):
    """Edge times that put pulse centres at targets (cycles after the window centre) in a run that
    starts as the first push run did, PUSH_SPACING periods or more apart.

    The ring is taken on a line through A's falls before the first run's first pulse, and the
    pulse generator's delay from that run. Every pulse moves the ring, so the positions are
    read back afterwards.
    """
    falls = measure.crossings(time_s, a, 0.0, "fall")
    rises = measure.crossings(time_s, pulse, level, "rise")
    ends = measure.crossings(time_s, pulse, level, "fall")
    ends = ends[ends > rises[0]] if rises.size else ends
    if rises.size == 0 or ends.size == 0:
        raise BenchError("the first push run has no pulse")
    early = falls[falls < rises[0]][-4:]
    if early.size < 4:
        raise BenchError("the first push run has fewer than 4 A falls before its first pulse")
    period, first = np.polyfit(np.arange(early.size), early, 1)
    delay = (rises[0] + ends[0]) / 2 - edges[0]
    placed, cycle = [], float(early.size)
    for target in targets:
        centre = first + (cycle + WINDOW_CENTRE + target) * period
        placed.append(float(centre - delay))
        cycle += PUSH_SPACING + 1
    return placed


def push_runs(corner, band, vctrl, period):
    """Push points of both push runs, and the pulse width in cycles from the first.

    The first run's positions land where the pushes put them. At tt they left a gap of a quarter
    period about the push zero, and a fit to the second harmonic put the zero 50 ps from where
    pulses in the gap later placed it. A second run puts PUSH_NEAR pulses into that gap, aimed by a
    fit to the first harmonic, which the first run's few points always support.
    """
    edges = push_edges(period)
    first = push_run(corner, band, vctrl, period, "push", edges)
    try:
        points, share = push_points(*first, corner.vdd / 2)
    except BenchError as failure:
        raise BenchError(f"push: {failure}") from failure
    targets = gap_targets(points[:, 0], zero_push(fit_push(points, harmonics=1))[0])
    second = push_run(corner, band, vctrl, period, "push_near",
                      near_edges(*first, edges, targets, corner.vdd / 2))
    try:
        near, _ = push_points(*second, corner.vdd / 2, least=PUSH_NEAR - 1)
    except BenchError as failure:
        raise BenchError(f"push_near: {failure}") from failure
    return np.vstack([points, near]), share, near


def push_points(time_s, a, pulse, level, before=3, skip=3, after=4, least=6):
    """Position and push of every pulse, both in ring cycles, and the median pulse width in cycles.

    The position is the pulse centre less a quarter period after A's falling crossing, folded into
    half a period either side. The push is the move of A's falling crossings across the pulse: a
    line through `before` periods before the pulse is compared with `after` crossings from `skip`
    periods after it. A positive push moves the later crossings later.
    """
    rises = measure.crossings(time_s, pulse, level, "rise")
    ends = measure.crossings(time_s, pulse, level, "fall")
    if rises.size == 0:
        raise BenchError("no injection pulse")
    ends = ends[ends > rises[0]]
    crossings = measure.crossings(time_s, a, 0.0, "fall")
    points, widths = [], []
    for start, end in zip(rises, ends):
        early = crossings[crossings < start][-before - 1:]
        late = crossings[crossings > end][skip:skip + after]
        if early.size < before + 1 or late.size < after:
            continue
        line = np.polyfit(np.arange(early.size), early, 1)
        period = float(line[0])
        if np.ptp(np.diff(early)) > 0.05 * period:
            raise BenchError("the ring period moves before a pulse")
        phase = ((start + end) / 2 - early[-1]) / period
        first = early.size - 1 + np.round((late[0] - early[-1]) / period)
        expected = np.polyval(line, first + np.arange(late.size))
        points.append((float(measure.wrap(phase - 0.25, 1.0)), float(np.mean(late - expected)) / period))
        widths.append((end - start) / period)
    if len(points) < least:
        raise BenchError(f"only {len(points)} injection pulses could be read, {least} needed")
    return np.array(points), float(np.median(widths))


PUSH_NAMES = ("inj_c0", "inj_s1", "inj_c1", "inj_s2", "inj_c2", "inj_s3", "inj_c3")


def fit_push(points, harmonics=3):
    """Fourier series of the push against position, to the third harmonic.

    A series to the second harmonic left 2.5 times the residual at tt and put its zero 19 ps from
    the one to the third. With fewer harmonics the higher terms are returned as zero.
    """
    x, push = points[:, 0], points[:, 1]
    columns = [np.ones_like(x)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.sin(2 * np.pi * harmonic * x), np.cos(2 * np.pi * harmonic * x)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1] or x.size <= basis.shape[1]:
        raise BenchError("the pulse positions do not spread over the period")
    coefficients = np.linalg.lstsq(basis, push, rcond=None)[0]
    found = {name: 0.0 for name in PUSH_NAMES}
    found.update({name: float(value) for name, value in zip(PUSH_NAMES, coefficients)})
    return found


def push_zero_cycles(params):
    """The push curve's zero as a pulse centre after A's falling crossing, in cycles."""
    return zero_push(params)[0] + WINDOW_CENTRE


def push_curve(params, x):
    x = np.asarray(x, dtype=float)
    return (params["inj_c0"] + params["inj_s1"] * np.sin(2 * np.pi * x) + params["inj_c1"] * np.cos(2 * np.pi * x)
            + params["inj_s2"] * np.sin(4 * np.pi * x) + params["inj_c2"] * np.cos(4 * np.pi * x)
            + params["inj_s3"] * np.sin(6 * np.pi * x) + params["inj_c3"] * np.cos(6 * np.pi * x))


def zero_push(params):
    """Position nearest the window centre where the push rises through zero, and the slope there,
    which is the share of a small offset that one pulse removes."""
    grid = np.linspace(-0.5, 0.5, 4001)
    values = push_curve(params, grid)
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if rising.size == 0:
        raise BenchError("the push curve has no stable zero")
    k = rising[np.argmin(np.abs(grid[rising]))]
    x = grid[k] - values[k] * (grid[k + 1] - grid[k]) / (values[k + 1] - values[k])
    slope = (push_curve(params, x + 1e-5) - push_curve(params, x - 1e-5)) / 2e-5
    return float(x), float(slope)


# DETECTOR ZERO

class Unbracketed(BenchError):
    """Every pulse of a fine detector run read alike. shift is +1 when the zero lies later, -1 when earlier."""

    def __init__(self, message, shift):
        super().__init__(message)
        self.shift = shift


def detector_run(corner, band, vctrl, name, edges, swing=False):
    """Ring, loads and detector as in the top with the pair off, and a pulse after each edge time.

    The pulse generator is driven as in the push run. With swing, xp less xn of the detector's
    integrator is also written, with its latch's eval.
    """
    stop = edges[-1] + 3e-9
    body = pulsed_ring(band, vctrl, edges, inj_en=0)
    integrator = " v(xdet.xp) v(xdet.xn) v(xdet.eval)" if swing else ""
    saves = "v(o1p) v(o1n) v(pulse) v(det)" + integrator
    names = ["a", "pulse", "det"] + (["xp", "xn", "eval"] if swing else [])
    # At 100 steps a cycle the edge source's breakpoints stopped the run on a step too small.
    control = transient(stop) + f"\nlet a = v(o1p) - v(o1n)\nwrdata {name}.dat a v(pulse) v(det)" + integrator
    run_deck(corner, name, "detector zero", body, control, saves)
    time_s, wave = columns(corner, name, f"{name}.dat", names, stop)
    swing_wave = (wave["xp"] - wave["xn"], wave["eval"]) if swing else None
    try:
        points = det_points(time_s, wave["a"], wave["pulse"], wave["det"], corner.vdd / 2, swing_wave)
    except BenchError as failure:
        raise BenchError(f"{name}: {failure}") from failure
    if points.shape[0] != len(edges):
        raise BenchError(f"{name}: {points.shape[0]} pulses read, {len(edges)} placed")
    return points, measure.crossings(time_s, wave["a"], 0.0, "fall")


def det_points(time_s, a, pulse, det, level, swing=None, before=3):
    """Every pulse as (position, det, centre, period, swing), one row a pulse.

    The position is the pulse centre less the window centre in ring cycles, within half a period,
    from a line through A's falling crossings before the pulse. det is 1 or 0 as read DET_READ after
    the pulse ends. swing, when given as (xp less xn, eval), is read where eval rises after the pulse
    starts, and is nan otherwise.
    """
    time_s = np.asarray(time_s, dtype=float)
    rises = measure.crossings(time_s, pulse, level, "rise")
    ends = measure.crossings(time_s, pulse, level, "fall")
    if rises.size == 0:
        raise BenchError("no detector pulse")
    ends = ends[ends > rises[0]]
    if ends.size != rises.size:
        raise BenchError(f"{rises.size} pulse starts and {ends.size} ends")
    falls = measure.crossings(time_s, a, 0.0, "fall")
    evals = measure.crossings(time_s, swing[1], level, "rise") if swing is not None else None
    rows = []
    for k, (start, end) in enumerate(zip(rises, ends)):
        early = falls[falls < start][-before - 1:]
        if early.size < before + 1:
            raise BenchError(f"fewer than {before + 1} A falls before the pulse at {start * 1e9:.3f} ns")
        line = np.polyfit(np.arange(early.size), early, 1)
        period = float(line[0])
        if np.ptp(np.diff(early)) > 0.05 * period:
            raise BenchError("the ring period moves before a pulse")
        read = end + DET_READ
        if read > time_s[-1] or (k + 1 < rises.size and read > rises[k + 1]):
            raise BenchError(f"det cannot be read {DET_READ * 1e9:g} ns after the pulse at {start * 1e9:.3f} ns")
        bit = float(np.interp(read, time_s, det) > level)
        value = float("nan")
        if evals is not None:
            after = evals[evals > start]
            if after.size == 0:
                raise BenchError(f"the latch does not evaluate after the pulse at {start * 1e9:.3f} ns")
            value = float(np.interp(after[0], time_s, swing[0]))
        centre = (start + end) / 2
        position = measure.wrap((centre - early[-1]) / period - WINDOW_CENTRE, 1.0)
        rows.append((float(position), bit, float(centre), period, value))
    return np.array(rows)


def det_estimate(points):
    """Position where det changes from 1 to 0 in a run whose pulses spread over the period.

    The pair of neighbouring positions that brackets the change is interpolated on the swing when
    the swing changes sign between them, and split in the middle otherwise.
    """
    order = np.argsort(points[:, 0])
    position, bit, swing = points[order, 0], points[order, 1], points[order, 4]
    following = np.roll(np.arange(position.size), -1)
    changes = np.nonzero((bit == 1) & (bit[following] == 0))[0]
    if changes.size != 1:
        raise BenchError(f"det changes from 1 to 0 at {changes.size} places over the period, one expected")
    k = int(changes[0])
    first, second = position[k], position[following[k]] + (1.0 if following[k] == 0 else 0.0)
    if swing[k] * swing[following[k]] <= 0 and swing[k] != swing[following[k]]:
        estimate = first + (second - first) * swing[k] / (swing[k] - swing[following[k]])
    else:
        estimate = (first + second) / 2
    return float(measure.wrap(estimate, 1.0))


def det_flip(points, confusion=0.0):
    """Position where det changes from 1 to 0, midway between the two pulses either side, and their gap
    in cycles.

    The pulses, of one or more fine runs, must read 1 up to the change and 0 after it. Near its zero
    the detector may read either way within its resolution, so 1s and 0s may mix over a span of at
    most `confusion` cycles, from the first 0 to the last 1, and the change is then midway across
    that span, which is returned as the gap. When all read alike, Unbracketed says which way the
    change lies.
    """
    reference = points[0, 0]
    position = reference + measure.wrap(points[:, 0] - reference, 1.0)
    order = np.argsort(position)
    position, bit = position[order], points[order, 1]
    if np.all(bit == 1):
        raise Unbracketed(f"det reads 1 for every pulse from {position[0]:.4f} to {position[-1]:.4f} cycles", 1)
    if np.all(bit == 0):
        raise Unbracketed(f"det reads 0 for every pulse from {position[0]:.4f} to {position[-1]:.4f} cycles", -1)
    ones = int(np.count_nonzero(bit))
    if np.all(bit[:ones] == 1) and np.all(bit[ones:] == 0):
        return (float(measure.wrap((position[ones - 1] + position[ones]) / 2, 1.0)),
                float(position[ones] - position[ones - 1]))
    first_zero = position[np.nonzero(bit == 0)[0][0]]
    last_one = position[np.nonzero(bit == 1)[0][-1]]
    if last_one - first_zero > confusion:
        raise BenchError("det does not change once from 1 to 0 across the fine runs, it reads "
                         + " ".join(str(int(b)) for b in bit))
    return float(measure.wrap((first_zero + last_one) / 2, 1.0)), float(last_one - first_zero)


def fine_edges(falls, positions, delay):
    """Edge times that put pulse centres at positions (cycles after the window centre), about
    DET_SPACING periods apart, on the A falls of a run that started alike.

    The centre of pulse j is placed on the A fall nearest DET_SETTLE + j DET_SPACING periods.
    """
    falls = np.asarray(falls, dtype=float)
    period = float(np.median(np.diff(falls)))
    edges = []
    for j, position in enumerate(positions):
        near = int(np.argmin(np.abs(falls - (DET_SETTLE + j * DET_SPACING * period))))
        if near + 1 >= falls.size:
            raise BenchError("the coarse detector run is too short to place the fine pulses")
        local = float(falls[near + 1] - falls[near])
        edges.append(falls[near] + (WINDOW_CENTRE + position) * local - delay)
    if np.any(np.diff(edges) <= 0) or edges[0] <= 0:
        raise BenchError("the fine detector pulses are out of order")
    return edges


def detector_zero(corner, band, vctrl, period):
    """det_zero_cycles, the pulse centre after A's falling crossing where det changes, with the
    coarse estimate in the same frame and the points of the fine runs.

    The ring runs free at vctrl with the pair off, as in calibration. A coarse run moves the pulse
    by an eighth of a period each time, and the swing on the integrator places the change to a few
    picoseconds. Fine runs then step the pulse DET_FINE_STEP at a time across the change, placed
    on the coarse run's crossings, until the pulses either side of it lie within DET_RESOLUTION.
    Each pulse moves the ring a little even with the pair off, so the crossings of a fine run
    differ from the coarse run's by up to 30 ps at tt. Every fine run after the first is placed
    less the miss of the one before, and every position is read back from its own run.
    """
    coarse_edges = [DET_SETTLE + k * (DET_SPACING + 0.125) * period for k in range(DET_COARSE)]
    coarse, falls = detector_run(corner, band, vctrl, "det_coarse", coarse_edges, swing=True)
    delay = float(np.median(coarse[:, 2] - np.array(coarse_edges)))
    estimate = det_estimate(coarse)
    steps = (np.arange(DET_FINE) - (DET_FINE - 1) / 2) * DET_FINE_STEP / period
    target, miss, fine, gap = estimate, np.zeros(DET_FINE), np.empty((0, 5)), None
    for attempt in range(DET_TRIES):
        placed = target + steps - miss
        points, _ = detector_run(corner, band, vctrl, f"det_fine_{attempt + 1}", fine_edges(falls, placed, delay))
        miss = measure.wrap(points[:, 0] - placed, 1.0)
        fine = np.vstack([fine, points])
        try:
            target, gap = det_flip(fine, DET_RESOLUTION / period)
        except Unbracketed as side:
            reached = points[:, 0].max() if side.shift > 0 else points[:, 0].min()
            target = reached + side.shift * DET_FINE / 2 * DET_FINE_STEP / period
            continue
        if gap * period <= DET_RESOLUTION:
            return target + WINDOW_CENTRE, estimate + WINDOW_CENTRE, fine
    found = "never changes" if gap is None else f"changes across a gap of {gap * period * 1e12:.1f} ps"
    raise BenchError(f"det {found} after {DET_TRIES} fine runs from the coarse estimate at "
                     f"{estimate + WINDOW_CENTRE:.4f} cycles, {DET_RESOLUTION * 1e12:.0f} ps needed")


# DELAY LINE

DELAY_CODES = (0, 64, 128, 192, 255)
DELAY_HOLD = 6                   # reference cycles at each code, the last of which is read


def delay_run(corner, band, vctrl, name, codes_run=DELAY_CODES, hold=DELAY_HOLD):
    """Pulse centre after the reference at each code, read at the last of hold cycles at the code.

    The delay settles within five reference cycles of a code change, and a single cycle a code
    read the code steps of the run as part of the delay. The code bits change while the reference
    is low, after the pulse has ended. The ring outputs are held on resistors, as the injection
    pair's load.
    """
    period = 8e-9
    cycles = [codes_run[0]] + [code for code in codes_run for _ in range(hold)]
    bits = ""
    for bit in range(8):
        # the code of cycle k is set 1 ns before its reference edge at 2 ns + k periods
        points = [f"0 {corner.vdd * ((cycles[0] >> bit) & 1)}"]
        for k in range(1, len(cycles)):
            change = k * period + 1e-9
            points += [f"{change * 1e9:.3f}n {corner.vdd * ((cycles[k - 1] >> bit) & 1)}",
                       f"{(change + 0.05e-9) * 1e9:.3f}n {corner.vdd * ((cycles[k] >> bit) & 1)}"]
        bits += f"Vdly{bit} dly{bit} 0 pwl({' '.join(points)})\n"
    stop = len(cycles) * period + 1e-9
    body = ("Vdd vdd 0 {vdd}\n" + f"Vctrl vctrl 0 {vctrl:.5f}\n" + bits + logic("pd", 0)
            + codes("band", band, 3) + logic("inj_en", 0)
            + f"Vref ref_src 0 pulse(0 {{vdd}} 2n 60p 60p 3.94n {period * 1e9:g}n)\nRref ref_src ref 50\n"
            + "Xrail vdd 0 vdd_inj lobrin_rail\nXrefbuf vdd_inj 0 ref ref_pfd ref_dly lobrin_refbuf\n"
            + "Xpfd vdd 0 ref_pfd fb up upb dn dnb lobrin_pfd\nVfb fb 0 0\n"
            + "Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias\n"
            + "Xdly vdd_inj 0 ref_dly dly_out vbn dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 pd lobrin_dly\n"
            + "Xpgen vdd vdd_inj 0 dly_out pulse pulseb vbn vbp band0 band1 band2 pd lobrin_pgen\n"
            + "Xinj vdd 0 o1p o1n pulse pulseb vbn inj_en lobrin_inj\nRo1p o1p vdd 2k\nRo1n o1n vdd 2k\n"
            + "Cw_ref_pfd ref_pfd 0 10f $ wire, estimate\nCw_ref_dly ref_dly 0 10f $ wire, estimate\n"
            + "Cw_pulse pulse 0 8f $ wire, estimate\nCw_pulseb pulseb 0 8f $ wire, estimate\n"
            # gmin stepping from zero overflows the kit's resistor model in the filtered bias at ss
            + ".nodeset v(xpgen.vbf)=0.7\n")
    control = f"tran 10p {stop * 1e9:.3f}n 0 10p\nwrdata {name}.dat v(ref) v(pulse)"
    run_deck(corner, name, "pulse delay against code", body, control, "v(ref) v(pulse)")
    time_s, wave = columns(corner, name, f"{name}.dat", ["ref", "pulse"], stop)
    try:
        return pulse_delays(time_s, wave["ref"], wave["pulse"], corner.vdd / 2, cycles[1:])
    except BenchError as failure:
        raise BenchError(f"{name}: {failure}") from failure


def pulse_delays(time_s, reference, pulse, level, codes_run):
    """Centre of the pulse after each reference rise, for the codes of the cycles after the first.

    A code held for several cycles gives the centre of its last cycle.
    """
    rises = measure.crossings(time_s, reference, level, "rise")
    starts = measure.crossings(time_s, pulse, level, "rise")
    ends = measure.crossings(time_s, pulse, level, "fall")
    if rises.size != len(codes_run) + 1 or starts.size != rises.size or ends.size != rises.size:
        raise BenchError(f"{rises.size} reference edges, {starts.size} pulse starts and {ends.size} ends, "
                         f"{len(codes_run) + 1} each expected")
    if np.any(starts <= rises) or np.any(ends <= starts):
        raise BenchError("a pulse does not follow its reference edge")
    return {code: float((start + end) / 2 - rise)
            for code, rise, start, end in zip(codes_run, rises[1:], starts[1:], ends[1:])}


def fit_delay(points, share, at):
    """Fixed part and step a code of the delay from the reference to the pulse generator.

    points holds (code, vctrl, centre, frequency), the pulse centre after the reference with the
    ring at frequency, at two vctrl levels. The delayed edge comes half a pulse width before the
    centre. A line is fitted at each level, and the model takes the one at the level at, where it
    locks. The largest move of the delay between the levels over the code range, per volt of vctrl,
    is returned with it.
    """
    levels = {}
    for code, vctrl, centre, frequency in points:
        levels.setdefault(float(vctrl), []).append((float(code), centre - share / frequency / 2))
    if len(levels) != 2:
        raise BenchError(f"the delay points hold {len(levels)} vctrl levels, two needed")
    if not any(abs(vctrl - at) < 1e-9 for vctrl in levels):
        raise BenchError(f"no delay points at the lock level {at:.4f} V")
    lines = {}
    for vctrl, rows in levels.items():
        codes_run = np.array([code for code, _ in rows])
        if np.unique(codes_run).size < 2:
            raise BenchError(f"the delay points at {vctrl:.3f} V need two codes")
        step, fixed = np.polyfit(codes_run, [delay for _, delay in rows], 1)
        if not step > 0:
            raise BenchError(f"the delay does not grow with code at {vctrl:.3f} V")
        lines[vctrl] = (float(fixed), float(step))
    (low, (fixed_a, step_a)), (high, (fixed_b, step_b)) = sorted(lines.items())
    move = max(abs(fixed_a - fixed_b + (step_a - step_b) * code) for code in (0, 255)) / (high - low)
    # The model's delay owes nothing to vctrl. vctrl spans about 70 mV between the lock points of
    # N = 6, 7 and 8 at tt, so at this bound the model's pulse stays within 35 ps of the circuit's
    # there, inside the 60 ps that calibration allows.
    if move > DELAY_SENSITIVITY:
        described = ", ".join(f"{fixed * 1e12:.1f} ps + {step * 1e12:.3f} ps a code at {vctrl:.3f} V"
                              for vctrl, (fixed, step) in sorted(lines.items()))
        raise BenchError(f"the delay moves {move * 1e9:.3f} ps/mV of vctrl over the codes, "
                         f"{DELAY_SENSITIVITY * 1e9:.2f} allowed: {described}")
    fixed, step = next(line for vctrl, line in lines.items() if abs(vctrl - at) < 1e-9)
    return {"dly_fixed_s": fixed, "dly_step_s": step}, float(move)


# PFD

def pfd_run(corner):
    """Reference buffer delay and the PFD's reset pulse.

    fb comes from the reference through two kit inverters, close to the buffered reference, and
    the narrower of up and dn is the reset pulse.
    """
    body = ("Vdd vdd 0 {vdd}\nVsrc src 0 pulse(0 {vdd} 2n 60p 60p 3.94n 8n)\nRsrc src ref 50\n"
            + "Xrail vdd 0 vdd_inj lobrin_rail\nXrefbuf vdd_inj 0 ref ref_pfd ref_dly lobrin_refbuf\n"
            + "Cw_ref_pfd ref_pfd 0 10f $ wire, estimate\nCw_ref_dly ref_dly 0 10f $ wire, estimate\n"
            + "XMfn fbm ref 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88\n"
            + "XMfp fbm ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18\n"
            + "XMgn fb fbm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88\n"
            + "XMgp fb fbm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18\n"
            + "Xpfd vdd 0 ref_pfd fb up upb dn dnb lobrin_pfd\n"
            + "Vc vctrl 0 0.8\nVbp vbp 0 0.8\nVbn vbn 0 0.7\nVpd pd 0 0\nVpre preset 0 0\n"
            + "Xcp vdd 0 up upb dn dnb vctrl vbp vbn vbp 0 0 vdd vdd 0 preset pd lobrin_cp\n")
    half = corner.vdd / 2
    control = ("tran 5p 13n 0 5p\n"
               f"meas tran t_ref when v(ref)={half} rise=2\n"
               f"meas tran t_pfd when v(ref_pfd)={half} rise=2\n"
               f"meas tran up_w trig v(up) val={half} td=9n rise=1 targ v(up) val={half} td=9n fall=1\n"
               f"meas tran dn_w trig v(dn) val={half} td=9n rise=1 targ v(dn) val={half} td=9n fall=1\n"
               "let delay = t_pfd - t_ref\nlet width = min(up_w, dn_w)\n"
               "echo \"pfd_delay = $&delay\"\necho \"pfd_width = $&width\"")
    text = run_deck(corner, "pfd", "PFD reset pulse", body, control, "v(ref) v(ref_pfd) v(up) v(dn)")
    return number(text, "pfd_delay", "pfd"), number(text, "pfd_width", "pfd")


# LOOP TRANSFER FUNCTION

def loop_terms(params, ratio):
    """Band and vctrl at N as the search leaves them, ring gain (Hz/V), pump 1 current (A) and
    kick rate (ring cycles a second of pump pulse)."""
    band, vctrl = search_band(params, FREF * ratio)
    gain = abs(float(ring_gain(params, band, vctrl)))
    current = float(pump_current(params, 1, band, ratio, vctrl))
    kick = gain * params["kick_r_ohm"] * float(pump_current(params, 2, band, ratio, vctrl))
    return band, vctrl, gain, current, kick


def closed_loop(open_gain):
    return open_gain / (1 + open_gain)


def bandwidth_and_peaking(response, frequency):
    """Half-power frequency and peak (dB, 0 without a peak) of a low-pass response on a rising grid."""
    frequency = np.asarray(frequency, dtype=float)
    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(np.asarray(response)))
    if frequency.size < 3 or frequency.shape != magnitude.shape or np.any(np.diff(frequency) <= 0):
        raise BenchError("the response needs a rising grid of three or more points")
    if not np.all(np.isfinite(magnitude)):
        raise BenchError("the response is not finite")
    if abs(magnitude[0]) > 0.1:
        raise BenchError(f"the response starts at {magnitude[0]:.2f} dB, not at unity")
    half = -10 * np.log10(2)
    below = np.nonzero(magnitude < half)[0]
    if below.size == 0:
        raise BenchError("the response does not fall 3 dB within the grid")
    k = below[0]
    f3 = np.exp(np.interp(half, [magnitude[k], magnitude[k - 1]], [np.log(frequency[k]), np.log(frequency[k - 1])]))
    return float(f3), float(max(magnitude[:k + 1].max(), 0.0))


def transfer_figures(params):
    """(bandwidth, peaking) at each N from the model's own loop terms, sampled at the reference."""
    result = {}
    for ratio in RATIOS:
        _, _, gain, current, kick = loop_terms(params, ratio)
        response = closed_loop(sampled_open_loop(2 * np.pi * FREQUENCY_GRID, ratio, gain, current, kick,
                                                 params["c1_f"]))
        result[ratio] = bandwidth_and_peaking(response, FREQUENCY_GRID)
    return result


def sampled_open_loop(omega, ratio, gain, current, kick, c1, period=TREF):
    """Open-loop gain of the loop as the model runs it, sampled once a reference period.

    At each comparison the error e (reference cycles) moves vctrl by current e period / c1 and steps
    the divided phase by kick e period / ratio, and over the period the ring then runs gain times
    the vctrl change fast. The kick settles within a reference period, so it is taken as a step.
    """
    z = np.exp(1j * np.asarray(omega, dtype=float) * period)
    integral = gain * current * period / c1
    return period / ratio / (z - 1) * (kick + integral * z / (z - 1))


def sampled_step(cycles, ratio, gain, current, kick, c1, period=TREF):
    """Divided phase after a unit reference phase step, in reference cycles, at the comparisons
    0 to cycles - 1 after it; the first is taken before the loop has acted."""
    phase, control, result = 0.0, 0.0, []
    for _ in range(int(cycles)):
        result.append(phase)
        error = 1.0 - phase
        control += current * period / c1 * error
        phase += period / ratio * (gain * control + kick * error)
    return np.array(result)


def step_error(reference, feedback, start, step, expected_at):
    """Largest difference, in % of the step, between the moves of the feedback edges after a
    reference phase step and the response expected_at(times after the step) gives, over
    STEP_CYCLES reference cycles."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    before = feedback[feedback < start][-8:]
    after = feedback[feedback >= start][:STEP_CYCLES]
    if before.size < 8 or after.size < STEP_CYCLES:
        raise BenchError("too few feedback edges around the step")
    if np.ptp(np.diff(before)) > 0.01 * TREF or abs(np.mean(np.diff(before)) - TREF) > 0.001 * TREF:
        raise BenchError("the model is not locked before the step")
    shifted = reference[reference >= start]
    if shifted.size == 0:
        raise BenchError("no reference edge after the step")
    grid = np.mean(before - TREF * np.arange(before.size))
    index = np.round((after - grid) / TREF)
    moved = (after - grid - index * TREF) / step
    expected = expected_at(np.clip(after - shifted[0], 0, None))
    return float(np.max(np.abs(moved - expected)) * 100)


def choose_worst(values, low, high):
    """The value furthest outside [low, high], or nearest an edge when every value is inside."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise BenchError("no finite values to judge")
    return min(values, key=lambda value: min(value - low, high - value))


# PARAMETER FILE

PARAMETER_ORDER = (
    "vdd", "ref_pfd_delay_s", "pfd_reset_s",
    "cp1_ratio", "cp1_ratio_band", "cp1_ratio_div", "cp2_ratio", "cp2_ratio_div", "cp_slope", "cp_curve",
    "cp1_up_scale", "cp1_dn_scale", "cp1_zero_c", "cp2_up_scale", "cp2_dn_scale", "cp2_zero_c",
    "preset_v", "preset_tau_s", "c1_f", "tail_k", "tail_vt", "kick_r_ohm", "kick_tau_s",
    "window_low_v", "window_high_v", "vmon_low_share", "vmon_high_share", "ring_v0", "ring_v_min", "ring_v_max",
    *[f"ring_f_{b}" for b in range(8)], *[f"ring_k_{b}" for b in range(8)], *[f"ring_q_{b}" for b in range(8)],
    "clk_path_cycles", "clk_path_s", "fb_path_cycles", "fb_path_s",
    *PUSH_NAMES, "push_zero_cycles", "dly_fixed_s", "dly_step_s", "pulse_share", "det_zero_cycles",
)


def parameter_text(params, source):
    """The corner's parameter set as lobrin_pll_model's instance takes it."""
    missing = [name for name in PARAMETER_ORDER if name not in params]
    if missing:
        raise BenchError(f"parameters not fitted: {', '.join(missing)}")
    bad = [name for name in PARAMETER_ORDER if not math.isfinite(params[name])]
    if bad:
        raise BenchError(f"parameters not finite: {', '.join(bad)}")
    return f"// {source}\n" + ",\n".join(f".{name}({params[name]:.9g})" for name in PARAMETER_ORDER) + "\n"


def read_parameters(text, source="the parameter set"):
    """Names and values of a parameter set that parameter_text wrote."""
    params = {}
    for number_line, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("//"):
            continue
        found = re.fullmatch(r"\.(\w+)\(([^()]*)\),?", line.strip())
        if not found:
            raise BenchError(f"{source}, line {number_line}: cannot read {line.strip()!r}")
        name = found.group(1)
        try:
            value = float(found.group(2))
        except ValueError:
            raise BenchError(f"{source}, line {number_line}: {name} reads {found.group(2)!r}") from None
        if name in params or not math.isfinite(value):
            raise BenchError(f"{source}, line {number_line}: {name} is given twice or is not finite")
        params[name] = value
    return params


# MODEL RUNS IN ICARUS

STEP_BENCH = """`timescale 1ps/1fs
module step_bench;
    logic ref_in = 1'b0;
    logic [2:0] band;
    logic [7:0] dly;
    logic [1:0] div;
    logic inj_en = 1'b0, preset = 1'b1, pd = 1'b1;
    wire clk_out, fb, det, vlow, vhigh;
    real extra = 0.0, half;
    integer ratio, code, delay, inject;

    lobrin_pll_model #(
`include "PARAMETERS"
    ) plant (.*);

    // extra set during one half period lengthens the next, which moves every later edge
    always begin
        half = 4000.0 + extra;
        extra = 0.0;
        #(half) ref_in = ~ref_in;
    end

    always @(posedge fb) $display("fb %0.6f", $realtime);
    always @(posedge ref_in) $display("ref %0.6f", $realtime);

    initial begin
        if (!$value$plusargs("n=%d", ratio) || !$value$plusargs("band=%d", code)
            || !$value$plusargs("code=%d", delay) || !$value$plusargs("inject=%d", inject))
            $fatal(1, "n, band, code or inject missing");
        band = code;
        dly = delay;
        div = (ratio == 6) ? 2'd0 : ((ratio == 7) ? 2'd1 : 2'd2);
        #100000 pd = 1'b0;
        #2000000 preset = 1'b0;
        inj_en = inject;
        #(SETTLE - 2000.0);
        extra = STEP_PS;
        #1000000 $display("end %0.6f", $realtime);
        $finish;
    end
endmodule
"""

LOCK_BENCH = """`timescale 1ps/1fs
module lock_bench;
    logic ref_in = 1'b0, rst_n = 1'b0, reg_wr = 1'b0;
    logic [2:0] reg_sel = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    wire [7:0] reg_rdata, dly;
    wire [2:0] band;
    wire [1:0] div;
    wire inj_en, preset, pd, ctl_clk, locked, clk_out, fb, det, vlow, vhigh;
    integer ratio;

    lobrin_pll_model #(
`include "PARAMETERS"
    ) plant (.*);

    lobrin_ctrl control (.ref_clk(ref_in), .rst_n(rst_n), .fb_clk(fb), .det(det), .vlow(vlow), .vhigh(vhigh),
                         .band(band), .dly(dly), .inj_en(inj_en), .preset(preset), .pd(pd), .div(div),
                         .ctl_clk(ctl_clk), .locked(locked), .reg_sel(reg_sel), .reg_wr(reg_wr),
                         .reg_wdata(reg_wdata), .reg_rdata(reg_rdata));

    always #4000 ref_in = ~ref_in;

    // Reset spans several reference edges, since the logic's reset synchroniser runs on them. The
    // divide ratio is written once the logic's own reset has ended, the same way for every N.
    initial begin
        if (!$value$plusargs("n=%d", ratio)) $fatal(1, "n missing");
        #RESET rst_n = 1'b1;
        repeat (4) @(negedge ctl_clk);
        reg_sel = 3'd0;
        reg_wdata = (ratio == 6) ? 8'd0 : ((ratio == 7) ? 8'd1 : 8'd2);
        reg_wr = 1'b1;
        @(negedge ctl_clk);
        reg_wr = 1'b0;
        if (div !== reg_wdata[1:0]) $fatal(1, "div reads %b after the write", div);
        @(posedge locked);
        $display("locked %0.6f band %0d code %0d", $realtime - RESET, band, dly);
        $display("end %0.6f", $realtime);
        $finish;
    end

    initial begin
        #LIMIT;
        $display("timeout band %0d code %0d vctrl %0.4f", band, dly, plant.vctrl);
        $display("end %0.6f", $realtime);
        $finish;
    end
endmodule
"""


def check_end(text, run):
    """A model run must print its end line, which every bench prints just before its $finish.

    A run whose events ran out, or that a $finish in other code stopped, lacks it.
    """
    if not re.search(r"^end \d+(\.\d+)?$", text, re.M):
        raise BenchError(f"{run}: the model run stopped before its end line, see {run.replace(' ', '_')}.log")


def icarus(folder, name, sources, runs, bench, replacements):
    """Compile bench with the sources and run it once for each entry of runs (plusargs).

    A model assertion, an unknown, a crash or a missing end line fails the run.
    """
    folder = Path(folder).resolve()
    for key, value in replacements.items():
        bench = bench.replace(key, value)
    path = folder / f"{name}.sv"
    path.write_text(bench)
    binary = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-I", str(folder), str(path)]
                           + [str(source) for source in sources], capture_output=True, text=True, check=False)
    (folder / f"{name}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"{name}: iverilog failed, see {name}.build.log")
    output = {}
    for key, plusargs in runs.items():
        result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True,
                                check=False, cwd=folder)
        text = result.stdout + result.stderr
        (folder / f"{name}_{key}.log").write_text(text)
        if result.returncode != 0 or re.search(r"^(ERROR|FATAL)", text, re.M):
            raise BenchError(f"{name} {key}: the model run failed, see {name}_{key}.log")
        check_end(text, f"{name} {key}")
        output[key] = text
    return output


def printed_edges(text, step, run="the step run"):
    """Reference and feedback rising edges that the step bench prints, and the first reference
    edge moved by the step, in seconds."""
    try:
        reference = np.array([float(v) for v in re.findall(r"^ref (\S+)", text, re.M)]) * 1e-12
        feedback = np.array([float(v) for v in re.findall(r"^fb (\S+)", text, re.M)]) * 1e-12
    except ValueError as failure:
        raise BenchError(f"{run}: an edge line is garbled, {failure}") from failure
    if reference.size < 10 or feedback.size < 10:
        raise BenchError(f"{run}: {reference.size} reference and {feedback.size} feedback edges printed, "
                         "10 of each needed")
    if step == 0:
        return reference, feedback, None
    late = np.nonzero(np.diff(reference) > TREF + step / 2)[0]
    if late.size != 1:
        raise BenchError(f"{run}: {late.size} reference periods carry the step, one expected")
    return reference, feedback, float(reference[late[0] + 1])


def model_step(folder, parameter_file, params, ratio, band=None, code=128, inject=False, step=PHASE_STEP,
               settle=6e-6, vctrl=None, name=None):
    """Model feedback and reference edges around a reference phase step at N, from lock at a fixed
    band (the search's when None) and delay code, with injection on or off, and the first
    reference edge moved by the step.

    vctrl, when given, replaces the preset level that C1 is held at before the loop is let go, so
    the model starts where the transistor loop started. A step of 0 is the twin run, and its start
    is None.
    """
    if band is None:
        band = loop_terms(params, ratio)[0]
    name = name or f"step_n{ratio}"
    if vctrl is not None:
        text = Path(parameter_file).read_text()
        text, found = re.subn(r"^\.preset_v\([^)]*\)", f".preset_v({vctrl:.9g})", text, flags=re.M)
        if found != 1:
            raise BenchError(f"{parameter_file} holds {found} preset_v lines, one expected")
        parameter_file = Path(folder) / f"{name}.svh"
        parameter_file.write_text(text)
    runs = icarus(folder, name, [MODEL],
                  {"run": [f"+n={ratio}", f"+band={band}", f"+code={code}", f"+inject={int(inject)}"]},
                  STEP_BENCH, {"PARAMETERS": Path(parameter_file).name, "SETTLE": f"{settle * 1e12:.1f}",
                               "STEP_PS": f"{step * 1e12:.3f}"})
    return printed_edges(runs["run"], step, name)


def lock_times(folder, parameter_file, ratios=RATIOS):
    """Lock time, band and code at each N from power-up with the control logic, time in seconds."""
    if not CONTROL.is_file():
        raise BenchError(f"lock_time needs the control logic {CONTROL.relative_to(ROOT)}, which is missing")
    runs = icarus(folder, "lock", [MODEL, CONTROL], {ratio: [f"+n={ratio}"] for ratio in ratios}, LOCK_BENCH,
                  {"PARAMETERS": parameter_file.name, "LIMIT": f"{LOCK_LIMIT * 1e12:.0f}",
                   "RESET": f"{LOCK_RESET * 1e12:.1f}"})
    return {ratio: lock_result(runs[ratio], f"lock {ratio}") for ratio in ratios}


def lock_result(text, run):
    """Lock time (s), band and code that a lock run prints, or the state it stopped in at its limit."""
    found = re.findall(r"^locked (\d+(?:\.\d+)?) band (\d+) code (\d+)$", text, re.M)
    if len(found) == 1:
        return float(found[0][0]) * 1e-12, int(found[0][1]), int(found[0][2])
    stopped = re.search(r"^timeout (.*)$", text, re.M)
    if stopped:
        raise BenchError(f"{run}: the model did not lock within {LOCK_LIMIT * 1e6:g} us, {stopped.group(1)}")
    raise BenchError(f"{run}: {len(found)} lock lines and no time-out line printed, see {run.replace(' ', '_')}.log")


# MAIN

def settled(future, started):
    """Result of future, or at once the failure of whichever started run fails first."""
    pending = {future, *started}
    while not future.done():
        done, pending = wait(pending, return_when=FIRST_COMPLETED)
        for run in done:
            if run.exception() is not None:
                raise run.exception()
    return future.result()


def fit_corner(corner, workers=WORKERS):
    """Every block's parameters from the transistor runs at the corner, and a few cross-checks.

    The block runs go side by side, `workers` at a time, each as soon as the figures it needs are
    fitted. The fits themselves are taken in the main thread in a fixed order.
    """
    pool = ThreadPoolExecutor(max_workers=workers)
    started = []

    def start(function, *args):
        started.append(pool.submit(function, *args))
        return started[-1]

    def result(future):
        return settled(future, started)

    try:
        params = {"vdd": corner.vdd}
        checks = {}

        # RUNS THAT NEED NO FITTED FIGURE
        sweeps = start(pump_sweeps, corner)
        monitor = start(monitor_trips, corner)
        preset = start(preset_run, corner)
        capacitance = start(filter_capacitance, corner)
        pfd = start(pfd_run, corner)

        params.update(fit_filter(result(capacitance)))
        params.update(fit_preset(*result(preset), corner.vdd))

        # WINDOW, MONITOR, TAIL AND PUMPS
        table = pump_table(result(sweeps))
        low, high = tuning_window(table, params["preset_v"])
        params["window_low_v"], params["window_high_v"] = low, high
        trips = result(monitor)
        check_trips(trips, low, high, corner_name())
        params.update(monitor_shares(trips, low, high))
        bottom, top = fit_range(low, high, trips)
        reference = table["7_7"]
        inside = (reference["vctrl"] >= bottom) & (reference["vctrl"] <= top)
        params.update(fit_tail(reference["vctrl"][inside], reference["tail"][inside], corner.vdd))
        params["ring_v0"] = params["preset_v"]
        params.update(fit_pumps(table, bottom, top, params["ring_v0"]))
        checks["trips"] = trips
        checks["fit_range"] = (bottom, top)

        # RING
        params.update(fit_ring(result(start(ring_run, corner, list(np.linspace(bottom, top, RING_LEVELS)))),
                               params["preset_v"]))
        band_fast, vctrl_fast = search_band(params, 1e9)
        band_slow, vctrl_slow = search_band(params, 750e6)

        # RUNS ON THE RING FIT, LONGEST FIRST
        # in the band nearest 1 GHz at the preset level, as the kick bench takes it
        kick_band = min(range(8), key=lambda b: abs(ring_frequency(params, b, params["preset_v"]) - 1e9))
        kick = start(kick_run, corner, kick_band, params["preset_v"])
        period = 1 / float(ring_frequency(params, band_fast, vctrl_fast))
        push = start(push_runs, corner, band_fast, vctrl_fast, period)
        detector = start(detector_zero, corner, band_fast, vctrl_fast, period)
        charge = start(pump_charge_run, corner, band_fast, vctrl_fast)
        loop_kicks = [start(loop_kick_run, corner, band_fast, vctrl_fast, error, f"loop_kick_{k}")
                      for k, error in enumerate(KICK_ERRORS)]
        loop_twin = start(loop_kick_run, corner, band_fast, vctrl_fast, 0.0, "loop_twin")
        delays = []
        for vctrl, name, probes in ((vctrl_fast, "delay_fast", DELAY_CODES),
                                    (min(vctrl_fast + 0.15, top), "delay_slow", (0, 128, 255))):
            delays.append((vctrl, start(delay_run, corner, band_fast, vctrl, name, probes)))
        fast = start(path_run, corner, band_fast, 8, vctrl_fast, "path_1000")
        slow = start(path_run, corner, band_slow, 6, vctrl_slow, "path_750")

        # PATHS
        fast, slow = result(fast), result(slow)
        params["fb_path_cycles"], params["fb_path_s"] = fit_path(folded_delay(fast[0], fast[1]),
                                                                 folded_delay(slow[0], slow[1]))
        params["clk_path_cycles"], params["clk_path_s"] = fit_path(folded_delay(fast[0], fast[2]),
                                                                   folded_delay(slow[0], slow[2]))

        # PUMP CHARGE AT THE LOCK POINT
        # The kick fit below takes pump 2's current with these scales.
        rows = result(charge)
        fits = {pump: fit_pump_charge(rows[:, 0], rows[:, pump]) for pump in (1, 2)}
        params.update(charge_scales(params, fits, band_fast, vctrl_fast))
        checks["charge_fits"] = fits

        # KICK
        still, *kicked = result(kick)
        try:
            short, long = (kick_figures(still, run, pulse=KICK_PULSE, settled=KICK_SETTLED) for run in kicked)
            tau = kick_settling(still, kicked[0], short["kick_ps"] * 1e-12, short["freq_step_mhz"] * 1e6)
        except (BenchError, measure.MeasureError) as failure:
            raise BenchError(f"kick: {failure}") from failure
        before = (still[0] > KICK_PULSE - 2e-9) & (still[0] < KICK_PULSE)
        kick_vctrl = float(np.mean(still[1]["vctrl"][before]))
        found, fixed = fit_kick(short, long, params, kick_band, kick_vctrl, tau)
        params.update(found)
        # The loop's own comparisons, with up and dn overlapping for the reset pulse, step the ring by
        # about a quarter less than single up pulses do, so the proportional path takes its
        # resistance from them. The single pulses still give the kick's time constant.
        checks["kick_pulse_r_ohm"] = params["kick_r_ohm"]
        _, twin = result(loop_twin)
        shifts = []
        for run in loop_kicks:
            reference, edges = result(run)
            try:
                shifts.append(kick_shift(reference, edges, twin))
            except BenchError as failure:
                raise BenchError(f"loop kick: {failure}") from failure
        zero, up, dn = fits[1]
        charges = [(up if error > 0 else dn) * error for error in KICK_ERRORS]
        _, checks["loop_kick_r_ohm"] = fit_loop_kick(KICK_ERRORS, shifts, charges, params, band_fast, vctrl_fast,
                                                     period)
        checks["loop_kick_steps"] = shifts
        params.update(kick_sides(KICK_ERRORS, checks["loop_kick_r_ohm"], params))
        checks["kick_zeta"] = short["zeta"]
        checks["kick_fixed_ps"] = fixed
        checks["kick_ps"] = (short["kick_ps"], long["kick_ps"])
        checks["kick_width_ps"] = (short["pulse_ps"], long["pulse_ps"])

        # INJECTION
        points, share, near = result(push)
        params.update(fit_push(points))
        params["push_zero_cycles"] = push_zero_cycles(params)
        params["pulse_share"] = share
        checks["push_points"] = points
        checks["push_near"] = near

        # DETECTOR
        params["det_zero_cycles"], checks["det_estimate_cycles"], checks["det_points"] = result(detector)
        checks["det_gap_cycles"] = det_flip(checks["det_points"], DET_RESOLUTION / period)[1]

        # DELAY AND PFD
        delay_points = []
        for vctrl, run in delays:
            frequency = float(ring_frequency(params, band_fast, vctrl))
            delay_points += [(code, vctrl, centre, frequency) for code, centre in result(run).items()]
        found, checks["delay_move_s_per_v"] = fit_delay(delay_points, params["pulse_share"], vctrl_fast)
        params.update(found)
        params["ref_pfd_delay_s"], params["pfd_reset_s"] = result(pfd)
        return params, checks
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def main():
    corner = Corner()
    name = corner_name()
    params, checks = fit_corner(corner)

    parameter_file = corner.folder / f"model_{name}.svh"
    parameter_file.write_text(parameter_text(params, f"{name} set from the model bench's transistor block runs "
                                                     f"at {name}, schematic with estimated wire loads"))
    for key in PARAMETER_ORDER:
        print(f"{key} = {params[key]:.6g}")
    zero, beta = zero_push(params)
    print(f"inj_zero_push_pct = {zero * 100:.4g}")
    print(f"inj_beta = {beta:.4g}")
    # the second push run's pulse nearest the zero, from which the fit's zero should not be far
    nearest = checks["push_near"][np.argmin(np.abs(measure.wrap(checks["push_near"][:, 0] - zero, 1.0)))]
    print(f"push_near_position_pct = {nearest[0] * 100:.4g}")
    print(f"push_near_push_pct = {nearest[1] * 100:.4g}")
    print(f"kick_zeta = {checks['kick_zeta']:.4g}")
    print(f"kick_short_ps = {checks['kick_ps'][0]:.4g}")
    print(f"kick_long_ps = {checks['kick_ps'][1]:.4g}")
    print(f"kick_short_width_ps = {checks['kick_width_ps'][0]:.4g}")
    print(f"kick_long_width_ps = {checks['kick_width_ps'][1]:.4g}")
    print(f"kick_fixed_ps = {checks['kick_fixed_ps']:.4g}")
    print(f"kick_pulse_r_ohm = {checks['kick_pulse_r_ohm']:.5g}")
    for error, step, value in zip(KICK_ERRORS, checks["loop_kick_steps"], checks["loop_kick_r_ohm"]):
        side = "up" if error > 0 else "dn"
        print(f"loop_kick_{side}_shift_ps = {step * 1e12:.4g}")
        print(f"loop_kick_{side}_r_ohm = {value:.5g}")
    print(f"fit_low_v = {checks['fit_range'][0]:.4f}")
    print(f"fit_high_v = {checks['fit_range'][1]:.4f}")
    print(f"vlow_trip_v = {checks['trips'][0]:.4f}")
    print(f"vhigh_trip_v = {checks['trips'][1]:.4f}")
    print(f"dly_vctrl_ps_per_mv = {checks['delay_move_s_per_v'] * 1e9:.3g}")
    for pump in (1, 2):
        zero, up, dn = checks["charge_fits"][pump]
        print(f"cp{pump}_up_slope_ua = {up * 1e6:.4g}")
        print(f"cp{pump}_dn_slope_ua = {dn * 1e6:.4g}")
        print(f"cp{pump}_zero_fc = {zero * 1e15:.4g}")
    print(f"det_estimate_cycles = {checks['det_estimate_cycles']:.5f}")
    print(f"det_fine_pulses = {len(checks['det_points'])}")
    print(f"det_gap_ps = {checks['det_gap_cycles'] * 1e3:.3g}")
    # at 1 GHz a cycle is 1000 ps
    print(f"det_push_gap_ps = {measure.wrap(params['det_zero_cycles'] - params['push_zero_cycles'], 1.0) * 1e3:.3g}")
    print(f"det_cpu_min = {sum(t for run, t in corner.cpu.items() if run.startswith('det_')) / 60:.3g}")

    # TRANSFER FUNCTION
    figures = transfer_figures(params)
    for ratio in RATIOS:
        band, vctrl, gain, current, kick = loop_terms(params, ratio)
        print(f"band_n{ratio} = {band}")
        print(f"vctrl_n{ratio}_v = {vctrl:.4f}")
        print(f"bandwidth_n{ratio}_mhz = {figures[ratio][0] / 1e6:.4g}")
        print(f"peaking_n{ratio}_db = {figures[ratio][1]:.4g}")
    bandwidths = [figures[ratio][0] / 1e6 for ratio in RATIOS]
    print(f"bandwidth_least_mhz = {min(bandwidths):.4g}")
    print(f"bandwidth_greatest_mhz = {max(bandwidths):.4g}")
    # the row takes the N whose bandwidth is furthest outside 3 to 8 MHz, or nearest an edge
    print(f"bandwidth_mhz = {choose_worst(bandwidths, 3.0, 8.0):.4g}")
    print(f"peaking_db = {max(figures[ratio][1] for ratio in RATIOS):.4g}")

    # REFERENCE PHASE STEP IN THE MODEL
    for ratio in RATIOS:
        reference, feedback, start = model_step(corner.folder, parameter_file, params, ratio)
        _, _, gain, current, kick = loop_terms(params, ratio)
        expected = sampled_step(STEP_CYCLES + 2, ratio, gain, current, kick, params["c1_f"])
        error = step_error(reference, feedback, start, PHASE_STEP,
                           lambda times: expected[np.round(times / TREF).astype(int)])
        print(f"step_error_n{ratio}_pct = {error:.3g}")

    # LOCK FROM POWER-UP WITH THE CONTROL LOGIC
    times = lock_times(corner.folder, parameter_file)
    for ratio in RATIOS:
        lock, band, code = times[ratio]
        print(f"lock_time_n{ratio}_us = {lock * 1e6:.4g}")
        print(f"lock_band_n{ratio} = {band}")
        print(f"lock_code_n{ratio} = {code}")
    print(f"lock_time_us = {max(lock for lock, _, _ in times.values()) * 1e6:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
