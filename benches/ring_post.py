import argparse
import csv
import math
import os
import sys

import numpy as np

from cpwindow import LADDER_TOLERANCE, WindowError, check_idle_ladder, hold_window, settled_levels

TARGETS_MHZ = (750.0, 875.0, 1000.0)
MONITOR_LOW = 0.15        # vmon thresholds, share of the window
MONITOR_HIGH = 0.85
MONITOR_ERROR = 0.02      # comparator error, share of the window
RIPPLE_HZ = 20e6
RIPPLE_PP_V = 0.02
SETTLE_S = 1.5e-9         # left out at the start of each vctrl level
LEAST_MHZ = 200.0         # a slower ring reads as stopped
RIPPLE_SETTLE_S = 20e-9
LEAST_SWING_V = 0.05      # a smaller differential swing counts as stopped


class DataError(ValueError):
    pass


# WAVEFORMS

def rising_crossings(time, signal):
    """Times where signal rises through zero, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise DataError("time and signal must be equal 1-D arrays")
    if time.size < 2:
        raise DataError("too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise DataError("samples are not finite")
    if np.any(np.diff(time) <= 0):
        raise DataError("time does not increase")
    idx = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    t0, t1 = time[idx], time[idx + 1]
    s0, s1 = signal[idx], signal[idx + 1]
    return t0 - s0 * (t1 - t0) / (s1 - s0)


def oscillation_mhz(time, signal, settle=SETTLE_S, least=LEAST_MHZ):
    """Frequency after start-up in MHz, or 0 when the ring has stopped or runs slower than least.

    The record after settle must hold two periods at least, or a ring just above least could show one
    rising crossing and read as stopped while a slower one showed two.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = rising_crossings(time, signal)
    if time[-1] - settle < 2e-6 / least:
        raise DataError(f"{(time[-1] - settle) * 1e9:.2f} ns after settling is too short to read {least:g} MHz")
    edges = edges[edges >= settle]
    if edges.size < 2:
        return 0.0
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if 1e-6 / period < least:
        return 0.0
    tail = signal[time >= time[-1] - 2 * period]
    if tail.max() - tail.min() < LEAST_SWING_V:
        return 0.0
    return 1e-6 / period


def cycle_frequency(edges):
    """Frequency of each cycle in Hz, placed at the middle of the cycle."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise DataError("fewer than two edges")
    period = np.diff(edges)
    if np.any(period <= 0):
        raise DataError("edges do not increase")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / period


def tone_pp(time, value, hz):
    """Peak-to-peak of the tone at hz in value, fitted with an offset and a drift."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 8:
        raise DataError("too few points to fit the tone")
    if time[-1] - time[0] < 1.0 / hz:
        raise DataError("less than one period of the tone")
    w = 2 * math.pi * hz
    span = time - time[0]
    basis = np.column_stack([np.ones_like(time), span, np.sin(w * time), np.cos(w * time)])
    coef, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return 2 * math.hypot(coef[2], coef[3]), coef[0]


def supply_sensitivity(time, signal, vdd, settle=RIPPLE_SETTLE_S, hz=RIPPLE_HZ, ripple_pp=RIPPLE_PP_V):
    """Frequency change in % for 1 % of supply, from the ripple run."""
    edges = rising_crossings(time, signal)
    edges = edges[edges >= settle]
    mid, freq = cycle_frequency(edges)
    pp, mean = tone_pp(mid, freq, hz)
    return (pp / mean) / (ripple_pp / vdd)


# FILES

def read_columns(path):
    """Rows of numbers from an ngspice wrdata file; repeated header lines are skipped."""
    rows = []
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if not parts:
                continue
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                if rows and not parts[0].isidentifier():
                    raise DataError(f"garbled line in {path}: {line.strip()}")
    if not rows:
        raise DataError(f"no data in {path}")
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise DataError(f"ragged rows in {path}")
    return np.array(rows)


def check_ladder_offset(time, offset, tolerance=LADDER_TOLERANCE):
    """Fail where the idle preset tap departs from the supply during a run (offset = tap - vdd)."""
    away = np.abs(np.asarray(offset, dtype=float))
    worst = int(np.argmax(away))
    if not away[worst] <= tolerance:
        raise DataError(f"false operating point: the idle preset tap sits {offset[worst]:.3f} V "
                        f"from the supply at {time[worst] * 1e9:.2f} ns")


def sweep_curves(data, settle=SETTLE_S):
    """(temp, band) -> (vctrl, MHz) from the columns time, diff, vctrl, temp, band, ladder offset.

    Each run steps vctrl through flat levels; the frequency of a level is taken after settle. A band
    may take its levels from more than one run at a temperature, but never the same level twice.
    """
    if data.ndim != 2 or data.shape[1] != 6:
        raise DataError("sweep needs six columns")
    check_ladder_offset(data[:, 0], data[:, 5])
    keys = data[:, 3:5]
    restart = np.diff(data[:, 0]) <= 0
    change = np.any(np.diff(keys, axis=0) != 0, axis=1) | restart
    starts = np.concatenate([[0], np.where(change)[0] + 1, [len(data)]])
    found = {}
    for a, b in zip(starts[:-1], starts[1:]):
        temp, band = float(keys[a, 0]), int(keys[a, 1])
        time, diff, level = data[a:b, 0], data[a:b, 1], data[a:b, 2]
        flat = np.concatenate([[False], np.abs(np.diff(level)) < 1e-9])
        points = found.setdefault((temp, band), [])
        j = 0
        while j < len(level):
            if not flat[j] and (j + 1 >= len(level) or not flat[j + 1]):
                j += 1
                continue
            k = j + 1
            while k < len(level) and flat[k]:
                k += 1
            begin = time[j]
            if time[k - 1] - begin > settle + 1e-9:
                if any(abs(p[0] - level[j]) < 1e-6 for p in points):
                    raise DataError(f"band {band} at {temp:g} C has {level[j]:.3f} V twice")
                points.append((float(level[j]), oscillation_mhz(time[j:k], diff[j:k], begin + settle)))
            j = k
    curves = {}
    for (temp, band), points in found.items():
        if not points:
            raise DataError(f"no vctrl levels for band {band} at {temp:g} C")
        points.sort()
        curves[(temp, band)] = (np.array([p[0] for p in points]), np.array([p[1] for p in points]))
    return curves


def window_levels(record, vdd):
    """vctrl, pump 1 and pump 2 currents and the ladder tap at the end of each level of a window record.

    The record is a slow transient of time, the forced vctrl, the two pump currents and the preset
    ladder's tap. Every sample must have the idle ladder at the supply, and every level must settle.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 2 or record.shape[1] != 5:
        raise DataError("window records need five columns")
    try:
        check_idle_ladder(record[:, 1], record[:, 4], vdd)
        return settled_levels(record, watch=(2, 3))[:, 1:]
    except WindowError as error:
        raise DataError(str(error)) from error


def window_ratios(at_sink, mid_sink, at_source, mid_source):
    """Columns vctrl, sink 1, sink 2, source 1, source 2: current on vctrl over current on vdd/2.

    Each sweep holds vctrl, the currents of pump 1 and pump 2, and the preset ladder's tap.
    """
    parts = (at_sink, mid_sink, at_source, mid_source)
    if any(p.ndim != 2 or p.shape[1] != 4 for p in parts):
        raise DataError("window sweeps need four columns")
    if any(p.shape != at_sink.shape or not np.allclose(p[:, 0], at_sink[:, 0]) for p in parts):
        raise DataError("window sweeps differ in vctrl")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratios = [at_sink[:, 1] / mid_sink[:, 1], at_sink[:, 2] / mid_sink[:, 2],
                  at_source[:, 1] / mid_source[:, 1], at_source[:, 2] / mid_source[:, 2]]
    ratios = [np.where(np.isfinite(r), r, 0.0) for r in ratios]
    return np.column_stack([at_sink[:, 0]] + ratios)


def tuning_window(data, vmid):
    """vctrl range around vmid (the preset level) where every pump keeps 90 % of its current.

    data holds the columns of window_ratios.
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 5:
        raise DataError("window needs five columns")
    try:
        return hold_window(data[:, 0], data[:, 1:].T, vmid)
    except WindowError as error:
        raise DataError(str(error)) from error


# BANDS

def frequency_range(vctrl, mhz, low, high, steps=200):
    """Least and greatest running frequency for vctrl in [low, high]; None if stopped throughout."""
    if high <= low:
        raise DataError("empty vctrl range")
    # Frequency falls as vctrl rises, so past a stopped last level the ring stays stopped.
    if low < vctrl[0] - 1e-9:
        raise DataError("the range reaches below the swept vctrl")
    if high > vctrl[-1] + 1e-9:
        if mhz[-1] > 0:
            raise DataError("the range reaches above the swept vctrl while the ring still runs")
        high = min(high, vctrl[-1])
        low = min(low, high - 1e-6)
    inner = vctrl[(vctrl > low) & (vctrl < high)]
    grid = np.union1d(np.linspace(low, high, steps), inner)
    running = mhz > 0
    values = []
    for v in grid:
        j = int(np.searchsorted(vctrl, v, side="right")) - 1
        j = min(max(j, 0), len(vctrl) - 2)
        if running[j] and running[j + 1]:
            x = (v - vctrl[j]) / (vctrl[j + 1] - vctrl[j])
            values.append(mhz[j] + x * (mhz[j + 1] - mhz[j]))
        elif abs(v - vctrl[j]) < 1e-12 and running[j]:
            values.append(mhz[j])
    if not values:
        return None
    return min(values), max(values)


def monitor_range(low, high, error=MONITOR_ERROR):
    width = high - low
    return low + (MONITOR_LOW + error) * width, low + (MONITOR_HIGH - error) * width


def band_spans(curves, temp, low, high):
    spans = {}
    for (t, band), (vctrl, mhz) in curves.items():
        if t == temp:
            spans[band] = frequency_range(vctrl, mhz, low, high)
    if len(spans) != 8:
        raise DataError(f"{len(spans)} bands at {temp} C, 8 expected")
    return spans


def inside_margin(target, span, scale=None):
    """Distance of target from the nearer edge of span, in % of scale (default the span)."""
    if span is None:
        return -100.0
    lo, hi = span
    width = (hi - lo) if scale is None else (scale[1] - scale[0])
    if width <= 0:
        return -100.0
    return 100.0 * min(target - lo, hi - target) / width


def cover_margin(spans, targets=TARGETS_MHZ):
    return min(max(inside_margin(t, s) for s in spans.values()) for t in targets)


def overlap(a, b):
    """Overlap of two ranges in % of the narrower one."""
    if a is None or b is None:
        return -100.0
    narrow = min(a[1] - a[0], b[1] - b[0])
    if narrow <= 0:
        return -100.0
    return 100.0 * (min(a[1], b[1]) - max(a[0], b[0])) / narrow


def least_adjacent_overlap(spans):
    bands = sorted(spans)
    return min(overlap(spans[k], spans[k + 1]) for k in bands[:-1])


def covers_a_target(span, targets=TARGETS_MHZ):
    return span is not None and any(span[0] <= t <= span[1] for t in targets)


def least_mid_overlap(spans, mids, targets=TARGETS_MHZ):
    """Least overlap of adjacent monitor ranges, in % of the narrower span.

    Only pairs where one band holds a target count, since the search and the band steps never
    reach the others.
    """
    bands = sorted(spans)
    found = []
    for k in bands[:-1]:
        a, b = spans[k], spans[k + 1]
        if not (covers_a_target(a, targets) or covers_a_target(b, targets)):
            continue
        if not (a and b and mids[k] and mids[k + 1]):
            found.append(-100.0)
            continue
        narrow = min(a[1] - a[0], b[1] - b[0])
        found.append(100.0 * (min(mids[k][1], mids[k + 1][1]) - max(mids[k][0], mids[k + 1][0])) / narrow)
    if not found:
        raise DataError("no band holds a target")
    return min(found)


def preset_mhz(curves, temp, band, level):
    vctrl, mhz = curves[(temp, band)]
    found = frequency_range(vctrl, mhz, level - 1e-4, level + 1e-4, steps=3)
    return 0.0 if found is None else 0.5 * (found[0] + found[1])


def search_pick(curves, temp, level, target):
    """Band whose frequency at the preset level is nearest the target, as the band search picks it."""
    bands = sorted(b for t, b in curves if t == temp)
    if not bands:
        raise DataError(f"no bands at {temp} C")
    return min(bands, key=lambda b: abs(preset_mhz(curves, temp, b, level) - target))


def band_order(curves, level):
    """1 when the frequency at the preset level rises strictly with the band code at every temperature.

    The band search sets the code bit by bit, which only works when code 0 is the slowest band. A
    band too slow to read at the preset level (0 MHz) counts as far below every target, as the
    search's count sees it, so such bands may share the lowest codes. Above a running band every
    band must run faster.
    """
    temps = sorted({t for t, _ in curves})
    if not temps:
        raise DataError("no curves")
    for temp in temps:
        bands = sorted(b for t, b in curves if t == temp)
        if bands != list(range(8)):
            raise DataError(f"bands {bands} at {temp:g} C, 0 to 7 expected")
        mhz = np.array([preset_mhz(curves, temp, band, level) for band in bands])
        running = mhz > 0
        first = int(np.argmax(running)) if running.any() else len(mhz)
        if first == len(mhz) or not running[first:].all() or not np.all(np.diff(mhz[first:]) > 0):
            return 0.0
    return 1.0


def held_margin(curves, temp, band, low, high, target):
    """Target's distance inside the band's monitor range, in % of the band's span."""
    vctrl, mhz = curves[(temp, band)]
    span = frequency_range(vctrl, mhz, low, high)
    mlow, mhigh = monitor_range(low, high)
    return inside_margin(target, frequency_range(vctrl, mhz, mlow, mhigh), span)


def temp_hold_margin(curves, low, high, level, extremes=(-40.0, 125.0), targets=TARGETS_MHZ):
    worst = math.inf
    for picked_at, held_at in (extremes, extremes[::-1]):
        for target in targets:
            band = search_pick(curves, picked_at, level, target)
            if (held_at, band) not in curves or curves[(held_at, band)][0][0] > low + 1e-9:
                raise DataError(f"band {band}, picked at {picked_at:g} C, was not swept over the window at {held_at:g} C")
            worst = min(worst, held_margin(curves, held_at, band, low, high, target))
    return worst


def gain_near(curves, temp, band, target):
    """Slope of the tuning curve at the target, MHz/V."""
    vctrl, mhz = curves[(temp, band)]
    running = mhz > 0
    for j in range(len(vctrl) - 1):
        if running[j] and running[j + 1] and min(mhz[j], mhz[j + 1]) <= target <= max(mhz[j], mhz[j + 1]):
            return (mhz[j + 1] - mhz[j]) / (vctrl[j + 1] - vctrl[j])
    raise DataError(f"band {band} does not reach {target} MHz")


def vctrl_for(curves, temp, band, target):
    vctrl, mhz = curves[(temp, band)]
    running = mhz > 0
    for j in range(len(vctrl) - 1):
        if running[j] and running[j + 1] and min(mhz[j], mhz[j + 1]) <= target <= max(mhz[j], mhz[j + 1]):
            return vctrl[j] + (target - mhz[j]) * (vctrl[j + 1] - vctrl[j]) / (mhz[j + 1] - mhz[j])
    return None


# REPORT

def figures(curves, low, high, temp, level):
    spans = band_spans(curves, temp, low, high)
    mids = {}
    mlow, mhigh = monitor_range(low, high)
    for band in spans:
        vctrl, mhz = curves[(temp, band)]
        mids[band] = frequency_range(vctrl, mhz, mlow, mhigh)
    mid_overlap = least_mid_overlap(spans, mids)
    picks = {t: search_pick(curves, temp, level, t) for t in TARGETS_MHZ}
    search = min(held_margin(curves, temp, picks[t], low, high, t) for t in TARGETS_MHZ)
    out = {
        "cover_margin_pct": cover_margin(spans),
        "overlap_pct": least_adjacent_overlap(spans),
        "mid_overlap_pct": mid_overlap,
        "search_margin_pct": search,
        "temp_hold_margin_pct": temp_hold_margin(curves, low, high, level),
        "band_order_ok": band_order(curves, level),
        "window_low_v": low,
        "window_high_v": high,
        "gain_mhz_per_v": gain_near(curves, temp, picks[1000.0], 1000.0),
    }
    return out, picks


def write_curves(path, curves):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["temp_c", "band", "vctrl_v", "freq_mhz"])
        for (temp, band), (vctrl, mhz) in sorted(curves.items()):
            for v, f in zip(vctrl, mhz):
                out.writerow([f"{temp:g}", band, f"{v:.4f}", f"{f:.2f}"])


def read_curves(path):
    curves = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (float(row["temp_c"]), int(row["band"]))
            curves.setdefault(key, []).append((float(row["vctrl_v"]), float(row["freq_mhz"])))
    if not curves:
        raise DataError(f"no curves in {path}")
    return {k: (np.array([p[0] for p in sorted(v)]), np.array([p[1] for p in sorted(v)]))
            for k, v in curves.items()}


def read_preset(path, vdd):
    """vctrl that the pump's preset switch holds, from the bench's operating point."""
    data = read_columns(path)
    if data.shape != (1, 2):
        raise DataError(f"{path} must hold one row of two columns")
    level = float(data[0, 1])
    if not 0 < level < vdd:
        raise DataError(f"preset level {level} V lies outside the supply")
    return level


def post(folder, vdd, corner_temp):
    level = read_preset(os.path.join(folder, "ring_preset.txt"), vdd)
    sweeps = [window_levels(read_columns(os.path.join(folder, f"ring_window_{name}.txt")), vdd)
              for name in ("sink_at", "sink_mid", "source_at", "source_mid")]
    low, high = tuning_window(window_ratios(*sweeps), level)
    curves = sweep_curves(read_columns(os.path.join(folder, "ring_sweep.txt")))
    temps = sorted({t for t, _ in curves})
    if corner_temp not in temps or -40.0 not in temps or 125.0 not in temps:
        raise DataError(f"sweeps at {temps} C, the corner and both extremes are needed")
    write_curves(os.path.join(folder, "ring_curves.csv"), curves)
    with open(os.path.join(folder, "ring_window.csv"), "w") as handle:
        handle.write("window_low_v,window_high_v,preset_v\n")
        handle.write(f"{low:.4f},{high:.4f},{level:.4f}\n")
    found, picks = figures(curves, low, high, corner_temp, level)
    ripple = read_columns(os.path.join(folder, "ring_ripple.txt"))
    if ripple.shape[1] != 3:
        raise DataError("ripple needs three columns")
    check_ladder_offset(ripple[:, 0], ripple[:, 2])
    found["supply_pct_per_pct"] = supply_sensitivity(ripple[:, 0], ripple[:, 1], vdd)
    for target, band in picks.items():
        v = vctrl_for(curves, corner_temp, band, target)
        where = "out of reach" if v is None else f"vctrl {v:.3f} V"
        print(f"search pick for {target:g} MHz: band {band}, {where}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Figures of the ring bench in SIGNOFF_DIR, or a band pick and plot from ring_curves.csv")
    sub = parser.add_subparsers(dest="command")
    pick = sub.add_parser("pick", help="band and vctrl for a target frequency")
    pick.add_argument("csv")
    pick.add_argument("--target", type=float, required=True, help="MHz")
    pick.add_argument("--temp", type=float, required=True, help="C")
    pick.add_argument("--preset", type=float, required=True, help="preset level of vctrl, V")
    plot = sub.add_parser("plot", help="tuning curves to an image")
    plot.add_argument("csv")
    plot.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    if args.command == "pick":
        curves = read_curves(args.csv)
        band = search_pick(curves, args.temp, args.preset, args.target)
        v = vctrl_for(curves, args.temp, band, args.target)
        where = "out of reach" if v is None else f"vctrl {v:.3f} V"
        print(f"band {band}, {where}")
        return 0
    if args.command == "plot":
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        curves = read_curves(args.csv)
        fig, axes = plt.subplots(1, len({t for t, _ in curves}), figsize=(12, 4), squeeze=False)
        for ax, temp in zip(axes[0], sorted({t for t, _ in curves})):
            for (t, band), (vctrl, mhz) in sorted(curves.items()):
                if t == temp:
                    ax.plot(vctrl, np.where(mhz > 0, mhz, np.nan), marker=".", label=f"band {band}")
            ax.set_title(f"{temp:g} C")
            ax.set_xlabel("vctrl (V)")
            ax.set_ylabel("frequency (MHz)")
            ax.grid(True)
        axes[0][0].legend(fontsize=7)
        fig.suptitle("Ring tuning curves, schematic with estimated wire loads, ring bench")
        fig.tight_layout()
        fig.savefig(args.out)
        return 0

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    found = post(folder, vdd, corner_temp)
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
