"""Reference spur in steady lock"""

import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[2]), str(Path(__file__).resolve().parents[1])]

from nowdroop import cases, measure  # noqa: E402
from nowdroop.controller import constants  # noqa: E402
from nowdroop.plant import ICP_UNIT_A  # noqa: E402
from pllbench import loop, mismatch, pfd, ring, tied  # noqa: E402
from pllbench.common import Context, SimulationError, pace_windows, pacing  # noqa: E402

PERIOD = 4e-9

# The first step under uic kicks vctrl through vco_bias's input device, and the charge left on C2
# and the modulator would relax into C1 through R over the measured cycles. The loop decks' start
# clamp holds vctrl at the preset through the first nanosecond, so the first edge follows it.
FIRST_EDGE = loop.START_CLAMP + 0.5e-9
RATIO = 16

# The PFD's flops start from uic, and the pump's first pulses after its idle operating point
# differ from the later ones, so the charge and the ripple come from the last cycles alone.
CYCLES = 7
MEASURED = 4

# Steady lock: the net charge that the pump delivers in a cycle is zero within 3 nA over a period.
CHARGE_LIMIT = 3e-9 * PERIOD
RUNS = 5
START_OFFSET = 0.0

# The first offset step takes the pump's nominal current for its code; later steps are secants.
SLOPE = 75e-6

# The guard is armed in lock, but starts disarmed as on the chip (see the guard sequence).
ARM_RISE = pfd.ARM_RISE

# The gates switch only near the clock edges and at the start, so the step is held near 1.6 ps
# from 50 ps before each edge of ref and fb to 300 ps after it, and through the start clamp and
# the first edge, and grows to 20 ps between, as in the loop's settling run. A paced run that
# stops is repeated at the 2 ps step throughout (None), which has run at every corner. At ff
# and 0 C the 1.6 ps pace left a net charge that wandered by up to 0.015 fC from cycle to cycle and
# 17% less ripple than the 2 ps runs, and the 1.1 ps pace 7% less (hand runs), so a cold corner
# takes the finer pace.
PACE_PERIODS = (12e-12, None)
COLD_PACE_PERIODS = (8e-12, None)
PACE_LEAD = 50e-12
PACE_LENGTH = 300e-12
PACED_STEP = "20p"
STEP = "2p"

# Blocks of the deck that take a mismatch seed, in the order of their draws. The merged modulator
# takes one draw a device for its fifteen units, so every unit carries the same offsets. The clock
# and arm drivers are kit cells of the bench and keep none.
MISMATCHED = ("xpfd", "xguard", "xbias", "xpump", "xfilter", "xmod", "xvbias")

# the op run for the presets has no PFD
PRESET_MISMATCHED = tuple(name for name in MISMATCHED if name != "xpfd")


class Sample(NamedTuple):
    """Mismatched copies of the deck's blocks for one seed"""
    seed: int
    include: str
    names: dict
    offsets: np.ndarray


BRANCH = re.compile(r"(?im)^\s*vcontrol#branch\s*=\s*([-+0-9.eE]+)\s*$")


def static_logic(icode):
    """Levels that the controller holds in lock: bias on, precharge off, every modulator unit at code 0
    and phase code 0"""
    levels = {"en": 1, "precharge": 0, "code": 0, "phase0": 0, "phase1": 0, "slew": 0, "mod_hold": 0}
    levels |= {f"icode{index}": bit for index, bit in enumerate(loop.bits(icode, 3))}
    return [f"vl_{net} {net} vss {{{level}*vdd}}" for net, level in levels.items()]


def deck(icode, vctrl, offset, preset, pace=PACE_PERIODS[0], sample=None):
    """PFD, guard, bias, pump, filter, merged modulator and vco_bias at the lock voltage, fb offset behind ref,
    with the blocks' mismatched copies where a sample is given"""
    ref_edges = [FIRST_EDGE + index * PERIOD for index in range(CYCLES)]
    fb_edges = [edge + offset for edge in ref_edges]
    stop = ref_edges[-1] + PERIOD / 2
    codes = " ".join(["code"] * 15)
    edges = [edge + shift for edge in ref_edges + fb_edges for shift in (0, PERIOD / 2)]
    lines = pacing(pace_windows(edges, PACE_LEAD, PACE_LENGTH, spans=[(0, FIRST_EDGE)]), pace) if pace else []
    lines += pfd._supply() + pfd._clock("ref", ref_edges, stop) + pfd._clock("fb", fb_edges, stop) + [
        *static_logic(icode),
        f"varm_in arm_in vss pwl(0 {{vdd}} {ARM_RISE * 1e12:.0f}p {{vdd}} {(ARM_RISE + pfd.EDGE) * 1e12:.0f}p 0)",
        "xarm_drive vss vdrive arm_in arm INVx1_ASAP7_75t_R",
        "xpfd ref fb up upb dn dnb vdd vss pfd",
        "xguard up dn ref arm hold ret vdd vss ref_guard",
        "xbias en iref vdd vss bias",
        "xpump up upb dn dnb hold ret icode0 icode1 icode2 iref pump_out vdd vss pump",
        "* current meter (not part of the PLL): the pump's charge into the control node",
        "vmeter pump_out vctrl 0",
        "xfilter vctrl precharge vdd vss filter",
        f"xmod vctrl {codes} phase0 phase1 slew mod_hold vdd vss {tied.TIED}",
        "xvbias vctrl vbn vbp vdd vss vco_bias",
        f".ic v(vctrl)={vctrl} v(pump_out)={vctrl} v(xfilter.top)={vctrl}",
        preset,
        loop.start_clamp(vctrl),
        ".option method=trap itl1=2000 itl6=500 klu",
        ".control",
        f"tran 0.5p {stop * 1e9:.4f}n 0 {PACED_STEP if pace else STEP} uic",
        "wrdata spur.dat v(ref) v(vctrl) i(vmeter)",
        ".endc",
    ]
    if sample is None:
        return "\n".join(lines)
    return sample.include + "\n" + mismatch.swapped("\n".join(lines), sample.names)


def mismatched(ctx, seed):
    """Copies of the deck's blocks with the threshold offsets of seed, written into the run folder"""
    text = ctx.netlist.read_text()
    calls = [line for line in deck(0, 0.0, 0.0, "", pace=None).splitlines()
             if line.split()[:1] and line.split()[0].lower() in MISMATCHED]
    names, copies, offsets = mismatch.instance_copies(text + tied.netlist(text), calls, seed)
    path = ctx.dir / f"spur_mismatch_{seed}.spice"
    path.write_text(copies)
    return Sample(seed, f".include {path}", names, offsets)


def preset_deck(icode, vctrl, sample=None):
    """The loop's op run for the presets, on the sample's copies where one is given"""
    text = loop.preset_deck({}, icode, vctrl)
    if sample is None:
        return text
    return sample.include + "\n" + mismatch.swapped(text, sample.names, PRESET_MISMATCHED)


def idle_current(text):
    """Current (A) into the control node from its blocks with the pump idle, from the preset op run"""
    found = BRANCH.findall(text)
    if len(found) != 1:
        raise SimulationError(f"the preset op run printed {len(found)} currents of vcontrol, not one")
    return float(found[0])


def cycle_charges(time, current, edges, count):
    """Charge (C) of the current in each of the last count cycles, each from a quarter period before its edge"""
    time, current = (np.asarray(values, dtype=float) for values in (time, current))
    try:
        time, current = measure._trace(time, current)
        edges = measure._last_cycles(time, np.asarray(edges, dtype=float) - PERIOD / 4, count)
    except measure.MeasurementError as error:
        raise SimulationError(f"spur run: {error}") from None
    # The meter's current rings from step to step under trap (about 2.7 uA either way at tt), so
    # the charge is the trapezoidal sum over the simulator's own points, which is what trap moved.
    charges = []
    for start, stop in zip(edges, edges[1:]):
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(points, time, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))))
    return charges


def spur_figures(time, vctrl, current, edges, gain, count=MEASURED, ratio=RATIO):
    """Net charge a cycle, the ripple at the reference frequency and the spur it gives through K"""
    charges = cycle_charges(time, current, edges, count)
    try:
        ripple = measure.ripple_fundamental(time, vctrl, edges, count)
        spur = cases.spur_dbc(ripple, gain, ratio / PERIOD, 1 / PERIOD)
    except (measure.MeasurementError, ValueError) as error:
        raise SimulationError(f"spur run: {error}") from None
    return {"charge": float(np.mean(charges)), "charges": charges, "ripple": ripple, "spur": spur}


def steady(found):
    """Whether the run's net charge a cycle is within the bound"""
    return abs(found["charge"]) <= CHARGE_LIMIT


def find_offset(charge_at, runs=RUNS, start=START_OFFSET, slope=SLOPE):
    """The fb offset at which the net charge a cycle is within the bound: a first step from the pump's
    current, then secants, at most runs runs. Returns the offset and that run's figures; raises otherwise."""
    tried = []
    offset = start
    for _ in range(runs):
        found = charge_at(offset)
        tried.append((offset, found["charge"]))
        if steady(found):
            return offset, found
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            (before, charge_before), (last, charge_last) = tried[-2:]
            slope = (charge_last - charge_before) / (last - before)
        if not (np.isfinite(slope) and slope > 0):
            raise SimulationError(f"the net charge does not rise with the fb offset (slope {slope:g} C/s)")
        offset -= found["charge"] / slope
    history = ", ".join(f"{offset * 1e12:+.3f} ps: {charge * 1e15:+.4f} fC" for offset, charge in tried)
    raise SimulationError(f"no fb offset within {len(tried)} runs gives a net charge within "
                          f"{CHARGE_LIMIT * 1e15:.3f} fC a cycle ({history})")


def pace_periods(ctx):
    """Pace periods of the spur runs, in the order tried"""
    return COLD_PACE_PERIODS if ctx.temp <= ring.COLD_C else PACE_PERIODS


def run(ctx, icode, vctrl, offset, preset, gain, name, sample=None):
    for pace in pace_periods(ctx):
        (ctx.dir / "spur.dat").unlink(missing_ok=True)
        try:
            ctx.simulate(name, deck(icode, vctrl, offset, preset, pace, sample))
            break
        except SimulationError as error:
            print(f"# spur run {name} {'paced' if pace else 'at ' + STEP}: {error}", flush=True)
            failure = error
    else:
        raise failure
    data = ctx.table("spur.dat", ["ref", "vctrl", "current"])
    edges = measure.crossings(data["time"], data["ref"], ctx.vdd / 2)
    found = spur_figures(data["time"], data["vctrl"], data["current"], edges, gain)
    print(f"# spur run {name}: fb {offset * 1e12:+.3f} ps behind ref, net charge "
          + ", ".join(f"{charge * 1e15:+.4f}" for charge in found["charges"])
          + f" fC over the last {MEASURED} cycles, ripple {found['ripple'] * 1e6:.3f} uV at 250 MHz", flush=True)
    return found


def measure_spur(ctx, band, vctrl, gain, seed=None):
    """The reference spur in steady lock at the lock voltage, with its net charge, offset and idle current.

    A seed gives every device of the deck's blocks its own threshold offset (mismatch.py); with none
    the blocks are as drawn."""
    icode = constants()["IcodeTable"][band]
    sample = None if seed is None else mismatched(ctx, seed)
    text = ctx.simulate("spur_preset", preset_deck(icode, vctrl, sample))
    preset = loop.preset_nodes(text, {})
    idle = idle_current(text)
    names = iter(f"spur_run{index}" for index in range(RUNS))
    offset, found = find_offset(lambda value: run(ctx, icode, vctrl, value, preset, gain, next(names), sample),
                                slope=ICP_UNIT_A * (icode + 1))
    drawn = "" if sample is None else (f", seed {seed}: {len(sample.offsets)} devices of "
                                       f"{mismatch.SIGMA_V * 1e3:g} mV delvtrand")
    print(f"# reference_spur_dbc from the 250 MHz ripple of the control node through K {gain:.3f} /V at band {band}, "
          f"{vctrl:.4f} V (schematic: pfd, ref_guard, bias, pump, filter, merged modulator, vco_bias{drawn})", flush=True)
    figures = {"reference_spur_dbc": found["spur"], "spur_ripple_uv": found["ripple"] * 1e6,
               "spur_charge_fc": found["charge"] * 1e15, "spur_offset_ps": offset * 1e12, "spur_idle_na": idle * 1e9}
    if sample is not None:
        figures |= {"spur_devices": len(sample.offsets),
                    "spur_offset_rms_mv": 1e3 * float(np.sqrt(np.mean(sample.offsets ** 2)))}
    return figures


if __name__ == "__main__":
    # corner, band, lock voltage and K at 4.0 GHz, by hand
    corner, band, volts, gain = sys.argv[1], int(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
    context = Context.by_hand(corner, f"build/hand/spur/{corner}")
    for key, value in measure_spur(context, band, volts, gain).items():
        print(f"{key} = {value:.6g}")
