"""Tuning window of the pumps for every bench, and the cp bench's mismatch, pump currents and offset."""

import os
import sys
import warnings

import numpy as np

HOLD = 0.9
RING_CELLS = 3
LADDER_TOLERANCE = 0.01   # V, idle preset tap against the supply
SETTLE_REL = 1e-3         # last step of a level against its value
SETTLE_FLOOR = 1e-10      # A, added to the settling limit
TOP_TOLERANCE = 1e-3      # V, top level against the supply


class WindowError(ValueError):
    pass


# INPUT

def _load(path):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WindowError(f"cannot read {path}: {error}") from error
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise WindowError(f"{path}: empty or non-finite")
    return data


def check_idle_ladder(vctrl, tap, supply, tolerance=LADDER_TOLERANCE):
    """Fail on a sample where the idle preset ladder has left the supply.

    The ladder carries no current while preset is low, so its tap sits at the supply. A tap anywhere
    else marks a false operating point, whose pump currents are not the pump's.
    """
    away = np.abs(np.asarray(tap, dtype=float) - supply)
    worst = int(np.argmax(away))
    if not away[worst] <= tolerance:
        raise WindowError(f"false operating point at {vctrl[worst]:.3f} V: "
                          f"the idle preset tap sits at {tap[worst]:.3f} V")


def settled_levels(data, watch, level=1, rel=SETTLE_REL, floor=SETTLE_FLOOR):
    """The last row of each flat level of column level in a slow transient, time in column 0.

    A level needs three samples or more, and over its last step every column in watch must move
    by no more than rel of its value plus floor, or the level has not settled and the record fails.
    Levels must rise.
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise WindowError("a level record needs three finite rows or more")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WindowError("time does not increase")
    flat = np.abs(np.diff(data[:, level])) < 1e-9
    ends = []
    start = 0
    for index in range(len(data)):
        if index < len(flat) and flat[index]:
            continue
        if index - start >= 2:
            ends.append((start, index))
        start = index + 1
    if len(ends) < 2:
        raise WindowError("fewer than two levels")
    rows = []
    for first, last in ends:
        before, after = data[last - 1], data[last]
        for column in watch:
            if abs(after[column] - before[column]) > rel * abs(after[column]) + floor:
                raise WindowError(f"the level at {after[level]:.3f} V has not settled")
        rows.append(after)
    rows = np.array(rows)
    if np.any(np.diff(rows[:, level]) <= 0):
        raise WindowError("the levels do not rise")
    return rows


def read_levels(path, supply, watch=(3, 4)):
    """Read a slow transient of the forced vctrl, a supply current, i(vam1), i(vam2) and the ladder tap.

    The supply current is i(vring) in the cp bench and i(vdd) in the vmon bench, which makes no use
    of it. Every sample must have the idle ladder at the supply, and every column in watch must have
    settled at the end of each level. Returns vctrl at each settled level (increasing), the supply
    current over the ring cells (the tail current of one cell), and the currents out of pump 1 and
    pump 2.
    """
    data = _load(path)
    if data.shape[1] != 6:
        raise WindowError(f"{path}: expected 6 columns, found {data.shape[1]}")
    try:
        check_idle_ladder(data[:, 1], data[:, 5], supply)
        rows = settled_levels(data, watch=watch)
    except WindowError as error:
        raise WindowError(f"{path}: {error}") from error
    return rows[:, 1], -rows[:, 2] / RING_CELLS, rows[:, 3], rows[:, 4]


def read_first(path):
    """Read the value in the first row of a two-column wrdata file."""
    data = _load(path)
    if data.shape[1] != 2:
        raise WindowError(f"{path}: expected 2 columns, found {data.shape[1]}")
    return float(data[0, 1])


# WINDOW

def hold_window(vctrl, ratios, centre, hold=HOLD):
    """Interval around centre where every ratio stays at or above hold.

    This is the tuning window of every bench that reports one. Each edge is the crossing nearest
    centre of any ratio, interpolated between sweep points. A side where no ratio falls below hold
    inside the sweep raises, since the window would end where the sweep happens to stop.
    Returns (low, high).
    """
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 3 or not np.all(np.isfinite(vctrl)):
        raise WindowError("a window needs three finite sweep points or more")
    if np.any(np.diff(vctrl) <= 0):
        raise WindowError("vctrl does not rise")
    if not vctrl[0] < centre < vctrl[-1]:
        raise WindowError(f"centre {centre} V lies outside the sweep {vctrl[0]} to {vctrl[-1]} V")
    ratios = [np.asarray(ratio, dtype=float) for ratio in ratios]
    if not ratios:
        raise WindowError("no ratio to hold")
    for ratio in ratios:
        if ratio.shape != vctrl.shape:
            raise WindowError("every ratio must be sampled on vctrl")
        if not np.all(np.isfinite(ratio)):
            raise WindowError("a ratio is not finite")
        if not np.interp(centre, vctrl, ratio) >= hold:
            raise WindowError(f"a ratio is below {hold} at the centre {centre} V")

    above = int(np.searchsorted(vctrl, centre))
    edges = []
    for side, indices in (("high", range(above, len(vctrl))), ("low", range(above - 1, -1, -1))):
        edge = None
        inside = centre
        for index in indices:
            crossings = []
            for ratio in ratios:
                if ratio[index] < hold:
                    r_inside = np.interp(inside, vctrl, ratio)
                    crossings.append(inside + (hold - r_inside) * (vctrl[index] - inside) / (ratio[index] - r_inside))
            if crossings:
                edge = min(crossings, key=lambda v: abs(v - centre))
                break
            inside = vctrl[index]
        if edge is None:
            end = vctrl[-1] if side == "high" else vctrl[0]
            raise WindowError(f"no pump falls below {hold:g} of its current on the {side} side "
                              f"before the sweep ends at {end:.3f} V")
        edges.append(float(edge))
    high, low = edges
    return low, high


def worst_mismatch(vctrl, up, dn, low, high):
    """Largest |up - dn| over their mean, in percent, at the sweep points within [low, high]."""
    vctrl = np.asarray(vctrl, dtype=float)
    up = np.abs(np.asarray(up, dtype=float))
    dn = np.abs(np.asarray(dn, dtype=float))
    inside = (vctrl >= low) & (vctrl <= high)
    if not np.any(inside):
        raise WindowError(f"no sweep point between {low} and {high} V")
    mean = (up[inside] + dn[inside]) / 2
    if np.any(mean <= 0):
        raise WindowError("pump current is zero inside the window")
    return float(np.max(np.abs(up[inside] - dn[inside]) / mean) * 100)


# REPORT

def pump_window(folder, centre, reader):
    """Tuning window around centre from the six level records that the cp and vmon benches write.

    The window is where every pump current holds 90% of the current it gives with its output
    held at a comfortable level. reader takes a path and returns what read_levels returns.
    Returns vctrl, the ring tail current, the four pump currents with their outputs on vctrl,
    and (low, high) from hold_window.
    """
    sweeps = {}
    for name in ("off", "up", "dn", "off_held", "up_held", "dn_held"):
        sweeps[name] = reader(os.path.join(folder, f"cp_{name}.txt"))
    vctrl = sweeps["up"][0]
    for name, sweep in sweeps.items():
        if sweep[0].shape != vctrl.shape or np.any(np.abs(sweep[0] - vctrl) > 1e-6):
            raise WindowError(f"the {name} sweep differs in vctrl")

    # The idle output current is taken off both directions. Pump 1 sinks on up, so up1 reads negative.
    # Pump 2 drives the inverting bias replica, so it sources on up and sinks on dn.
    def pumps(off, up, dn):
        return {"up1": off[2] - up[2], "dn1": dn[2] - off[2], "up2": up[3] - off[3], "dn2": off[3] - dn[3]}

    on_vctrl = pumps(sweeps["off"], sweeps["up"], sweeps["dn"])
    on_held = pumps(sweeps["off_held"], sweeps["up_held"], sweeps["dn_held"])
    for name, current in on_held.items():
        if np.any(current <= 0):
            raise WindowError(f"{name} carries no current with its output held")
    ratios = [on_vctrl[name] / on_held[name] for name in on_vctrl]
    return vctrl, sweeps["up"][1], on_vctrl, hold_window(vctrl, ratios, centre)


def report(folder, supply):
    preset = read_first(os.path.join(folder, "cp_preset.txt"))
    charge = read_first(os.path.join(folder, "cp_charge.txt")) * 1e-15
    held = read_first(os.path.join(folder, "cp_held.txt"))

    # The tail figure comes from i(vring), so its column must settle as well as the pumps'.
    def reader(path):
        levels = read_levels(path, supply, watch=(2, 3, 4))
        top = levels[0][-1]
        if not abs(top - supply) <= TOP_TOLERANCE:
            raise WindowError(f"{path}: the levels end at {top:.3f} V, not at the supply {supply:.3f} V")
        return levels

    vctrl, tail, on_vctrl, (low, high) = pump_window(folder, preset, reader)
    middle = (low + high) / 2

    i1 = (on_vctrl["up1"] + on_vctrl["dn1"]) / 2
    i2 = (on_vctrl["up2"] + on_vctrl["dn2"]) / 2
    figures = {
        "window_low_v": low,
        "window_high_v": high,
        "preset_pct": (preset - low) / (high - low) * 100,
        "mismatch1_pct": worst_mismatch(vctrl, on_vctrl["up1"], on_vctrl["dn1"], low, high),
        "mismatch2_pct": worst_mismatch(vctrl, on_vctrl["up2"], on_vctrl["dn2"], low, high),
        "i1_ua": np.interp(middle, vctrl, i1) * 1e6,
        "i2_ua": np.interp(middle, vctrl, i2) * 1e6,
        "tail_ua": np.interp(middle, vctrl, tail) * 1e6,
        "offset_ps": charge / np.interp(held, vctrl, i1) * 1e12,
    }
    figures["mismatch_pct"] = max(figures["mismatch1_pct"], figures["mismatch2_pct"])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise WindowError("SIGNOFF_VDD is not set")
    for name, value in report(folder, float(supply)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WindowError as error:
        print(f"cpwindow: {error}", file=sys.stderr)
        sys.exit(1)
