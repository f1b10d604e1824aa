#!/usr/bin/env python3
"""fmax over the 64 pairs of sensitivity and phase code"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CODES = 16
PHASES = 4
ROW = re.compile(r"^# (?P<point>\w+): phase (?P<phase>\d): (?P<values>.*)$")
RESULT = re.compile(r"^# (?P<point>\w+): tap \d+, best pair \(phase (?P<best_p>\d), code (?P<best_k>\d+)\), "
                    r"calibrated pair \(phase (?P<cal_p>\d), code (?P<cal_k>\d+)\)")


class LogError(ValueError):
    pass


def read_pairs(text, point):
    """fmax in GHz as [phase][code], with the best and calibrated pairs, from a spine bench log"""
    rows = {}
    result = None
    for line in text.splitlines():
        found = ROW.match(line.strip())
        if found and found["point"] == point:
            phase = int(found["phase"])
            try:
                values = [float(word) for word in found["values"].split()]
            except ValueError:
                raise LogError(f"{point} phase {phase}: unreadable fmax row '{found['values']}'") from None
            if len(values) != CODES or phase in rows:
                raise LogError(f"{point} phase {phase}: {len(values)} values or a repeated row")
            rows[phase] = values
        found = RESULT.match(line.strip())
        if found and found["point"] == point:
            result = found
    if sorted(rows) != list(range(PHASES)):
        raise LogError(f"{point}: the log holds fmax rows for phase codes {sorted(rows)}, not 0 to {PHASES - 1}")
    if result is None:
        raise LogError(f"{point}: the log holds no calibrated pair")
    pairs = {"best": (int(result["best_p"]), int(result["best_k"])),
             "calibrated": (int(result["cal_p"]), int(result["cal_k"]))}
    return np.array([rows[phase] for phase in range(PHASES)]), pairs


def plot(fmax, pairs, path, title):
    gain = 100 * (fmax / fmax[0, 0] - 1)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for phase in range(PHASES):
        axes.plot(range(CODES), gain[phase], marker="o", markersize=3, label=f"phase code {phase}")
    best, calibrated = pairs["best"], pairs["calibrated"]
    axes.plot(best[1], gain[best], "k*", markersize=12, fillstyle="none", label="best of 64")
    axes.plot(calibrated[1], gain[calibrated], "kx", markersize=9, label="calibrated")
    axes.set_xlabel("sensitivity code")
    axes.set_ylabel("fmax gain over (0, 0) (%)")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="the spine bench's command.log")
    parser.add_argument("png", type=Path)
    parser.add_argument("title")
    parser.add_argument("--point", default="4p0")
    args = parser.parse_args()
    try:
        fmax, pairs = read_pairs(args.log.read_text(), args.point)
    except (OSError, LogError) as error:
        print(f"plot_phase_pairs: {error}")
        return 1
    plot(fmax, pairs, args.png, args.title)
    print(f"plot_phase_pairs: best pair {pairs['best']}, calibrated {pairs['calibrated']} (phase, code), written {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
