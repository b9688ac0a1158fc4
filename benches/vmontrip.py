"""Trip points of the vctrl monitor as a share of the pump tuning window."""

import os
import sys

import numpy as np

from cpwindow import WindowError, check_idle_ladder, pump_window, read_first, read_levels

PRESET = "vmon_preset.txt"
RAMP = "vmon_ramp.txt"
TARGETS = {"low": 15.0, "high": 85.0}
FINE_STEP = 0.003       # V, widest sample spacing allowed around a trip


def read_ramp(path):
    """Read a slow transient of the forced vctrl, v(vlow), v(vhigh) and the pump's ladder tap.

    Returns vctrl, which must rise, vlow, vhigh and the tap.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WindowError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise WindowError(f"{path}: expected 5 finite columns and 3 or more rows, found {data.shape}")
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(np.diff(data[:, 1]) <= 0):
        raise WindowError(f"{path}: time or vctrl does not rise")
    return data[:, 1], data[:, 2], data[:, 3], data[:, 4]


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


def read_preset(path, supply):
    """The vctrl that the pump's preset switch holds, from the bench's first operating point."""
    level = read_first(path)
    if not 0 < level < supply:
        raise WindowError(f"{path}: preset level {level} V lies outside the supply")
    return level


def report(folder, supply):
    preset = read_preset(os.path.join(folder, PRESET), supply)
    _, _, _, (low, high) = pump_window(folder, preset, reader=lambda path: read_levels(path, supply))
    level = supply / 2
    v, vlow, vhigh, tap = read_ramp(os.path.join(folder, RAMP))
    try:
        check_idle_ladder(v, tap, supply)
    except WindowError as error:
        raise WindowError(f"{RAMP}: {error}") from error
    trips = {"low": fine_trip(v, vlow, level, rising=False), "high": fine_trip(v, vhigh, level, rising=True)}

    figures = {"window_low_v": low, "window_high_v": high, "preset_pct": (preset - low) / (high - low) * 100}
    for name, target in TARGETS.items():
        share = (trips[name] - low) / (high - low) * 100
        figures[f"{name}_trip_v"] = trips[name]
        figures[f"{name}_trip_pct"] = share
        figures[f"{name}_error_pct"] = share - target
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
        print(f"vmontrip: {error}", file=sys.stderr)
        sys.exit(1)
