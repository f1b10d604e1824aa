#!/usr/bin/env python3
"""Lock transient plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from nowdroop import measure  # noqa: E402


def main(folder, target, label="transistors"):
    data = np.loadtxt(Path(folder) / "loop.dat", ndmin=2)
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    time, reference, feedback, vctrl = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    level = (reference.max() + reference.min()) / 2
    edges = measure.crossings(time, reference, level)
    errors = measure.phase_errors(edges, measure.crossings(time, feedback, level))

    # draw phase error and control voltage
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(edges * 1e9, errors * 1e12, "o-", markersize=2.5)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("fb - ref (ps)")
    lower.plot(time * 1e9, vctrl * 1e3, linewidth=0.6)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    upper.set_title(f"Closed loop on {label}, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot_lock: wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
