#!/usr/bin/env python3
"""Charge per reference period of each pump against phase error, and the pump 2 gate lines."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLE = 3            # reference periods left out at the start
BEFORE = (2e-9, 0.5e-9)   # window before a reference edge that sets a line's level
AFTER = (0.5e-9, 3e-9)    # window around a reference edge where the pulses act
COLUMNS = ["ref", "fb", "i1", "i2", "pm2", "gn2_a", "gn2_n"]
GATES = ["pm2", "gn2_a", "gn2_n"]


# INPUT

def read_transient(path):
    return measure.read_wrdata(path, COLUMNS)


def read_dc(path):
    """Idle, up and dn output currents of pump 1, then of pump 2, from the six-value wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if data.shape != (6, 2) or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected six finite rows of two columns, found {data.shape}")
    values = data[:, 1]
    return {"pump1": tuple(values[0:3]), "pump2": tuple(values[3:6])}


# PERIODS

def rising_edges(time, wave):
    middle = (np.max(wave) + np.min(wave)) / 2
    return measure.crossings(time, wave, middle, "rise")


def integrate(time, current, start, stop):
    """Charge between start and stop, trapezoidal on the simulator's own points."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def periods(time, wave, settle=SETTLE):
    """Reference edge, phase error and the charge of each pump for every whole period after settle.

    The phase error is the fb edge less the reference edge, so it is positive when up is the longer
    pulse. A period runs from half a period before its reference edge to half a period after it.
    """
    reference = rising_edges(time, wave["ref"])
    feedback = rising_edges(time, wave["fb"])
    if reference.size < settle + 4:
        raise measure.MeasureError(f"{reference.size} reference edges, {settle + 4} or more needed")
    period = float(np.median(np.diff(reference)))
    errors = measure.offsets(reference, feedback)
    if np.max(np.abs(errors)) > period / 4:
        raise measure.MeasureError("an fb edge lies more than a quarter period from its reference edge")
    rows = []
    for edge, error in zip(reference[settle:], errors[settle:]):
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            continue
        rows.append((edge, error, integrate(time, wave["i1"], start, stop), integrate(time, wave["i2"], start, stop)))
    if len(rows) < 4:
        raise measure.MeasureError("fewer than four whole periods after settling")
    return np.array(rows)


# CHARGE AGAINST ERROR

def fit_charge(errors, charges):
    """Intercept and the slopes on the up (positive) and dn (negative) sides of charge against error.

    Each side needs two periods or more with an error beyond 1 ps.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1:
        raise measure.MeasureError("errors and charges must be equal 1-D arrays")
    for side, count in (("positive", np.count_nonzero(errors > 1e-12)), ("negative", np.count_nonzero(errors < -1e-12))):
        if count < 2:
            raise measure.MeasureError(f"fewer than two {side} phase errors")
    basis = np.column_stack([np.ones_like(errors), np.clip(errors, 0, None), np.clip(errors, None, 0)])
    (intercept, up, dn), *_ = np.linalg.lstsq(basis, charges, rcond=None)
    return float(intercept), float(up), float(dn)


def slope_ratios(fit, dc):
    """Charge slope on each side over the DC current of that side, idle current removed."""
    intercept, up_slope, dn_slope = fit
    idle, up, dn = dc
    up_current, dn_current = up - idle, dn - idle
    if up_current == 0 or dn_current == 0:
        raise measure.MeasureError("a pump carries no DC current")
    return up_slope / up_current, -dn_slope / dn_current


def zero_error_offset(fit):
    """The phase error at which the pump's charge is zero, as a loop on this pump alone would settle."""
    intercept, up_slope, dn_slope = fit
    slope = up_slope if -intercept / up_slope > 0 else dn_slope
    return -intercept / slope


# GATE LINES

def movement(time, wave, edges, before=BEFORE, after=AFTER):
    """Largest distance of wave from its level just before each reference edge, near that edge."""
    worst = 0.0
    for edge in edges:
        quiet = (time >= edge - before[0]) & (time <= edge - before[1])
        near = (time >= edge - after[0]) & (time <= edge + after[1])
        if np.count_nonzero(quiet) < 2 or np.count_nonzero(near) < 2:
            raise measure.MeasureError(f"too few points around the reference edge at {edge * 1e9:.2f} ns")
        level = np.mean(wave[quiet])
        worst = max(worst, float(np.max(np.abs(wave[near] - level))))
    return worst


# REPORT

def report(folder):
    time, wave = read_transient(folder / "pumps_tran.txt")
    dc = read_dc(folder / "pumps_dc.txt")
    rows = periods(time, wave)
    figures = {}
    worst = 0.0
    for index, name in ((2, "pump1"), (3, "pump2")):
        fit = fit_charge(rows[:, 1], rows[:, index])
        up_ratio, dn_ratio = slope_ratios(fit, dc[name])
        figures[f"{name}_zero_fc"] = fit[0] * 1e15
        figures[f"{name}_offset_ps"] = zero_error_offset(fit) * 1e12
        figures[f"{name}_up_ratio"] = up_ratio
        figures[f"{name}_dn_ratio"] = dn_ratio
        figures[f"{name}_up_ua"] = abs(dc[name][1] - dc[name][0]) * 1e6
        figures[f"{name}_dn_ua"] = abs(dc[name][2] - dc[name][0]) * 1e6
        worst = max(worst, abs(up_ratio - 1), abs(dn_ratio - 1))
    figures["pump2_zero_charge_fc"] = abs(figures["pump2_zero_fc"])
    figures["charge_slope_error_pct"] = worst * 100
    for name in GATES:
        figures[f"{name}_move_mv"] = movement(time, wave[name], rows[:, 0]) * 1e3
    figures["gate_move_mv"] = max(figures[f"{name}_move_mv"] for name in GATES)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = report(folder)
    except measure.MeasureError as failure:
        print(f"pumps post failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
