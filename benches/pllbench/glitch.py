"""Clock switch, band and modulator steps over mismatch"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[2]), str(Path(__file__).resolve().parents[1])]

from nowdroop import measure  # noqa: E402
from pllbench import mismatch, ring, tied  # noqa: E402
from pllbench.common import SimulationError, control_input, slew_cycles  # noqa: E402

# Three fixed seeds of 15 mV delvtrand, every device its own draw (mismatch.py)
SEEDS = (1, 2, 3)
TARGET_GHZ = 4.5
GAIN_TARGETS_GHZ = (3.0, 4.5)
RATIO = 16
REFERENCE_PERIOD = 4e-9
EDGE = 20e-12

# Sequence of one switch run, as the reference reaches the switch. The run starts on the
# reference with its side of the switch enabled (preset flops), so that no reset and
# synchroniser wait is simulated first. Selections change just ahead of a reference edge,
# which is the shortest wait the synchronisers allow. The controller waits 4 fb cycles before
# it declares a lost reference and 256 reference cycles before it leaves park, which are cut here.
REFERENCE_RISES = (0.5e-9, 4.5e-9, 8.5e-9)
STOP_HIGH = 8.5e-9
RETURN = 12e-9
RETURN_RISES = (14e-9, 18e-9)
STOP_LOW = 20e-9
TO_VCO = 0.2e-9
BAND_STEP = 3.1e-9
BAND_BACK = 3.5e-9
TO_REFERENCE = 3.8e-9
PARK = 11e-9
LEAVE_PARK = 13.7e-9
FORCE = 21.5e-9
STOP = 23e-9

# Windows in which out must show the selected clock, with the rising edges each must hold,
# and the window in which it must stay parked low
ON_REFERENCE = [(0.4e-9, 2.6e-9, 1), (8.4e-9, 8.7e-9, 1), (17.9e-9, 20.1e-9, 1)]
ON_VCO = [(3.0e-9, 3.8e-9), (22.0e-9, STOP)]
PARKED = [(PARK + 1e-9, 17.9e-9)]

# The switch runs take a 3 ps step where the corner is not cold. Seed 1 at tt took 103 s of
# ngspice CPU against 150 s at 2 ps, with its shortest pulse 45.38% against 45.32%, and seeds 2 and
# 3 at tt and every seed at ss stayed within 0.1 points of the CI run's 2 ps figures (hand runs
# against the run on e0aa821). The ring stops ngspice at ff and 0 C at a 2 ps
# step now and then (ring bench), so there the runs start at 2 ps. A run that stops is repeated
# at the next step.
MAX_STEPS = ("3p", "2p", "1p")
COLD_STEPS = ("2p", "1p")

# switch state at the start: the reference side enabled, the vco side idle
FLOP_STATES = {"xref_first": 1, "xref_second": 1, "xvco_first": 0, "xvco_second": 0}


def reference_edges():
    """Rises and falls of the reference at the switch: running, stopped high, back, stopped low"""
    edges = []
    for rise in REFERENCE_RISES:
        edges.append((rise, 1))
        if rise + REFERENCE_PERIOD / 2 <= STOP_HIGH:
            edges.append((rise + REFERENCE_PERIOD / 2, 0))
    edges.append((RETURN, 0))
    for rise in RETURN_RISES:
        edges += [(rise, 1), (rise + REFERENCE_PERIOD / 2, 0)]
    return edges


def reference_source():
    """The source ahead of the kit inverter, which inverts it, and the receiver, which does not"""
    return f"vref ref_source vss {_wave(1, [(time, 1 - level) for time, level in reference_edges()])}"


def _wave(initial, edges):
    points = [f"0 {{{initial}*vdd}}"]
    level = initial
    for time, value in edges:
        if value == level:
            continue
        points.append(f"{time:.6g} {{{level}*vdd}} {time + EDGE:.6g} {{{value}*vdd}}")
        level = value
    return f"pwl({' '.join(points)})"


def _control(net, initial, edges):
    return control_input(net, _wave(initial, edges))


def flop_presets(vdd):
    """.ic values for the four switch flops: master, master_b, slave and q of each"""
    values = []
    for flop, state in FLOP_STATES.items():
        levels = {"master": state, "master_b": 1 - state, "slave": 1 - state, "q": state}
        values += [f"v(xswitch.{flop}.{node})={level * vdd:g}" for node, level in levels.items()]
    return ".ic " + " ".join(values)


def band_sources(band, stepped):
    lines = []
    for bit in range(3):
        first, second = (band >> bit) & 1, (stepped >> bit) & 1
        lines += _control(f"band{bit}", first, [(BAND_STEP, second), (BAND_BACK, first)])
    return lines


def stepped_band(band):
    """The neighbouring band that flips the most band bits at once"""
    options = [neighbour for neighbour in (band - 1, band + 1) if 0 <= neighbour <= 7]
    return max(options, key=lambda neighbour: bin(band ^ neighbour).count("1"))


def control_node(vctrl):
    """The filter on vctrl, preset to the lock voltage, with no pump.

    The modulator's 5.4 pF is left off vctrl. That raises the band step's kick from 2.5 to 11 uV at
    tt (largest over the seeds) and saves about a tenth of each run's CPU.
    """
    return [
        "vprecharge precharge vss 0",
        "xfilter vctrl precharge vdd vss filter",
        f".ic v(vctrl)={vctrl:.6g} v(xfilter.top)={vctrl:.6g}",
    ]


def band_kick(time, control):
    """Largest move of vctrl from its value at the band step until the switch back to the reference"""
    inside = (time >= BAND_STEP) & (time <= TO_REFERENCE)
    if inside.sum() < 2 or time[0] > BAND_STEP or not np.all(np.isfinite(control)):
        raise measure.MeasurementError("no finite vctrl trace over the band step")
    before = float(np.interp(BAND_STEP, time, control))
    return float(np.abs(control[inside] - before).max())


def switch_deck(ctx, seed, band, vctrl, max_step):
    """Ring, vco_bias, divider, reference receiver and clock switch, each device with its own offset"""
    calls = [
        "xref ref_in ref vdd vss ref_buffer",
        "xvbias vctrl vbn vbp vdd vss vco_bias",
        "xring vbn vbp band0 band1 band2 vco vdd vss ring",
        "xdiv vco n0 n1 n2 n3 n4 divider_rst fb vdd vss divider",
        "xswitch ref vco sel0 sel1 force_pll vss out vdd vss clock_switch",
    ]
    placed, copies, offsets = mismatch.sample(ctx.netlist.read_text(), calls, seed)
    path = ctx.dir / f"glitch_mismatch_{seed}.spice"
    path.write_text(copies)
    ratio_bits = [(RATIO >> bit) & 1 for bit in range(5)]
    vdd = ctx.vdd
    lines = [
        f".include {path}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vdrive vdd_drive 0 {vdd}",
        *[f"vn{bit} n{bit} vss {{{level}*vdd}}" for bit, level in enumerate(ratio_bits)],
        "",
        "* controller outputs through its port buffers",
        *_control("divider_rst", 1, [(0.2e-9, 0)]),
        *band_sources(band, stepped_band(band)),
        *_control("sel0", 1, [(TO_VCO, 0), (TO_REFERENCE, 1), (PARK, 0), (LEAVE_PARK, 1)]),
        *_control("sel1", 0, [(TO_VCO, 1), (TO_REFERENCE, 0)]),
        *_control("force_pll", 0, [(FORCE, 1)]),
        "",
        "* control node on the filter alone",
        *control_node(vctrl),
        "",
        "* reference from a kit inverter into its receiver",
        reference_source(),
        "xref_drive vss vdd_drive ref_source ref_in INVx2_ASAP7_75t_R",
        "cw_ref_in ref_in vss 0.15f",
        *placed,
        "",
        "* spine input",
        "xspine vss vdd_drive out spine_in INVx4_ASAP7_75t_R",
        "cw_spine_in spine_in vss 2f",
        "",
        "* ring from a definite state, switch on the reference",
        f".ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd}",
        flop_presets(vdd),
        ".option klu",
        ".options method=trap itl1=2000 itl6=500",
        ".control",
        f"tran 1p {STOP:g} 0 {max_step}",
        f"wrdata glitch_switch_{seed}.dat v(out) v(vco) v(ref) v(fb) v(vctrl)",
        ".endc",
    ]
    return "\n".join(lines), offsets


def followed(time, out, vdd, vco_period):
    """Names of the windows in which out did not show the selected clock or stayed up while parked"""
    missed = []
    windows = [(start, stop, count, count) for start, stop, count in ON_REFERENCE]
    windows += [(start, stop, max(1, math.floor((stop - start) / vco_period) - 1), math.ceil((stop - start) / vco_period) + 1)
                for start, stop in ON_VCO]
    for start, stop, fewest, most in windows:
        inside = (time >= start) & (time <= stop)
        try:
            edges = measure.crossings(time[inside], out[inside], vdd / 2)
        except measure.MeasurementError:
            edges = np.array([])
        if not fewest <= len(edges) <= most:
            missed.append(f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns: {len(edges)} rising edges, not {fewest} to {most}")
    for start, stop in PARKED:
        inside = (time >= start) & (time <= stop)
        if not inside.any() or out[inside].max() > 0.1 * vdd:
            missed.append(f"parked {start * 1e9:.1f} to {stop * 1e9:.1f} ns: out up to {out[inside].max():.3f} V")
    return missed


def switch_steps(ctx):
    """Maximum steps of the switch runs, in the order tried"""
    return COLD_STEPS if ctx.temp <= ring.COLD_C else MAX_STEPS


def switch_run(ctx, seed, band, vctrl):
    for max_step in switch_steps(ctx):
        deck, offsets = switch_deck(ctx, seed, band, vctrl, max_step)
        try:
            ctx.simulate(f"glitch_switch_{seed}", deck)
            break
        except SimulationError as error:
            print(f"# glitch_switch_{seed} at {max_step}: {error}", flush=True)
            failure = error
    else:
        raise failure
    data = ctx.table(f"glitch_switch_{seed}.dat", ["out", "vco", "ref", "fb", "vctrl"])
    time = data["time"]
    try:
        vco_edges = measure.crossings(time, data["vco"], ctx.vdd / 2)
        vco_edges = vco_edges[vco_edges > 1e-9]
        if len(vco_edges) < 10:
            raise measure.MeasurementError(f"{len(vco_edges)} vco edges after 1 ns")
        vco_period = float(np.median(np.diff(vco_edges)))
        shortest = min(vco_period, REFERENCE_PERIOD)
        pulse = measure.min_pulse_pct(time, data["out"], ctx.vdd / 2, shortest)
        kick = band_kick(time, data["vctrl"])
    except measure.MeasurementError as error:
        raise SimulationError(f"glitch_switch_{seed}: {error}") from None
    missed = followed(time, data["out"], ctx.vdd, vco_period)
    return {"pulse_pct": pulse, "vco_ghz": 1e-9 / vco_period, "missed": missed, "kick_mv": 1e3 * kick,
            "offset_rms_mv": 1e3 * float(np.sqrt(np.mean(offsets ** 2))), "devices": len(offsets)}


def measure_switch(ctx, band, vctrl, seeds=SEEDS):
    jobs = int(os.environ.get("GLITCH_JOBS", min(len(seeds), os.cpu_count() or 1)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(seeds, pool.map(lambda seed: switch_run(ctx, seed, band, vctrl), seeds)))
    figures = {}
    for seed, result in results.items():
        print(f"# seed {seed}: {result['devices']} devices, offsets {result['offset_rms_mv']:.1f} mV rms, "
              f"vco {result['vco_ghz']:.3f} GHz, shortest pulse {result['pulse_pct']:.1f}% of the shorter period, "
              f"band step moves vctrl by {result['kick_mv']:.3f} mV", flush=True)
        for missed in result["missed"]:
            print(f"# seed {seed}: out did not follow the selection: {missed}", flush=True)
        figures[f"min_pulse_pct_seed{seed}"] = result["pulse_pct"]
        figures[f"vco_ghz_seed{seed}"] = result["vco_ghz"]
    failed = [seed for seed, result in results.items() if result["missed"]]

    # out that ignores sel or stays high in park is a failure of the switch, whatever its pulses
    worst = min(result["pulse_pct"] for result in results.values())
    figures["min_pulse_pct"] = 0.0 if failed else worst
    figures["selection_missed_seeds"] = float(len(failed))
    figures["band_kick_max_mv"] = max(result["kick_mv"] for result in results.values())
    return figures


# Modulator step as the controller makes it: slew rises, the unit's code follows a reference
# cycle later, and slew falls SlewCycles + 1 cycles after it rose, when the strong driver takes over.
SLEW_RISE = 50e-9
CODE_LAG = 4e-9
SLEW_HELD = (slew_cycles() + 1) * REFERENCE_PERIOD
WINDOW = 100e-9
WALK_STOP = SLEW_RISE + SLEW_HELD + WINDOW + 20e-9
WALK_MAX_STEP = ("0.5n", "0.2n")
UNITS = 15


def walk_deck(ctx, direction, vctrl, max_step):
    """One unit up from code 0, or down from code 1, into the filter and vco_bias, with the pump held"""
    code_edge = SLEW_RISE + CODE_LAG
    slew_fall = SLEW_RISE + SLEW_HELD
    # unit 0 moves and the other fourteen, merged into one, hold code 0
    codes = ["code_step"] + ["0"] * (UNITS - 1)
    first = 0 if direction == "up" else 1
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vdrive vdd_drive 0 {vdd}",
        *_control("code_step", first, [(code_edge, 1 - first)]),
        *_control("slew", 0, [(SLEW_RISE, 1), (slew_fall, 0)]),
        "vhold hold vss 0",
        "vprecharge precharge vss 0",
        "xfilter vctrl precharge vdd vss filter",
        f"xmod vctrl {' '.join(codes)} vss vss slew hold vdd vss {tied.SPLIT}",
        "xvbias vctrl vbn vbp vdd vss vco_bias",
        f".ic v(vctrl)={vctrl:.6g} v(xfilter.top)={vctrl:.6g}",
        "",
        "* The strong driver's turn-on at the fall of slew stopped ngspice at vctrl at tt and ff with",
        "* the default truncation tolerances, at a 0.5 and a 0.2 ns maximum step alike.",
        ".options trtol=1 chgtol=1e-16",
        ".control",
        f"tran 0.2n {WALK_STOP:g} 0 {max_step}",
        f"wrdata glitch_walk_{direction}.dat v(vctrl) v(xmod.plate0)",
        ".endc",
    ]
    return "\n".join(lines)


def walk_run(ctx, direction, vctrl, gain):
    for max_step in WALK_MAX_STEP:
        try:
            ctx.simulate(f"glitch_walk_{direction}", walk_deck(ctx, direction, vctrl, max_step))
            break
        except SimulationError as error:
            print(f"# glitch_walk_{direction} at {max_step}: {error}", flush=True)
            failure = error
    else:
        raise failure
    data = ctx.table(f"glitch_walk_{direction}.dat", ["vctrl", "plate"])
    time, plate = data["time"], data["plate"] / ctx.vdd
    code_edge = SLEW_RISE + CODE_LAG
    slew_fall = SLEW_RISE + SLEW_HELD
    try:
        start = measure.period_step_pct(time, data["vctrl"], code_edge, WINDOW, gain)
        handover = measure.period_step_pct(time, data["vctrl"], slew_fall, WINDOW, gain)
    except measure.MeasurementError as error:
        raise SimulationError(f"glitch_walk_{direction}: {error}") from None

    # plate's share of its swing when slew falls, and its 10 to 90% crossing time
    moved = plate if direction == "up" else 1 - plate
    at_handover = float(np.interp(slew_fall - 1e-9, time, moved))
    # A plate that never crosses would leave vctrl still and code_step small, so it stops the bench.
    edge = "rise" if direction == "up" else "fall"
    try:
        low = measure.crossings(time, plate, 0.1, edge)
        high = measure.crossings(time, plate, 0.9, edge)
    except measure.MeasurementError as error:
        raise SimulationError(f"glitch_walk_{direction}: {error}") from None
    first, last = (low, high) if direction == "up" else (high, low)
    if not (len(first) and len(last) and last[0] > first[0]):
        raise SimulationError(f"glitch_walk_{direction}: the plate did not cross from 10 to 90% of its swing")
    crossing = float(last[0] - first[0]) / 0.8
    return {"start_pct": start, "handover_pct": handover, "plate_at_handover_pct": 100 * at_handover,
            "crossing_us": crossing * 1e6}


def measure_walk(ctx, vctrl, gain):
    figures = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(("up", "down"), pool.map(lambda direction: walk_run(ctx, direction, vctrl, gain),
                                                     ("up", "down"))))
    for direction, result in results.items():
        print(f"# unit {direction}: period moves {result['start_pct']:.4f}% in {WINDOW * 1e9:.0f} ns after the code, "
              f"{result['handover_pct']:.4f}% after slew falls with the plate at {result['plate_at_handover_pct']:.1f}% "
              f"of its swing; whole crossing {result['crossing_us']:.2f} us (10 to 90% over 0.8)", flush=True)
        for key, value in result.items():
            figures[f"walk_{direction}_{key}"] = value
    figures["code_step_period_pct"] = max(max(result["start_pct"], result["handover_pct"])
                                          for result in results.values())
    figures["crossing_min_us"] = min(result["crossing_us"] for result in results.values())
    figures["crossing_max_us"] = max(result["crossing_us"] for result in results.values())
    figures["plate_at_handover_min_pct"] = min(result["plate_at_handover_pct"] for result in results.values())
    return figures


def measure_all(ctx, seeds=SEEDS):
    """Lock points for the switch runs and K for the modulator steps, then both sets of runs side by side"""
    # Mismatch moves the ring by several percent, so the lock points take the first guess and no refinement.
    fits = ring.lock_fits(ctx, GAIN_TARGETS_GHZ, stages=("guess",))
    band, vctrl, _ = fits[TARGET_GHZ]
    gain = max(fit[2] for fit in fits.values())
    walk_vctrl = vctrl
    for target, (fit_band, fit_vctrl, fit_gain) in fits.items():
        print(f"# lock point at {target:g} GHz: band {fit_band}, vctrl {fit_vctrl:.4f} V, K {fit_gain:.3f} /V", flush=True)
    print(f"# switch runs at {TARGET_GHZ:g} GHz (band {band}, vctrl {vctrl:.4f} V, band steps to "
          f"{stepped_band(band)} and back), seeds {', '.join(map(str, seeds))} of "
          f"{mismatch.SIGMA_V * 1e3:g} mV delvtrand", flush=True)
    print(f"# modulator steps at vctrl {walk_vctrl:.4f} V with the pump held, converted to period through "
          f"the larger K of the two lock points, {gain:.3f} /V", flush=True)
    figures = {"gain_per_v": gain, "band": float(band), "vctrl_v": vctrl}
    with ThreadPoolExecutor(max_workers=2) as pool:
        switch = pool.submit(measure_switch, ctx, band, vctrl, seeds)
        walk = pool.submit(measure_walk, ctx, walk_vctrl, gain)
        figures |= walk.result()
        figures |= switch.result()
    return figures


DIRECT_STOP = SLEW_RISE + CODE_LAG + WINDOW + 10e-9


def direct_deck(ctx, band, vctrl):
    """The up step of walk_deck with the ring on vco_bias, for the period itself over the first 100 ns"""
    code_edge = SLEW_RISE + CODE_LAG
    codes = ["code_step"] + ["0"] * (UNITS - 1)
    vdd = ctx.vdd
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vdrive vdd_drive 0 {vdd}",
        *_control("code_step", 0, [(code_edge, 1)]),
        *_control("slew", 0, [(SLEW_RISE, 1)]),
        "vhold hold vss 0",
        "vprecharge precharge vss 0",
        *[f"vband{bit} band{bit} vss {{{(band >> bit) & 1}*vdd}}" for bit in range(3)],
        "xfilter vctrl precharge vdd vss filter",
        f"xmod vctrl {' '.join(codes)} vss vss slew hold vdd vss {tied.SPLIT}",
        "xvbias vctrl vbn vbp vdd vss vco_bias",
        "xring vbn vbp band0 band1 band2 vco vdd vss ring",
        "xload vss vdd vco load_out INVx2_ASAP7_75t_R",
        "cw_load_out load_out vss 0.15f",
        f".ic v(vctrl)={vctrl:.6g} v(xfilter.top)={vctrl:.6g} v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 "
        f"v(xring.n4)={vdd}",
        ".option klu",
        ".options trtol=1 chgtol=1e-16",
        ".control",
        f"tran 1p {DIRECT_STOP:g} 0 1p",
        "wrdata glitch_direct.dat v(vco) v(vctrl)",
        ".endc",
    ]
    return "\n".join(lines)


def direct_check(ctx, band, vctrl, gain):
    """The period change after the code step, from the ring's edges and through K from vctrl, in one run"""
    ctx.simulate("glitch_direct", direct_deck(ctx, band, vctrl))
    data = ctx.table("glitch_direct.dat", ["vco", "vctrl"])
    code_edge = SLEW_RISE + CODE_LAG
    ends, periods = measure.periods(data["time"], data["vco"], ctx.vdd / 2)
    before = periods[(ends > code_edge - 20e-9) & (ends <= code_edge)]
    after = periods[(ends > code_edge) & (ends <= code_edge + WINDOW)]
    if len(before) < 10 or len(after) < 10:
        raise SimulationError(f"glitch_direct: {len(before)} periods before the step and {len(after)} after")

    # average over 8 cycles, because the step is a few tenths of a percent
    smooth = np.convolve(after, np.ones(8) / 8, mode="valid")
    direct = float(100 * np.abs(smooth / before.mean() - 1).max())
    converted = measure.period_step_pct(data["time"], data["vctrl"], code_edge, WINDOW, gain)
    return {"direct_pct": direct, "converted_pct": converted}


if __name__ == "__main__":
    from pllbench.common import Context

    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    folder = Path(sys.argv[2] if len(sys.argv) > 2 else f"build/hand/glitch_direct/{corner}")
    context = Context.by_hand(corner, folder)
    fits = ring.lock_fits(context, [TARGET_GHZ], stages=("guess",))
    fit_band, fit_vctrl, fit_gain = fits[TARGET_GHZ]
    print(f"direct check at {corner}: band {fit_band}, vctrl {fit_vctrl:.4f} V, K {fit_gain:.3f} /V", flush=True)
    for key, value in direct_check(context, fit_band, fit_vctrl, fit_gain).items():
        print(f"{key} = {value:.6g}", flush=True)
