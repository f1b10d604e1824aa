"""Sampled loop, stepped edge by edge"""

import math
from dataclasses import dataclass

import numpy as np

from .measure import phase_errors
from .plant import ModelError, figure, number

NODES, WEIGHTS = np.polynomial.legendre.leggauss(8)
LONGEST_PIECE = 2e-9
EVENT_LIMIT = 2_000_000
INFINITY = math.inf


@dataclass
class Guard:
    """ref_guard timing, counted from the fb edge that raises dn"""

    hold_s: float
    late_s: float
    ret_s: float
    ret_a: float
    stand_down: bool = False

    def __post_init__(self):
        for name in ("hold_s", "late_s", "ret_s", "ret_a"):
            setattr(self, name, number(f"guard {name}", getattr(self, name), positive=True))
        if not self.hold_s < self.late_s:
            raise ModelError("the guard must hold before it returns charge")

    @classmethod
    def from_figures(cls, figures, ret_a, stand_down=False):
        """Guard timing from pfd.measure; the PFD's own delay from fb to dn is taken off every time"""
        hold = figure(figures, "guard_hold_ns", positive=True) * 1e-9
        pumped = figure(figures, "guard_pumped_ns", positive=True) * 1e-9
        late = figure(figures, "guard_late_ns", positive=True) * 1e-9
        ret = figure(figures, "guard_ret_ns", positive=True) * 1e-9
        delay = hold - pumped
        return cls(pumped, late - delay, ret, ret_a, stand_down)


@dataclass
class Plate:
    """A modulator plate moving from start to stop, pushing current into vctrl; hold freezes it at drift_a"""

    start_s: float
    stop_s: float
    current_a: float
    drift_a: float = 0.0


@dataclass
class Record:
    reference: np.ndarray
    feedback: np.ndarray
    errors: np.ndarray
    holds: list
    samples: np.ndarray
    vctrl: np.ndarray
    slips: int


class SampledLoop:
    """Tri-state PFD, pump with the guard's hold and returned charge, R C1 Cp filter, oscillator and divider.

    Between edges every current is constant, so the filter is solved exactly and the oscillator's phase
    is a Gauss-Legendre integral of f(vctrl).
    """

    def __init__(self, plant, guard=None):
        self.plant = plant
        self.guard = guard
        cp, c1, r = plant.cp_f, plant.c1_f, plant.r_ohm
        self.total_f = cp + c1
        self.series_f = cp * c1 / self.total_f
        self.tau = r * self.series_f

    # filter and oscillator between edges

    def _filter(self, vc, vt, current, span):
        """vctrl and the top of C1 after span seconds of constant current"""
        p = self.plant
        charge = p.cp_f * vc + p.c1_f * vt + current * span
        final = current * p.r_ohm * self.series_f / p.cp_f
        difference = final + (vc - vt - final) * np.exp(-np.asarray(span) / self.tau)
        return (charge + p.c1_f * difference) / self.total_f, (charge - p.cp_f * difference) / self.total_f

    def _cycles(self, vc, vt, current, span, scale):
        """Output cycles in span seconds"""
        if span <= 0:
            return 0.0
        pieces = max(1, int(math.ceil(span / LONGEST_PIECE)))
        edges = np.linspace(0.0, span, pieces + 1)
        total = 0.0
        for start, stop in zip(edges, edges[1:]):
            times = start + (stop - start) * 0.5 * (NODES + 1)
            volts, _ = self._filter(vc, vt, current, times)
            total += 0.5 * (stop - start) * float(np.dot(WEIGHTS, self.plant.oscillator.frequency(volts)))
        return total * scale

    def _time_to(self, vc, vt, current, cycles, limit, scale):
        """Time until cycles output cycles have passed, or None if beyond limit"""
        if self._cycles(vc, vt, current, limit, scale) < cycles:
            return None
        low, high = 0.0, limit
        guess = min(limit, cycles / (scale * float(self.plant.oscillator.frequency(vc))))
        for _ in range(60):
            value = self._cycles(vc, vt, current, guess, scale) - cycles
            if abs(value) < 1e-9:
                return guess
            low, high = (guess, high) if value < 0 else (low, guess)
            volts, _ = self._filter(vc, vt, current, guess)
            step = value / (scale * float(self.plant.oscillator.frequency(volts)))
            guess = guess - step if low < guess - step < high else 0.5 * (low + high)
        return guess

    def run(self, stop, reference, vctrl, top=None, divider_phase=0.0, supply_steps=(), plates=(), samples=(),
            loss_hold=INFINITY, armed=True):
        """Simulate from t = 0 to stop.

        reference: rising edge times of the reference. divider_phase: output cycles already counted
        towards the next fb edge. supply_steps: (time, volts). samples: times at which the output's
        cycle count is recorded. loss_hold: time at which ref_monitor freezes the modulator's plates.
        """
        p, guard = self.plant, self.guard
        reference = np.asarray(sorted(reference), dtype=float)
        samples = np.asarray(sorted(samples), dtype=float)
        steps = sorted((number("supply step time", time), number("supply step", volts)) for time, volts in supply_steps)
        vc = number("start vctrl", vctrl)
        vt = vc if top is None else number("start of C1", top)
        phase = number("divider phase", divider_phase, low=0.0)
        if phase >= p.ratio:
            raise ModelError("the divider phase must be below the ratio")
        plates = list(plates)

        t = 0.0
        supply = 0.0
        counted = 0.0
        up = dn = False
        up_time = dn_time = None
        reset_at = hold_at = ret_on_at = ret_off_at = INFINITY
        held = returning = False
        hold_start = None
        armed_now = armed and guard is not None
        ref_index = step_index = sample_index = 0
        fb_edges, errors, holds, sampled, volts = [], [], [], [], []
        slips = 0
        plate_times = sorted({edge for plate in plates for edge in (plate.start_s, plate.stop_s)} | {loss_hold})

        def plate_current(now):
            total = 0.0
            for plate in plates:
                if now >= loss_hold and now >= plate.start_s:
                    total += plate.drift_a
                elif plate.start_s <= now < plate.stop_s:
                    total += plate.current_a
            return total

        def pump_current():
            if held:
                current = p.held_leak_a
            else:
                current = (p.icp_up_a if up else 0.0) - (p.icp_dn_a if dn else 0.0)
            if returning:
                current += guard.ret_a
            return current

        for _ in range(EVENT_LIMIT):
            if t >= stop:
                break
            next_ref = reference[ref_index] if ref_index < len(reference) else INFINITY
            next_step = steps[step_index][0] if step_index < len(steps) else INFINITY
            next_sample = samples[sample_index] if sample_index < len(samples) else INFINITY
            next_plate = next((edge for edge in plate_times if edge > t), INFINITY)
            fixed = min(next_ref, next_step, next_sample, next_plate, reset_at, hold_at, ret_on_at, ret_off_at, stop)
            current = pump_current() + plate_current(t)
            scale = 1.0 + p.s0 * supply / p.vdd
            span = max(fixed - t, 0.0)
            wait = self._time_to(vc, vt, current, p.ratio - phase, span, scale)
            if wait is not None and wait < span:
                vc, vt = self._filter(vc, vt, current, wait)
                t += wait
                counted += p.ratio
                phase = 0.0
                fb_edges.append(t)

                # fb edge into the PFD; a second one before the reference is a slip
                if dn:
                    continue
                dn, dn_time = True, t
                if up:
                    reset_at = t + p.reset_s
                elif armed_now:
                    hold_at, ret_on_at = t + guard.hold_s, t + guard.late_s
                continue

            cycles = self._cycles(vc, vt, current, span, scale)
            vc, vt = self._filter(vc, vt, current, span)
            t = fixed
            phase += cycles
            if phase >= p.ratio:
                phase = math.nextafter(p.ratio, 0)

            # sample, supply and plate events
            if t == next_sample:
                sampled.append(counted + phase)
                volts.append(vc)
                sample_index += 1
                continue
            if t == next_step:
                delta = steps[step_index][1]
                vc += p.code * p.cu_f * delta / p.cp_f
                supply += delta
                step_index += 1
                continue
            if t == reset_at:
                # PFD reset: both pulses end together
                errors.append((dn_time, dn_time - up_time))
                up = dn = False
                up_time = dn_time = None
                reset_at = INFINITY
                if guard is not None and guard.stand_down and not armed_now and abs(errors[-1][1]) < guard.hold_s:
                    armed_now = armed
                continue
            if t == hold_at:
                held, hold_start, hold_at = True, t, INFINITY
                continue
            if t == ret_on_at:
                returning, ret_on_at, ret_off_at = True, INFINITY, t + guard.ret_s
                continue
            if t == ret_off_at:
                returning, ret_off_at = False, INFINITY
                continue
            if t == next_ref:
                ref_index += 1
                if up:
                    # a second reference edge before fb: the PFD stays up and the loop slips a cycle
                    slips += 1
                    continue
                up, up_time = True, t
                if held or returning or hold_at < INFINITY:
                    late = t - dn_time
                    if held:
                        holds.append((hold_start, t))
                    held = returning = False
                    hold_at = ret_on_at = ret_off_at = INFINITY
                    if guard.stand_down and late > guard.hold_s:
                        armed_now = False
                if dn:
                    reset_at = t + p.reset_s
                continue
            if t == next_plate or t == stop:
                continue
        else:
            raise ModelError(f"the sampled loop passed {EVENT_LIMIT} events before {stop:g} s")
        if held:
            holds.append((hold_start, t))

        fb = np.array(fb_edges)
        return Record(reference=reference[reference <= t], feedback=fb,
                      errors=np.array([error for _, error in errors]), holds=holds, samples=np.array(sampled), vctrl=np.array(volts), slips=slips + self._fb_slips(reference, fb))

    @staticmethod
    def _fb_slips(reference, feedback):
        """Reference edges whose period, centred on the edge, holds two fb edges or none"""
        if len(reference) < 3 or len(feedback) < 2:
            return 0
        half = 0.5 * np.diff(reference)
        bins = np.concatenate([[reference[0] - half[0]], reference[:-1] + half])
        inside = (feedback >= bins[0]) & (feedback < bins[-1])
        counts = np.histogram(feedback[inside], bins=bins)[0]
        return int(np.sum(counts[1:-1] != 1))


def errors_by_reference(record):
    """fb minus the nearest reference edge, for every reference edge: positive when fb lags"""
    return phase_errors(record.reference, record.feedback)


def reference_edges(first, period, count):
    return first + period * np.arange(int(count))
