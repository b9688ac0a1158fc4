"""Trip points of the vctrl monitor as a share of the pump tuning window."""

import os
import sys

import numpy as np

from cpwindow import WindowError, edge_notes, pump_window, read_first

CENTRE = 0.77
TARGETS = {"low": 15.0, "high": 85.0}
SWEEPS = ("vmon_sweep.txt", "vmon_fine_low.txt", "vmon_fine_high.txt")
FINE_STEP = 0.003       # V, grid of the sweeps around each trip


def read_flags(path):
    """Read a wrdata file of v(vlow) and v(vhigh) against vctrl, returned with vctrl increasing."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WindowError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise WindowError(f"{path}: expected 4 finite columns and 3 or more rows, found {data.shape}")
    if np.all(np.diff(data[:, 0]) < 0):
        data = data[::-1]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WindowError(f"{path}: vctrl is not monotonic")
    return data[:, 0], data[:, 1], data[:, 3]


def merge_flags(parts):
    """One sweep from several (vctrl, vlow, vhigh) sweeps, sorted by vctrl, with repeated points dropped."""
    if not parts:
        raise WindowError("no sweeps to merge")
    vctrl = np.concatenate([part[0] for part in parts])
    vlow = np.concatenate([part[1] for part in parts])
    vhigh = np.concatenate([part[2] for part in parts])
    order = np.argsort(vctrl, kind="stable")
    vctrl, vlow, vhigh = vctrl[order], vlow[order], vhigh[order]
    keep = np.concatenate([[True], np.diff(vctrl) > 1e-6])
    return vctrl[keep], vlow[keep], vhigh[keep]


def crossing(vctrl, flag, level, rising):
    """Index of the one interval where flag crosses level, rising or falling as vctrl increases."""
    above = np.asarray(flag, dtype=float) > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) != 1:
        raise WindowError(f"the flag crosses {level} V {len(changes)} times, not once")
    index = changes[0]
    if above[index + 1] != rising:
        raise WindowError("the flag moves the wrong way")
    return index


def trip(vctrl, flag, level, rising):
    """The one vctrl where flag crosses level, rising or falling as vctrl increases."""
    vctrl = np.asarray(vctrl, dtype=float)
    index = crossing(vctrl, flag, level, rising)
    f0, f1 = flag[index], flag[index + 1]
    return vctrl[index] + (level - f0) * (vctrl[index + 1] - vctrl[index]) / (f1 - f0)


def fine_trip(vctrl, flag, level, rising, step=FINE_STEP):
    """trip(), which must fall between points no further apart than step."""
    vctrl = np.asarray(vctrl, dtype=float)
    index = crossing(vctrl, flag, level, rising)
    if vctrl[index + 1] - vctrl[index] > step * 1.01:
        raise WindowError(f"the trip near {vctrl[index]:.4f} V lies between points "
                          f"{vctrl[index + 1] - vctrl[index]:.4f} V apart")
    return trip(vctrl, flag, level, rising)


def report(folder, supply):
    vctrl, _, _, (low, high, low_found, high_found) = pump_window(folder, CENTRE)
    level = supply / 2
    v, vlow, vhigh = merge_flags([read_flags(os.path.join(folder, name)) for name in SWEEPS])
    trips = {"low": fine_trip(v, vlow, level, rising=False), "high": fine_trip(v, vhigh, level, rising=True)}

    figures = {"window_low_v": low, "window_high_v": high}
    for name, target in TARGETS.items():
        share = (trips[name] - low) / (high - low) * 100
        figures[f"{name}_trip_v"] = trips[name]
        figures[f"{name}_trip_pct"] = share
        figures[f"{name}_error_pct"] = share - target
    return figures, edge_notes(low, high, low_found, high_found)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise WindowError("SIGNOFF_VDD is not set")
    figures, notes = report(folder, float(supply))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")


if __name__ == "__main__":
    try:
        main()
    except WindowError as error:
        print(f"vmontrip: {error}", file=sys.stderr)
        sys.exit(1)
