"""Model cases: loop over N, holdover, cold and warm restarts, steps in lock, spur and agreement"""

import math

import numpy as np

from . import loop
from .plant import ModelError, number
from .sampled import Plate, SampledLoop, errors_by_reference, reference_edges

WINDOW_HOLDOVER = 10e-6
LOCK_LIMIT = 40e-6
TRIES = (1.6e-6, 5e-6)


def loop_over_ratios(curves, window, icp_of_band, build, ratios, ref_hz):
    """Bandwidth and phase margin at every N and every band that locks N x ref inside the window.

    curves: band -> tuning curve; icp_of_band: band -> pump current; build(curve, ratio, icp) -> Plant.
    Returns every point and the worst of each figure, each with its N and band.
    """
    low, high = window
    points = []
    for ratio in ratios:
        target = ratio * ref_hz
        for band, curve in curves.items():
            volts = curve.voltage(target)
            if volts is None or not low <= volts <= high:
                continue
            plant = build(curve, ratio, icp_of_band(band))
            found = loop.figures(plant)
            points.append({"ratio": ratio, "band": band, "lock_v": volts, "gain_per_v": plant.gain_per_v, **found})
    missing = sorted(set(ratios) - {point["ratio"] for point in points})
    if missing:
        raise ModelError(f"no band locks N = {missing} inside {low:.3f} to {high:.3f} V")
    return points, {
        "bandwidth_min": min(points, key=lambda point: point["bandwidth_hz"]),
        "bandwidth_max": max(points, key=lambda point: point["bandwidth_hz"]),
        "phase_margin_min": min(points, key=lambda point: point["phase_margin_deg"]),
    }


def _lock_start(plant, lead_s=0.0, first=1e-9):
    """Divider phase that puts the first fb edge lead_s after the first reference edge, at the lock voltage"""
    return plant.ratio - plant.f_out_hz * (first + lead_s), first


def holdover(plant, guard, lock_cycles=8, plates=(), loss_hold=math.inf, span=WINDOW_HOLDOVER):
    """Largest error (%) of the output frequency averaged over each reference period after the reference stops"""
    period = 1 / plant.ref_hz
    phase, first = _lock_start(plant)
    reference = reference_edges(first, period, lock_cycles)
    missing = first + lock_cycles * period
    windows = missing + period * np.arange(int(round(span / period)) + 1)
    record = SampledLoop(plant, guard).run(windows[-1] + period / 2, reference, plant.lock_v, divider_phase=phase,
                                           samples=windows, plates=plates, loss_hold=loss_hold)
    if len(record.samples) != len(windows):
        raise ModelError("the holdover run stopped before its last window")
    errors = 100 * (np.diff(record.samples) / plant.ratio - 1)
    worst = int(np.argmax(np.abs(errors)))
    return {"drift_pct": float(abs(errors[worst])), "worst_period": worst, "errors_pct": errors,
            "missing_s": missing}


def loss_hold_time(constants, missing, period):
    """When ref_monitor freezes the codes after the last reference edge (missing - period).

    The Gray count changes for the last time at that edge, reaches the fb domain through the
    synchroniser, stays still for RefLossFbCycles, and the registered hold follows one cycle later.
    """
    cycles = constants["RefSyncStages"] + constants["RefLossFbCycles"] + 1
    return missing - period + cycles * period


def holdover_mid_crossing(plant, guard, constants, crossing_s, drift_a=0.0):
    """Holdover with a modulator plate starting its crossing at the last reference edge; hold stops it"""
    period = 1 / plant.ref_hz
    lock_cycles = 8
    _, first = _lock_start(plant)
    missing = first + lock_cycles * period
    rate = plant.cu_f * plant.vdd / number("crossing time", crossing_s, positive=True)
    start = missing - period
    plate = Plate(start, start + crossing_s, rate, drift_a)
    return holdover(plant, guard, lock_cycles, plates=[plate], loss_hold=loss_hold_time(constants, missing, period))


def settle_run(plant, guard, cycles, lead_s=0.0, supply_steps=(), plates=(), top=None, vctrl=None):
    """The loop in lock (or lead_s off it) for cycles reference periods"""
    period = 1 / plant.ref_hz
    phase, first = _lock_start(plant, lead_s)
    reference = reference_edges(first, period, cycles)
    start = plant.lock_v if vctrl is None else vctrl
    return SampledLoop(plant, guard).run(reference[-1] + period / 2, reference, start, top=top, divider_phase=phase,
                                         supply_steps=supply_steps, plates=plates)


def period_change_pct(record, plant):
    """Largest change (%) of the fb period from N reference periods: the output period averaged over each"""
    periods = np.diff(record.feedback) * plant.ref_hz
    return float(100 * np.max(np.abs(periods - 1))) if len(periods) else math.nan


def modulator_step(plant, guard, crossing_s, cycles=None):
    """One unit crossing from 0 to VDD over crossing_s in lock"""
    period = 1 / plant.ref_hz
    crossing_s = number("crossing time", crossing_s, positive=True)
    cycles = cycles or int(crossing_s / period) + 400
    start = 20 * period
    plate = Plate(start, start + crossing_s, plant.cu_f * plant.vdd / crossing_s, 0.0)
    record = settle_run(plant, guard, cycles, plates=[plate])
    errors = errors_by_reference(record)
    return {"period_pct": period_change_pct(record, plant), "error_ps": float(np.max(np.abs(errors))) * 1e12,
            "slips": record.slips}


def supply_step(plant, guard, step_v, cycles=400):
    """A supply step in lock at the plant's code; the guard's longest hold is counted in reference periods"""
    period = 1 / plant.ref_hz
    record = settle_run(plant, guard, cycles, supply_steps=[(20 * period + 0.3 * period, step_v)])
    errors = errors_by_reference(record)
    longest = max((stop - start for start, stop in record.holds), default=0.0)
    return {"error_ps": float(np.max(np.abs(errors))) * 1e12, "final_ps": float(np.mean(np.abs(errors[-20:]))) * 1e12,
            "hold_periods": longest / period, "holds": len(record.holds), "slips": record.slips}


def constant(constants, name):
    """A controller constant as a whole number, or ModelError"""
    if name not in constants:
        raise ModelError(f"controller constant {name} is missing")
    value = constants[name]
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise ModelError(f"controller constant {name} is not a whole number: {value!r}")
    return int(value)


def band_count(curves, ratio, band, constants, vmid, ref_hz):
    """fb edges of a band over one Count window with vctrl at vmid"""
    if band not in curves:
        raise ModelError(f"no tuning curve for band {band!r}")
    window = constant(constants, "BandCountCycles")
    target = number("ratio", ratio, positive=True) * number("reference frequency", ref_hz, positive=True)
    return math.floor(window * float(curves[band].frequency(number("vmid", vmid, positive=True))) / target)


def band_search(curves, ratio, constants, vmid, ref_hz):
    """Binary band search at vmid: a bit stays set unless the fb count over the window exceeds the window"""
    band = 0
    for bit in reversed(range(constant(constants, "BandBits"))):
        trial = band | (1 << bit)
        if band_count(curves, ratio, trial, constants, vmid, ref_hz) <= constant(constants, "BandCountCycles"):
            band = trial
    return band


def band_trial(curves, ratio, band, constants, vmid, ref_hz):
    """A stored band's count at vmid, and whether the trial keeps it.

    The band must not run above the window and must run within BandTrialSlack of it, except that the
    lowest band may run fast and the highest slow, as the search would keep them.
    """
    window = constant(constants, "BandCountCycles")
    slack = constant(constants, "BandTrialSlack")
    top = 2 ** constant(constants, "BandBits") - 1
    count = band_count(curves, ratio, band, constants, vmid, ref_hz)
    accepted = (band == 0 or count <= window) and (band == top or count >= window - slack)
    return count, accepted


# A start within this of one already run on the same N and band takes that run's time from release.
# At 4 /V it moves the output by 0.02%, about 12 ps of fb phase over the loop's first 60 ns, against
# 1 ns between the sampled divider phases.
SHARED_START_V = 50e-6


def _restart(curves, ratio, band, constants, build, vmid, precharge_ohm, trials, sources, start_phases, limit, runs):
    """Precharge from each source voltage, Count trials, release on band, then lock; the worst source.

    The precharge switch stays on until release, so vctrl relaxes from the source towards vmid
    through the switch into C1 and Cp for the whole of precharge and trials.
    """
    plant = build(curves[band], band)
    period = 1 / plant.ref_hz
    trial = constant(constants, "BandSettleCycles") + constant(constants, "BandCountCycles")
    release = (constant(constants, "PrechargeCycles") + trials * trial) * period
    tau = number("precharge resistance", precharge_ohm, positive=True) * (plant.c1_f + plant.cp_f)
    runs = {} if runs is None else runs
    known = runs.setdefault((ratio, band, start_phases, limit), [])

    found = {"lock_s": -math.inf, "band": band, "release_s": release}
    for source in sources:
        start = vmid + (number("precharge source", source) - vmid) * math.exp(-release / tau)
        after = next((shared for volts, shared in known if abs(volts - start) <= SHARED_START_V), None)
        if after is None:
            after = _lock_after_release(plant, constants, start, start_phases, limit)
            known.append((start, after))
        if release + after > found["lock_s"]:
            found |= {"lock_s": release + after, "start_v": start, "source_v": source}
    return found


def _lock_after_release(plant, constants, start, start_phases, limit):
    """Worst time from release to lock over start_phases evenly spread divider phases, or inf"""
    period = 1 / plant.ref_hz
    worst = 0.0
    for index in range(start_phases):
        offset = (index + 0.5) / start_phases
        phase = plant.ratio - float(plant.oscillator.frequency(start)) * (period * offset)
        phase = min(max(phase, 0.0), math.nextafter(plant.ratio, 0))

        # most starts lock within six windows of release, so try a short run before the whole limit
        locked = None
        for stop in sorted({min(limit, extra) for extra in TRIES} | {limit}):
            reference = period * (1 + np.arange(int(stop / period)))
            record = SampledLoop(plant).run(stop, reference, start, divider_phase=phase)
            locked = lock_detect(record.feedback, 0.0, stop, period, constants)
            if locked is not None:
                break
        if locked is None:
            return math.inf
        worst = max(worst, locked)
    return worst


def lock_voltages(curves, ratios, constants, vmid, ref_hz):
    """vctrl in lock at each N on the band that the search picks there, or None outside the band's window"""
    found = {}
    for ratio in ratios:
        band = band_search(curves, ratio, constants, vmid, ref_hz)
        found[ratio] = curves[band].voltage(ratio * ref_hz)
    return found


def precharge_sources(voltages, ratio):
    """The lowest and highest lock voltages over the other N, each with its N, as starts of the precharge"""
    others = {other: number(f"lock voltage at N = {other}", volts)
              for other, volts in voltages.items() if other != ratio and volts is not None}
    if not others:
        raise ModelError(f"no other N has a lock voltage to restart N = {ratio} from")
    low = min(others, key=others.get)
    high = max(others, key=others.get)
    return {low: others[low], high: others[high]}


def cold_start(curves, ratio, constants, build, vmid, precharge_ohm, start_phases=4, limit=LOCK_LIMIT, runs=None):
    """Reset to lock: precharge from 0 V, band search, release and lock detection; returns the time (s) and the band.

    build(curve, band) gives the plant of the band at its table current. The divider's phase at release
    is unknown, so the worst of start_phases evenly spread phases is taken. Lock windows run back to back
    from release, with no wait for acquisition, for at most limit. runs, a dict kept over calls, lets
    calls at the same N share lock runs from the same start.
    """
    period = 1 / build(curves[0], 0).ref_hz
    band = band_search(curves, ratio, constants, vmid, 1 / period)
    return _restart(curves, ratio, band, constants, build, vmid, precharge_ohm, constant(constants, "BandBits"),
                    (0.0,), start_phases, limit, runs)


def warm_start(curves, ratio, stored, constants, build, vmid, precharge_ohm, sources, start_phases=4,
               limit=LOCK_LIMIT, runs=None):
    """A new N with a stored band: precharge from the last lock voltage, one trial, and the search if it refuses.

    sources: vctrl at the previous N, each a possible start of the precharge; the worst is taken.
    Returns the cold start's fields with the trial's count and verdict.
    """
    period = 1 / build(curves[0], 0).ref_hz
    count, accepted = band_trial(curves, ratio, stored, constants, vmid, 1 / period)
    if accepted:
        band, trials = stored, 1
    else:
        band, trials = band_search(curves, ratio, constants, vmid, 1 / period), 1 + constant(constants, "BandBits")
    if not sources:
        raise ModelError("a warm restart needs the lock voltage of a previous N")
    found = _restart(curves, ratio, band, constants, build, vmid, precharge_ohm, trials, sources, start_phases, limit,
                     runs)
    return found | {"stored": stored, "count": count, "accepted": accepted}


def lock_detect(feedback, release, stop, period, constants):
    """End of the first run of LockWindows windows whose fb counts are within LockTolerance, or None"""
    cycles = constant(constants, "LockWindowCycles")
    window = cycles * period
    bounds = release + window * np.arange(int((stop - release) / window) + 1)
    counts = np.histogram(feedback, bins=bounds)[0]
    good = np.abs(counts - cycles) <= constant(constants, "LockTolerance")
    run = 0
    for position, ok in enumerate(good):
        run = run + 1 if ok else 0
        if run == constant(constants, "LockWindows"):
            return bounds[position + 1]
    return None


def spur_dbc(ripple_fundamental_v, gain_per_v, f_out, f_ref):
    """Reference spur (dBc) from the peak ripple on vctrl at f_ref, by narrowband FM: 20 log10(K f_out V / (2 f_ref))"""
    ripple = number("ripple", ripple_fundamental_v, positive=True)
    gain = number("gain", gain_per_v, positive=True)
    f_out = number("output frequency", f_out, positive=True)
    f_ref = number("reference frequency", f_ref, positive=True)
    return 20 * math.log10(gain * f_out * ripple / (2 * f_ref))


def ripple_from_mismatch(plant, up_a, dn_a, reset_s):
    """Peak ripple (V) at f_ref from the charge that up/dn mismatch leaves in each reset pulse.

    The charge is taken as an impulse every reference period, so the estimate is an upper bound:
    the loop's own offset pulse, which cancels it on average, is left out.
    """
    charge = abs(number("up current", up_a) - number("dn current", dn_a)) * number("reset pulse", reset_s, low=0.0)
    first_harmonic = 2 * charge * plant.ref_hz
    s = 2j * math.pi * plant.ref_hz
    r, c1, cp = plant.r_ohm, plant.c1_f, plant.cp_f
    impedance = (1 + s * r * c1) / (s * (c1 + cp) * (1 + s * r * c1 * cp / (c1 + cp)))
    return first_harmonic * abs(impedance)


def agreement(plant, measured_errors, start_s=1e-9):
    """Largest difference between measured and model phase errors, cycle by cycle, as a share of the start error"""
    measured = np.asarray(measured_errors, dtype=float)
    if measured.ndim != 1 or len(measured) < 2 or not np.all(np.isfinite(measured)):
        raise ModelError("measured phase errors must be a finite series of at least two cycles")
    if measured[0] == 0:
        raise ModelError("a start error of zero gives no step to compare against")
    record = settle_run(plant, None, len(measured) + 1, lead_s=measured[0])
    model = errors_by_reference(record)[:len(measured)]
    if len(model) < len(measured):
        raise ModelError("the model run gave fewer cycles than the measured run")
    difference = np.abs(model - measured) / abs(measured[0])
    worst = int(np.argmax(difference))
    return {"error_pct": float(100 * difference[worst]), "worst_cycle": worst, "model_errors": model}
