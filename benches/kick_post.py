#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

RATIO = 8
PULSE = 25e-9       # up pulse start in the deck
SETTLED = 20e-9     # the fit starts this long after the pulse
COLUMNS = ["a", "i", "vctrl", "vbp"]


def ring_edges(path):
    time, wave = measure.read_wrdata(path, COLUMNS)
    return time, wave, measure.crossings(time, wave["a"], 0.0, "fall")


def kick(reference, pulsed, ratio=RATIO, pulse=PULSE, settled=SETTLED):
    """Phase step, frequency step, pulse width and damping from the reference and kicked runs.

    Each argument is (time, wave, edges) as ring_edges gives. The kick is positive when the
    ring's edges come earlier after an up pulse.
    """
    time_r, wave_r, edges_r = reference
    time_p, wave_p, edges_p = pulsed
    count = min(edges_r.size, edges_p.size)
    edges_r, edges_p = edges_r[:count], edges_p[:count]
    before = edges_r < pulse
    if np.count_nonzero(before) < 4 or count < 20:
        raise measure.MeasureError("too few ring edges before or after the pulse")
    if np.max(np.abs(edges_p[before] - edges_r[before])) > 0.5e-12:
        raise measure.MeasureError("runs differ before the pulse")
    period = float(np.mean(np.diff(edges_r[before])))
    shift = edges_p - edges_r
    if np.max(np.abs(shift)) > period / 2:
        raise measure.MeasureError("phase step passes half a ring period, edges cannot be paired")
    late = edges_r > pulse + settled
    if np.count_nonzero(late) < 10:
        raise measure.MeasureError("too few ring edges after the kick settles")
    slope, intercept = np.polyfit(edges_r[late] - pulse, shift[late], 1)
    step_s = -intercept
    frequency_step = -slope / period
    if frequency_step <= 0:
        raise measure.MeasureError(f"pump 1 moved the ring the wrong way ({frequency_step:.3g} Hz)")

    near = (time_r > pulse - 1e-9) & (time_r < pulse + 5e-9)
    grid = time_r[near]
    extra = np.interp(grid, time_p, wave_p["i"]) - wave_r["i"][near]
    charge = abs(float(np.sum((extra[1:] + extra[:-1]) / 2 * np.diff(grid))))
    # plateau of the driven pulse, so the switch spikes at its edges do not count
    middle = (grid > pulse + 0.2e-9) & (grid < pulse + 0.4e-9)
    current = float(np.median(np.abs(extra[middle]))) if np.any(middle) else 0.0
    if current <= 0:
        raise measure.MeasureError("no pump 1 current in the pulse")
    width = charge / current

    step_cycles = step_s / period
    zeta = step_cycles / (2 * np.sqrt(frequency_step * width * ratio))
    return {"kick_ps": step_s * 1e12, "freq_step_mhz": frequency_step * 1e-6, "pulse_ps": width * 1e12,
            "ring_mhz": 1e-6 / period, "zeta": zeta}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        reference = ring_edges(folder / "kick_ref.txt")
        figures = kick(reference, ring_edges(folder / "kick_pulse.txt"))
        time, wave, _ = reference
        before = (time > 10e-9) & (time < PULSE)
        part = np.max(np.abs(wave["vbp"][before] - wave["vctrl"][before]))
    except measure.MeasureError as failure:
        print(f"kick post failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"vbp_part_mv = {part * 1e3:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
