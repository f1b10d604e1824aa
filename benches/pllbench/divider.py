"""Divider headroom and power, clock switch pulse widths"""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllbench.common import Context, SimulationError, control_input  # noqa: E402

RATIOS = range(12, 19)

# Input frequencies of the search, about 25% apart. At the top rung the 12 ps input edges leave a
# flat top of 3.6 ps a half period, and at a rung 25% higher only 0.5 ps.
RUNGS_GHZ = (4.0, 5.0, 6.3, 8.0, 10.0, 12.5, 16.0, 20.0, 25.0, 32.0)
START_GHZ = 20.0

# Only the first cell runs at the input frequency, and it divides by 3 once a cycle where n0 is set,
# so the odd ratios fail first (n = 13 at 18 GHz at ss, where n = 12, 14, 16 and 18 divide at 20 GHz).
PILOT_RATIO = 13

POWER_GHZ = 4.0
POWER_RATIO = 16
RESET_RELEASE = 0.2e-9
EDGE = 12e-12

# two ngspice runs at once, because signoff starts every corner of every bench together
JOBS = 2

# meas lines may carry "at=" or "from= to=" after the value
MEAS = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
DIVIDER_MEASURES = ("edge1", "edge2", "edge3", "fb_high", "fb_low", "supply")

REFERENCE_PERIOD = 4e-9
VCO_PERIOD = 0.25e-9
REFERENCE_DELAY = 1e-9
SWITCH_STEPS = [(0.0, (0, 1)), (7.6e-9, (1, 0)), (13.65e-9, (0, 1)), (23.6e-9, (0, 0))]
SWITCH_STOP = 27.6e-9
SWITCH_POWER_WINDOW = (12e-9, 13.5e-9)
SWITCH_VCO_PULSES = 8


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def step_for(period):
    """Maximum time step: 50 points a cycle, never above 2 ps"""
    return min(2e-12, period / 50)


def divider_deck(ctx, ratio, ghz):
    period = 1e-9 / ghz
    stop = RESET_RELEASE + 0.05e-9 + (3 * ratio + 4) * period
    half = ctx.vdd / 2
    levels = "\n".join(f"vn{index} n{index} vss {{{bit}*vdd}}" for index, bit in enumerate(bits(ratio, 5)))
    return f"""
vdd vdd 0 {{vdd}}
vdrive vdd_drive 0 {{vdd}}
vss vss 0 0
{levels}
vrst rst vss pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + 20e-12} 0)

* input as the ring's buffer gives it
vclock clock_source vss pulse(0 {{vdd}} 0.1n {EDGE} {EDGE} {period / 2 - EDGE} {period})
xdrive vss vdd_drive clock_source vco INVx2_ASAP7_75t_R
cw_vco vco vss 0.15f

xdivider vco n0 n1 n2 n3 n4 rst fb vdd vss divider

* PFD input as load
xload vss vdd_drive fb fb_load INVx1_ASAP7_75t_R
cw_fb_load fb_load vss 0.15f

.options method=trap itl1=2000 itl6=500
.tran {step_for(period)} {stop} 0 {step_for(period)}
.control
run
meas tran edge1 when v(fb)={half} rise=1
meas tran edge2 when v(fb)={half} rise=2
meas tran edge3 when v(fb)={half} rise=3
meas tran fb_high max v(fb) from=edge1 to=edge3
meas tran fb_low min v(fb) from=edge1 to=edge3
meas tran supply avg i(vdd) from=edge2 to=edge3
.endc
"""


def failed_measures(text):
    """Names of the measures that ngspice reports as failed"""
    return {name.lower() for name in re.findall(r"(?im)^\s*meas\s+\w+\s+(\w+)\s.*\bfailed!\s*$", text)}


def divides(ctx, ratio, ghz):
    """True when fb gives two periods of exactly ratio input cycles after reset, at full swing.

    A run whose fb stops has its edge measures failed and does not divide; a measure that is neither
    given nor reported failed raises."""
    name = f"divider_n{ratio}_{ghz:.2f}ghz".replace(".", "p")
    text = ctx.simulate(name, divider_deck(ctx, ratio, ghz), measures_may_fail=True)
    found = {key.lower(): float(value) for key, value in MEAS.findall(text)}
    failed = failed_measures(text)
    missing = [key for key in DIVIDER_MEASURES if key not in found and key not in failed]
    if missing:
        raise SimulationError(f"{name}: no value and no failure for {', '.join(missing)}")
    if any(key not in found for key in DIVIDER_MEASURES):
        return False, None
    period = 1e-9 / ghz
    counts = [(found["edge2"] - found["edge1"]) / period, (found["edge3"] - found["edge2"]) / period]
    swing = found["fb_high"] > 0.9 * ctx.vdd and found["fb_low"] < 0.1 * ctx.vdd
    good = swing and all(abs(count - ratio) < 0.25 for count in counts)
    return good, -found["supply"] * ctx.vdd


def search(ctx, ratio, start, climb=True):
    """Highest rung that divides and the rung above it where the divider failed, from start.

    The search goes down from start while the divider fails, and up from start while it divides when
    climb is set. The highest is 0 where no rung divides, and the failed rung None where none above
    the highest was tried."""
    index = RUNGS_GHZ.index(start)
    step = None
    while 0 <= index < len(RUNGS_GHZ):
        good, _ = divides(ctx, ratio, RUNGS_GHZ[index])
        print(f"  n = {ratio} at {RUNGS_GHZ[index]:.2f} GHz: {'divides' if good else 'fails'}", flush=True)
        if step is None:
            step = 1 if good else -1
        if good and (step < 0 or not climb):
            return RUNGS_GHZ[index], RUNGS_GHZ[index + 1] if step < 0 else None
        if not good and step > 0:
            return RUNGS_GHZ[index - 1], RUNGS_GHZ[index]
        index += step
    return (RUNGS_GHZ[-1], None) if step > 0 else (0.0, RUNGS_GHZ[0])


def highest_ghz(ctx, ratio):
    """Highest rung that divides correctly at one ratio, searched up and down from START_GHZ"""
    return search(ctx, ratio, START_GHZ)[0]


def limits(ctx, jobs=1):
    """Each ratio's highest rung that divides and the rung where it failed, or None where none failed.

    The pilot ratio climbs until it fails, and every other ratio is tried at the highest rung that
    the pilot divided and goes lower only where it fails there."""
    found = {PILOT_RATIO: search(ctx, PILOT_RATIO, START_GHZ)}
    start = found[PILOT_RATIO][0] or RUNGS_GHZ[0]
    others = [ratio for ratio in RATIOS if ratio != PILOT_RATIO]
    with ThreadPoolExecutor(jobs) as pool:
        found |= dict(zip(others, pool.map(lambda ratio: search(ctx, ratio, start, climb=False), others)))
    return {ratio: found[ratio] for ratio in RATIOS}


def limit_figures(found):
    """Figures and comment lines of the search: each ratio's highest rung, and the lowest over the ratios"""
    fmax = min(highest for highest, _ in found.values())
    figures = {f"divider_fmax_n{ratio}_ghz": highest for ratio, (highest, _) in found.items()}
    figures["divider_fmax_ghz"] = fmax
    bounds = [failed for highest, failed in found.values() if highest == fmax and failed is not None]
    unfailed = [ratio for ratio, (_, failed) in found.items() if failed is None]
    lines = []
    if unfailed:
        lines.append(f"divider_fmax_nN_ghz of n = {', '.join(map(str, unfailed))} are lower bounds: those ratios "
                     "divided at the rung they were tried at and were not tried higher")
    if bounds:
        ratio = next(ratio for ratio, (highest, failed) in found.items() if highest == fmax and failed == min(bounds))
        lines.append(f"divider_fmax_ghz: every ratio divides at {fmax:g} GHz, and n = {ratio} fails at "
                     f"{min(bounds):g} GHz, the next rung")
    else:
        lines.append(f"divider_fmax_ghz, and divider_headroom_pct from it, are lower bounds: every ratio divides at "
                     f"the top rung, {fmax:g} GHz")
    return figures, lines


def selection_wave(steps, bit):
    """PWL for one select line ahead of its port buffer, each change a 20 ps ramp"""
    points = [f"0 {{{steps[0][1][bit]}*vdd}}"]
    for (start, code), (_, previous) in zip(steps[1:], steps[:-1]):
        if code[bit] != previous[bit]:
            points.append(f"{start} {{{previous[bit]}*vdd}} {start + 20e-12} {{{code[bit]}*vdd}}")
    return f"pwl({' '.join(points)})"


def switch_deck(ctx):
    # Select changes fall away from both clock edges, so the handshake is timed by the clocks alone.
    # The operating point at ff needs more than the default 100 Newton iterations, and at ss and 0 C,
    # since the park clear, it is found only with KLU. With the port buffers on the controls KLU
    # alone left the reference receiver's inner node singular at ff, so every node gets 1 Gohm.
    steps = SWITCH_STEPS
    stop = SWITCH_STOP
    controls = "\n".join(control_input("rst", "pwl(0 {vdd} 0.5n {vdd} 0.52n 0)")
                         + control_input("sel1", selection_wave(steps, 0))
                         + control_input("sel0", selection_wave(steps, 1))
                         + control_input("force_pll", "0"))
    return f"""
vdd vdd 0 {{vdd}}
vdrive vdd_drive 0 {{vdd}}
vss vss 0 0

* controller outputs through its port buffers
{controls}

* reference through its receiver, vco as the ring's buffer gives it
vref ref_source vss pulse(0 {{vdd}} {REFERENCE_DELAY} 30p 30p {REFERENCE_PERIOD / 2 - 30e-12} {REFERENCE_PERIOD})
xref ref_source ref vdd_drive vss ref_buffer
vvco vco_source vss pulse(0 {{vdd}} 0.17n {EDGE} {EDGE} {VCO_PERIOD / 2 - EDGE} {VCO_PERIOD})
xvco vss vdd_drive vco_source vco INVx2_ASAP7_75t_R
cw_vco vco vss 0.15f

xswitch ref vco sel0 sel1 force_pll rst out vdd vss clock_switch
cspine out vss 2f

.options method=trap itl1=2000 itl6=500
.option klu
.option rshunt=1e9
.tran 2p {stop} 0 2p
.control
run
wrdata switch_out.dat v(out)
meas tran supply avg i(vdd) from={SWITCH_POWER_WINDOW[0]} to={SWITCH_POWER_WINDOW[1]}
.endc
"""


def crossings(data, level):
    """Interpolated times where out crosses level, and whether out is high after each"""
    if "time" not in data or "v(out)" not in data:
        raise SimulationError("no time or v(out) column for the clock switch output")
    time_axis, value = np.asarray(data["time"], dtype=float), np.asarray(data["v(out)"], dtype=float)
    if time_axis.shape != value.shape or not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(value))):
        raise SimulationError("the clock switch output is not a finite trace of one length")
    above = value > level
    index = np.where(above[1:] != above[:-1])[0]
    times = time_axis[index] + (level - value[index]) / (value[index + 1] - value[index]) * (
        time_axis[index + 1] - time_axis[index])
    return times, above[index + 1]


def follows_selection(times, rising, final_level, vdd):
    """True when out gave ref, then vco, then ref again, and ended parked low"""
    starts, ends = times[:-1][rising[:-1]], times[1:][rising[:-1]]
    widths = ends - starts
    is_vco = np.abs(widths - VCO_PERIOD / 2) < 0.3 * VCO_PERIOD / 2
    is_ref = np.abs(widths - REFERENCE_PERIOD / 2) < 0.3 * REFERENCE_PERIOD / 2
    first_vco, back_to_ref, parked = (step[0] for step in SWITCH_STEPS[1:])
    return (np.any(is_ref & (ends < first_vco)) and np.sum(is_vco & (starts < back_to_ref)) >= SWITCH_VCO_PULSES
            and not np.any(is_vco & (starts > back_to_ref + VCO_PERIOD * 4))
            and np.any(is_ref & (starts > back_to_ref)) and np.sum(starts > parked) <= 1
            and final_level < 0.1 * vdd)


def switch_min_pulse(ctx):
    """Shortest high or low time at out in percent of the vco period, 0 when out ignored sel, and the power on vco"""
    text = ctx.simulate("clock_switch", switch_deck(ctx))
    data = ctx.table("switch_out.dat", ["v(out)"])
    times, rising = crossings(data, ctx.vdd / 2)
    if len(times) < 2:
        raise SimulationError(f"clock_switch: {len(times)} edges at out")
    found = {key.lower(): float(value) for key, value in MEAS.findall(text)}
    if "supply" not in found:
        raise SimulationError("clock_switch: no supply current")
    power = -found["supply"] * ctx.vdd
    if not follows_selection(times, rising, data["v(out)"][-1], ctx.vdd):
        print("  out did not follow ref, vco, ref, parked", flush=True)
        return 0.0, power
    return 100 * np.diff(times).min() / min(REFERENCE_PERIOD, VCO_PERIOD), power


def measure(ctx):
    print(f"divider at {ctx.corner}: n = {POWER_RATIO} at {POWER_GHZ} GHz", flush=True)
    good, power = divides(ctx, POWER_RATIO, POWER_GHZ)
    if not good:
        raise SimulationError(f"divider does not divide by {POWER_RATIO} at {POWER_GHZ} GHz")

    print(f"divider: highest input frequency, n = {PILOT_RATIO} from {START_GHZ:g} GHz until it fails, then the "
          "other ratios at the highest rung it divided", flush=True)
    jobs = int(os.environ.get("DIVIDER_JOBS", min(JOBS, os.cpu_count() or 1)))
    figures, lines = limit_figures(limits(ctx, jobs))
    for line in lines:
        print(f"# {line}", flush=True)

    print("clock switch: ref, vco, ref, parked", flush=True)
    pulse_pct, switch_power = switch_min_pulse(ctx)

    figures |= {
        "divider_power_uw": power * 1e6,
        "switch_min_pulse_pct": pulse_pct,
        "switch_power_uw": switch_power * 1e6,
    }
    return figures


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    folder = sys.argv[2] if len(sys.argv) > 2 else f"/tmp/divider_bench/{corner}"
    figures = measure(Context.by_hand(corner, folder))
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
