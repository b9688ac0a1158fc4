"""Share of a small phase offset that one injection pulse removes, from the inj bench's pulse runs."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, read_wrdata, wrap  # noqa: E402
from ring_post import DataError, read_columns, tuning_window, window_levels, window_ratios  # noqa: E402

POINTS = ("centre", "low", "high")
RUNS = 3                  # pulse runs a point, one pulse each, after the baseline run 0
FIT_CYCLES = 3            # cycles read after a pulse, and checked before it
SKIP_CYCLES = 2.5         # left out after a pulse while amplitude and bias recover
LEAST_OFFSET = 0.02       # a late or early pulse must sit this share of a period off zero push
SAME_BEFORE = 0.002       # largest part between a run and its baseline before the pulse, of a period
SETTLED = 0.03            # largest spread of the step over the cycles read, of a period
WINDOW_SWEEPS = ("sink_at", "sink_mid", "source_at", "source_mid")
WINDOW_AGREE_V = 2e-3     # largest part between the deck's window edges and the post's


# PULSES AND EDGES

def pulse_centres(time, pulse, level):
    """Centres and widths of the high pulses of `pulse` through `level`."""
    rises = crossings(time, pulse, level, "rise")
    falls = crossings(time, pulse, level, "fall")
    falls = falls[falls > rises[0]] if rises.size else falls
    if rises.size == 0 or rises.size != falls.size:
        raise MeasureError(f"{rises.size} pulse rises against {falls.size} falls")
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasureError("pulse edges do not alternate")
    return (rises + falls) / 2, falls - rises


def matched_shift(edges, base, start, stop, count):
    """Each of `count` edges from `start` to `stop` less the nearest baseline edge."""
    inside = edges[(edges >= start) & (edges <= stop)][:count]
    if inside.size < count:
        raise MeasureError(f"{inside.size} edges between {start:.4g} and {stop:.4g} s, {count} needed")
    index = np.searchsorted(base, inside)
    later = base[np.clip(index, 0, base.size - 1)]
    earlier = base[np.clip(index - 1, 0, base.size - 1)]
    nearest = np.where(np.abs(earlier - inside) < np.abs(later - inside), earlier, later)
    return inside - nearest


# ONE RUN

def pulse_steps(time, a, pulse, level, base_time, base_a):
    """Offset from the window centre and phase step of every pulse in one run, in seconds.

    The baseline is the same run without a pulse, and a step is the change across the pulse of the
    crossings of A less those of the baseline. A positive step moves every later crossing later. The
    window centre is a quarter period after the falling crossing of A nearest it, taken on the
    baseline moved by the steps before. Returns (offset, step, period, width) for each pulse.
    """
    rises = crossings(time, a, 0.0, "rise")
    falls = crossings(time, a, 0.0, "fall")
    base_rises = crossings(base_time, base_a, 0.0, "rise")
    base_falls = crossings(base_time, base_a, 0.0, "fall")
    if min(rises.size, falls.size, base_rises.size, base_falls.size) < 2 * FIT_CYCLES + 2:
        raise MeasureError("A does not oscillate")
    centres, widths = pulse_centres(time, pulse, level)
    results = []
    for index, (centre, width) in enumerate(zip(centres, widths)):
        near = base_rises[np.abs(base_rises - centre) < 3 * np.median(np.diff(base_rises))]
        period = float(np.median(np.diff(near if near.size > 1 else base_rises)))
        quiet = centre - width / 2 - period / 4
        start = centre + width / 2 + SKIP_CYCLES * period
        # The last pulse is read up to the end of its run, because the ring period at the window
        # ends is not the one the deck planned the run with. Each edge read needs a baseline edge
        # after it, so the baseline must reach half a period further.
        if index + 1 < centres.size:
            stop = centres[index + 1] - widths[index + 1] / 2 - period / 4
        else:
            stop = min(time[-1], base_time[-1] - period / 2)
        before, after = [], []
        for edges, base in ((rises, base_rises), (falls, base_falls)):
            before.append(matched_shift(edges, base, quiet - (FIT_CYCLES + 0.5) * period, quiet, FIT_CYCLES))
            after.append(matched_shift(edges, base, start, stop, FIT_CYCLES + 1))
        before, after = np.concatenate(before), np.concatenate(after)
        if index == 0 and np.max(np.abs(before)) > SAME_BEFORE * period:
            raise MeasureError("the run and its baseline part before the pulse")
        for part in (before, after):
            if np.ptp(part) > SETTLED * period:
                raise MeasureError(f"the phase moves by {np.ptp(part) * 1e12:.3g} ps where it is read")
        moved = base_falls + before.mean()
        fall = moved[np.argmin(np.abs(moved - (centre - period / 4)))]
        offset = wrap(centre - fall - period / 4, period)
        results.append((float(offset), float(after.mean() - before.mean()), period, float(width)))
    return results


def share(results):
    """Figures of one operating point from its pulses, (offset, shift, period, width) each.

    The zero-push position is where a line through every pulse's (offset, shift) crosses zero, and
    each late or early pulse's share is its shift over its distance from that position. The point's
    share is the smaller of the two. Offsets are from the nominal window centre. Names hold {} where
    the point's name goes.
    """
    if len(results) < 3:
        raise MeasureError(f"{len(results)} pulses, one near zero push, a late and an early one are needed")
    offsets = np.array([r[0] for r in results])
    shifts = np.array([r[1] for r in results])
    period = float(np.mean([r[2] for r in results]))
    slope, intercept = np.polyfit(offsets, shifts, 1)
    if not slope > 0:
        raise MeasureError(f"shifts {shifts * 1e12} ps against offsets {offsets * 1e12} ps have no stable zero")
    zero = -intercept / slope
    distance = offsets - zero
    late = int(np.argmax(distance))
    early = int(np.argmin(distance))
    if distance[late] < LEAST_OFFSET * period or distance[early] > -LEAST_OFFSET * period:
        raise MeasureError(f"pulses at {distance * 1e12} ps do not straddle the zero-push position")
    figures = {
        "beta_{}_late": shifts[late] / distance[late],
        "beta_{}_early": shifts[early] / distance[early],
        "delta_{}_late_pct": distance[late] / period * 100,
        "delta_{}_early_pct": distance[early] / period * 100,
    }
    figures["beta_{}"] = min(figures["beta_{}_late"], figures["beta_{}_early"])
    figures["zero_push_{}_pct"] = zero / period * 100
    middle = ({0, 1, 2} - {late, early}).pop() if len(results) == 3 else int(np.argmin(np.abs(distance)))
    figures["push_{}_ps"] = shifts[middle] * 1e12
    figures["push_{}_at_pct"] = distance[middle] / period * 100
    return figures


# TUNING WINDOW

def window_used(folder, vdd):
    """Window edges that the deck ran at, checked against its own window sweeps, and its upper point.

    The deck finds the edges in its control language. The same sweeps are read here as the ring
    bench reads its own, and the two must agree. The upper point is the window edge, or lower where
    the ring stops before the edge.
    """
    try:
        used = read_columns(os.path.join(folder, "inj_window.txt"))
        if used.shape != (1, 3):
            raise MeasureError("inj_window.txt must hold the preset level and both window edges")
        preset, low, high = used[0]
        sweeps = [window_levels(read_columns(os.path.join(folder, f"inj_window_{name}.txt")), vdd)
                  for name in WINDOW_SWEEPS]
        found = tuning_window(window_ratios(*sweeps), preset)
    except (DataError, OSError) as error:
        raise MeasureError(str(error)) from error
    if not low < preset < high:
        raise MeasureError(f"the deck's window {low:.3f} to {high:.3f} V does not hold the preset level {preset:.3f} V")
    if max(abs(low - found[0]), abs(high - found[1])) > WINDOW_AGREE_V:
        raise MeasureError(f"the deck ran at {low:.4f} to {high:.4f} V, its sweeps give {found[0]:.4f} to {found[1]:.4f} V")
    try:
        upper = read_columns(os.path.join(folder, "inj_upper.txt"))
    except (DataError, OSError) as error:
        raise MeasureError(str(error)) from error
    if upper.shape != (1, 1) or not preset < upper[0, 0] <= high:
        raise MeasureError("inj_upper.txt must hold one vctrl above the preset level and inside the window")
    return {"window_low_v": float(low), "window_high_v": float(high), "upper_point_v": float(upper[0, 0])}


# REPORT

def report(folder, vdd):
    figures = window_used(folder, vdd)
    for point in POINTS:
        results = []
        base_time, base = read_wrdata(os.path.join(folder, f"inj_{point}_0.txt"), ["a", "pulse"])
        for run in range(1, RUNS + 1):
            time, wave = read_wrdata(os.path.join(folder, f"inj_{point}_{run}.txt"), ["a", "pulse"])
            found = pulse_steps(time, wave["a"], wave["pulse"], vdd / 2, base_time, base["a"])
            if len(found) != 1:
                raise MeasureError(f"{len(found)} pulses in run {run} at the {point} point, one expected")
            results += found
        for name, value in share(results).items():
            figures[name.format(point)] = value
    figures["beta_min"] = min(figures[f"beta_{point}"] for point in POINTS)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("inj_post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        figures = report(folder, vdd)
    except MeasureError as error:
        print(f"inj_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
