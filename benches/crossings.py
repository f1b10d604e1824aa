#!/usr/bin/env python3
"""Corner crossings"""

import argparse
import json
import math
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from pllbench import divider, model_rows, noise, pfd, pump, ring, sensitivity  # noqa: E402
from pllbench.common import Context, LineOutput, SimulationError, run_identity, slew_cycles  # noqa: E402
from nowdroop import cases  # noqa: E402
from nowdroop.controller import constants  # noqa: E402
from nowdroop.measure import MeasurementError, band_overlap_pct  # noqa: E402
from nowdroop.plant import ModelError  # noqa: E402

SCRIPT = "benches/crossings.py"
SOURCE = "schematic"


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    temp: float
    vdd: float
    passives: float
    about: str

    @property
    def params(self):
        return {"res_scale": self.passives, "cap_scale": self.passives, "wire_scale": 1.0}


# transistors from the named corner of the locked limits, with temperature, supply and passives moved
CROSSINGS = {crossing.name: crossing for crossing in (
    Crossing("ss_cold", "ss", 0, 0.665, 1.2, "slow and cold"),
    Crossing("ff_hot_low_supply", "ff", 105, 0.665, 0.8, "fast and hot at low supply"),
    Crossing("ss_small_passives", "ss", 105, 0.665, 0.8, "slow transistors, passives 20% low"),
    Crossing("ff_large_passives", "ff", 0, 0.735, 1.2, "fast transistors, passives 20% high"),
)}

# Budgets of each block as (figure, "min" or "max", limit, what the limit is). A "min" limit is
# met at or above it, a "max" limit at or below it.
BUDGETS = {
    "pump": [
        ("pump_window_low_v", "max", 0.20, "compliance window reaches down to 0.20 V"),
        ("pump_window_high_v", "min", 0.50, "compliance window reaches up to 0.50 V"),
        ("pump_leak_abs_na", "max", 6.0, "held leakage below 6 nA (3 nA times a = 2)"),
        ("bias_settle_us", "max", 0.5, "bias settles within 0.5 us"),
        ("filter_switch_ohm", "max", 750.0, "precharge switch below 0.75 kohm (1.5 kohm over a = 2)"),
        ("filter_leak_abs_na", "max", 2.0, "precharge switch leakage below 2 nA (1 nA times a = 2)"),
        ("filter_precharge_us", "max", 1.0, "C1 precharged within the sequencer's 1 us wait"),
    ],
    "pfd": [
        ("pfd_diff_p5_ps", "min", 0.0, "no dead zone: fb 5 ps late gives more up than dn"),
        ("pfd_diff_m5_neg_ps", "min", 0.0, "no dead zone: fb 5 ps early gives more dn than up"),
    ],
    "ring": [
        ("range_low_ghz", "max", 3.0, "3.0 GHz covered (range_low)"),
        ("range_high_ghz", "min", 4.5, "4.5 GHz covered (range_high)"),
        ("band_overlap_pct", "min", 10.0, "bands overlap by at least 10% (band_overlap)"),
    ],
    "vco_bias": [
        ("vco_bias_leakage_na", "max", 1.0, "input leakage below 1 nA"),
        ("vco_bias_bandwidth_ghz", "min", 1.0, "bandwidth above 1 GHz"),
        ("vco_bias_noise_nv_1mhz", "max", 4.1, "input noise below 4.1 nV/rtHz at 1 MHz (D = 2)"),
        ("vco_bias_noise_nv_10mhz", "max", 4.1, "input noise below 4.1 nV/rtHz at 10 MHz (D = 2)"),
    ],
    "divider": [
        ("divider_headroom_pct", "min", 0.0, "divides above the ring's highest frequency (divider_headroom)"),
    ],
    "clock_switch": [
        ("switch_min_pulse_pct", "min", 40.0, "no high or low time below 40% of the shorter period"),
    ],
    "modulator": [
        ("modulator_cross_min_us", "min", 1.0, "plate crosses in at least 1 us"),
        ("modulator_cross_max_us", "max", slew_cycles() * 4e-3, "plate settles within the slew time"),
        ("modulator_drive_ohm", "max", 100.0, "settled driver below 100 ohm (200 ohm over a = 2)"),
    ],
    "model": [
        ("holdover_drift_pct", "max", 1.0, "holdover at most 1%"),
        ("model_supply_step_hold_periods", "max", 1.0, "5% supply step: no hold longer than one reference period"),
        ("model_supply_step_slips", "max", 0.0, "5% supply step: no slipped cycle"),
        ("model_step70_hold_periods", "max", 1.0, "0.07 V supply step: no hold longer than one reference period"),
        ("model_step70_slips", "max", 0.0, "0.07 V supply step: no slipped cycle"),
        ("jitter_rms_ps", "max", 4.0, "jitter at most 4 ps (model estimate)"),
    ],
}

# what each block's run is, for the record
RUNS = {
    "pump": "pump.measure: pump currents over vctrl, held leakage, bias settling, precharge switch and precharge",
    "pfd": "pfd.measure: PFD gain over phase offsets, then the guard sequence with pfd.guard_budget",
    "ring": "ring band ends: every band at both ends of the pump window, and band 7 with vctrl at the supply",
    "vco_bias": "noise bench's leakage deck, then noise.measure_bias, at the 4.0 GHz lock point between the band ends",
    "divider": "divider.highest_ghz at every ratio from 12 to 18, against the ring's band 7 at vctrl = vdd",
    "clock_switch": "divider.switch_min_pulse: ref through ref_buffer, then vco, ref and parked",
    "modulator": "sensitivity.measure_modulator: the crossing deck with 15 units, then the drive deck",
    "model": "lock run near the band ends' 4.0 GHz point (K, S0 and the lock voltage), noise.measure at the lock "
             "voltage, then the phase-domain model: holdover, the 5% supply step at code 15, the 0.07 V step at code 15 "
             "with stand-down, and jitter",
}
BLOCKS = list(RUNS)

# blocks whose figures another block takes
NEEDS = {"ring": ["pump"], "vco_bias": ["ring"], "divider": ["ring"], "model": ["pump", "pfd", "ring"]}

# figures of the other blocks that the model block takes
MODEL_INPUTS = ("pump_up_ua", "pump_dn_ua", "pump_ret_ua", "pump_leak_na", "filter_leak_na", "pfd_reset_ps",
                "guard_hold_ns", "guard_pumped_ns", "guard_late_ns", "guard_ret_ns", "band_4p0", "vctrl_lock_4p0")

TARGET_HZ = 4.0e9

# how a failed ngspice run ended, read from its log
STALL = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"operating point could not be simulated")
FAILED_MEASURE = re.compile(r"(?m)^\s*meas\w*\s+\w+\s+(\w+)\b[^\n]*\bfailed!")


class CrossingError(ValueError):
    pass


def judge(figures, budgets):
    """Names of the budgets that figures miss; a missing or non-finite figure raises"""
    missed = []
    for name, kind, limit, label in budgets:
        if name not in figures:
            raise CrossingError(f"no figure {name} to judge '{label}'")
        try:
            value = float(figures[name])
        except (TypeError, ValueError):
            raise CrossingError(f"{name} is '{figures[name]}', not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{name} is {value}, not a finite number")
        if kind == "min":
            met = value >= limit - 1e-9 * abs(limit)
        elif kind == "max":
            met = value <= limit + 1e-9 * abs(limit)
        else:
            raise CrossingError(f"budget kind '{kind}' of {name} is neither min nor max")
        if not met:
            missed.append(label)
    return missed


def pump_figures(figures):
    """pump.measure's figures with the sign-free leakages that the budgets take"""
    return figures | {"pump_leak_abs_na": abs(figures["pump_leak_na"]),
                      "filter_leak_abs_na": abs(figures["filter_leak_na"])}


def pfd_figures(figures):
    """pfd.measure's figures with the early offset's difference turned to a positive margin"""
    return figures | {"pfd_diff_m5_neg_ps": -figures["pfd_diff_m5_ps"]}


def ring_figures(low, high, ends, fastest_hz):
    """Range, overlap, top frequency and the 4.0 GHz lock point from the band ends.

    ends maps every band to its frequencies (Hz) at vctrl = low and high. The lock point lies
    on the straight line in log f between a band's ends, in the band whose lock voltage is
    nearest the window's centre."""
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise CrossingError(f"window {low} to {high} V has no width")
    missing = [band for band in ring.BANDS if band not in ends]
    if missing:
        raise CrossingError(f"no band ends for band {', '.join(map(str, missing))}")
    if not (math.isfinite(fastest_hz) and fastest_hz > 0):
        raise CrossingError(f"the ring's top frequency is {fastest_hz}")
    try:
        overlap = band_overlap_pct([ends[band] for band in ring.BANDS])
    except MeasurementError as error:
        raise CrossingError(str(error)) from None
    figures = {"window_low_v": low, "window_high_v": high,
               "range_low_ghz": ends[0][0] / 1e9, "range_high_ghz": ends[7][1] / 1e9,
               "band_overlap_pct": overlap, "ring_fmax_ghz": fastest_hz / 1e9}
    for band in ring.BANDS:
        figures[f"band{band}_low_ghz"] = ends[band][0] / 1e9
        figures[f"band{band}_high_ghz"] = ends[band][1] / 1e9

    centre = (low + high) / 2
    choices = []
    for band in ring.BANDS:
        try:
            voltage = ring._lock_voltage([low, high], ends[band], TARGET_HZ)
        except SimulationError as error:
            raise CrossingError(f"band {band}: {error}") from None
        if voltage is not None:
            choices.append((abs(voltage - centre), band, voltage))
    if choices:
        _, band, voltage = min(choices)
        figures |= {"band_4p0": band, "vctrl_lock_4p0": voltage}
    return figures


def with_needs(blocks):
    """The named blocks and every block that they take figures from, in run order"""
    unknown = [block for block in blocks if block not in RUNS]
    if unknown:
        raise CrossingError(f"no block {', '.join(unknown)}; choose from {', '.join(BLOCKS)}")
    chosen = set()
    waiting = list(blocks)
    while waiting:
        block = waiting.pop()
        if block not in chosen:
            chosen.add(block)
            waiting += NEEDS.get(block, [])
    return [block for block in BLOCKS if block in chosen]


def lock_points(band, voltage):
    """Points of the lock run: vctrl a step either side, and the supply a step either side"""
    return [(band, voltage - ring.GAIN_STEP, 1.0), (band, voltage, 1.0), (band, voltage + ring.GAIN_STEP, 1.0),
            (band, voltage, 1 - ring.SUPPLY_STEP), (band, voltage, 1 + ring.SUPPLY_STEP)]


def lock_figures(band, voltage, frequencies):
    """K, S0 and the 4.0 GHz lock voltage from the lock run, taken as the block bench's ring run takes them.

    frequencies maps each of lock_points(band, voltage) to the ring's frequency (Hz)."""
    points = lock_points(band, voltage)
    missing = [point for point in points if point not in frequencies]
    if missing:
        raise CrossingError(f"the lock run gave no frequency at {missing}")
    below, at, above, low_supply, high_supply = (float(frequencies[point]) for point in points)
    if not all(math.isfinite(value) and value > 0 for value in (below, at, above, low_supply, high_supply)):
        raise CrossingError("a frequency of the lock run is not a positive number")
    gain = math.log(above / below) / (2 * ring.GAIN_STEP)
    if not gain > 0:
        raise CrossingError(f"band {band}: frequency does not rise with vctrl near {voltage:.3f} V")
    return {"band_4p0": band, "vctrl_lock_4p0": voltage + math.log(TARGET_HZ / at) / gain, "k_per_v_4p0": gain,
            "s0_pct_4p0": -(1 / high_supply - 1 / low_supply) * at / (2 * ring.SUPPLY_STEP)}


def model_cases(ctx, figures):
    """Holdover, the two supply steps at code 15 and jitter, from one crossing's figures"""
    table = constants()["IcodeTable"]
    found = model_rows.holdover(ctx, figures)
    coded = model_rows.lock_plant(ctx, figures, table).replace(code=15, s0=figures["s0_pct_4p0"] / 100)
    for name, step, stand_down in (("supply_step", model_rows.SUPPLY_STEP_SHARE * ctx.vdd, False),
                                   ("step70", model_rows.STANDDOWN_STEP_V, True)):
        result = cases.supply_step(coded, model_rows.guard_of(figures, stand_down), step)
        model_rows.say(f"{step * 1e3:.1f} mV supply step at code 15, guard {'with' if stand_down else 'without'} "
                       f"stand-down: phase error peaks at {result['error_ps']:.0f} ps, {result['holds']} holds, longest "
                       f"{result['hold_periods']:.3f} reference periods, {result['slips']} slipped cycles")
        found |= {f"model_{name}_error_ps": result["error_ps"], f"model_{name}_holds": result["holds"],
                  f"model_{name}_hold_periods": result["hold_periods"], f"model_{name}_slips": result["slips"]}
    return found | model_rows.jitter_row(ctx, figures, table)


def headroom_pct(divider_ghz, ring_ghz):
    """How far the divider's highest input frequency lies above the ring's, in percent"""
    if not (math.isfinite(divider_ghz) and divider_ghz >= 0):
        raise CrossingError(f"the divider's highest frequency is {divider_ghz}")
    if not (math.isfinite(ring_ghz) and ring_ghz > 0):
        raise CrossingError(f"the ring's highest frequency is {ring_ghz}")
    return 100.0 * (divider_ghz / ring_ghz - 1.0)


def log_outcome(text):
    """Verdict and reason of a failed ngspice run from its log: a stalled or aborted run stops
    ngspice, and a run that ended with measures that found no value misses"""
    stall = STALL.search(text)
    if stall:
        return "stops ngspice", stall.group(0)
    measures = FAILED_MEASURE.findall(text)
    if measures:
        return "misses", f"no value for {', '.join(dict.fromkeys(measures))}"
    first = re.search(r"(?im)^\s*(error\b.*|fatal\b.*)$", text)
    return "stops ngspice", first.group(1).strip() if first else "ngspice failed with nothing in its log"


def outcome(error):
    """Verdict and reason of a block whose run raised"""
    found = getattr(error, "crossing_outcome", None)
    if found:
        return found
    text = str(error)
    if "had not finished" in text or "exit code" in text:
        return "stops ngspice", text
    return "misses", text


class Record:
    """One block at one crossing: what ran, its figures, verdict and CPU"""

    def __init__(self, block):
        self.block = block
        self.ran = RUNS[block]
        self.verdict = "not run"
        self.misses = []
        self.note = ""
        self.figures = {}
        self.cpu = 0.0
        self.attempts = []
        self.made = {}

    def judge(self, figures):
        self.figures |= figures
        self.misses = judge(self.figures, BUDGETS[self.block])
        self.verdict = "misses" if self.misses else "works"

    def failed(self, error):
        self.verdict, reason = outcome(error)
        self.misses = [reason] if self.verdict == "misses" else []
        if not self.attempts:
            self.note = reason

    def watch(self, ctx):
        """Record every failed ngspice run of ctx, and keep its log, because a bench may repeat the run"""
        simulate = ctx.simulate

        def watched(name, body, timeout=3600, **options):
            try:
                return simulate(name, body, timeout, **options)
            except SimulationError as error:
                log = ctx.dir / f"{name}.log"
                text = log.read_text(errors="replace") if log.exists() else ""
                error.crossing_outcome = log_outcome(text) if text else outcome(error)
                kept = ctx.dir / f"{name}.attempt{len(self.attempts) + 1}.log"
                if log.exists():
                    shutil.copyfile(log, kept)
                cpu = next((spent for run, spent in reversed(ctx.cpu) if run == name), 0.0)
                self.attempts.append(f"{name} ({cpu:.0f} s): {error.crossing_outcome[1]}, log {kept.name}")
                self.note = "; ".join(self.attempts)
                raise

        ctx.simulate = watched
        return ctx


def run_block(record, ctx, work):
    """Run one block's work and judge it; a failed run becomes the block's verdict"""
    print(f"# crossing {ctx.dir.parent.name}: {record.block} starts", flush=True)
    record.watch(ctx)
    try:
        work(record, ctx)
    except (SimulationError, MeasurementError, CrossingError, ModelError) as error:
        record.failed(error)
    record.cpu = ctx.cpu_since(0)
    verdict = "measured, judged once the ring has run" if record.verdict == "not run" else record.verdict
    print(f"# crossing {ctx.dir.parent.name}: {record.block} {verdict}"
          f"{': ' + '; '.join(record.misses) if record.misses else ''} ({record.cpu:.0f} s of ngspice CPU)", flush=True)
    return record


def pump_work(record, ctx):
    record.judge(pump_figures(pump.measure(ctx)))


def pfd_work(record, ctx):
    figures = pfd_figures(pfd.measure(ctx))
    record.judge(figures)
    record.misses += [f"guard budget: {name}" for name in pfd.guard_budget(figures)]
    record.verdict = "misses" if record.misses else "works"


def ring_work(record, ctx, window):
    low, high = window
    groups = [[(band, low, 1.0), (band, high, 1.0)] for band in ring.BANDS]
    groups[-1].append((7, ctx.vdd, 1.0))
    points = ring._run(ctx, groups, "ends")
    ends = {band: (points[(band, low, 1.0)]["frequency"], points[(band, high, 1.0)]["frequency"]) for band in ring.BANDS}
    record.judge(ring_figures(low, high, ends, points[(7, ctx.vdd, 1.0)]["frequency"]))


def vco_bias_work(record, ctx, lock):
    band, vctrl = lock
    record.figures = {"band_4p0": band, "vctrl_lock_4p0": vctrl}

    # Take the input leakage from vco_bias alone first, because the noise deck needs an operating
    # point of the ring as well and may find none.
    text = ctx.simulate("vco_bias_leakage", noise._leakage_deck(vctrl))
    record.figures["vco_bias_leakage_na"] = 1e9 * ctx.measures(text, ["leakage"])["leakage"]

    figures, _, _ = noise.measure_bias(ctx, band, vctrl)
    record.judge(figures)


def divider_work(record, ctx):
    highest = {ratio: divider.highest_ghz(ctx, ratio) for ratio in divider.RATIOS}
    record.figures = {f"divider_fmax_n{ratio}_ghz": value for ratio, value in highest.items()}
    record.figures["divider_fmax_ghz"] = min(highest.values())


def switch_work(record, ctx):
    pulse, power = divider.switch_min_pulse(ctx)
    record.judge({"switch_min_pulse_pct": pulse, "switch_power_uw": power * 1e6})
    if pulse == 0:
        record.misses = ["out did not follow ref, vco, ref and parked"]


def modulator_work(record, ctx):
    record.judge(sensitivity.measure_modulator(ctx))


def model_work(record, ctx, found):
    """The lock run, every noise source at the lock voltage it gives, then the model cases"""
    band, voltage = int(found["band_4p0"]), found["vctrl_lock_4p0"]
    points = ring._run(ctx, [lock_points(band, voltage)], "lock")
    lock = lock_figures(band, voltage, {point: value["frequency"] for point, value in points.items()})
    record.figures = dict(lock)
    print(f"# crossing {ctx.dir.parent.name}: band {band} meets 4.0 GHz at {lock['vctrl_lock_4p0']:.4f} V "
          f"({voltage:.4f} V from the band ends), K {lock['k_per_v_4p0']:.3f} /V, S0 {lock['s0_pct_4p0']:+.3f} %/%",
          flush=True)

    sources = noise.measure(ctx, band, lock["vctrl_lock_4p0"])
    record.figures |= sources
    record.judge(model_cases(ctx, found | lock | sources))


def run_crossing(crossing, folder, blocks=None):
    """The chosen blocks (every one by default) and those they need at one crossing; records in block order"""
    records = {block: Record(block) for block in with_needs(blocks or BLOCKS)}

    def context(block):
        return Context.by_hand(crossing.corner, Path(folder) / crossing.name / block, temp=crossing.temp,
                               vdd=crossing.vdd, params=crossing.params)

    print(f"# crossing {crossing.name} ({crossing.about}): {crossing.corner} transistors, {crossing.temp:g} C, "
          f"{crossing.vdd} V, passives x{crossing.passives}; blocks {', '.join(records)}", flush=True)

    # The PFD, divider, switch and modulator need nothing from the others, so they run beside the
    # pump, ring and vco_bias chain.
    ring_found = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        side = [pool.submit(run_block, records[block], context(block), work)
                for block, work in (("pfd", pfd_work), ("divider", divider_work), ("clock_switch", switch_work),
                                    ("modulator", modulator_work)) if block in records]

        # chain the ring on the pump's window
        if "pump" in records:
            run_block(records["pump"], context("pump"), pump_work)
        if "ring" in records:
            window = (pump.LOCK_LOW, pump.LOCK_HIGH)
            figures = records["pump"].figures
            if "pump_window_low_v" in figures and figures["pump_window_high_v"] > figures["pump_window_low_v"]:
                window = (figures["pump_window_low_v"], figures["pump_window_high_v"])
            else:
                records["ring"].note = "no pump window was measured, so the ring ran over 0.20 to 0.50 V"
            run_block(records["ring"], context("ring"), lambda record, ctx: ring_work(record, ctx, window))
            ring_found = records["ring"].figures

        # take vco_bias to the lock point that the band ends give
        if "vco_bias" in records:
            if "vctrl_lock_4p0" in ring_found:
                lock = (int(ring_found["band_4p0"]), ring_found["vctrl_lock_4p0"])
                run_block(records["vco_bias"], context("vco_bias"), lambda record, ctx: vco_bias_work(record, ctx, lock))
            else:
                records["vco_bias"].note = "no band reached 4.0 GHz in the ring run, so vco_bias had no lock point"

        for job in side:
            job.result()

    # run the model on what the pump, guard and ring gave
    if "model" in records:
        found = {}
        for block in ("pump", "pfd", "ring"):
            found |= records[block].figures
        missing = [name for name in MODEL_INPUTS if name not in found]
        if missing:
            records["model"].note = f"the blocks it takes figures from gave no {', '.join(missing)}"
        else:
            run_block(records["model"], context("model"), lambda record, ctx: model_work(record, ctx, found))

    # judge the divider against the ring's top frequency
    divided = records.get("divider")
    if divided and divided.verdict == "not run" and "divider_fmax_ghz" in divided.figures:
        if "ring_fmax_ghz" in ring_found:
            divided.judge({"ring_fmax_ghz": ring_found["ring_fmax_ghz"],
                           "divider_headroom_pct": headroom_pct(divided.figures["divider_fmax_ghz"],
                                                                ring_found["ring_fmax_ghz"])})
        else:
            divided.verdict = "not judged"
            divided.note = "the ring run gave no top frequency to judge the headroom against"
    return list(records.values())


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    value = float(value)
    return f"{value:.6g}" if math.isfinite(value) else json.dumps(str(value))


def earlier_records(text):
    """Every block of an earlier results file by crossing, each with the commit and date of its run"""
    try:
        record = tomllib.loads(text)
        run = record["run"]
        found = {}
        for crossing in record["crossing"]:
            blocks = {}
            for entry in crossing["block"]:
                kept = Record(entry["name"])
                kept.ran, kept.verdict, kept.note = str(entry["ran"]), str(entry["verdict"]), str(entry["note"])
                kept.misses = [str(miss) for miss in entry["misses"]]
                kept.cpu = float(entry["cpu_s"])
                kept.figures = dict(entry["figures"])
                kept.made = {"commit": str(entry.get("commit", run["commit"])), "date": str(entry.get("date", run["date"]))}
                blocks[kept.block] = kept
            found[str(crossing["name"])] = blocks
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CrossingError(f"the earlier results cannot be read ({type(error).__name__}: {error})") from None
    if not found or set(found) - set(CROSSINGS):
        raise CrossingError(f"the earlier results name crossings {', '.join(found) or 'none'}")
    return found


def merged(done, earlier):
    """This run's blocks, with every other block of the earlier results kept, in crossing and block order"""
    crossings = [name for name in CROSSINGS if name in done or name in earlier]
    result = {}
    for name in crossings:
        fresh = {record.block: record for record in done.get(name, [])}
        kept = {block: record for block, record in earlier.get(name, {}).items() if block not in fresh}
        result[name] = [(fresh | kept)[block] for block in BLOCKS if block in fresh or block in kept]
    return result


def results_text(identity, blocks, done, cpu, wall):
    """The results file: this run, then every crossing with its blocks, verdicts, figures and the run of each"""
    lines = [f"# Generated by `make crossings` ({SCRIPT}); every figure is {SOURCE}.",
             "# A run of chosen blocks keeps every other block of the file; each block names the run that made it.", "",
             "[run]", f"script = {toml_value(SCRIPT)}", f"commit = {toml_value(identity['commit'])}",
             f"tree = {toml_value(identity['tree'])}", f"date = {toml_value(identity['date'])}",
             f"blocks = {toml_value(blocks)}", f"source = {toml_value(SOURCE)}", f"cpu_s = {cpu:.1f}",
             f"wall_s = {wall:.1f}"]
    for name, records in done.items():
        crossing = CROSSINGS[name]
        lines += ["", "[[crossing]]", f"name = {toml_value(crossing.name)}", f"about = {toml_value(crossing.about)}",
                  f"process = {toml_value(crossing.corner)}", f"temp = {crossing.temp:g}", f"vdd = {crossing.vdd}"]
        lines += [f"{key} = {value}" for key, value in crossing.params.items()]
        lines.append(f"cpu_s = {sum(record.cpu for record in records):.1f}")
        for record in records:
            made = record.made or identity
            lines += ["", "[[crossing.block]]", f"name = {toml_value(record.block)}", f"ran = {toml_value(record.ran)}",
                      f"commit = {toml_value(made['commit'])}", f"date = {toml_value(made['date'])}",
                      f"verdict = {toml_value(record.verdict)}", f"misses = {toml_value(record.misses)}",
                      f"note = {toml_value(record.note)}", f"cpu_s = {record.cpu:.1f}", "",
                      "[crossing.block.figures]"]
            lines += [f"{name} = {toml_value(value)}" for name, value in record.figures.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("crossings", nargs="*", metavar="CROSSING",
                        help=f"any of {', '.join(CROSSINGS)}; every one when none is named")
    parser.add_argument("--blocks", nargs="+", choices=BLOCKS, metavar="BLOCK",
                        help=f"any of {', '.join(BLOCKS)}, with the blocks they take figures from; every one by default")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--results", help="results file, by default results.toml in the folder")
    arguments = parser.parse_args()
    sys.stdout = LineOutput(sys.stdout)

    unknown = [name for name in arguments.crossings if name not in CROSSINGS]
    if unknown:
        parser.error(f"no crossing {', '.join(unknown)}; choose from {', '.join(CROSSINGS)}")
    chosen = [CROSSINGS[name] for name in arguments.crossings] or list(CROSSINGS.values())
    results = Path(arguments.results or Path(arguments.folder) / "results.toml")
    earlier = {}
    if arguments.blocks and results.exists():
        try:
            earlier = earlier_records(results.read_text())
        except CrossingError as error:
            parser.error(f"{results}: {error}")
    identity = run_identity()
    print(f"# crossings {', '.join(crossing.name for crossing in chosen)} on {identity['commit']} "
          f"({identity['tree']}), {identity['date']}", flush=True)

    # run the crossings one after another
    started = time.time()
    done = {}
    for crossing in chosen:
        done[crossing.name] = run_crossing(crossing, arguments.folder, arguments.blocks)
    cpu = sum(record.cpu for records in done.values() for record in records)
    wall = time.time() - started

    # write the record and print the verdicts
    results.parent.mkdir(parents=True, exist_ok=True)
    blocks = with_needs(arguments.blocks or BLOCKS)
    results.write_text(results_text(identity, blocks, merged(done, earlier), cpu, wall))
    print(f"# results in {results}")
    print(f"# {'crossing':<20} {'block':<14} verdict")
    for name, records in done.items():
        for record in records:
            print(f"# {name:<20} {record.block:<14} {record.verdict}{': ' + '; '.join(record.misses) if record.misses else ''}")
    print(f"# crossings took {cpu:.0f} s of ngspice CPU ({cpu / 60:.1f} min), {wall:.0f} s of wall time", flush=True)
    return 0 if all(record.verdict == "works" for records in done.values() for record in records) else 1


if __name__ == "__main__":
    sys.exit(main())
