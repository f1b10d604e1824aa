"""Phase-domain model rows of the block and loop benches"""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from pllbench import pfd, pump, ring
    from pllbench.common import ROOT
else:
    from . import pfd, pump, ring
    from .common import ROOT

sys.path.insert(0, str(ROOT))
from nowdroop import cases, noise  # noqa: E402
from nowdroop.controller import constants  # noqa: E402
from nowdroop.plant import Exponential, ModelError, Plant, figure, passives, precharge_divider, pump_current, ring_curves  # noqa: E402
from nowdroop.sampled import Guard  # noqa: E402

TARGETS = {"3p0": 3.0e9, "4p0": 4.0e9, "4p5": 4.5e9}
SUPPLY_STEP_SHARE = 0.05
STANDDOWN_STEP_V = 0.07
SHORTEST_CROSSING = 1e-6


def say(text):
    print(f"# model: {text}", flush=True)


def corner_passives(ctx):
    """R, C1, C2 and the modulator's units from the corner's cell netlist"""
    return passives(ctx.netlist, ctx.param("res_scale"), ctx.param("cap_scale"))


def corner_plant(ctx, oscillator, ratio, icp_up, icp_dn, **changes):
    values = corner_passives(ctx)
    return Plant(oscillator=oscillator, ratio=ratio, icp_up_a=icp_up, icp_dn_a=icp_dn, vdd=ctx.vdd, temp_c=ctx.temp,
                 **values, **changes)


def pump_at_icode4(figures):
    return (figure(figures, "pump_up_ua", positive=True) * 1e-6, figure(figures, "pump_dn_ua", positive=True) * 1e-6)


def band_pump(figures, band, table):
    """Up and dn currents of the band's table entry"""
    up, dn = pump_at_icode4(figures)
    return pump_current(table[band], up), pump_current(table[band], dn)


def guard_of(figures, stand_down=False):
    return Guard.from_figures(figures, figure(figures, "pump_ret_ua", positive=True) * 1e-6, stand_down)


def loop_rows(ctx, figures, curves, table):
    """Bandwidth and phase margin over N = 12 to 18 and every band that locks inside the pump window"""
    window = (figure(figures, "pump_window_low_v"), figure(figures, "pump_window_high_v"))
    package = constants()
    reset = figure(figures, "pfd_reset_ps", low=0.0) * 1e-12

    def build(curve, ratio, icp):
        return corner_plant(ctx, curve, ratio, icp[0], icp[1], reset_s=reset)

    points, worst = cases.loop_over_ratios(curves, window, lambda band: band_pump(figures, band, table), build,
                                           range(package["RatioMin"], package["RatioMax"] + 1), package["RefMhz"] * 1e6)
    say(f"{len(points)} lock points over N = {package['RatioMin']} to {package['RatioMax']} inside "
        f"{window[0]:.3f} to {window[1]:.3f} V")
    for name, point in worst.items():
        say(f"{name}: N = {point['ratio']}, band {point['band']}, vctrl {point['lock_v']:.3f} V, "
            f"K {point['gain_per_v']:.2f} /V, bandwidth {point['bandwidth_hz'] / 1e6:.2f} MHz, "
            f"phase margin {point['phase_margin_deg']:.1f} deg, crossover {point['crossover_hz'] / 1e6:.2f} MHz")

    # the same figures on the bands that band search picks, for comparison
    vmid = figure(figures, "filter_vmid_v", positive=True)
    picked = [point for point in points
              if point["band"] == cases.band_search(curves, point["ratio"], package, vmid, package["RefMhz"] * 1e6)]
    if picked:
        say(f"on the bands that band search picks: bandwidth {min(p['bandwidth_hz'] for p in picked) / 1e6:.2f} to "
            f"{max(p['bandwidth_hz'] for p in picked) / 1e6:.2f} MHz, phase margin at least "
            f"{min(p['phase_margin_deg'] for p in picked):.1f} deg, K {min(p['gain_per_v'] for p in picked):.2f} to "
            f"{max(p['gain_per_v'] for p in picked):.2f} /V")
    return {
        "bandwidth_min_mhz": worst["bandwidth_min"]["bandwidth_hz"] / 1e6,
        "bandwidth_max_mhz": worst["bandwidth_max"]["bandwidth_hz"] / 1e6,
        "phase_margin_min_deg": worst["phase_margin_min"]["phase_margin_deg"],
        "model_lock_points": len(points),
    }


def gain_check(figures, curves):
    """K from the three-point tuning curve against K measured directly at the ring bench's lock points"""
    worst = 0.0
    for name in TARGETS:
        band = int(figure(figures, f"band_{name}"))
        volts = figure(figures, f"vctrl_lock_{name}")
        measured = figure(figures, f"k_per_v_{name}", positive=True)
        fitted = curves[band].gain(volts)
        difference = 100 * (fitted / measured - 1)
        say(f"K at {name} (band {band}, {volts:.3f} V): curve {fitted:.3f} /V, measured {measured:.3f} /V, "
            f"difference {difference:+.1f}%")
        worst = max(worst, abs(difference))
    return {"model_gain_curve_error_pct": worst}


def lock_plant(ctx, figures, table, name="4p0", **changes):
    """The loop at one of the ring bench's lock points, with the measured K there"""
    band = int(figure(figures, f"band_{name}"))
    hz = TARGETS[name]
    oscillator = Exponential(hz, figure(figures, f"vctrl_lock_{name}"), figure(figures, f"k_per_v_{name}", positive=True))
    up, dn = band_pump(figures, band, table)
    return corner_plant(ctx, oscillator, int(round(hz / 250e6)), up, dn,
                        reset_s=figure(figures, "pfd_reset_ps", low=0.0) * 1e-12, **changes)


def restart_inputs(ctx, figures, table):
    """Constants, vmid, the precharge path and a plant builder by N, shared by the cold and warm restarts"""
    package = constants()
    vmid = figure(figures, "filter_vmid_v", positive=True)
    divider = precharge_divider(ctx.netlist, ctx.param("res_scale"), ctx.vdd)["divider_ohm"]
    resistance = figure(figures, "filter_switch_ohm", positive=True) + divider
    reset = figure(figures, "pfd_reset_ps", low=0.0) * 1e-12

    def builder(ratio):
        def build(curve, band):
            up, dn = band_pump(figures, band, table)
            return corner_plant(ctx, curve, ratio, up, dn, reset_s=reset)
        return build

    return package, vmid, resistance, builder


def worst_ratio(times):
    """N of the longest time (s); a missing, garbled or non-positive time raises, and no lock is inf"""
    if not times:
        raise ModelError("no restart times to take the worst of")
    for ratio, value in times.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
            raise ModelError(f"restart time at N = {ratio} is not a positive time: {value!r}")
    return max(times, key=times.get)


def worst_row(name, times, label):
    """The worst time over N in us, or the lock limit where some N does not lock"""
    ratio = worst_ratio(times)
    if not math.isfinite(times[ratio]):
        say(f"{label}: no lock within {cases.LOCK_LIMIT * 1e6:.0f} us of release at N = {ratio}; {name} takes "
            f"that bound")
        return {name: cases.LOCK_LIMIT * 1e6}
    say(f"{name} is the worst over N, at N = {ratio}")
    return {name: times[ratio] * 1e6}


def cold_start_row(ctx, figures, curves, table, runs):
    """Cold start at every N; runs keeps each N's lock runs for the warm restart"""
    package, vmid, resistance, builder = restart_inputs(ctx, figures, table)

    # compare the model's precharge with the filter bench's 5 mV settling time
    tau = resistance * corner_passives(ctx)["c1_f"]
    say(f"precharge through {resistance:.0f} ohm: within 5 mV of vmid after {tau * math.log(vmid / 5e-3) * 1e6:.2f} us "
        f"(filter bench {figure(figures, 'filter_precharge_us'):.2f} us)")

    started = time.thread_time()
    results = {}
    for ratio in range(package["RatioMin"], package["RatioMax"] + 1):
        found = cases.cold_start(curves, ratio, package, builder(ratio), vmid, resistance,
                                 runs=runs.setdefault(ratio, {}))
        results[ratio] = found
        say(f"cold start N = {ratio}: band {found['band']}, released at {found['release_s'] * 1e6:.2f} us, "
            f"lock at {found['lock_s'] * 1e6:.2f} us")
    say(f"cold start model took {time.thread_time() - started:.2f} s of Python CPU")
    times = {ratio: found["lock_s"] for ratio, found in results.items()}
    return worst_row("lock_time_us", times, "cold start"), results


def stale_band(curves, ratio, band, package, vmid, ref_hz):
    """The band nearest the searched one, above it first, that the trial refuses at this N"""
    top = 2 ** cases.constant(package, "BandBits") - 1
    for step in range(1, top + 1):
        for other in (band + step, band - step):
            if 0 <= other <= top and not cases.band_trial(curves, ratio, other, package, vmid, ref_hz)[1]:
                return other
    raise ModelError(f"the trial accepts every band at N = {ratio}")


def warm_start_row(ctx, figures, curves, table, cold, runs):
    """Warm restart at every N from the lock voltage of another N, with the stored band accepted and refused.

    The stored band is the one that the search picks at the N and corner. The refused case stores the
    nearest band that the trial refuses; its time does not depend on which band that is. The precharge
    starts from the lowest and highest lock voltages over the other N, the worst taken, because the lock
    voltage rises with N inside a band and drops where the search moves up a band, so neither extreme need
    lie at the ends of the range of N.
    """
    package, vmid, resistance, builder = restart_inputs(ctx, figures, table)
    ref_hz = package["RefMhz"] * 1e6
    ratios = range(package["RatioMin"], package["RatioMax"] + 1)
    voltages = cases.lock_voltages(curves, ratios, package, vmid, ref_hz)
    for ratio, volts in voltages.items():
        if volts is None:
            say(f"warm restart: N = {ratio} does not lock inside the window, so no restart starts from it")
    say("warm restart: the stored band is the search's own at each N, the refused case stores the nearest band "
        "(above first) that the trial refuses, and the precharge starts from the lowest or highest lock voltage "
        "of the other N, whichever locks later")

    # restart at each N with the search's band and with a stale one
    started = time.thread_time()
    accepted, refused, searched = {}, {}, []
    for ratio in ratios:
        sources = cases.precharge_sources(voltages, ratio)
        stored = cold[ratio]["band"]
        stale = stale_band(curves, ratio, stored, package, vmid, ref_hz)
        warm = cases.warm_start(curves, ratio, stored, package, builder(ratio), vmid, resistance,
                                tuple(sources.values()), runs=runs.setdefault(ratio, {}))
        fresh = cases.warm_start(curves, ratio, stale, package, builder(ratio), vmid, resistance,
                                 tuple(sources.values()), runs=runs[ratio])
        accepted[ratio], refused[ratio] = warm["lock_s"], fresh["lock_s"]
        origin = next(other for other, volts in sources.items() if volts == warm["source_v"])
        if warm["accepted"]:
            verdict = f"accepted, lock at {warm['lock_s'] * 1e6:.2f} us"
        else:
            searched.append(ratio)
            verdict = (f"refused although the search picks it, so every warm restart at this N searches and "
                       f"warm_start_us takes its refused time, lock at {warm['lock_s'] * 1e6:.2f} us")
        say(f"warm restart N = {ratio}: stored band {stored} reads {warm['count']} of {package['BandCountCycles']}, "
            f"{verdict}; stale band {stale} reads {fresh['count']}, refused, lock at {fresh['lock_s'] * 1e6:.2f} us "
            f"on band {fresh['band']}; cold start {cold[ratio]['lock_s'] * 1e6:.2f} us; precharge from "
            f"{warm['source_v']:.3f} V (N = {origin}) leaves {abs(warm['start_v'] - vmid):.2g} V at release")
    if searched:
        say(f"the trial refuses the band that the search picks at N = {', '.join(map(str, searched))}")
    say(f"warm restart model took {time.thread_time() - started:.2f} s of Python CPU, starts within "
        f"{cases.SHARED_START_V * 1e6:.0f} uV of one already run sharing its lock runs")
    return (worst_row("warm_start_us", accepted, "warm restart, band accepted")
            | worst_row("warm_refused_us", refused, "warm restart, band refused"))


def mismatch_spur(ctx, figures, table):
    """The spur that the pump's DC mismatch alone would give, for the log; the row comes from the spur run"""
    plant = lock_plant(ctx, figures, table)
    ripple = cases.ripple_from_mismatch(plant, plant.icp_up_a, plant.icp_dn_a, plant.reset_s)
    spur = cases.spur_dbc(ripple, plant.gain_per_v, plant.f_out_hz, plant.ref_hz)
    say(f"ripple at 250 MHz from {abs(plant.icp_up_a - plant.icp_dn_a) * 1e9:.1f} nA of DC mismatch over a "
        f"{plant.reset_s * 1e12:.1f} ps reset pulse: {ripple * 1e6:.3f} uV, {spur:.1f} dBc (impulse charge, "
        f"not a steady-lock figure)")


def noise_sources(figures):
    """The measured noise sources, or None while none of them is measured; a partial set raises"""
    present = {key: figures[key] for key in noise.KEYS if key in figures}
    return noise.check_sources(present) if present else None


def jitter_row(ctx, figures, table):
    sources = noise_sources(figures)
    if sources is None:
        say("jitter_rms_ps not given: the noise sources are not measured in this bench yet")
        return {}
    plant = lock_plant(ctx, figures, table)
    rms = noise.jitter(plant, sources)
    for name, value in rms.items():
        say(f"jitter from {name}: {value * 1e12:.3f} ps rms (model estimate)")
    path = ctx.dir / f"phase_noise_{ctx.corner}.png"
    noise.plot(plant, sources, path, f"Phase noise at 4.0 GHz, {ctx.corner}, model estimate (bench blocks)")
    say(f"phase noise by source plotted in {path}")
    found = {f"jitter_{name}_ps": value * 1e12 for name, value in rms.items() if name != "total"}
    return found | {"jitter_rms_ps": rms["total"] * 1e12}


def figure_of_merit_db(jitter_ps, power_mw):
    """10 log((jitter / 1 s)^2 (power / 1 mW)) in dB"""
    for name, value in (("jitter", jitter_ps), ("power", power_mw)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"figure of merit: {name} {value!r} is not a positive number")
    return 10.0 * math.log10((jitter_ps * 1e-12) ** 2 * power_mw)


def fom_row(figures):
    """The figure of merit from the jitter estimate and the whole PLL's power where it is run (tt), or
    else the sum of the block supplies at the corner"""
    if "jitter_rms_ps" not in figures:
        return {}
    if "power_mw" in figures:
        power, source = figures["power_mw"], "power_mw, pll on transistors in lock at 4.0 GHz"
    else:
        power, source = figure(figures, "power_sum_mw", positive=True), "power_sum_mw, the sum of the block supplies"
    fom = figure_of_merit_db(figures["jitter_rms_ps"], power)
    say(f"fom_db {fom:.2f} dB from jitter_rms_ps {figures['jitter_rms_ps']:.3f} ps (model estimate) and {power:.3f} mW "
        f"({source})")
    return {"fom_db": fom}


def modulator_cases(ctx, figures, table, crossing):
    """A unit crossing in lock, a 5% supply step at code 15, and the 0.07 V step with the guard's stand-down"""
    found = {}
    plant = lock_plant(ctx, figures, table)
    step = cases.modulator_step(plant, guard_of(figures), crossing)
    say(f"one unit crossing over {crossing * 1e6:.2f} us in lock at 4.0 GHz: output period moves "
        f"{step['period_pct']:.3f}%, phase error peaks at {step['error_ps']:.1f} ps")
    found["model_code_step_period_pct"] = step["period_pct"]
    found["model_code_step_error_ps"] = step["error_ps"]

    coded = plant.replace(code=15, s0=figure(figures, "s0_pct_4p0") / 100)
    supply = cases.supply_step(coded, guard_of(figures), SUPPLY_STEP_SHARE * ctx.vdd)
    say(f"5% supply step at code 15: phase error peaks at {supply['error_ps']:.0f} ps, {supply['holds']} holds, "
        f"longest {supply['hold_periods']:.2f} reference periods, {supply['slips']} slipped cycles")
    found["model_supply_step_error_ps"] = supply["error_ps"]
    found["model_supply_step_hold_periods"] = supply["hold_periods"]
    found["model_supply_step_slips"] = supply["slips"]

    for label, stand_down in (("standdown", True), ("no_standdown", False)):
        result = cases.supply_step(coded, guard_of(figures, stand_down), STANDDOWN_STEP_V)
        say(f"{STANDDOWN_STEP_V * 1e3:.0f} mV supply step at code 15, guard {'with' if stand_down else 'without'} "
            f"stand-down: "
            f"phase error peaks at {result['error_ps']:.0f} ps, {result['holds']} holds, "
            f"{result['slips']} slipped cycles, {result['final_ps']:.2f} ps over the last 20 cycles")
        found[f"model_step70_{label}_error_ps"] = result["error_ps"]
        found[f"model_step70_{label}_slips"] = result["slips"]
    return found


def crossing_time(figures):
    """The fastest plate crossing, 10% to 90% stretched to the whole swing, or the shortest crossing allowed.

    The plate crossings are measured by the glitch bench, which shares no results with this one, so
    without their figures the cases take the 1 us minimum, the fastest and worst crossing.
    """
    if "modulator_rise_us" not in figures and "modulator_fall_us" not in figures:
        say(f"plate crossing not measured in this bench: the cases take the {SHORTEST_CROSSING * 1e6:g} us minimum")
        return SHORTEST_CROSSING
    return min(figure(figures, "modulator_rise_us", positive=True),
               figure(figures, "modulator_fall_us", positive=True)) * 1e-6 / 0.8


def blocks(ctx, figures):
    """Every model row of the block bench at a corner, from the figures measured earlier in the same run"""
    table = constants()["IcodeTable"]
    curves = ring_curves(figures, figure(figures, "pump_window_low_v"), figure(figures, "pump_window_high_v"))
    values = corner_passives(ctx)
    say(f"passives from {ctx.netlist.name}: R {values['r_ohm']:.4g} ohm, C1 {values['c1_f'] * 1e12:.4g} pF, "
        f"C2 {values['c2_f'] * 1e12:.4g} pF, modulator {values['cs_f'] * 1e12:.4g} pF in units of "
        f"{values['cu_f'] * 1e12:.4g} pF")
    found = {}
    found |= loop_rows(ctx, figures, curves, table)
    found |= gain_check(figures, curves)
    runs = {}
    row, cold = cold_start_row(ctx, figures, curves, table, runs)
    found |= row
    found |= warm_start_row(ctx, figures, curves, table, cold, runs)
    mismatch_spur(ctx, figures, table)
    found |= jitter_row(ctx, figures, table)
    found |= fom_row(figures | found)
    found |= modulator_cases(ctx, figures, table, crossing_time(figures))
    return found


# deck names of holdover_measure, for its step's CPU
HOLDOVER_DECKS = ("pump_currents", "filter_switch", "pfd_", "hold_gate", "ring_")


def holdover_measure(ctx):
    """Figures the holdover model needs at ff and 105 C, beyond the held pump's leakage"""

    # The steps share nothing, and a fault run waits for the longest, so they run side by side.
    with ThreadPoolExecutor(max_workers=5) as pool:
        jobs = [pool.submit(pump.pump_currents, ctx), pool.submit(pump.filter_switch, ctx),
                pool.submit(pfd.measure, ctx), pool.submit(pump.hold_gate_delay, ctx)]
        fit = pool.submit(ring.lock_fit, ctx, 4.0)
        figures = {}
        for job in jobs:
            figures |= job.result()
        band, volts, gain = fit.result()
    return figures | {"band_4p0": band, "vctrl_lock_4p0": volts, "k_per_v_4p0": gain}


# Held leakage by path: the pump held at its own hold input, as the guard holds it, and the pump held
# from pll's hold port with the guard disarmed. The block bench measures both.
HELD_PATHS = {"pump_leak_na": "hold at the pump's input", "pump_leak_controller_na": "controller's hold through pll"}


def held_pump(figures, paths=("pump_leak_na",), beside=0.0):
    """The held pump leakage, in nA, of the path whose current into vctrl with beside (the other leakage
    there) is largest in magnitude, with each path's figure"""
    if not paths:
        raise ModelError("no held path named")
    found = {name: figure(figures, name) for name in paths}
    worst = max(found, key=lambda name: abs(found[name] + beside))
    return found[worst], found


def through_gate(figures):
    """Guard timing with the rise of pll's hold gate added to the time that dn pumps before hold"""
    delay = figure(figures, "hold_gate_rise_ps", positive=True) * 1e-3
    return figures | {name: figure(figures, name, positive=True) + delay for name in ("guard_hold_ns", "guard_pumped_ns")}


def holdover(ctx, figures, paths=("pump_leak_na",), gate=False):
    """Holdover at ff and 105 C: a reference lost in steady lock, and lost at the start of a plate crossing.

    With gate, the guard's hold reaches the pump through pll's hold gate, whose measured rise is added."""
    table = constants()["IcodeTable"]
    if gate:
        say(f"pll's hold gate adds {figure(figures, 'hold_gate_rise_ps', positive=True):.1f} ps to the guard's hold")
        figures = through_gate(figures)
    pump_leak, found = held_pump(figures, paths, figure(figures, "filter_leak_na"))
    for name, value in found.items():
        say(f"held pump leakage, {HELD_PATHS.get(name, name)}: {value:.4f} nA")
    leak = (pump_leak + figure(figures, "filter_leak_na")) * 1e-9
    say(f"held leakage into vctrl: pump {pump_leak:.4f} nA (the path of larger total), precharge switch "
        f"{figure(figures, 'filter_leak_na'):.3f} nA (vco_bias gate leakage is not measured and is left out)")
    plant = lock_plant(ctx, figures, table, held_leak_a=leak)
    guard = guard_of(figures)
    say(f"guard: dn pumps {guard.hold_s * 1e9:.3f} ns, ret from {guard.late_s * 1e9:.3f} ns for {guard.ret_s * 1e9:.3f} ns "
        f"at {guard.ret_a * 1e6:.2f} uA against {plant.icp_dn_a * 1e6:.2f} uA of dn, K {plant.gain_per_v:.3f} /V")

    steady = cases.holdover(plant, guard)

    # a held plate's drift is measured only by the crossing deck, which does not run here
    moving = cases.holdover_mid_crossing(plant, guard, constants(), crossing_time(figures))
    for label, result in (("in steady lock", steady), ("at the start of a plate crossing", moving)):
        say(f"reference lost {label}: worst period {result['worst_period']} at {result['drift_pct']:.3f}%, "
            f"{result['errors_pct'][-1]:+.3f}% after 10 us")
    worse = max(steady["drift_pct"], moving["drift_pct"])
    return {"holdover_drift_pct": worse, "model_holdover_steady_pct": steady["drift_pct"],
            "model_holdover_crossing_pct": moving["drift_pct"]}


def agreement(ctx, traces, band, vctrl, gain, ratio=16):
    """The settling run against the sampled model from the same start, cycle by cycle"""
    errors = np.asarray(traces["errors"], dtype=float)
    currents = pump.pump_currents(ctx)
    up, dn = pump_at_icode4(currents)
    oscillator = Exponential(ratio * 250e6, vctrl, gain)
    plant = corner_plant(ctx, oscillator, ratio, up, dn)
    found = cases.agreement(plant, errors)
    for index, (measured, model) in enumerate(zip(errors, found["model_errors"])):
        print(f"# cycle {index} settling run {measured * 1e12:.1f} ps, model {model * 1e12:.1f} ps", flush=True)
    say(f"band {band}, pump {up * 1e6:.2f}/{dn * 1e6:.2f} uA, K {gain:.3f} /V; worst difference at cycle "
        f"{found['worst_cycle']}")
    return {"model_error_pct": found["error_pct"], "model_worst_cycle": found["worst_cycle"]}
