"""Ring oscillator and vco_bias testbench"""

import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from pllbench.common import ROOT, Context, SimulationError
else:
    from .common import ROOT, Context, SimulationError

import numpy as np

sys.path.insert(0, str(ROOT))
from nowdroop import measure as waveform  # noqa: E402

LOCK_LOW = 0.20
LOCK_HIGH = 0.50
BANDS = range(8)

# Three points a band give the same range, overlap and band figures, which lie on the window's
# ends and centre, but move the first guess of each lock point by a few millivolts, and with it
# K by 3% and S0 by 5% at tt (4.0 GHz: K 3.29 against 3.40 /V, S0 0.278 against 0.266 %/%,
# hand runs), so the five points stay.
GRID_POINTS = 5

TARGETS = {"3p0": 3.0e9, "4p0": 4.0e9, "4p5": 4.5e9}
GAIN_STEP = 0.02

# K near the lock point over the corners is 3 to 4.5 /V, so 4 /V places the first guess of the
# lock fit within about 20 mV
GUESS_GAIN = 4.0
SUPPLY_STEP = 0.01
STOP = 4e-9
SUPPLY_SANE_A = 50e-3

# Signoff starts every corner of the block and loop benches at once, so a bench keeps
# two ngspice runs going rather than taking every core from the loop runs.
JOBS = 2

# ASAP7 at ff and 0 C aborts with "timestep too small" on this ring at a 2 ps
# maximum step, so every lock and gain point runs at 1 ps.
MAX_STEP = "1p"

# The tuning grid over bands sets the range, overlap and band choice, not K or S0, so it runs at
# 2 ps where the corner is not cold, and a deck that stalls is repeated at 1 ps. Hand runs at tt
# over 0.20 to 0.50 V: range 2.0745 to 7.0727 GHz and fmax 9.2252 GHz against 2.0748, 7.0828 and
# 9.2478 at 1 ps, at 320 s of ngspice CPU for the whole ring bench against 544 s.
TUNE_STEPS = ("2p", "1p")
COLD_C = 0

# The ring's period settles within its first cycle from the preset state, so the bench's own runs
# stop at 2.5 ns, which holds a whole cycle after the first edge down to 1.2 GHz. The 4 ns traces
# of a ring run at tt, cut at 2.5 ns, gave every tuning point within 70 ppm, and K and S0 at the
# lock points within 0.01% and 0.0003 %/%.
SHORT_STOP = 2.5e-9


def _deck(ctx, points, tag, max_step=MAX_STEP, stop=STOP):
    """One ngspice run over a list of (band, vctrl, supply scale) points"""
    vdd = ctx.vdd
    lines = [
        "vsupply vdd 0 {vdd}",
        "vbias_supply vdd_bias 0 {vdd}",
        "vload_supply vdd_load 0 {vdd}",
        "vctrl vctrl 0 0.35",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "vband2 band2 0 0",
        "xbias vctrl vbn vbp vdd_bias 0 vco_bias",
        "xring vbn vbp band0 band1 band2 vco vdd 0 ring",
        "",
        "* next stage: the divider and clock switch inputs, as one wire and one kit inverter",
        "cload vco 0 {1f*cap_scale}",
        "xload 0 vdd_load vco load_out INVx2_ASAP7_75t_R",
        "cw_load_out load_out 0 0.15f",
        "",
        "* start the ring from a definite state",
        f".ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd}",
        "",
        "* KLU is several times faster here than the default solver",
        ".option klu",
        ".control",
    ]
    for index, (band, vctrl, scale) in enumerate(points):
        supply = vdd * scale
        lines += [f"alter vsupply dc={supply}", f"alter vbias_supply dc={supply}", f"alter vload_supply dc={supply}",
                  f"alter vctrl dc={vctrl}"]
        lines += [f"alter vband{bit} dc={supply if (band >> bit) & 1 else 0}" for bit in range(3)]
        lines += [f"tran {max_step} {stop}",
                  f"wrdata {tag}_{index}.dat v(vco) i(vsupply) i(vbias_supply)"]
    lines.append(".endc")
    return "\n".join(lines)


def _point(ctx, file, supply):
    """Frequency, ring power and bias power of one point"""
    data = ctx.table(file, ["vco", "ring", "bias"])
    time = data["time"]
    if max(abs(data["ring"]).max(), abs(data["bias"]).max()) > SUPPLY_SANE_A:
        raise SimulationError(f"{file}: supply current above {SUPPLY_SANE_A} A, the operating point is not physical")
    try:
        edges = waveform.crossings(time, data["vco"], supply / 2)[1:]
        if len(edges) < 2:
            raise waveform.MeasurementError("no whole cycle after start-up, so the ring is too slow for the run or stopped")
        frequency = (len(edges) - 1) / (edges[-1] - edges[0])
        falls = waveform.crossings(time, data["vco"], supply / 2, "fall")
        falls = falls[(falls > edges[0]) & (falls < edges[-1])]
        duty = 100 * float(np.mean(falls - edges[:len(falls)])) * frequency if len(falls) else math.nan
        ring = waveform.average_power(time, data["ring"], supply, edges[0], edges[-1])
        bias = waveform.average_power(time, data["bias"], supply, edges[0], edges[-1])
    except waveform.MeasurementError as error:
        raise SimulationError(f"{file}: {error}") from None
    return {"frequency": frequency, "duty": duty, "ring": ring, "bias": bias}


def _run(ctx, groups, stage, steps=(MAX_STEP,), stop=STOP):
    """Simulate each group of points as its own deck, several at once, each deck repeated at the next
    of steps if ngspice stalls"""
    jobs = int(os.environ.get("RING_JOBS", min(JOBS, os.cpu_count() or 1)))

    def one(item):
        index, points = item
        tag = f"ring_{stage}{index}"
        for max_step in steps:
            try:
                ctx.simulate(tag, _deck(ctx, points, tag, max_step, stop))
                break
            except SimulationError as error:
                failure = error
        else:
            raise failure
        return [_point(ctx, f"{tag}_{number}.dat", ctx.vdd * point[2]) for number, point in enumerate(points)]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, enumerate(groups)))
    return {point: value for points, values in zip(groups, results) for point, value in zip(points, values)}


def _lock_voltage(grid, frequencies, target):
    """vctrl at which a band meets the target, or None outside the window"""
    grid = np.asarray(grid, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if grid.shape != frequencies.shape or len(grid) < 2:
        raise SimulationError(f"{len(frequencies)} frequencies for {len(grid)} control voltages")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and np.isfinite(target) and target > 0):
        raise SimulationError("a frequency or the target is not a positive number")
    logs = np.log(frequencies)
    if np.any(np.diff(logs) <= 0):
        raise SimulationError("frequency does not rise with vctrl across a band")
    if not logs[0] <= math.log(target) <= logs[-1]:
        return None
    return float(np.interp(math.log(target), logs, grid))


def tuning_steps(ctx):
    """Maximum steps of the tuning grid, in the order tried"""
    return (MAX_STEP,) if ctx.temp <= COLD_C else TUNE_STEPS


def measure_ring(ctx, low=LOCK_LOW, high=LOCK_HIGH):
    mark = len(ctx.cpu)
    grid = np.linspace(low, high, GRID_POINTS)
    centre = (low + high) / 2

    # tune every band over the window
    print(f"ring {ctx.corner}: tuning 8 bands over {low:.2f} to {high:.2f} V", flush=True)
    groups = [[(band, float(vctrl), 1.0) for vctrl in grid] for band in BANDS]
    tuning = _run(ctx, groups, "tune", tuning_steps(ctx), stop=SHORT_STOP)

    # the divider's headroom is taken against this point, so it keeps the 1 ps step
    tuning |= _run(ctx, [[(7, ctx.vdd, 1.0)]], "fmax", stop=SHORT_STOP)
    curves = {band: np.array([tuning[(band, float(vctrl), 1.0)]["frequency"] for vctrl in grid]) for band in BANDS}

    figures = {
        "range_low_ghz": curves[0][0] / 1e9,
        "range_high_ghz": curves[7][-1] / 1e9,
        "band_overlap_pct": waveform.band_overlap_pct([(curve[0], curve[-1]) for curve in curves.values()]),
        "ring_fmax_ghz": tuning[(7, ctx.vdd, 1.0)]["frequency"] / 1e9,
    }
    for index, vctrl in enumerate(grid):
        figures[f"tuning_point{index}_v"] = float(vctrl)
    for band in BANDS:
        for index in range(len(grid)):
            figures[f"band{band}_point{index}_ghz"] = curves[band][index] / 1e9
        figures[f"band{band}_low_ghz"] = curves[band][0] / 1e9
        figures[f"band{band}_centre_ghz"] = float(np.exp(np.interp(centre, grid, np.log(curves[band])))) / 1e9
        figures[f"band{band}_high_ghz"] = curves[band][-1] / 1e9

    # pick the lock band for each target
    locks = {}
    for name, target in TARGETS.items():
        choices = [(abs(voltage - centre), band, voltage) for band in BANDS
                   if (voltage := _lock_voltage(grid, curves[band], target)) is not None]
        if not choices:
            raise SimulationError(f"no band reaches {target / 1e9:g} GHz inside {low} to {high} V")
        _, band, voltage = min(choices)
        locks[name] = (band, voltage)

    # gain and supply sensitivity at each lock point
    print(f"ring {ctx.corner}: gain and supply sensitivity at " +
          ", ".join(f"{name} (band {band}, {voltage:.3f} V)" for name, (band, voltage) in locks.items()), flush=True)
    groups = [[(band, voltage - GAIN_STEP, 1.0), (band, voltage, 1.0), (band, voltage + GAIN_STEP, 1.0),
               (band, voltage, 1 - SUPPLY_STEP), (band, voltage, 1 + SUPPLY_STEP)] for band, voltage in locks.values()]
    points = _run(ctx, groups, "lock", stop=SHORT_STOP)
    for name, (band, voltage) in locks.items():
        below, at, above = (points[(band, voltage + step, 1.0)] for step in (-GAIN_STEP, 0.0, GAIN_STEP))
        gain = math.log(above["frequency"] / below["frequency"]) / (2 * GAIN_STEP)
        falling = 1 / points[(band, voltage, 1 - SUPPLY_STEP)]["frequency"]
        rising = 1 / points[(band, voltage, 1 + SUPPLY_STEP)]["frequency"]
        sensitivity = -(rising - falling) * at["frequency"] / (2 * SUPPLY_STEP)
        figures[f"band_{name}"] = band
        figures[f"vctrl_lock_{name}"] = voltage + math.log(TARGETS[name] / at["frequency"]) / gain
        figures[f"k_per_v_{name}"] = gain
        figures[f"s0_pct_{name}"] = sensitivity
        figures[f"duty_pct_{name}"] = at["duty"]
        figures[f"ring_power_mw_{name}"] = at["ring"] * 1e3
        figures[f"vco_bias_power_mw_{name}"] = at["bias"] * 1e3

    gains = [figures[f"k_per_v_{name}"] for name in TARGETS]
    sensitivities = [figures[f"s0_pct_{name}"] for name in TARGETS]
    figures.update(k_min_per_v=min(gains), k_max_per_v=max(gains),
                   s0_min_pct=min(sensitivities), s0_max_pct=max(sensitivities))
    figures["ring_cpu_s"] = ctx.cpu_since(mark, "ring_")
    return figures


def measure(ctx, low=LOCK_LOW, high=LOCK_HIGH):
    return measure_ring(ctx, low, high)


def lock_fit(ctx, target_ghz, low=LOCK_LOW, high=LOCK_HIGH):
    """Band, vctrl and K = d ln f / d vctrl for one target, from the centre of each band and two refinements"""
    return lock_fits(ctx, [target_ghz], low, high)[target_ghz]


def lock_fits(ctx, targets_ghz, low=LOCK_LOW, high=LOCK_HIGH, stages=("guess", "refine"), stop=SHORT_STOP):
    """lock_fit for several targets, which share the runs at each band's centre"""
    centre = (low + high) / 2

    # Pick the band whose centre lies nearest each target. The centres give only the band and the
    # first guess, so they run at the tuning grid's step.
    groups = [[(band, centre, 1.0) for band in BANDS[half::2]] for half in (0, 1)]
    tuning = _run(ctx, groups, "point", tuning_steps(ctx), stop=stop)
    fits = {}
    for target_ghz in targets_ghz:
        target = target_ghz * 1e9
        distance, band = min((abs(math.log(tuning[(band, centre, 1.0)]["frequency"] / target)), band)
                             for band in BANDS)
        if distance > GUESS_GAIN * (high - centre):
            raise SimulationError(f"no band centre lies within reach of {target_ghz:g} GHz inside {low} to {high} V")

        # measure the gain around a first guess, then once more around the lock voltage it gives
        voltage = centre + math.log(target / tuning[(band, centre, 1.0)]["frequency"]) / GUESS_GAIN
        for stage in stages:
            pair = [voltage - GAIN_STEP / 2, voltage + GAIN_STEP / 2]
            tag = stage if len(targets_ghz) == 1 else f"{stage}_{target_ghz:.1f}_".replace(".", "p")
            found = _run(ctx, [[(band, pair[0], 1.0)], [(band, pair[1], 1.0)]], tag, stop=stop)
            below, above = found[(band, pair[0], 1.0)]["frequency"], found[(band, pair[1], 1.0)]["frequency"]
            gain = math.log(above / below) / GAIN_STEP
            if not gain > 0:
                raise SimulationError(f"band {band}: frequency does not rise with vctrl near {voltage:.3f} V")
            voltage = pair[0] + math.log(target / below) / gain
        if not low <= voltage <= high:
            raise SimulationError(f"band {band} meets {target_ghz:g} GHz at {voltage:.3f} V, outside {low} to {high} V")
        fits[target_ghz] = (band, voltage, gain)
    return fits


def lock_point(ctx, target_ghz, low=LOCK_LOW, high=LOCK_HIGH):
    """Band and vctrl for one target"""
    band, voltage, _ = lock_fit(ctx, target_ghz, low, high)
    return band, voltage


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    low = float(sys.argv[2]) if len(sys.argv) > 2 else LOCK_LOW
    high = float(sys.argv[3]) if len(sys.argv) > 3 else LOCK_HIGH
    folder = Path(tempfile.gettempdir()) / "pllbench" / f"ring_{corner}"
    for name, value in measure_ring(Context.by_hand(corner, folder), low, high).items():
        print(f"{name} = {value:.6g}")
