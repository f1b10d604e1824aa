"""Supply sensitivity of the output period at 150 MHz"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from pllbench import ring, tied
    from pllbench.common import ROOT, Context, SimulationError, slew_cycles
else:
    from . import ring, tied
    from .common import ROOT, Context, SimulationError, slew_cycles

import numpy as np

sys.path.insert(0, str(ROOT))
from nowdroop import measure as waveform  # noqa: E402

TARGETS = ring.TARGETS
CODES = (0, 15)
PHASES = (0, 1, 2, 3)
RIPPLE_HZ = 150e6
RIPPLE_SHARE = 0.01

# The ring draws about 5 mA, so a 1 ohm source keeps its supply within 5 mV of
# the lock point while the ripple still comes through a real impedance.
SOURCE_OHM = 1.0
DECAP = "20p"
# 1 ns of settling from the preset and one and a quarter ripple cycles, so that the periods' middles
# span more than a ripple cycle down to 3 GHz. The 12 ns traces of the decks at tt (codes 0 and 15
# at 3.0, 4.0 and 4.5 GHz, 2 ns and one and a half cycles), cut there, gave every S within
# 0.001 %/% at code 0 and 0.5% at code 15, and its phase within 0.2 degrees. Earlier hand runs at tt,
# band 2 at 0.352 V, 4.0 GHz: 2 ns and one and a half cycles gave 0.0150 and 2.8535 %/% at codes 0
# and 15 against 0.0142 and 2.854 with 3 ns and two cycles and 0.0135 and 2.850 with 7 ns and
# three, and 7 ns and three cycles had matched 10 ns and four (2.9093 against 2.9109 %/%, band 5 at
# 0.359 V) and 15 ns and six. A 4 ps maximum step stalled ("timestep too small").
SETTLE = 1e-9
CYCLES = 1.25

# ASAP7 on ngspice can stall on the ring at the coarser step, so a failed run is
# repeated once at the finer one.
MAX_STEPS = ("2p", "1p")
ICODE = 4
GRID = 5e-12
CROSS_STOP = 13e-6

# slew falls as long after the code as the controller holds it
SLEW_END = 0.2e-6 + slew_cycles() * 4e-9
HOLD_START = 10.8e-6
HOLD_STOP = 12.8e-6
PROBE_A = 10e-6


def _modulator_call(code, phase=0):
    """The merged modulator where every unit holds one code, the fifteen units with code k up otherwise,
    at phase code phase"""
    if phase not in PHASES:
        raise SimulationError(f"phase code {phase} outside 0 to {PHASES[-1]}")
    bits = " ".join("vdd_chip" if (phase >> bit) & 1 else "0" for bit in range(2))
    if code in (0, tied.UNITS):
        level = "vdd_chip" if code else "0"
        return f"xmodulator vctrl {' '.join([level] * tied.UNITS)} {bits} 0 0 vdd_chip 0 {tied.TIED}"
    if not 0 < code < tied.UNITS:
        raise SimulationError(f"modulator code {code} outside 0 to {tied.UNITS}")
    levels = ["vdd_chip"] * code + ["0"] * (tied.UNITS - code)
    return f"xmodulator vctrl {' '.join(levels)} {bits} 0 0 vdd_chip 0 modulator"


def _deck(ctx, band, vctrl, code, tag, max_step, phase=0):
    """vco_bias, ring, filter, modulator and a held pump on one supply fed through a real source impedance.

    Where every unit holds the same code, the merged modulator (pllbench/tied.py) stands for the fifteen.
    """
    vdd = ctx.vdd
    stop = SETTLE + CYCLES / RIPPLE_HZ
    lines = [
        "* supply with its ripple, through the source impedance",
        f"vsource vdd_source 0 sin({vdd} {RIPPLE_SHARE * vdd} {RIPPLE_HZ:g})",
        f"rsource vdd_source vdd_chip {SOURCE_OHM:g}",
        f"cdecap vdd_chip 0 {DECAP}",
        "",
        "* control node",
        "xbias vdd_chip iref vdd_chip 0 bias",
        f"xpump 0 vdd_chip 0 vdd_chip vdd_chip 0 {' '.join('vdd_chip' if (ICODE >> bit) & 1 else '0' for bit in range(3))} "
        "iref vctrl vdd_chip 0 pump",
        "xfilter vctrl 0 vdd_chip 0 filter",
        _modulator_call(code, phase),
        "",
        "* oscillator",
        "xvco_bias vctrl vbn vbp vdd_chip 0 vco_bias",
        f"xring vbn vbp {' '.join('vdd_chip' if (band >> bit) & 1 else '0' for bit in range(3))} vco vdd_chip 0 ring",
        "cload vco 0 {1f*cap_scale}",
        "xload 0 vdd_chip vco load_out INVx2_ASAP7_75t_R",
        "cw_load_out load_out 0 0.15f",
        "",
        "* start at the lock voltage, with the ring in a definite state",
        f".ic v(vctrl)={vctrl} v(xfilter.top)={vctrl}",
        f".ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd}",
        "",
        "* KLU is several times faster here than the default solver",
        "* At tt and 4.0 GHz the operating point under .ic once failed on a singular matrix in the",
        "* pump's dump buffer, at both steps. A 1 Tohm shunt on every node lets it converge and",
        "* draws under a picoampere.",
        ".option klu rshunt=1e12",
        ".control",
        f"tran {max_step} {stop:.4g} 0 {max_step}",
        f"wrdata {tag}.dat v(vco) v(vdd_chip)",
        ".endc",
    ]
    return "\n".join(lines)


def _records(time, vco, supply, level, start):
    """Ring periods after start with their start and middle times, and the supply on an even grid"""
    time = np.asarray(time, dtype=float)
    if np.shape(supply) != time.shape:
        raise SimulationError(f"{np.size(supply)} supply points for {time.size} times")
    try:
        ends, periods = waveform.periods(time, vco, level)
    except waveform.MeasurementError as error:
        raise SimulationError(str(error)) from None
    keep = ends - periods / 2 >= start
    if keep.sum() < 4 * (time[-1] - start) * RIPPLE_HZ:
        raise SimulationError(f"only {keep.sum()} ring cycles after {start * 1e9:.0f} ns")
    periods = periods[keep]
    starts = ends[keep] - periods

    # put the supply on an even grid so that the fit weights every instant alike
    grid = np.arange(start, time[-1], GRID)
    return starts, periods, grid, np.interp(grid, time, supply)


def period_sensitivity(time, vco, supply, level, start):
    """S = -(dT/T)/(dV/V) at the ripple frequency, in %/%, from the ring cycles after start"""
    starts, periods, grid, supply = _records(time, vco, supply, level, start)
    try:
        # each period belongs to the middle of its own cycle
        value = waveform.period_sensitivity(starts + periods / 2, periods, grid, supply, RIPPLE_HZ)
        ripple = abs(waveform.sine_fit(grid, supply / np.mean(supply) - 1, RIPPLE_HZ))
    except waveform.MeasurementError as error:
        raise SimulationError(str(error)) from None
    return value, ripple, 1 / float(np.mean(periods))


def period_phasor(time, vco, supply, level, start):
    """Complex S at the ripple frequency, each period placed at the ring edge that starts it.

    The spine's flops see each period a spine delay after the ring made its first edge, so the
    calibration model takes the supply at that edge."""
    starts, periods, grid, supply = _records(time, vco, supply, level, start)
    try:
        value = waveform.period_phasor(starts, periods, grid, supply, RIPPLE_HZ)
    except waveform.MeasurementError as error:
        raise SimulationError(str(error)) from None
    return value, 1 / float(np.mean(periods))


def run_point(ctx, tag, band, vctrl, code, phase=0):
    """One sensitivity deck, repeated once at the finer step if ngspice stalls; returns its table"""
    for max_step in MAX_STEPS:
        try:
            ctx.simulate(tag, _deck(ctx, band, vctrl, code, tag, max_step, phase))
            break
        except SimulationError as error:
            failure = error
    else:
        raise failure
    return ctx.table(f"{tag}.dat", ["vco", "supply"])


def phasor_point(ctx, name, band, vctrl, code, phase=0):
    """Magnitude (%/%) and phase (degrees) of S at one lock point and code, and the ring's frequency.

    At phase code 0 the figures keep their names; another phase code adds _phase{phase} to them and
    runs as deck family phasor_phase, so that its CPU is printed apart."""
    suffix = f"_phase{phase}" if phase else ""
    tag = f"phasor_phase{phase}_{name}_code{code}" if phase else f"phasor_{name}_code{code}"
    data = run_point(ctx, tag, band, vctrl, code, phase)
    try:
        value, frequency = period_phasor(data["time"], data["vco"], data["supply"], ctx.vdd / 2, SETTLE)
    except SimulationError as error:
        raise SimulationError(f"{tag}: {error}") from None
    print(f"sensitivity {ctx.corner}: {name} code {code} phase {phase}: {abs(value):.3f} %/% at "
          f"{np.degrees(np.angle(value)):+.1f} deg, {frequency / 1e9:.3f} GHz", flush=True)
    return {f"sensitivity_pct_{name}_code{code}{suffix}": abs(value),
            f"sensitivity_deg_{name}_code{code}{suffix}": float(np.degrees(np.angle(value))),
            f"sensitivity_ghz_{name}_code{code}{suffix}": frequency / 1e9}


def _locks_from_ring(ctx):
    figures = ring.measure_ring(ctx)
    return {name: (int(figures[f"band_{name}"]), figures[f"vctrl_lock_{name}"]) for name in TARGETS}


def measure_sensitivity(ctx, locks=None):
    """Worst sensitivity at code 0 (highest) and code 15 (lowest) over the lock points, and every point.

    locks maps 3p0, 4p0 and 4p5 to (band, lock vctrl); without it the ring bench is run first.
    """
    mark = len(ctx.cpu)
    if locks is None:
        locks = _locks_from_ring(ctx)
    missing = [name for name in TARGETS if name not in locks]
    if missing:
        raise SimulationError(f"no lock point for {', '.join(missing)}")
    points = [(name, code) for name in TARGETS for code in CODES]
    print(f"sensitivity {ctx.corner}: {len(points)} runs of {CYCLES} ripple cycles at " +
          ", ".join(f"{name} (band {band}, {vctrl:.3f} V)" for name, (band, vctrl) in locks.items()), flush=True)

    def one(point):
        name, code = point
        band, vctrl = locks[name]
        tag = f"sensitivity_{name}_code{code}"
        data = run_point(ctx, tag, band, vctrl, code)
        try:
            result = period_sensitivity(data["time"], data["vco"], data["supply"], ctx.vdd / 2, SETTLE)
        except SimulationError as error:
            raise SimulationError(f"{tag}: {error}") from None
        print(f"sensitivity {ctx.corner}: {name} code {code}: {result[0]:.3f} %/%, "
              f"ripple {100 * result[1]:.3f} %, {result[2] / 1e9:.3f} GHz", flush=True)
        return result

    jobs = int(os.environ.get("SENSITIVITY_JOBS", min(ring.JOBS, os.cpu_count() or 1)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(points, pool.map(one, points)))

    figures = {}
    for (name, code), (value, ripple, frequency) in results.items():
        figures[f"sensitivity_code{code}_pct_{name}"] = value
        figures[f"sensitivity_ripple_pct_{name}_code{code}"] = 100 * ripple
        figures[f"sensitivity_ghz_{name}_code{code}"] = frequency / 1e9
    low = {name: results[(name, 0)][0] for name in TARGETS}
    high = {name: results[(name, 15)][0] for name in TARGETS}
    figures["sensitivity_code0_pct"] = waveform.worst(low, "highest")[1]
    figures["sensitivity_code15_pct"] = waveform.worst(high, "lowest")[1]
    figures["sensitivity_cpu_s"] = ctx.cpu_since(mark, "sensitivity_")
    return figures


def _crossing_deck(ctx, max_step):
    """Unit 0 up and back down through its limited drivers, then unit 1 held halfway up, into the filter"""
    lines = [
        "vsupply vdd 0 {vdd}",
        "xfilter vctrl 0 vdd 0 filter",
        ".ic v(vctrl)=0.35 v(xfilter.top)=0.35",
        "* logic edges of 20 ps, as from the controller's flops",
        "vcode code0 0 pwl(0 0 0.2u 0 0.20002u {vdd} 6u {vdd} 6.00002u 0)",
        f"vslew slew 0 pwl(0 0 0.1u 0 0.10002u {{vdd}} {SLEW_END:.7g} {{vdd}} {SLEW_END + 20e-12:.7g} 0 5.9u 0 "
        "5.90002u {vdd})",
        "vcode1 code1 0 pwl(0 0 10u 0 10.00002u {vdd})",
        f"vhold hold 0 pwl(0 0 {HOLD_START:.7g} 0 {HOLD_START + 20e-12:.7g} {{vdd}} {HOLD_STOP:.7g} {{vdd}} {HOLD_STOP + 20e-12:.7g} 0)",
        f"xmodulator vctrl code0 code1 {' '.join(['0'] * 13)} 0 0 slew hold vdd 0 modulator",
        "* as the glitch bench's modulator steps, which stopped at the fall of slew without it",
        ".options trtol=1 chgtol=1e-16",
        ".control",
        f"tran 0.2n {CROSS_STOP:g} 0 {max_step}",
        f"meas tran rise_low when v(xmodulator.plate0)={0.1 * ctx.vdd:.4f} rise=1",
        f"meas tran rise_high when v(xmodulator.plate0)={0.9 * ctx.vdd:.4f} rise=1",
        f"meas tran rise_end when v(xmodulator.plate0)={0.98 * ctx.vdd:.4f} rise=1",
        f"meas tran fall_high when v(xmodulator.plate0)={0.9 * ctx.vdd:.4f} fall=1",
        f"meas tran fall_low when v(xmodulator.plate0)={0.1 * ctx.vdd:.4f} fall=1",
        f"meas tran fall_end when v(xmodulator.plate0)={0.02 * ctx.vdd:.4f} fall=1",
        f"meas tran held_first find v(xmodulator.plate1) at={HOLD_START + 50e-9:g}",
        f"meas tran held_last find v(xmodulator.plate1) at={HOLD_STOP - 50e-9:g}",
        ".endc",
    ]
    return "\n".join(lines)


def _drive_deck(ctx):
    """One unit with its strong driver on, pulled by a probe current from the plate at either code"""
    lines = [
        "vsupply vdd 0 {vdd}",
        "vctrl vctrl 0 0.35",
        "vcode code 0 0",
        "vslew_p slew_p 0 0",
        "vslew_n slew_n 0 {vdd}",
        "vbn vbn 0 0",
        "vbp vbp 0 {vdd}",
        "iprobe 0 plate dc 0",
        "xunit vctrl plate code slew_p slew_n vbn vbp 0 0 vdd 0 modulator_unit",
        ".control",
        "op",
        f"alter iprobe dc={PROBE_A:g}",
        "op",
        f"alter vcode dc={ctx.vdd}",
        "alter iprobe dc=0",
        "op",
        f"alter iprobe dc={-PROBE_A:g}",
        "op",
        f"let low_ohm = (op2.plate - op1.plate) / {PROBE_A:g}",
        f"let high_ohm = (op3.plate - op4.plate) / {PROBE_A:g}",
        "print low_ohm high_ohm",
        ".endc",
    ]
    return "\n".join(lines)


def measure_modulator(ctx):
    """Plate crossing times through the limited drivers and the settled resistance of the strong drivers"""
    names = ["rise_low", "rise_high", "rise_end", "fall_high", "fall_low", "fall_end", "held_first", "held_last"]
    print(f"modulator {ctx.corner}: one plate up and down, one held, and the strong drivers' resistance", flush=True)

    # retry at a finer step, because ASAP7 on ngspice now and then stalls at a code edge
    for max_step in ("0.5n", "0.2n"):
        try:
            text = ctx.simulate("modulator_crossing", _crossing_deck(ctx, max_step))
            break
        except SimulationError as error:
            failure = error
    else:
        raise failure
    times = ctx.measures(text, names)
    drive = ctx.measures(ctx.simulate("modulator_drive", _drive_deck(ctx)), ["low_ohm", "high_ohm"])
    figures = {
        "modulator_rise_us": (times["rise_high"] - times["rise_low"]) * 1e6,
        "modulator_fall_us": (times["fall_low"] - times["fall_high"]) * 1e6,
        "modulator_rise_settle_us": (times["rise_end"] - 0.2e-6) * 1e6,
        "modulator_fall_settle_us": (times["fall_end"] - 6e-6) * 1e6,
        "modulator_hold_drift_mv": (times["held_last"] - times["held_first"]) * 1e3,
        "modulator_pull_down_ohm": drive["low_ohm"],
        "modulator_pull_up_ohm": drive["high_ohm"],
    }
    figures["modulator_cross_min_us"] = min(figures["modulator_rise_us"], figures["modulator_fall_us"])
    figures["modulator_cross_max_us"] = max(figures["modulator_rise_settle_us"], figures["modulator_fall_settle_us"])
    figures["modulator_drive_ohm"] = max(drive.values())
    return figures


def measure(ctx, locks=None):
    return measure_sensitivity(ctx, locks)


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    context = Context.by_hand(corner, Path(os.environ.get("BENCH_DIR", f"/tmp/sensitivity/{corner}")))
    figures = measure_modulator(context)
    figures.update(measure(context))
    for key, number in figures.items():
        print(f"{key} = {number:.6g}")
