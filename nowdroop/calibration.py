"""Replica calibration model"""

import cmath
import math
from math import gcd
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import sens_cal
from .controller import constants
from .plant import ModelError, figure

NOISE_HZ = 150e6
NOISE_SHARE = 0.05
SUPPLIES = (0.95, 1.00, 1.05)
SUFFIXES = ("v095", "v100", "v105")
TAPS = (0, 7, 15)
TRIMS = (0, 32, 63)
POINTS = {"3p0": 3.0e9, "4p0": 4.0e9, "4p5": 4.5e9}
END_CODES = (0, 15)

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


class Replica:
    """Spine, flops and replica path on their three supplies, and the ring's sensitivity at the lock points"""

    def __init__(self, figures):
        if not isinstance(figures, dict):
            raise ModelError("calibration figures must be a dict")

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

    def ring(self, name, code):
        """S(k), the complex period sensitivity, linear in the code between the end codes"""
        low, high = self.sensitivity[name]
        return low + (high - low) * code / END_CODES[1]

    def core_path(self, delay_ps):
        """A path of delay_ps at nominal supply with the replica's supply dependence"""
        nominal = float(self.path_delay(CORE_TAP, CORE_TRIM, 1.0))
        return lambda supply: delay_ps / nominal * self.path_delay(CORE_TAP, CORE_TRIM, supply)


def nearest(hz):
    """The lock point whose sensitivity stands for hz"""
    return min(POINTS, key=lambda name: abs(POINTS[name] - hz))


def supply(seconds_ps, noise):
    """v / VDD at a time in ps"""
    return 1.0 + noise * np.sin(2 * math.pi * NOISE_HZ * 1e-12 * np.asarray(seconds_ps))


def cycles(replica, name, code, hz, span_ps, noise=NOISE_SHARE, ring_at_launch=False):
    """Launch supply and period at the flops of every cycle begun within span_ps.

    The ring makes edge n at t_n, its period then is T(k, t_n), and the edge reaches the flops a
    spine delay later. The loop holds the mean frequency at hz, and the mean period of
    T0 (1 - a sin) over time is T0 sqrt(1 - a^2), so T0 is set from that. ring_at_launch takes the
    ring's period at the launch time instead, as a model without the spine's lag would.
    """
    s = replica.ring(name, code)
    amplitude = abs(s) * noise
    phase = cmath.phase(s)
    if amplitude >= 1:
        raise ModelError(f"period modulation of {amplitude:.2f} at code {code}")
    period = 1e12 / hz / math.sqrt(1 - amplitude * amplitude)
    omega = 2 * math.pi * NOISE_HZ * 1e-12
    nominal = float(replica.spine_delay(1.0))
    lag = nominal if ring_at_launch else 0.0

    # step the ring's edges
    times = [0.0]
    while times[-1] < span_ps:
        t = times[-1]
        times.append(t + period * (1 - amplitude * math.sin(omega * (t + lag) + phase)))
    times = np.array(times)

    # take each edge through the spine, at the supply halfway down it
    arrival = times + replica.spine_delay(supply(times + nominal / 2, noise))
    return supply(arrival[:-1], noise), np.diff(arrival)


def slack(replica, path, name, code, hz, span_ps, noise=NOISE_SHARE, ring_at_launch=False):
    """Period at the flops less clock-to-q, path and setup, for each cycle; path maps supply to ps"""
    launch, period = cycles(replica, name, code, hz, span_ps, noise, ring_at_launch)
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


def worst_slack(replica, path, name, code, hz, noise=NOISE_SHARE, ring_at_launch=False):
    span = FMAX_PERIODS * 1e12 / NOISE_HZ
    return float(np.min(slack(replica, path, name, code, hz, span, noise, ring_at_launch)))


def fmax(replica, path, name, code, noise=NOISE_SHARE, ring_at_launch=False):
    """Highest clock frequency (Hz) at which no cycle over FMAX_PERIODS noise periods fails"""
    required = float(replica.overhead(1.0) + path(1.0))
    if not required > 0:
        raise ModelError(f"the path needs {required:.3g} ps")
    return boundary(lambda hz: worst_slack(replica, path, name, code, hz, noise, ring_at_launch),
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


def pattern(hz):
    """Reference cycles, noise periods and clock cycles after which the error pattern repeats.

    The reference and the noise share a period of lcm(1/fref, 1/fnoise), 20 ns at 250 and 150 MHz
    (5 reference cycles, 3 noise periods), and the locked clock makes N cycles a reference cycle,
    so those 5 N cycles begin in the same noise phases in every repeat.
    """
    reference_mhz = constants()["RefMhz"]
    ratio = hz / (reference_mhz * 1e6)
    if abs(ratio - round(ratio)) > 1e-9:
        raise ModelError(f"{hz / 1e9:.4g} GHz is not a whole multiple of the {reference_mhz} MHz reference")
    noise_mhz = round(NOISE_HZ / 1e6)
    common = gcd(reference_mhz, noise_mhz)
    return reference_mhz // common, noise_mhz // common, round(ratio) * reference_mhz // common


def window_row(replica, hz, code, tap, trims, name=None, noise=NOISE_SHARE, ring_at_launch=False):
    """Whether any cycle of one calibration window errs at code and tap, for each of trims.

    A window of 4096 reference cycles holds 819 whole repeats of the 5-reference-cycle pattern,
    so every cycle of one repeat occurs in it, and one repeat (5 N cycles) decides the window.
    The first edge of the repeat is placed at phase 0 of the noise.
    """
    name = name or nearest(hz)
    window = constants()["CalWindowCycles"]
    references, periods, count = pattern(hz)
    if window < references:
        raise ModelError(f"a window of {window} cycles is shorter than the error pattern")

    # run half a cycle past the pattern, so rounding never drops its last cycle
    span = periods * 1e12 / NOISE_HZ + 0.5e12 / hz
    launch, period = cycles(replica, name, code, hz, span, noise, ring_at_launch)
    launch, period = launch[:count], period[:count]
    if len(launch) != count:
        raise ModelError(f"{len(launch)} cycles in the pattern, not {count}")
    trims = np.atleast_1d(np.asarray(trims, dtype=float))
    delay = replica.path_delay(tap, trims[:, None], launch[None, :])
    return np.any(period - replica.overhead(launch) - delay < 0, axis=1)


def window_table(replica, hz, tap, name=None, noise=NOISE_SHARE, ring_at_launch=False):
    """Window results at one tap as [code][trim] booleans, True where the replica errs"""
    package = constants()
    trims = np.arange(2 ** package["TrimBits"])
    return np.array([window_row(replica, hz, code, tap, trims, name, noise, ring_at_launch)
                     for code in range(package["SensCodes"] + 1)])


def window_errs(replica, hz, code, tap, trim, name=None, noise=NOISE_SHARE):
    return bool(window_row(replica, hz, code, tap, [trim], name, noise)[0])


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


def calibrate(figures, folder, executable=None):
    """sens_cal in the loop at each lock point: the code it settles on against the sweep's best code,
    and the cases in which it must raise cal_fail"""
    replica = Replica(figures)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    executable = executable or sens_cal.build(folder)
    errors = {}
    gains = {}
    codes = {}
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

    return {"code_error": float(max(errors.values())), "fmax_gain_pct": float(gains["4p0"]),
            "cal_fail_missed": float(missed), "cal_fail_unformed": float(unformed),
            "cal_fail_shortened": float(shortened), "cal_fail_lengthened": float(lengthened)} | codes
