"""Spine, replica and calibration bench"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from pllbench import replica, ring, sensitivity
    from pllbench import noise as bias_noise
    from pllbench.common import ROOT, Context, SimulationError
else:
    from . import replica, ring, sensitivity
    from . import noise as bias_noise
    from .common import ROOT, Context, SimulationError

sys.path.insert(0, str(ROOT))
from nowdroop import calibration, noise  # noqa: E402
from nowdroop.controller import constants  # noqa: E402
from nowdroop.plant import ICP_UNIT_A, Exponential, Plant, figure, passives  # noqa: E402

TARGETS = {"3p0": 3.0, "4p0": 4.0, "4p5": 4.5}
CODES = (0, 15)

# one run at the largest phase code gives the lag range; every other phase code is computed
LAG_TARGET = "4p0"
LAG_CODE = 15
LAG_PHASE = 3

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
    return {name: fits[target] for name, target in TARGETS.items()}


def phase_lag_deg(reference_deg, shifted_deg):
    """How far a phasor at shifted_deg lags one at reference_deg, in degrees within (-180, 180].

    S leads the supply at a positive angle, and a low-pass on the coupled supply turns it negative,
    so a lag comes out positive."""
    if not (math.isfinite(reference_deg) and math.isfinite(shifted_deg)):
        raise SimulationError(f"phase lag of {shifted_deg} against {reference_deg} degrees")
    lag = math.fmod(reference_deg - shifted_deg, 360.0)
    if lag <= -180.0:
        lag += 360.0
    elif lag > 180.0:
        lag -= 360.0
    return lag


def ring_phasors(ctx):
    """Complex supply sensitivity of the period at codes 0 and 15 at the three lock points, and at
    code 15 and the largest phase code at 4.0 GHz with its lag against phase code 0"""
    locks = lock_points(ctx)
    print(f"sensitivity {ctx.corner}: codes 0 and 15 at " +
          ", ".join(f"{name} (band {band}, {vctrl:.3f} V)" for name, (band, vctrl, _) in locks.items()) +
          f", and code {LAG_CODE} at phase code {LAG_PHASE} at {LAG_TARGET}", flush=True)
    points = [(name, code, 0) for name in TARGETS for code in CODES] + [(LAG_TARGET, LAG_CODE, LAG_PHASE)]
    jobs = int(os.environ.get("SENSITIVITY_JOBS", min(JOBS, os.cpu_count() or 1)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda point: sensitivity.phasor_point(ctx, point[0], *locks[point[0]][:2], point[1], point[2]),
                         points)
        figures = {key: value for result in found for key, value in result.items()}

    # lag of the largest phase code
    names = [f"sensitivity_deg_{LAG_TARGET}_code{LAG_CODE}", f"sensitivity_deg_{LAG_TARGET}_code{LAG_CODE}_phase{LAG_PHASE}"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"no {' or '.join(missing)} for the phase range")
    figures["phase_range_deg"] = phase_lag_deg(*(figures[name] for name in names))
    print(f"sensitivity {ctx.corner}: phase code {LAG_PHASE} lags phase code 0 by {figures['phase_range_deg']:.2f} deg "
          f"at {LAG_TARGET}, code {LAG_CODE}", flush=True)

    # vco_bias's bandwidth at 4.0 GHz, for the coupled part's response at other droop frequencies
    band, vctrl, _ = locks[LAG_TARGET]
    bias, _, _ = bias_noise.measure_bias(ctx, band, vctrl)
    figures["vco_bias_bandwidth_ghz"] = bias["vco_bias_bandwidth_ghz"]
    print(f"sensitivity {ctx.corner}: vco_bias bandwidth {bias['vco_bias_bandwidth_ghz']:.2f} GHz at {LAG_TARGET}",
          flush=True)

    for name, (band, vctrl, gain) in locks.items():
        figures[f"band_{name}"] = band
        figures[f"vctrl_lock_{name}"] = vctrl
        figures[f"k_per_v_{name}"] = gain
    return figures


def measure(ctx):
    """Transistor figures of the spine, replica and ring, then calibration in the model with the RTL"""
    with ThreadPoolExecutor(max_workers=2) as pool:
        phasors = pool.submit(ring_phasors, ctx)
        figures = replica.measure(ctx)
        figures |= phasors.result()
    figures["spine_cpu_s"] = ctx.cpu_since(0)
    return figures


def phase_filter(ctx):
    return calibration.PhaseFilter.from_netlist(ctx.netlist, ctx.param("res_scale"), ctx.param("cap_scale"))


def resistor_jitter(ctx, figures, local, pairs):
    """Jitter of the phase resistors' thermal noise at 4.0 GHz for each (phase, code) pair, an estimate.

    The loop is the model's at the spine bench's 4.0 GHz lock point, with the pump at the nominal
    current of its band's table entry, because this bench does not measure the pump."""
    band = int(figure(figures, "band_4p0", low=0))
    icp = ICP_UNIT_A * (constants()["IcodeTable"][band] + 1)
    oscillator = Exponential(TARGETS["4p0"] * 1e9, figure(figures, "vctrl_lock_4p0"), figure(figures, "k_per_v_4p0"))
    ratio = round(TARGETS["4p0"] * 1e3 / constants()["RefMhz"])
    plant = Plant(oscillator, ratio, icp, icp, **passives(ctx.netlist, ctx.param("res_scale"), ctx.param("cap_scale")),
                  vdd=ctx.vdd, temp_c=ctx.temp)
    found = {}
    for label, (phase, code) in pairs.items():
        seconds = noise.phase_resistors(plant, local.resistance(phase), local.cf_f, code)
        found[f"phase_resistor_jitter_ps_{label}"] = seconds * 1e12
        print(f"# phase resistors' noise at {label} (phase {phase}, code {code}): {seconds * 1e12:.3f} ps rms, "
              f"10 kHz to 100 MHz at 4.0 GHz, {ctx.temp:g} C, estimate from 4kT/Rp through Cu into vctrl; it adds in "
              "quadrature to the block bench's jitter, which this bench does not have", flush=True)
    return found


def calibrate(ctx, figures):
    """Calibration figures from the model with sens_cal built by Verilator, the phase mode among them,
    and the phase resistors' noise at the calibrated pair"""
    local = phase_filter(ctx)
    found = calibration.calibrate(figures, ctx.dir / "calibration", phase_filter=local)
    top = calibration.PHASE_CODES - 1
    pairs = {"calibrated": (int(found["calibrated_phase_4p0"]), int(found["calibrated_code_pair_4p0"])),
             f"code15_phase{top}": (top, 15)}
    return found | resistor_jitter(ctx, figures, local, pairs)


def phase_sweep(ctx):
    """S at code 15 and 4.0 GHz at every phase code, with each one's lag against phase code 0, by hand"""
    band, vctrl, _ = lock_points(ctx)[LAG_TARGET]
    jobs = int(os.environ.get("SENSITIVITY_JOBS", min(JOBS, os.cpu_count() or 1)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda phase: sensitivity.phasor_point(ctx, LAG_TARGET, band, vctrl, LAG_CODE, phase),
                         sensitivity.PHASES)
        figures = {key: value for result in found for key, value in result.items()}
    reference = figures[f"sensitivity_deg_{LAG_TARGET}_code{LAG_CODE}"]
    for phase in sensitivity.PHASES[1:]:
        shifted = figures[f"sensitivity_deg_{LAG_TARGET}_code{LAG_CODE}_phase{phase}"]
        figures[f"phase_lag_deg_phase{phase}"] = phase_lag_deg(reference, shifted)
    figures["phasor_cpu_s"] = ctx.cpu_since(0)
    return figures


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    sweep = "--phase-sweep" in sys.argv[2:]
    folder = f"build/hand/{'phase_sweep' if sweep else 'spine'}/{corner}"
    context = Context.by_hand(corner, Path(os.environ.get("BENCH_DIR", folder)))
    if sweep:
        for key, number in phase_sweep(context).items():
            print(f"{key} = {number:.6g}")
        sys.exit(0)
    measured = measure(context)
    for key, number in measured.items():
        print(f"{key} = {number:.6g}")
    try:
        for key, number in calibrate(context, measured).items():
            print(f"{key} = {number:.6g}")
    except SimulationError as error:
        print(f"# calibration stopped: {error}")
        sys.exit(1)
