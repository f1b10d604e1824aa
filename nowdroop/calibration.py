"""Replica calibration model"""

import cmath
import copy
import math
import resource
import time
from math import gcd
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import sens_cal
from .controller import constants
from .plant import ModelError, device_value, figure, netlist_text, passives

NOISE_HZ = 150e6
NOISE_SHARE = 0.05
SUPPLIES = (0.95, 1.00, 1.05)
SUFFIXES = ("v095", "v100", "v105")
TAPS = (0, 7, 15)
TRIMS = (0, 32, 63)
POINTS = {"3p0": 3.0e9, "4p0": 4.0e9, "4p5": 4.5e9}
END_CODES = (0, 15)

PHASE_CODES = 4
PHASE_STEPS = ("Rphase0", "Rphase1")
PHASE_CELL = "modulator_unit"
DROOPS_HZ = (100e6, 300e6)

# warm restart at 4.0 GHz from the pairs calibrated at the other lock points
WARM_POINT = "4p0"
WARM_EARLIER = ("3p0", "4p5")

# fmax runs over this many noise periods, so the edges sample every phase of the noise
FMAX_PERIODS = 8
ITERATIONS = 60
RESOLUTION = 1e-9

TAP_COUNT = 16

# A cal_fail case that no tap forms is formed on the path shortened below tap 0 or lengthened past
# tap 15, two stages a tap. Six taps below tap 0 remove all 12 fixed stages.
EXTRA_TAPS = 6
ALWAYS = "always errs"
NEVER = "never errs"

# the core path's shape is the replica's at mid tap and mid trim
CORE_TAP = 7
CORE_TRIM = 32


def quadratic(nodes, x):
    """Lagrange weights of the quadratic through three nodes, at x (any shape), on the last axis"""
    x = np.asarray(x, dtype=float)[..., None]
    a, b, c = nodes
    return np.stack([((x - b) * (x - c) / ((a - b) * (a - c)))[..., 0],
                     ((x - a) * (x - c) / ((b - a) * (b - c)))[..., 0],
                     ((x - a) * (x - b) / ((c - a) * (c - b)))[..., 0]], axis=-1)


class PhaseFilter:
    """Each unit's local low-pass and the coupling of the plates into vctrl, from the cell netlist.

    Rphase0 (one step) and Rphase1 (two steps) lie in series from vdd to the unit's local node, each
    bypassed while its bit of the phase code is low, and Cf holds the node to vss. Every unit filters
    its own pull-up, so at code 15 each sees vctrl through Cu with the filter's R, C1 and C2 shared
    fifteen ways.
    """

    def __init__(self, r_ohm, c1_f, c2_f, cu_f, units, cf_f, steps_ohm):
        self.r_ohm = r_ohm
        self.c1_f = c1_f
        self.c2_f = c2_f
        self.cu_f = cu_f
        self.units = units
        self.cf_f = cf_f
        self.steps_ohm = tuple(steps_ohm)

    @classmethod
    def from_netlist(cls, netlist, res_scale, cap_scale):
        text = netlist_text(netlist)
        scales = {"res_scale": res_scale, "cap_scale": cap_scale}
        loop = passives(netlist, res_scale, cap_scale)
        steps = [device_value(text, PHASE_CELL, name, scales) for name in PHASE_STEPS]
        return cls(loop["r_ohm"], loop["c1_f"], loop["c2_f"], loop["cu_f"], round(loop["cs_f"] / loop["cu_f"]),
                   device_value(text, PHASE_CELL, "Cf", scales), steps)

    def resistance(self, phase):
        if int(phase) != phase or not 0 <= phase < PHASE_CODES:
            raise ModelError(f"phase code {phase} is outside 0 to {PHASE_CODES - 1}")
        return sum(step for bit, step in enumerate(self.steps_ohm) if (int(phase) >> bit) & 1)

    def _control(self, hz):
        """Impedance from vctrl to vss of the filter alone, as each of the units sees it"""
        s = 2j * math.pi * hz
        return self.units / (s * self.c2_f + 1 / (self.r_ohm + 1 / (s * self.c1_f)))

    def coupling(self, hz):
        """vctrl over the local node at code 15: the high-pass of the filter resistor with the units"""
        s = 2j * math.pi * hz
        return 1 / (1 + 1 / (s * self.cu_f * self._control(hz)))

    def lag(self, hz, phase):
        """Local node over vdd at code 15; 1 at phase code 0, where the resistors are bypassed"""
        resistance = self.resistance(phase)
        if resistance == 0:
            return 1.0 + 0j
        s = 2j * math.pi * hz
        load = 1 / (1 / (s * self.cu_f) + self._control(hz))
        return (1 / resistance) / (1 / resistance + s * self.cf_f + load)

    def describe(self):
        steps = ", ".join(f"{name} {value:.1f} ohm" for name, value in zip(PHASE_STEPS, self.steps_ohm))
        return (f"{steps}, Cf {self.cf_f * 1e12:.3f} pF, Cu {self.cu_f * 1e12:.3f} pF, {self.units} units, "
                f"R {self.r_ohm:.1f} ohm, C1 {self.c1_f * 1e12:.1f} pF, C2 {self.c2_f * 1e12:.3f} pF")


class Replica:
    """Spine, flops and replica path on their three supplies, and the ring's sensitivity at the lock points.

    S(k, p) is S(0, 0) plus the coupled part S(15, 0) - S(0, 0), times k / 15 and the local filter's
    response at p. The ring's own sensitivity S(0, 0) comes through vco_bias and the ring's supply,
    which the local filters do not feed, so it stays at every p. At a droop frequency other than the
    150 MHz of the measurement the coupled part also follows the computed high-pass of the coupling
    and the pole of vco_bias, through which vctrl reaches the ring.
    """

    def __init__(self, figures, phase_filter=None):
        if not isinstance(figures, dict):
            raise ModelError("calibration figures must be a dict")
        self.filter = phase_filter
        self.droop_hz = NOISE_HZ

        def row(name, **checks):
            return np.array([figure(figures, f"{name}_{suffix}", **checks) for suffix in SUFFIXES])

        self.spine = row("spine_delay_ps", low=0.0)
        self.clk_q = row("clk_q_ps", low=0.0)
        self.setup = row("setup_ps")
        self.path = np.array([[row(f"path_ps_tap{tap}_trim{trim}", positive=True) for trim in TRIMS] for tap in TAPS])
        self.sensitivity = {}
        for name in POINTS:
            values = []
            for code in END_CODES:
                magnitude = figure(figures, f"sensitivity_pct_{name}_code{code}", low=0.0)
                degrees = figure(figures, f"sensitivity_deg_{name}_code{code}")
                figure(figures, f"sensitivity_ghz_{name}_code{code}", positive=True)
                values.append(magnitude * cmath.exp(1j * math.radians(degrees)))
            self.sensitivity[name] = tuple(values)
        self.measured_phase = None
        self.bias_pole_hz = None
        if phase_filter is not None:
            self.bias_pole_hz = figure(figures, "vco_bias_bandwidth_ghz", positive=True) * 1e9
            magnitude = figure(figures, f"sensitivity_pct_4p0_code15_phase{PHASE_CODES - 1}", low=0.0)
            degrees = figure(figures, f"sensitivity_deg_4p0_code15_phase{PHASE_CODES - 1}")
            self.measured_phase = magnitude * cmath.exp(1j * math.radians(degrees))

    def at_droop(self, hz):
        """The same replica under a droop of hz"""
        if self.filter is None:
            raise ModelError("a droop frequency other than the measured one needs the coupling from the netlist")
        other = copy.copy(self)
        other.droop_hz = float(hz)
        return other

    def response(self, phase):
        """Coupled part at phase code phase and the droop frequency, over the measured one at phase code 0"""
        if phase == 0 and self.droop_hz == NOISE_HZ:
            return 1.0
        if self.filter is None:
            raise ModelError("a phase code other than 0 needs the phase filter from the netlist")
        return self.filter.lag(self.droop_hz, phase) * self.droop_factors()["product"]

    def droop_factors(self):
        """The coupled part at the droop frequency over 150 MHz: the filter's high-pass, vco_bias's pole
        and their product"""
        if self.filter is None:
            raise ModelError("a droop frequency other than the measured one needs the coupling from the netlist")
        high_pass = self.filter.coupling(self.droop_hz) / self.filter.coupling(NOISE_HZ)
        pole = self.bias_pole(self.droop_hz) / self.bias_pole(NOISE_HZ)
        return {"high_pass": high_pass, "bias_pole": pole, "product": high_pass * pole}

    def bias_pole(self, hz):
        """vco_bias's response at hz, a single pole at its measured bandwidth"""
        return 1 / (1 + 1j * hz / self.bias_pole_hz)

    def spine_delay(self, supply):
        return quadratic(SUPPLIES, supply) @ self.spine

    def overhead(self, supply):
        """Clock-to-q plus setup"""
        return quadratic(SUPPLIES, supply) @ (self.clk_q + self.setup)

    def path_delay(self, tap, trim, supply):
        """Path delay in ps; tap and trim scalars or arrays broadcast against supply"""
        weights_tap = quadratic(TAPS, tap)
        weights_trim = quadratic(TRIMS, trim)
        weights_supply = quadratic(SUPPLIES, supply)
        return np.einsum("...i,...j,...k,ijk->...", weights_tap, weights_trim, weights_supply, self.path)

    def ring(self, name, code, phase=0):
        """S(k, p), the complex period sensitivity, linear in the code between the end codes"""
        low, high = self.sensitivity[name]
        return low + (high - low) * code / END_CODES[1] * self.response(phase)

    def ideal_gain(self, path, noise=NOISE_SHARE):
        """Worst required time under the noise over its nominal, less one: the gain of a clock whose
        period follows the path exactly"""
        supplies = 1 + noise * np.sin(np.linspace(0, 2 * math.pi, 721))
        required = self.overhead(supplies) + path(supplies)
        return float(np.max(required) / (self.overhead(1.0) + path(1.0)) - 1)

    def core_path(self, delay_ps):
        """A path of delay_ps at nominal supply with the replica's supply dependence"""
        nominal = float(self.path_delay(CORE_TAP, CORE_TRIM, 1.0))
        return lambda supply: delay_ps / nominal * self.path_delay(CORE_TAP, CORE_TRIM, supply)


def nearest(hz):
    """The lock point whose sensitivity stands for hz"""
    return min(POINTS, key=lambda name: abs(POINTS[name] - hz))


def supply(seconds_ps, noise, droop_hz=NOISE_HZ):
    """v / VDD at a time in ps"""
    return 1.0 + noise * np.sin(2 * math.pi * droop_hz * 1e-12 * np.asarray(seconds_ps))


def cycles(replica, name, code, hz, span_ps, noise=NOISE_SHARE, ring_at_launch=False, phase=0):
    """Launch supply and period at the flops of every cycle begun within span_ps.

    The ring makes edge n at t_n, its period then is T(k, t_n), and the edge reaches the flops a
    spine delay later. The loop holds the mean frequency at hz, and the mean period of
    T0 (1 - a sin) over time is T0 sqrt(1 - a^2), so T0 is set from that. ring_at_launch takes the
    ring's period at the launch time instead, as a model without the spine's lag would.
    """
    s = replica.ring(name, code, phase)
    amplitude = abs(s) * noise
    phase = cmath.phase(s)
    if amplitude >= 1:
        raise ModelError(f"period modulation of {amplitude:.2f} at code {code}")
    period = 1e12 / hz / math.sqrt(1 - amplitude * amplitude)
    omega = 2 * math.pi * replica.droop_hz * 1e-12
    nominal = float(replica.spine_delay(1.0))
    lag = nominal if ring_at_launch else 0.0

    # step the ring's edges
    times = [0.0]
    while times[-1] < span_ps:
        t = times[-1]
        times.append(t + period * (1 - amplitude * math.sin(omega * (t + lag) + phase)))
    times = np.array(times)

    # take each edge through the spine, at the supply halfway down it
    arrival = times + replica.spine_delay(supply(times + nominal / 2, noise, replica.droop_hz))
    return supply(arrival[:-1], noise, replica.droop_hz), np.diff(arrival)


def slack(replica, path, name, code, hz, span_ps, noise=NOISE_SHARE, ring_at_launch=False, phase=0):
    """Period at the flops less clock-to-q, path and setup, for each cycle; path maps supply to ps"""
    launch, period = cycles(replica, name, code, hz, span_ps, noise, ring_at_launch, phase)
    return period - replica.overhead(launch) - path(launch)


def boundary(function, low, high):
    """The root of function between low (positive) and high (negative), by Brent's method with a fixed
    iteration limit"""
    if not (function(low) > 0 > function(high)):
        raise ModelError(f"no pass-fail boundary between {low:.6g} and {high:.6g}")
    try:
        return brentq(function, low, high, xtol=RESOLUTION * low, rtol=RESOLUTION, maxiter=ITERATIONS)
    except RuntimeError as error:
        raise ModelError(f"no boundary within {ITERATIONS} iterations: {error}") from None


def worst_slack(replica, path, name, code, hz, noise=NOISE_SHARE, ring_at_launch=False, phase=0):
    span = FMAX_PERIODS * 1e12 / replica.droop_hz
    return float(np.min(slack(replica, path, name, code, hz, span, noise, ring_at_launch, phase)))


def fmax(replica, path, name, code, noise=NOISE_SHARE, ring_at_launch=False, phase=0):
    """Highest clock frequency (Hz) at which no cycle over FMAX_PERIODS noise periods fails"""
    required = float(replica.overhead(1.0) + path(1.0))
    if not required > 0:
        raise ModelError(f"the path needs {required:.3g} ps")
    return boundary(lambda hz: worst_slack(replica, path, name, code, hz, noise, ring_at_launch, phase),
                    0.5e12 / required, 2e12 / required)


def core_delay(replica, hz, name=None, noise=NOISE_SHARE, ring_at_launch=False):
    """Nominal delay (ps) of the core path whose fmax at code 0 is hz"""
    name = name or nearest(hz)
    period = 1e12 / hz
    return boundary(lambda delay: fmax(replica, replica.core_path(delay), name, 0, noise, ring_at_launch) / hz - 1,
                    0.05 * period, 1.5 * period)


def sweep(replica, hz, name=None, noise=NOISE_SHARE, ring_at_launch=False):
    """fmax of each code for the core path set at hz, its best code and its delay"""
    name = name or nearest(hz)
    delay = core_delay(replica, hz, name, noise, ring_at_launch)
    path = replica.core_path(delay)
    codes = constants()["SensCodes"] + 1
    found = np.array([fmax(replica, path, name, code, noise, ring_at_launch) for code in range(codes)])
    return {"fmax_hz": found, "best": int(np.argmax(found)), "delay_ps": delay}


def pair_sweep(replica, hz, name=None, noise=NOISE_SHARE):
    """fmax of every pair of phase and sensitivity code for the core path set at hz at (0, 0).

    fmax_hz is [phase][code]; among equal fmax the lowest phase code and then the lowest code wins.
    """
    name = name or nearest(hz)
    delay = core_delay(replica, hz, name, noise)
    path = replica.core_path(delay)
    codes = constants()["SensCodes"] + 1
    found = np.array([[fmax(replica, path, name, code, noise, phase=phase) for code in range(codes)]
                      for phase in range(PHASE_CODES)])
    phase, code = np.unravel_index(int(np.argmax(found)), found.shape)
    return {"fmax_hz": found, "best": (int(phase), int(code)), "delay_ps": delay, "path": path}


def pattern(hz, droop_hz=NOISE_HZ):
    """Reference cycles, noise periods and clock cycles after which the error pattern repeats.

    The reference and the noise share a period of lcm(1/fref, 1/fnoise), 20 ns at 250 and 150 MHz
    (5 reference cycles, 3 noise periods), and the locked clock makes N cycles a reference cycle,
    so those 5 N cycles begin in the same noise phases in every repeat.
    """
    reference_mhz = constants()["RefMhz"]
    ratio = hz / (reference_mhz * 1e6)
    if abs(ratio - round(ratio)) > 1e-9:
        raise ModelError(f"{hz / 1e9:.4g} GHz is not a whole multiple of the {reference_mhz} MHz reference")
    noise_mhz = round(droop_hz / 1e6)
    if abs(droop_hz - noise_mhz * 1e6) > 1.0:
        raise ModelError(f"a droop of {droop_hz / 1e6:.4g} MHz is not a whole number of MHz")
    common = gcd(reference_mhz, noise_mhz)
    return reference_mhz // common, noise_mhz // common, round(ratio) * reference_mhz // common


def window_row(replica, hz, code, tap, trims, name=None, noise=NOISE_SHARE, ring_at_launch=False, phase=0):
    """Whether any cycle of one calibration window errs at code and tap, for each of trims.

    A window of 4096 reference cycles holds 819 whole repeats of the 5-reference-cycle pattern,
    so every cycle of one repeat occurs in it, and one repeat (5 N cycles) decides the window.
    The first edge of the repeat is placed at phase 0 of the noise.
    """
    name = name or nearest(hz)
    window = constants()["CalWindowCycles"]
    references, periods, count = pattern(hz, replica.droop_hz)
    if window < references:
        raise ModelError(f"a window of {window} cycles is shorter than the error pattern")

    # run half a cycle past the pattern, so rounding never drops its last cycle
    span = periods * 1e12 / replica.droop_hz + 0.5e12 / hz
    launch, period = cycles(replica, name, code, hz, span, noise, ring_at_launch, phase)
    launch, period = launch[:count], period[:count]
    if len(launch) != count:
        raise ModelError(f"{len(launch)} cycles in the pattern, not {count}")
    trims = np.atleast_1d(np.asarray(trims, dtype=float))
    delay = replica.path_delay(tap, trims[:, None], launch[None, :])
    return np.any(period - replica.overhead(launch) - delay < 0, axis=1)


def window_table(replica, hz, tap, name=None, noise=NOISE_SHARE, ring_at_launch=False, phase=0):
    """Window results at one tap as [code][trim] booleans, True where the replica errs"""
    package = constants()
    trims = np.arange(2 ** package["TrimBits"])
    return np.array([window_row(replica, hz, code, tap, trims, name, noise, ring_at_launch, phase)
                     for code in range(package["SensCodes"] + 1)])


def pair_table(replica, hz, tap, name=None, noise=NOISE_SHARE):
    """Window results at one tap as [phase][code][trim] booleans, True where the replica errs"""
    return np.array([window_table(replica, hz, tap, name, noise, phase=phase) for phase in range(PHASE_CODES)])


def window_errs(replica, hz, code, tap, trim, name=None, noise=NOISE_SHARE):
    return bool(window_row(replica, hz, code, tap, [trim], name, noise)[0])


def tolerated(table):
    """Longest trim before the first that errs, for each row of a window table ([...][trim]); -1 where
    trim 0 errs, and the last trim where none errs. On a row that errs from some trim up, this is the
    edge that sens_cal's approximation finds."""
    table = np.asarray(table, dtype=bool)
    if table.ndim < 1 or table.shape[-1] == 0:
        raise ModelError(f"a window table of shape {table.shape}")
    return np.where(table.any(axis=-1), np.argmax(table, axis=-1) - 1, table.shape[-1] - 1)


def ranking(found, best, found_edge, best_edge):
    """Log text on the replica's edges at the calibrated setting and the best one, both named in words"""
    if found_edge == best_edge:
        verdict = "so the replica cannot tell them apart at its trim step"
    elif found_edge > best_edge:
        verdict = "so the replica ranks the calibrated one first"
    else:
        verdict = "so the walk did not end on the longer edge of the two"
    return (f"the replica tolerates {found_edge} trim steps at the calibrated {found} and {best_edge} at the best "
            f"{best}, {verdict}")


def forms(table, case):
    """Whether a window table ([code][trim]) is the case: trim 0 errs at every code, or trim 63 at none"""
    table = np.asarray(table, dtype=bool)
    if table.ndim != 2 or table.size == 0:
        raise ModelError(f"a window table of shape {table.shape}")
    if case == ALWAYS:
        return bool(table[:, 0].all())
    if case == NEVER:
        return not table[:, -1].any()
    raise ModelError(f"no cal_fail case '{case}'")


def case_table(replica, hz, case, tables, name=None, noise=NOISE_SHARE):
    """Tap and window table that form a cal_fail case, or (None, None).

    Within taps 0 to 15 the tap that forms the case nearest the edge of error is taken: the shortest
    that always errs, the longest that never errs. Where none does, the path is lengthened
    past tap 15 (always errs) or shortened below tap 0 (never errs) one tap at a time, up to
    EXTRA_TAPS, with its delay from the model's quadratic through the taps measured. A shortened
    path that reaches zero delay at any trim or supply ends the search.
    """
    if len(tables) != TAP_COUNT:
        raise ModelError(f"{len(tables)} window tables, not {TAP_COUNT}")
    inside = [tap for tap in range(TAP_COUNT) if forms(tables[tap], case)]
    if inside:
        tap = min(inside) if case == ALWAYS else max(inside)
        return tap, tables[tap]
    if case == ALWAYS:
        outside = range(TAP_COUNT, TAP_COUNT + EXTRA_TAPS)
    else:
        outside = range(-1, -EXTRA_TAPS - 1, -1)
    trims = np.array([0, 2 ** constants()["TrimBits"] - 1])
    for tap in outside:
        delays = replica.path_delay(tap, trims[:, None], np.array(SUPPLIES)[None, :])
        if not np.all(delays > 0):
            break
        table = window_table(replica, hz, tap, name, noise)
        if forms(table, case):
            return tap, table
    return None, None


def describe(tap):
    """Where a tap lies, in words for the log"""
    beyond = -tap if tap < 0 else tap - TAP_COUNT + 1
    taps = f"{beyond} tap" + ("" if beyond == 1 else "s")
    if tap < 0:
        return f"the path shortened {taps} below tap 0 ({12 + 2 * tap} stages)"
    if tap >= TAP_COUNT:
        return f"the path lengthened {taps} past tap {TAP_COUNT - 1} ({12 + 2 * tap} stages)"
    return f"tap {tap}"


def first_tap(replica, hz, name):
    """The largest tap whose shortest trim passes at (0, 0), or tap 0 where none does"""
    passing = [tap for tap in range(TAP_COUNT) if not window_errs(replica, hz, 0, tap, 0, name)]
    return max(passing, default=0)


def pair_run(replica, hz, name, tap, executable, folder, label):
    """sens_cal in the phase mode from (0, 0) against the 64-pair sweep, with every pair in the log"""
    swept = pair_sweep(replica, hz, name)
    found = swept["fmax_hz"]
    best = swept["best"]
    print(f"# {label}: fmax (GHz) of every pair, core path {swept['delay_ps']:.1f} ps, code 0 to 15 from left",
          flush=True)
    for phase in range(PHASE_CODES):
        print(f"# {label}: phase {phase}: " + " ".join(f"{value / 1e9:.4f}" for value in found[phase]), flush=True)

    table = pair_table(replica, hz, tap, name)
    result = sens_cal.run(executable, table, folder, f"calibrate_pair_{label}", phase_mode=True)
    pair = (result["phase"], result["code"])
    settled = result["done"] and not result["fail"] and not result["moved"] and not result["bound"]
    error = max(abs(pair[0] - best[0]), abs(pair[1] - best[1])) if settled else TAP_COUNT
    gain = float(100 * (found[pair] / found[0, 0] - 1))
    best_gain = float(100 * (found[best] / found[0, 0] - 1))
    print(f"# {label}: tap {tap}, best pair (phase {best[0]}, code {best[1]}), calibrated pair (phase {pair[0]}, "
          f"code {pair[1]}), done {result['done']}, fail {result['fail']}, bound {result['bound']}, fmax gain "
          f"{gain:.2f}% at the calibrated pair and {best_gain:.2f}% at the best, {result['cycles']} cycles", flush=True)
    edges = tolerated(table)
    for phase in range(PHASE_CODES):
        print(f"# {label}: replica edges at phase {phase} and tap {tap} in trim steps, code 0 to 15: "
              + " ".join(str(edge) for edge in edges[phase]), flush=True)
    if settled and pair != best:
        print(f"# {label}: " + ranking(f"pair (phase {pair[0]}, code {pair[1]})",
                                       f"pair (phase {best[0]}, code {best[1]})", edges[pair], edges[best]), flush=True)
    if not settled:
        print(f"# {label}: the phase mode did not settle (done {result['done']}, fail {result['fail']}, moved "
              f"{result['moved']}, bound {result['bound']}), counted as a code error of {TAP_COUNT}", flush=True)
    return {"error": error, "pair": pair, "best": best, "gain_pct": gain, "path": swept["path"], "settled": settled,
            "table": table, "fmax_hz": found}


def phase_check(replica):
    """S(15, 3) of the model at 4.0 GHz against the transistor run, for the coupled part filtered and
    for the whole of S(15, 0) filtered"""
    measured = replica.measured_phase
    high = replica.sensitivity["4p0"][1]
    top = PHASE_CODES - 1
    lag = replica.filter.lag(NOISE_HZ, top)
    coupled = replica.ring("4p0", END_CODES[1], top)
    whole = high * lag
    print(f"# phase filter: {replica.filter.describe()}; at 150 MHz the local node lags vdd by "
          + ", ".join(f"{-math.degrees(cmath.phase(replica.filter.lag(NOISE_HZ, phase))):.1f}"
                      for phase in range(PHASE_CODES)) + " deg at phase codes 0 to 3", flush=True)
    distances = {}
    for label, value in (("the coupled part S(15, 0) - S(0, 0) filtered", coupled),
                         ("the whole of S(15, 0) filtered", whole)):
        magnitude = 100 * (abs(value) / abs(measured) - 1)
        degrees = math.degrees(cmath.phase(value / measured))
        distances[label] = (magnitude, degrees)
        print(f"# S(15, 3) at 4.0 GHz with {label}: {abs(value):.3f} %/% at {math.degrees(cmath.phase(value)):+.1f} deg "
              f"against {abs(measured):.3f} %/% at {math.degrees(cmath.phase(measured)):+.1f} deg on transistors, "
              f"{magnitude:+.2f}% and {degrees:+.2f} deg", flush=True)
    print("# the model takes the coupled part filtered, because the local filters feed only the plates and the "
          "ring's own S(0, 0) reaches it through vco_bias and its own supply", flush=True)
    return distances["the coupled part S(15, 0) - S(0, 0) filtered"]


def phasor(value):
    return f"{abs(value):.4f} at {math.degrees(cmath.phase(value)):+.2f} deg"


def droop_log(replica, label):
    """Print the factors that take S's coupled part from 150 MHz to the replica's droop frequency"""
    factors = replica.droop_factors()
    megahertz = f"{replica.droop_hz / 1e6:.0f} MHz"
    lags = ", ".join(f"{0.0 - math.degrees(cmath.phase(replica.filter.lag(replica.droop_hz, phase))):.1f}"
                     for phase in range(PHASE_CODES))
    print(f"# {label}: estimate with S's coupled part taken from 150 MHz to {megahertz} through two factors, the "
          f"filter's high-pass (its resistor with the {replica.filter.units} units) {phasor(factors['high_pass'])} "
          f"and vco_bias's pole at {replica.bias_pole_hz / 1e9:.2f} GHz {phasor(factors['bias_pole'])}, product "
          f"{phasor(factors['product'])}; each phase code adds its local node's lag at {megahertz}, {lags} deg "
          "at phase codes 0 to 3", flush=True)
    return factors


def calibrate(figures, folder, executable=None, phase_filter=None):
    """sens_cal in the loop at each lock point: the code it settles on against the sweep's best code,
    and the cases in which it must raise cal_fail. With the phase filter, also the phase mode against
    the 64-pair sweep at 150 MHz, and in the log at 100 and 300 MHz"""
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    replica = Replica(figures, phase_filter)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    executable = executable or sens_cal.build(folder)
    errors = {}
    gains = {}
    codes = {}
    taps = {}
    missed = 0
    unformed = 0
    shortened = 0
    lengthened = 0

    for name, hz in POINTS.items():
        tables = [window_table(replica, hz, tap, name) for tap in range(TAP_COUNT)]
        swept = sweep(replica, hz, name)
        best = swept["best"]

        # Take the largest tap whose shortest trim passes at code 0. The next tap errs there, and the
        # trim spans more than a tap step, so the edge at code 0 lies low in the trim range and the
        # better codes have room above it.
        passing = [tap for tap in range(TAP_COUNT) if not tables[tap][0, 0]]
        if not passing:
            print(f"# {name}: trim 0 errs at code 0 at every tap, so the run starts on tap 0", flush=True)
        tap = max(passing, default=0)
        taps[name] = tap
        result = sens_cal.run(executable, tables[tap], folder, f"calibrate_{name}")
        code = result["code"]
        settled = result["done"] and not result["fail"] and not result["moved"]
        errors[name] = abs(code - best) if settled else TAP_COUNT
        gains[name] = 100 * (swept["fmax_hz"][code] / swept["fmax_hz"][0] - 1)
        codes[f"best_code_{name}"] = float(best)
        codes[f"calibrated_code_{name}"] = float(code)
        best_gain = 100 * (swept["fmax_hz"][best] / swept["fmax_hz"][0] - 1)
        print(f"# {name}: tap {tap}, best code {best}, calibrated code {code}, done {result['done']}, "
              f"fail {result['fail']}, fmax gain {gains[name]:.2f}% at the calibrated code and {best_gain:.2f}% "
              f"at the best code, core path {swept['delay_ps']:.1f} ps, {result['cycles']} cycles", flush=True)
        edges = tolerated(tables[tap])
        print(f"# {name}: replica edges at tap {tap} in trim steps, code 0 to 15: "
              + " ".join(str(edge) for edge in edges), flush=True)
        if settled and code != best:
            print(f"# {name}: " + ranking(f"code {code}", f"code {best}", edges[code], edges[best]), flush=True)
        if not settled:
            print(f"# {name}: calibration did not settle (done {result['done']}, fail {result['fail']}, "
                  f"moved {result['moved']}), counted as a code error of {TAP_COUNT}", flush=True)

        # the shortest path always errs, and the longest never errs
        for case in (ALWAYS, NEVER):
            tap, table = case_table(replica, hz, case, tables, name)
            if tap is None:
                unformed += 1
                missed += 1
                print(f"# {name}: no tap from 0 to {TAP_COUNT - 1}, nor a path {EXTRA_TAPS} taps beyond them, "
                      f"forms the case in which the replica {case}, so it is not run and counts as missed",
                      flush=True)
                continue
            if not 0 <= tap < TAP_COUNT:
                shortened += tap < 0
                lengthened += tap >= TAP_COUNT
                print(f"# {name}: no tap from 0 to {TAP_COUNT - 1} forms the case in which the replica {case}, "
                      f"so the model forms it with {describe(tap)}, extrapolated from the path measured at "
                      f"taps {TAPS[0]}, {TAPS[1]} and {TAPS[2]}", flush=True)
            result = sens_cal.run(executable, table, folder, f"cal_fail_{name}_{case.replace(' ', '_')}")
            raised = bool(result["fail"]) and not result["done"]
            missed += not raised
            print(f"# {name}: replica {case} at {describe(tap)}: fail {result['fail']}, done {result['done']}, "
                  f"code {result['code']}" + ("" if raised else ", cal_fail MISSED"), flush=True)

    found = {"code_error": float(max(errors.values())), "fmax_gain_pct": float(gains["4p0"]),
             "cal_fail_missed": float(missed), "cal_fail_unformed": float(unformed),
             "cal_fail_shortened": float(shortened), "cal_fail_lengthened": float(lengthened)} | codes
    if phase_filter is not None:
        found |= calibrate_pairs(replica, executable, folder, taps)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["model_cpu_s"] = time.process_time() - started
    found["sens_cal_cpu_s"] = after.ru_utime + after.ru_stime - children.ru_utime - children.ru_stime
    print(f"# calibration model: {found['model_cpu_s']:.1f} s of Python CPU, and {found['sens_cal_cpu_s']:.1f} s "
          "in the sens_cal harness and its build", flush=True)
    return found


def calibrate_pairs(replica, executable, folder, taps):
    """The phase mode at each lock point at 150 MHz, and at 4.0 GHz under droops of 100 and 300 MHz"""
    if 2 ** constants()["PhaseBits"] != PHASE_CODES:
        raise ModelError(f"the controller has {2 ** constants()['PhaseBits']} phase codes, the model {PHASE_CODES}")
    magnitude, degrees = phase_check(replica)
    found = {"phase3_model_distance_pct": magnitude, "phase3_model_distance_deg": degrees}
    errors = {}
    runs = {}
    for name, hz in POINTS.items():
        run = pair_run(replica, hz, name, taps[name], executable, folder, name)
        runs[name] = run
        errors[name] = run["error"]
        found[f"best_phase_{name}"] = float(run["best"][0])
        found[f"best_code_pair_{name}"] = float(run["best"][1])
        found[f"calibrated_phase_{name}"] = float(run["pair"][0])
        found[f"calibrated_code_pair_{name}"] = float(run["pair"][1])
        if name == "4p0":
            ideal = 100 * replica.ideal_gain(run["path"])
            found["fmax_gain_phase_pct"] = run["gain_pct"]
            found["ideal_gain_pct"] = ideal
            found["tracking_share_pct"] = 100 * run["gain_pct"] / ideal
            print(f"# 4p0: ideal gain {ideal:.2f}% for a clock that follows the core path exactly, "
                  f"fmax gain {run['gain_pct']:.2f}% at the calibrated pair; a share can pass 100% by a few tenths "
                  "of the ideal, because the loop holds the mean frequency of a modulated period", flush=True)
    found["phase_code_error"] = float(max(errors.values()))

    # other droop frequencies, log only
    hz = POINTS["4p0"]
    for droop in DROOPS_HZ:
        other = replica.at_droop(droop)
        label = f"4p0_droop{round(droop / 1e6)}"
        droop_log(other, label)
        pair_run(other, hz, "4p0", first_tap(other, hz, "4p0"), executable, folder, label)

    found["warm_calibration_us"] = warm_calibration(runs, executable, folder)
    return found


def relock_cycles():
    """Reference cycles from a new N to Locked with the stored band accepted, acquisition left out:
    precharge, the band's one Settle and Count, its Load, and the lock windows"""
    package = constants()
    return (package["PrechargeCycles"] + package["BandSettleCycles"] + package["BandCountCycles"] + 1
            + package["LockWindows"] * package["LockWindowCycles"])


def pair_distance(one, other):
    """Codes between two (phase, code) pairs, the larger of the two steps"""
    return max(abs(one[0] - other[0]), abs(one[1] - other[1]))


def longest(times):
    """The label and value of the longest of times, the first of equal ones"""
    if not times:
        raise ModelError("no times to compare")
    label = max(times, key=lambda key: times[key])
    return label, times[label]


def warm_case(run, earlier, pair, executable, folder, relock):
    """A new N for 4.0 GHz with sens_cal on pair, calibrated at the lock point earlier: the time in us from
    the new N to cal_done, or the harness's cycle limit where it does not end done within one code of
    the stored pair"""
    megahertz = constants()["RefMhz"]
    label = f"{WARM_POINT} after {earlier}"
    stored = run["pair"]
    limit_us = (relock + sens_cal.CYCLE_LIMIT) / megahertz
    if not run["settled"]:
        print(f"# {label}: calibration at {WARM_POINT} did not settle, so there is no stored pair to restart from; "
              f"counted at the harness's limit of {limit_us:.0f} us", flush=True)
        return limit_us

    result = sens_cal.warm(executable, run["table"], folder, f"warm_{WARM_POINT}_after_{earlier}", pair, stored, relock,
                           limit=relock + sens_cal.CYCLE_LIMIT)
    end = (result["phase"], result["code"])
    best = run["best"]
    drift = pair_distance(end, stored)
    restored = result["restored"] >= 0
    ended = result["done"] and not result["fail"] and not result["bound"] and not result["moved"]
    done_us = result["cycles"] / megahertz
    reached = f"reached {result['restored'] / megahertz:.2f} us" if restored else "never reached"
    walked = f", {done_us - result['restored'] / megahertz:.2f} us of calibration from it" if restored else ""
    gain = float(100 * (run["fmax_hz"][end] / run["fmax_hz"][0, 0] - 1))
    best_gain = float(100 * (run["fmax_hz"][best] / run["fmax_hz"][0, 0] - 1))
    print(f"# {label}: new N with sens_cal on (phase {pair[0]}, code {pair[1]}), stored pair (phase {stored[0]}, code "
          f"{stored[1]}) {reached} and cal_done {done_us:.2f} us after the new N{walked}", flush=True)
    print(f"# {label}: ended on (phase {end[0]}, code {end[1]}), done {result['done']}, fail {result['fail']}, "
          f"bound {result['bound']}, moved {result['moved']}, {drift} codes from the stored pair and "
          f"{pair_distance(end, best)} from the sweep's best pair (phase {best[0]}, code {best[1]}), fmax gain "
          f"{gain:.2f}% against {best_gain:.2f}% at the best", flush=True)
    if restored and ended and drift <= 1:
        return done_us
    reason = ("never reached the stored pair" if not restored else "did not end done" if not ended
              else f"ended {drift} codes from the stored pair")
    print(f"# {label}: the warm calibration {reason}, MISSED, counted at the harness's limit of {limit_us:.0f} us",
          flush=True)
    return limit_us


def warm_calibration(runs, executable, folder):
    """A new N for 4.0 GHz after 3.0 and after 4.5 GHz in the phase mode, with sens_cal on the pair
    calibrated there and the pair calibrated at 4.0 GHz stored: the longest time to cal_done in us"""
    megahertz = constants()["RefMhz"]
    relock = relock_cycles()
    print(f"# warm restart: relock taken as the sequence's fixed cycles (precharge, one Settle and Count of the "
          f"stored band, its Load and the lock windows), {relock} cycles or {relock / megahertz:.3f} us; acquisition "
          "is left out and is in the block bench's warm_start_us", flush=True)
    times = {}
    for earlier in WARM_EARLIER:
        times[earlier] = warm_case(runs[WARM_POINT], earlier, runs[earlier]["pair"], executable, folder, relock)
    label, worst = longest(times)
    print(f"# warm_calibration_us {worst:.2f}: the longer time from a new N to cal_done of the two, {WARM_POINT} after "
          f"{label}, calibration model with sens_cal in Verilator on this corner's transistor figures", flush=True)
    return worst
