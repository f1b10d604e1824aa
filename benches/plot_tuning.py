#!/usr/bin/env python3
"""Ring tuning curves by band"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from pllbench import pump, ring  # noqa: E402
from pllbench.common import Context, SimulationError  # noqa: E402

# The ring bench takes five points over the pump's window. The plot takes points at most 50 mV
# apart over the window and one 30 mV outside each end, so that the window's edges show.
STEP_V = 0.05
OUTSIDE_V = 0.03
MARKS_GHZ = (3.0, 4.5)
RECORD = "tuning.json"


def simulate(ctx):
    """Pump window and every band's frequency over GRID"""
    print(f"plot_tuning {ctx.corner}: pump currents and compliance window", flush=True)
    window = pump.pump_currents(ctx)
    print(f"plot_tuning {ctx.corner}: window {window['pump_window_low_v']:.3f} to "
          f"{window['pump_window_high_v']:.3f} V", flush=True)

    grid = control_grid(window["pump_window_low_v"], window["pump_window_high_v"], ctx.vdd)
    print(f"plot_tuning {ctx.corner}: 8 bands at {len(grid)} points from {grid[0]:.3f} to {grid[-1]:.3f} V", flush=True)
    groups = [[(band, vctrl, 1.0) for vctrl in grid] for band in ring.BANDS]
    points = ring._run(ctx, groups, "plot")
    curves = {band: [points[(band, vctrl, 1.0)]["frequency"] / 1e9 for vctrl in grid] for band in ring.BANDS}
    return {"corner": ctx.corner, "vdd": ctx.vdd, "grid_v": grid,
            "window_v": [window["pump_window_low_v"], window["pump_window_high_v"]],
            "bands_ghz": {str(band): curve for band, curve in curves.items()},
            "cpu_s": ctx.cpu_since(0)}


def control_grid(low, high, vdd):
    """Control voltages over the window and just outside it, inside 0 to vdd"""
    if not 0 < low < high < vdd:
        raise SimulationError(f"pump window {low:.3f} to {high:.3f} V is empty or outside 0 to {vdd} V")
    count = int(np.ceil((high - low) / STEP_V - 1e-9)) + 1
    inside = np.linspace(low, high, count)
    outside = [value for value in (low - OUTSIDE_V, high + OUTSIDE_V) if 0 < value < vdd]
    return sorted(round(float(value), 4) for value in [*inside, *outside])


def check(record):
    """The record's curves as arrays; a short, unsorted or non-positive curve raises"""
    grid = np.asarray(record["grid_v"], dtype=float)
    low, high = (float(value) for value in record["window_v"])
    if not (len(grid) >= 2 and np.all(np.diff(grid) > 0) and low <= high):
        raise SimulationError("the grid does not rise, or the window is inverted")
    curves = {}
    for band, values in sorted(record["bands_ghz"].items(), key=lambda item: int(item[0])):
        values = np.asarray(values, dtype=float)
        if values.shape != grid.shape or not np.all(np.isfinite(values) & (values > 0)):
            raise SimulationError(f"band {band}: {len(values)} frequencies for {len(grid)} points, or one not positive")
        curves[int(band)] = values
    if sorted(curves) != list(ring.BANDS):
        raise SimulationError(f"bands {sorted(curves)} in the record, not 0 to 7")
    return grid, (low, high), curves


def draw(record, target, title):
    grid, (low, high), curves = check(record)
    figure, axes = plt.subplots(figsize=(5.6, 3.8))
    axes.axvspan(low, high, color="tab:green", alpha=0.12, label=f"pump window {low:.3f} to {high:.3f} V")
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(curves)))
    for (band, values), colour in zip(curves.items(), colours):
        axes.plot(grid, values, "o-", color=colour, markersize=2.5, linewidth=1, label=f"band {band}")
    for mark in MARKS_GHZ:
        axes.axhline(mark, color="grey", linestyle="--", linewidth=0.8)
        axes.text(grid[0], mark, f" {mark:g} GHz", fontsize=7, va="bottom", color="grey")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(title.replace(" (", "\n(", 1), fontsize=7.5)
    axes.grid(alpha=0.3, linewidth=0.5)
    axes.legend(fontsize=6.5, ncol=2, loc="upper left")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    plt.close(figure)
    print(f"plot_tuning: wrote {target}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("title")
    parser.add_argument("--folder", default="build/hand/tuning")
    parser.add_argument("--reuse", action="store_true", help=f"draw again from the run folder's {RECORD}")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    try:
        if arguments.reuse:
            record = json.loads((folder / RECORD).read_text())
        else:
            record = simulate(Context.by_hand(arguments.corner, folder))
            (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
        if record.get("corner") != arguments.corner:
            raise SimulationError(f"{folder / RECORD} holds corner {record.get('corner')}, not {arguments.corner}")
        grid, window, curves = check(record)
        for band, values in curves.items():
            print(f"band {band}: " + ", ".join(f"{value:.3f}" for value in values) + " GHz")
        print(f"plot_tuning {arguments.corner}: {record['cpu_s']:.0f} s of ngspice CPU")
        draw(record, arguments.target, arguments.title)
    except (SimulationError, OSError, KeyError, ValueError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
