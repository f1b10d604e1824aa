#!/usr/bin/env python3
"""Ring and vco_bias supply power over the control range"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from nowdroop import measure as waveform  # noqa: E402
from pllbench import ring  # noqa: E402
from pllbench.common import Context, SimulationError  # noqa: E402

BANDS = (7, 0)
POINTS = 15

# Without oscillation the power is averaged over the second half of the run, after start-up.
QUIET_START = 2e-9


def point_power(time, vco, ring_current, bias_current, supply):
    """Frequency (nan if the ring is not running) and the ring's and vco_bias's supply power in W"""
    time = np.asarray(time, dtype=float)
    if max(np.max(np.abs(ring_current)), np.max(np.abs(bias_current))) > ring.SUPPLY_SANE_A:
        raise SimulationError(f"supply current above {ring.SUPPLY_SANE_A} A, the operating point is not physical")
    try:
        edges = waveform.crossings(time, vco, supply / 2)[1:]
        if len(edges) >= 2:
            frequency = (len(edges) - 1) / (edges[-1] - edges[0])
            start, stop = edges[0], edges[-1]
        else:
            frequency, start, stop = math.nan, QUIET_START, time[-1]
        ring_power = waveform.average_power(time, ring_current, supply, start, stop)
        bias_power = waveform.average_power(time, bias_current, supply, start, stop)
    except waveform.MeasurementError as error:
        raise SimulationError(str(error)) from None
    return {"frequency": frequency, "ring": ring_power, "bias": bias_power}


def largest(records, key):
    """The record with the highest value of key; a missing or non-finite value raises"""
    if not records:
        raise SimulationError("no points to pick from")
    values = [record.get(key) for record in records]
    if any(not isinstance(value, float | int) or not math.isfinite(value) for value in values):
        raise SimulationError(f"a point has no finite {key}")
    return records[int(np.argmax(values))]


def sweep(ctx):
    grid = [round(float(value), 5) for value in np.linspace(0.0, ctx.vdd, POINTS)]
    groups = [[(band, vctrl, 1.0) for vctrl in grid] for band in BANDS]
    print(f"power_sweep {ctx.corner}: bands {', '.join(map(str, BANDS))}, vctrl 0 to {ctx.vdd} V at {POINTS} points",
          flush=True)
    records = []
    for index, points in enumerate(groups):
        tag = f"power_{index}"
        ctx.simulate(tag, ring._deck(ctx, points, tag))
        for number, (band, vctrl, _) in enumerate(points):
            data = ctx.table(f"{tag}_{number}.dat", ["vco", "ring", "bias"])
            try:
                found = point_power(data["time"], data["vco"], data["ring"], data["bias"], ctx.vdd)
            except SimulationError as error:
                raise SimulationError(f"band {band} at {vctrl} V: {error}") from None
            total = found["ring"] + found["bias"]
            records.append({"band": band, "vctrl": vctrl, "frequency": found["frequency"], "ring": found["ring"],
                            "bias": found["bias"], "total": total})
            print(f"band {band} vctrl {vctrl:.4f} V: {found['frequency'] / 1e9:.3f} GHz, ring {found['ring'] * 1e3:.3f} mW, "
                  f"vco_bias {found['bias'] * 1e3:.3f} mW, sum {total * 1e3:.3f} mW", flush=True)
    return records


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="ff")
    parser.add_argument("--folder", default="build/hand/power_sweep")
    arguments = parser.parse_args()
    try:
        ctx = Context.by_hand(arguments.corner, Path(arguments.folder))
        records = sweep(ctx)
        top = largest(records, "total")
        print(f"power_max_mw = {top['total'] * 1e3:.4g}")
        print(f"power_max_band = {top['band']}")
        print(f"power_max_vctrl_v = {top['vctrl']:.4g}")
        print(f"power_max_ring_mw = {top['ring'] * 1e3:.4g}")
        print(f"power_max_vco_bias_mw = {top['bias'] * 1e3:.4g}")
        for band in BANDS:
            own = [record for record in records if record["band"] == band]
            at_supply = max(own, key=lambda record: record["vctrl"])
            print(f"band{band}_max_mw = {largest(own, 'total')['total'] * 1e3:.4g}")
            print(f"band{band}_vco_bias_mw_at_supply = {at_supply['bias'] * 1e3:.4g}")
            print(f"band{band}_ghz_at_supply = {at_supply['frequency'] / 1e9:.4g}")
        print(f"cpu_s = {ctx.cpu_since(0):.1f}")
    except (SimulationError, OSError) as error:
        print(f"power_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
