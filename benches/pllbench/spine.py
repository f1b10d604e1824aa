"""Spine, replica and calibration bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from pllbench import replica, ring, sensitivity
    from pllbench.common import ROOT, Context, SimulationError
else:
    from . import replica, ring, sensitivity
    from .common import ROOT, Context, SimulationError

sys.path.insert(0, str(ROOT))
from nowdroop import calibration  # noqa: E402

TARGETS = {"3p0": 3.0, "4p0": 4.0, "4p5": 4.5}
CODES = (0, 15)

# two ngspice runs at a time, as the ring bench keeps
JOBS = 2

# The lock fit runs the band centres (band 0 at 0.35 V: 3.86 GHz at tt and 3.17 GHz at ss_wire2x in
# the tuning-plot runs) and points near 3.0 GHz and above, so 2.5 ns holds at least four whole
# cycles after the ring starts.
LOCK_STOP = 2.5e-9


def lock_points(ctx):
    """Band and lock voltage for each output frequency, from the band centres and one gain fit.

    One fit places the lock within about 1% of the target, and S moves far less than that
    across a band, so the second refinement of the loop bench's lock fit is left out."""
    fits = ring.lock_fits(ctx, list(TARGETS.values()), stages=("guess",), stop=LOCK_STOP)
    return {name: fits[target][:2] for name, target in TARGETS.items()}


def ring_phasors(ctx):
    """Complex supply sensitivity of the period at codes 0 and 15 at the three lock points"""
    locks = lock_points(ctx)
    print(f"sensitivity {ctx.corner}: codes 0 and 15 at " +
          ", ".join(f"{name} (band {band}, {vctrl:.3f} V)" for name, (band, vctrl) in locks.items()), flush=True)
    points = [(name, code) for name in TARGETS for code in CODES]
    jobs = int(os.environ.get("SENSITIVITY_JOBS", min(JOBS, os.cpu_count() or 1)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda point: sensitivity.phasor_point(ctx, point[0], *locks[point[0]], point[1]), points)
        figures = {key: value for result in found for key, value in result.items()}
    for name, (band, vctrl) in locks.items():
        figures[f"band_{name}"] = band
        figures[f"vctrl_lock_{name}"] = vctrl
    return figures


def measure(ctx):
    """Transistor figures of the spine, replica and ring, then calibration in the model with the RTL"""
    with ThreadPoolExecutor(max_workers=2) as pool:
        phasors = pool.submit(ring_phasors, ctx)
        figures = replica.measure(ctx)
        figures |= phasors.result()
    figures["spine_cpu_s"] = ctx.cpu_since(0)
    return figures


def calibrate(ctx, figures):
    """code_error, fmax_gain_pct and cal_fail_missed from the model with sens_cal built by Verilator"""
    return calibration.calibrate(figures, ctx.dir / "calibration")


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    context = Context.by_hand(corner, Path(os.environ.get("BENCH_DIR", f"build/hand/spine/{corner}")))
    measured = measure(context)
    for key, number in measured.items():
        print(f"{key} = {number:.6g}")
    try:
        for key, number in calibrate(context, measured).items():
            print(f"{key} = {number:.6g}")
    except SimulationError as error:
        print(f"# calibration stopped: {error}")
        sys.exit(1)
