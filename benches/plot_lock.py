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


def main(folder, target):
    folder = Path(folder)
    time, wave = measure.read_wrdata(folder / "loop.dat", lock.WAVES)
    reference = np.loadtxt(folder / "edges_ref.txt", ndmin=1)
    offset = measure.offsets(reference, np.loadtxt(folder / "edges_fb.txt", ndmin=1))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    step = max(1, time.size // 20000)
    top.plot(time[::step] * 1e6, wave["vctrl"][::step], lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(reference * 1e6, offset * 1e12, ".-", ms=2, lw=0.6)
    bottom.axhline(50, color="grey", lw=0.5, ls="--")
    bottom.axhline(-50, color="grey", lw=0.5, ls="--")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    span = min(5000, max(1200, 1.1 * float(np.max(np.abs(offset))) * 1e12))
    bottom.set_ylim(-span, span)
    title = (folder / "lock_notes.txt").read_text().splitlines()[0] if (folder / "lock_notes.txt").exists() else ""
    figure.suptitle(f"Lock transient, schematic, tt\n{title}", fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER PNG")
    main(*sys.argv[1:])
