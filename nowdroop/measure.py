"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    pass


def _trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal must be 1-D and of one length")
    if len(time) < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise from point to point")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times at which the signal crosses level, by linear interpolation"""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge is rise or fall, not {edge!r}")
    if not np.isfinite(level):
        raise MeasurementError(f"level {level} is not finite")
    time, signal = _trace(time, signal)
    above = signal >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def periods(time, signal, level, edge="rise"):
    """Period of every cycle, with the time of the edge that ends it"""
    edges = crossings(time, signal, level, edge)
    if len(edges) < 2:
        raise MeasurementError("fewer than two edges, so no period")
    return edges[1:], np.diff(edges)


def frequency(time, signal, level, start=None):
    """Mean frequency over the whole cycles after start"""
    edges = crossings(time, signal, level)
    if start is not None:
        edges = edges[edges >= start]
    if len(edges) < 2:
        raise MeasurementError("fewer than two edges after the start, so no frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge minus the reference edge nearest to it, for each reference edge: positive when fb lags"""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.ndim != 1 or feedback.ndim != 1:
        raise MeasurementError("edge times must be 1-D")
    if len(reference) < 1 or len(feedback) < 1:
        raise MeasurementError("no edges to pair")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasurementError("an edge time is not finite")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasurementError("edge times must rise")
    place = np.clip(np.searchsorted(feedback, reference), 1, max(len(feedback) - 1, 1))
    if len(feedback) == 1:
        nearest = np.zeros(len(reference), dtype=int)
    else:
        earlier, later = feedback[place - 1], feedback[place]
        nearest = np.where(np.abs(reference - earlier) <= np.abs(later - reference), place - 1, place)
    return feedback[nearest] - reference


def settled_error(errors, count):
    """Mean absolute value of the last count entries"""
    errors = np.asarray(errors, dtype=float)
    if count < 1 or len(errors) < count:
        raise MeasurementError(f"need {count} values, have {len(errors)}")
    if not np.all(np.isfinite(errors[-count:])):
        raise MeasurementError("an error value is not finite")
    return float(np.mean(np.abs(errors[-count:])))


def band_overlap_pct(bands):
    """Smallest overlap of adjacent bands as a share of the narrower band's span; bands as (low, high) in band order"""
    try:
        bands = [tuple(map(float, band)) for band in bands]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"bands must be pairs of numbers: {error}") from None
    if any(len(band) != 2 for band in bands):
        raise MeasurementError("each band is one (low, high) pair")
    if len(bands) < 2:
        raise MeasurementError("need at least two bands")
    for low, high in bands:
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise MeasurementError(f"band ({low}, {high}) has no span")
    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(bands, bands[1:]):
        overlap = min(high_a, high_b) - max(low_a, low_b)
        share = 100.0 * overlap / min(high_a - low_a, high_b - low_b)
        worst = share if worst is None else min(worst, share)
    return worst


def sine_fit(time, values, frequency):
    """Complex amplitude of the component at frequency, fitted with an offset and a linear drift"""
    time, values = _trace(time, values)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasurementError("frequency must be positive and finite")
    span = time[-1] - time[0]
    if span * frequency < 1:
        raise MeasurementError("the record is shorter than one cycle")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time), time - time[0]])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    # a cos + b sin = Re{(a - jb) exp(j omega t)}
    return complex(solution[0], -solution[1])


def period_sensitivity(edge_times, period_values, supply_time, supply, frequency):
    """-(dT/T)/(dV/V) at frequency, in %/%: positive when the period lengthens as the supply falls"""
    return period_phasor(edge_times, period_values, supply_time, supply, frequency).real


def period_phasor(edge_times, period_values, supply_time, supply, frequency):
    """-(dT/T)/(dV/V) at frequency as a complex ratio S, each period placed at edge_times.

    With the supply at V (1 + e sin(w t)), the periods follow T0 (1 - |S| e sin(w t + angle(S)))."""
    period_values = np.asarray(period_values, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if len(period_values) < 4:
        raise MeasurementError("too few periods")
    relative_period = sine_fit(edge_times, period_values / np.mean(period_values) - 1, frequency)
    relative_supply = sine_fit(supply_time, supply / np.mean(supply) - 1, frequency)
    # A still supply fits to rounding noise, which would give a huge ratio rather than an error
    if abs(relative_supply) < 1e-6:
        raise MeasurementError("the supply does not move at that frequency")
    return complex(-(relative_period / relative_supply))


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop]; ngspice's source current is negative when it delivers"""
    time, current = _trace(time, current)
    if not np.isfinite(vdd):
        raise MeasurementError(f"vdd {vdd} is not finite")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start}..{stop} lies outside the record {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    charge = np.trapezoid(values, grid)
    return float(-vdd * charge / (stop - start))


def worst(values, pick):
    """The highest or lowest of named values, with its name"""
    if pick not in ("highest", "lowest"):
        raise MeasurementError(f"pick is highest or lowest, not {pick!r}")
    try:
        items = [(name, float(value)) for name, value in dict(values).items()]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"values must be numbers by name: {error}") from None
    if not items or any(not np.isfinite(value) for _, value in items):
        raise MeasurementError("no values, or a value that is not finite")
    choose = max if pick == "highest" else min
    return choose(items, key=lambda item: item[1])


def static_phase_offset(errors, count):
    """Mean signed phase error over the last count entries: positive when fb lags"""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or count < 1 or len(errors) < count:
        raise MeasurementError(f"need {count} values, have {errors.size}")
    if not np.all(np.isfinite(errors[-count:])):
        raise MeasurementError("an error value is not finite")
    return float(np.mean(errors[-count:]))


def _last_cycles(time, edges, count):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or count < 1 or len(edges) < count + 1:
        raise MeasurementError(f"need {count + 1} reference edges, have {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("reference edges must be finite and rise")
    edges = edges[-count - 1:]
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the last reference cycles lie outside the record")
    return edges


def ripple_peak_to_peak(time, signal, edges, count):
    """Largest peak-to-peak swing of the signal within one reference cycle, over the last count cycles"""
    time, signal = _trace(time, signal)
    edges = _last_cycles(time, edges, count)
    swings = []
    for start, stop in zip(edges, edges[1:]):
        inside = (time > start) & (time < stop)
        values = np.concatenate([np.interp([start, stop], time, signal), signal[inside]])
        swings.append(values.max() - values.min())
    return float(max(swings))


def ripple_fundamental(time, signal, edges, count, points=400):
    """Amplitude of the signal at the reference frequency over the last count cycles, from a sine fit.

    The fit removes an offset and a linear drift. The record is resampled evenly first, because a
    simulator's time points crowd around the edges and would weight them over the rest of the cycle.
    """
    time, signal = _trace(time, signal)
    edges = _last_cycles(time, edges, count)
    frequency = count / (edges[-1] - edges[0])
    grid = np.linspace(edges[0], edges[-1], points * count, endpoint=False)
    return float(abs(sine_fit(grid, np.interp(grid, time, signal), frequency)))


def pulses(time, signal, level):
    """Every whole high or low time: start, width and whether it was high. The open first and last are left out"""
    time, signal = _trace(time, signal)
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    if np.any(rising[1:] == rising[:-1]):
        raise MeasurementError("two edges of one sense follow each other")
    return edges[:-1], np.diff(edges), rising[:-1]


def min_pulse_pct(time, signal, level, shortest_period, start=None):
    """Shortest whole high or low time after start, in percent of the shorter clock period"""
    if not (np.isfinite(shortest_period) and shortest_period > 0):
        raise MeasurementError(f"period {shortest_period} is not a positive number")
    starts, widths, _ = pulses(time, signal, level)
    if start is not None:
        keep = starts >= start
        starts, widths = starts[keep], widths[keep]
    if not len(widths):
        raise MeasurementError("no whole pulse, so no shortest pulse")
    return float(100 * widths.min() / shortest_period)


def period_step_pct(time, control, start, window, gain, before=1e-9):
    """Largest change of the period in window after start, against the period just before, in percent.

    The period follows the control voltage through K = d ln f / d v, so a change of dv moves the
    period by a factor exp(-K dv). The level just before is the mean over before."""
    time, control = _trace(time, control)
    if not (np.isfinite(gain) and gain > 0):
        raise MeasurementError(f"gain {gain} /V is not a positive number")
    if not (window > 0 and before > 0):
        raise MeasurementError("window and before must be positive")
    ahead = (time >= start - before) & (time < start)
    inside = (time >= start) & (time <= start + window)
    if time[0] > start - before or time[-1] < start + window or ahead.sum() < 2 or inside.sum() < 2:
        raise MeasurementError(f"the trace does not cover {before:g} s before and {window:g} s after {start:g} s")
    level = np.trapezoid(control[ahead], time[ahead]) / (time[ahead][-1] - time[ahead][0])
    ratio = np.exp(-gain * (control[inside] - level))
    return float(100 * np.abs(ratio - 1).max())
