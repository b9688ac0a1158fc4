#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lock  # noqa: E402
import measure  # noqa: E402


def segments(folder):
    """Runs of the loop in order, each starting where the one before stopped, as the bench lists them."""
    chain = folder / "lock_chain.txt"
    if not chain.is_file():
        sys.exit(f"{chain} is missing, so the lock run did not reach injection")
    return chain.read_text().split()


def main(folder, target):
    folder = Path(folder)
    times, controls, references, feedbacks, starts = [], [], [], [], []
    offset_time = 0.0
    for name in segments(folder):
        time, wave = measure.read_wrdata(folder / f"{name}.dat", lock.WAVES)
        half = wave["v"][0] / 2
        times.append(offset_time + time)
        controls.append(wave["vctrl"])
        references.append(offset_time + measure.crossings(time, wave["ref_pfd"], half, "rise"))
        feedbacks.append(offset_time + measure.crossings(time, wave["fb"], half, "rise"))
        starts.append(offset_time)
        offset_time += time[-1]
    time, vctrl = np.concatenate(times), np.concatenate(controls)
    reference = np.concatenate(references)
    offset = measure.offsets(reference, np.concatenate(feedbacks))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    step = max(1, time.size // 20000)
    top.plot(time[::step] * 1e6, vctrl[::step], lw=0.8)
    for start in starts[1:]:
        top.axvline(start * 1e6, color="grey", lw=0.5, ls=":")
    top.set_ylabel("vctrl (V)")
    bottom.plot(reference * 1e6, offset * 1e12, ".-", ms=2, lw=0.6)
    bottom.axhline(50, color="grey", lw=0.5, ls="--")
    bottom.axhline(-50, color="grey", lw=0.5, ls="--")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    span = min(5000, max(1200, 1.1 * float(np.max(np.abs(offset))) * 1e12))
    bottom.set_ylim(-span, span)
    title = (folder / "lock_notes.txt").read_text().splitlines()[0] if (folder / "lock_notes.txt").exists() else ""
    corner = folder.name
    figure.suptitle(f"Lock transient, schematic, {corner}\n{title}", fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER PNG")
    main(*sys.argv[1:])
