#!/usr/bin/env python3
"""Lock transient plot"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from nowdroop import measure  # noqa: E402
from pllbench.loop import RESET_RELEASE, SETTLED_CYCLES  # noqa: E402


def main(folder, target, label="transistors"):
    data = np.loadtxt(Path(folder) / "loop.dat", ndmin=2)
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    time, reference, feedback, vctrl = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    # the bench's own threshold, half the supply of the run's header
    supply = re.search(r"(?m)^\.param vdd=(\S+)", (Path(folder) / "header.spice").read_text())
    if supply is None:
        raise SystemExit(f"plot_lock: no .param vdd in {folder}/header.spice")
    level = float(supply.group(1)) / 2
    start = RESET_RELEASE / 2
    edges = measure.crossings(time, reference, level)
    edges = edges[edges > start]
    feedback_edges = measure.crossings(time, feedback, level)
    errors = measure.phase_errors(edges, feedback_edges[feedback_edges > start])
    edges = edges[:len(errors)]

    # phase error with the settled window and its limit, and the control voltage after power-up
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(edges * 1e9, errors * 1e12, "o-", markersize=2.5)
    upper.axhline(0, color="grey", linewidth=0.5)
    if len(edges) > SETTLED_CYCLES:
        upper.axvspan(edges[-SETTLED_CYCLES] * 1e9, edges[-1] * 1e9, color="green", alpha=0.1,
                      label=f"last {SETTLED_CYCLES} cycles: mean |error| {measure.settled_error(errors, SETTLED_CYCLES) * 1e12:.1f} ps")
        upper.legend(fontsize=7, loc="upper right")
    upper.set_ylabel("fb - ref (ps)")
    shown = time > start
    lower.plot(time[shown] * 1e9, vctrl[shown] * 1e3, linewidth=0.6)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    upper.set_title(label, fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot_lock: wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
