"""Phase-frequency detector and reference guard testbench"""

import sys
import tempfile
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pllbench.common import Context, SimulationError, pace_windows, pacing  # noqa: E402

PERIOD = 4e-9
EDGE = 16e-12
CLOCK_LOAD = "3f"
OFFSETS_PS = [-100, -20, -5, 0, 5, 20, 100]
LINEAR_FROM_PS = 20

# The gain deck's gates switch only near the clock edges and at the start, where the PFD's operating
# point has up and dn high and resets, so its step is held near 1.1 ps up to the first edge and
# from 50 ps before each edge of ref and fb to 300 ps after it, and grows to 20 ps between. A paced
# run that stops is repeated at the 1 ps step throughout (None).
PACE_PERIODS = (8e-12, None)
PACE_LEAD = 50e-12
PACE_LENGTH = 300e-12
PACED_STEP = "20p"
STEP = "1p"


def paced_lines(edges, start, pace):
    """Pacing around every edge and up to start, and the step to give tran, for pace None or a sine period"""
    if not pace:
        return [], STEP
    return pacing(pace_windows(edges, PACE_LEAD, PACE_LENGTH, spans=[(0, start)]), pace), PACED_STEP


def simulate_paced(ctx, name, deck):
    """Run deck(pace) at each of PACE_PERIODS in turn until one goes through; returns its log"""
    for pace in PACE_PERIODS:
        try:
            return ctx.simulate(name, deck(pace))
        except SimulationError as error:
            print(f"# {name} {'paced' if pace else 'at ' + STEP}: {error}", flush=True)
            failure = error
    raise failure


def _clock(name, edges, stop):
    """A PWL source into a kit inverter, so the clock pin sees a real driver"""
    points = [(0.0, "vdd")]
    for rise in edges:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, "vdd"), (rise + EDGE / 2, "0"), (fall - EDGE / 2, "0"), (fall + EDGE / 2, "vdd")]
    points.append((stop, "vdd"))
    pwl = " ".join(f"{time * 1e12:.3f}p {{{level}}}" if level == "vdd" else f"{time * 1e12:.3f}p 0"
                   for time, level in points)
    return [f"v{name}_in {name}_in vss pwl({pwl})",
            f"x{name}_drive vss vdrive {name}_in {name} INVx2_ASAP7_75t_R",
            f"Cload_{name} {name} vss {CLOCK_LOAD}"]


def _supply():
    """The block's own supply, apart from the one that feeds the stimulus drivers"""
    return ["vsupply vdd 0 {vdd}", "vdriver vdrive 0 {vdd}", "vground vss 0 0"]


# The pump's switch drivers, the guard's hold gate in pll and the pump's ret inverter load each
# output with about 12 fins of gate.
OUTPUT_LOAD = "1f"


def _pump_loads():
    return [f"Cload_{net} {net} vss {OUTPUT_LOAD}" for net in ("up", "upb", "dn", "dnb")]


def _run_gain(ctx):
    """One warm-up cycle, then one cycle for each phase offset of fb behind ref"""
    start = 1e-9
    offsets = [0] + OFFSETS_PS
    ref_edges = [start + index * PERIOD for index in range(len(offsets))]
    fb_edges = [edge + offset * 1e-12 for edge, offset in zip(ref_edges, offsets)]
    stop = ref_edges[-1] + PERIOD
    edges = [edge + shift for edge in ref_edges + fb_edges for shift in (0, PERIOD / 2)]
    body = _supply() + _clock("ref", ref_edges, stop) + _clock("fb", fb_edges, stop) + _pump_loads()
    body += ["xpfd ref fb up upb dn dnb vdd vss pfd", ".control"]
    tran = len(body)

    # measure pulse widths at half supply, one window per cycle
    for index in range(1, len(offsets)):
        window = ref_edges[index] - 1e-9
        for net in ("up", "dn"):
            body.append(f"meas tran {net}w{index} trig v({net}) val={ctx.vdd / 2} td={window:.4e} rise=1 "
                        f"targ v({net}) val={ctx.vdd / 2} td={window:.4e} fall=1")

    # measure the clock edge, the skew of up against upb and the supply current
    index = offsets.index(0, 1)
    window = ref_edges[index] - 1e-9
    low, high = 0.2 * ctx.vdd, 0.8 * ctx.vdd
    body += [f"meas tran refrise trig v(ref) val={low} td={window:.4e} rise=1 targ v(ref) val={high} td={window:.4e} rise=1",
             f"meas tran upskew trig v(up) val={ctx.vdd / 2} td={window:.4e} rise=1 "
             f"targ v(upb) val={ctx.vdd / 2} td={window:.4e} fall=1",
             "meas tran supply avg i(vsupply)"]
    names = [f"{net}w{index}" for index in range(1, len(offsets)) for net in ("up", "dn")] + ["refrise", "upskew", "supply"]
    body += [f"print {name}" for name in names] + [".endc"]

    def deck(pace):
        lines, step = paced_lines(edges, start, pace)
        return "\n".join(lines + body[:tran] + [f"tran 0.5p {stop * 1e9:.3f}n 0 {step}"] + body[tran:])

    values = ctx.measures(simulate_paced(ctx, "pfd_gain", deck), names)
    return offsets[1:], values


# Reference edge after each fb edge of the guard run (None: no edge). Two locked cycles, a dead
# reference for two cycles and its return, a locked cycle, four late edges as after a 5% supply step
# at code 15 (one beyond t_late), one within t_guard, and a dead reference again, which arm low ends.
# The timing figures come from the first dead reference, so that they are measured even when the
# stand-down is broken.
GUARD_SEQUENCE = (0.0, 0.0, None, None, 0.0, 0.0, 0.8e-9, 1.0e-9, 1.8e-9, 0.9e-9, 0.3e-9, None, None)
LOCKED = 1
DEAD = 2
BACK = 4
LATE = (6, 7, 8, 9)
REARM = 10
DEAD_AGAIN = 11
DISARMED = 12

# Budgets of the guard mode. t_guard and t_late are nominal values with no stated tolerance, so
# each may move by 20%.
T_GUARD_NS = (0.4, 0.6)
T_LATE_NS = (1.2, 1.8)
RETURN_ERROR_PCT = 10.0
RESET_PS = (40.0, 80.0)

# The guard starts disarmed, as it does on the chip, because the armed stand-down flop holds either
# state and left ngspice without an operating point at ss and 0 C. arm rises before the first edge.
ARM_RISE = 0.5e-9

# An output counts as asserted in a cycle when it stays above half supply for longer than this.
GLITCH = 2e-12


def high_time(time, signal, level, start, end):
    """Time that signal spends above level between start and end, with crossings interpolated"""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise SimulationError("a trace needs one time and one value for each of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or np.any(np.diff(time) <= 0):
        raise SimulationError("a trace holds a value that is not finite, or its time does not rise")
    if not (np.isfinite(level) and time[0] <= start < end <= time[-1]):
        raise SimulationError(f"window {start:g} to {end:g} s lies outside the trace")

    # clip the trace to the window
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)

    # add up each segment's share above level
    low, high = values[:-1] - level, values[1:] - level
    length = np.diff(points)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(low * high < 0, np.where(high > 0, high, low) / (high - low), 0.0)
    above = np.where((low >= 0) & (high >= 0), length, np.abs(share) * length)
    return float(np.sum(above))


def cycle_high_times(time, signal, level, starts, length):
    return [high_time(time, signal, level, start, start + length) for start in starts]


# The guard's timings are hundreds of ps to ns long. A 4 ps largest step moved t_guard, t_late and the
# returned charge's pulses by at most 0.2% against 2 ps at tt and at ff and 105 C, and the reset
# pulse, the shortest, by 1.5 ps, for 45% less CPU. A run that stops is repeated at 2 ps.
#
# At ss, 0 C and 0.665 V with passives 20% high the operating point failed at both steps (gmin and
# source stepping both gave up) once the PFD's output stage was doubled, and it converged when ngspice
# went straight to gmin stepping. A run that stops at 2 ps is therefore tried once more that way.
GUARD_STEPS = (("4p", None), ("2p", None), ("4p", "noopiter"))


def _guard_edges():
    start = 1e-9
    fb_edges = [start + index * PERIOD for index in range(len(GUARD_SEQUENCE))]
    ref_edges = [edge + offset for edge, offset in zip(fb_edges, GUARD_SEQUENCE) if offset is not None]
    return fb_edges, ref_edges


def _run_guard(ctx):
    """The guard sequence; returns the measures and the hold and ret traces"""
    fb_edges, ref_edges = _guard_edges()
    dead, back, disarmed = fb_edges[DEAD], fb_edges[BACK] + GUARD_SEQUENCE[BACK], fb_edges[DISARMED]
    arm_high, arm_low = ARM_RISE, disarmed + 0.2e-9
    stop = disarmed + 3e-9

    # drive arm through a kit inverter like the clocks
    arm = (f"varm_in arm_in vss pwl(0 {{vdd}} {arm_high * 1e12:.3f}p {{vdd}} {(arm_high + EDGE) * 1e12:.3f}p 0 "
           f"{arm_low * 1e12:.3f}p 0 {(arm_low + EDGE) * 1e12:.3f}p {{vdd}})",
           "xarm_drive vss vdrive arm_in arm INVx1_ASAP7_75t_R")
    body = _supply() + _clock("ref", ref_edges, stop) + _clock("fb", fb_edges, stop) + _pump_loads()
    body += list(arm)
    body += ["xpfd ref fb up upb dn dnb vdd vss pfd",
             "xguard up dn ref arm hold ret vdd vss ref_guard",
             f"Cload_hold hold vss {OUTPUT_LOAD}", f"Cload_ret ret vss {OUTPUT_LOAD}",
             ".control", "wrdata guard.dat v(hold) v(ret)"]
    analysis = len(body) - 1
    half = ctx.vdd / 2
    late = fb_edges[LATE[0]]
    lock = dead - 0.5e-9
    locked = fb_edges[LOCKED] - 0.5e-9
    dead_window = dead - 0.5e-9

    # time the reset pulse on the locked cycle, and check that lock raises neither output
    body += [f"meas tran upreset trig v(up) val={half} td={locked:.4e} rise=1 targ v(up) val={half} td={locked:.4e} fall=1",
             f"meas tran dnreset trig v(dn) val={half} td={locked:.4e} rise=1 targ v(dn) val={half} td={locked:.4e} fall=1",
             f"meas tran holdlock max v(hold) from=1e-9 to={lock:.4e}",
             f"meas tran retlock max v(ret) from=1e-9 to={lock:.4e}"]

    # time hold against the first late but live reference edge
    body += [f"meas tran holdlate trig v(fb) val={half} td={late - 0.5e-9:.4e} rise=1 "
             f"targ v(hold) val={half} td={late - 0.5e-9:.4e} rise=1",
             f"meas tran release trig v(ref) val={half} td={late + 0.5 * GUARD_SEQUENCE[LATE[0]]:.4e} rise=1 "
             f"targ v(hold) val={half} td={late + 0.5 * GUARD_SEQUENCE[LATE[0]]:.4e} fall=1"]

    # time hold and ret after the reference stops, and hold's release when it returns
    body += [f"meas tran holdtime trig v(fb) val={half} td={dead_window:.4e} rise=1 "
             f"targ v(hold) val={half} td={dead_window:.4e} rise=1",
             f"meas tran pumped trig v(dn) val={half} td={dead_window:.4e} rise=1 "
             f"targ v(hold) val={half} td={dead_window:.4e} rise=1",
             f"meas tran latetime trig v(fb) val={half} td={dead_window:.4e} rise=1 "
             f"targ v(ret) val={half} td={dead_window:.4e} rise=1",
             f"meas tran retwidth trig v(ret) val={half} td={dead:.4e} rise=1 "
             f"targ v(ret) val={half} td={dead:.4e} fall=1",
             f"meas tran retend when v(ret)={half} fall=1 td={dead:.4e}",
             "let repeat_from = retend + 1e-10",
             f"meas tran retrepeat max v(ret) from=$&repeat_from to={back - 0.1e-9:.4e}",
             f"meas tran holdrise when v(hold)={half} rise=1 td={dead:.4e}",
             "let stays_from = holdrise + 1e-10",
             f"meas tran holdstays min v(hold) from=$&stays_from to={back - 0.1e-9:.4e}",
             f"meas tran returned trig v(ref) val={half} td={back - 0.5e-9:.4e} rise=1 "
             f"targ v(hold) val={half} td={back - 0.5e-9:.4e} fall=1"]

    # check that disarming releases hold and keeps the guard quiet
    body += [f"meas tran holdoff max v(hold) from={arm_low + 0.3e-9:.4e} to={stop:.4e}",
             f"meas tran retoff max v(ret) from={arm_low + 0.3e-9:.4e} to={stop:.4e}"]
    names = ["upreset", "dnreset", "holdlock", "retlock", "holdlate", "release", "holdtime", "pumped", "latetime",
             "retwidth", "retrepeat", "holdstays", "returned", "holdoff", "retoff"]
    body += [f"print {name}" for name in names] + [".endc"]

    for step, option in GUARD_STEPS:
        # remove the last run's trace so that a run that writes none cannot pass
        (ctx.dir / "guard.dat").unlink(missing_ok=True)
        label = f"{step}_{option}" if option else step
        try:
            tran = f"tran 0.5p {stop * 1e9:.3f}n 0 {step}"
            options = [f".option {option}"] if option else []
            deck = body[:analysis - 1] + options + body[analysis - 1:analysis] + [tran] + body[analysis:]
            text = ctx.simulate("pfd_guard", "\n".join(deck))
            break
        except SimulationError as error:
            # keep the stopped run's log, which the repeat would overwrite
            log = ctx.dir / "pfd_guard.log"
            if log.exists():
                log.replace(ctx.dir / f"pfd_guard_{label}.log")
            print(f"# pfd_guard at {step}{' with ' + option if option else ''} stopped ({error}); log kept as "
                  f"pfd_guard_{label}.log", flush=True)
            failure = error
    else:
        raise failure
    values = ctx.measures(text, names)
    return values, ctx.table("guard.dat", ["hold", "ret"])


def guard_figures(ctx, values, trace):
    """Guard timing, and hold and ret in each cycle of the stand-down sequence"""
    figures = {"guard_reset_ps": 0.5e12 * (values["upreset"] + values["dnreset"])}
    figures |= guard_cycles(trace, ctx.vdd / 2)
    figures["guard_hold_ns"] = 1e9 * values["holdtime"]
    figures["guard_late_ns"] = 1e9 * values["latetime"]
    figures["guard_ret_ns"] = 1e9 * values["retwidth"]
    figures["guard_ret_ratio"] = values["retwidth"] / values["holdtime"]
    figures["guard_pumped_ns"] = 1e9 * values["pumped"]
    figures["guard_return_error_pct"] = 100 * (values["retwidth"] / (4 * values["pumped"]) - 1)
    figures["guard_release_ps"] = 1e12 * values["release"]
    return figures


def guard_faults(vdd, values, figures):
    """What the guard did wrong in the sequence, one sentence each"""
    faults = []
    for name in ("holdlock", "retlock", "retrepeat", "holdoff", "retoff"):
        if values[name] > vdd / 2:
            faults.append(f"ref_guard asserted an output where it must stay low ({name} = {values[name]:.3f} V)")
    if values["holdstays"] < vdd / 2:
        faults.append("ref_guard dropped hold while the reference was still missing")

    # the first late edge is clipped, and the guard then stays out of the way until an edge within t_guard
    first = GUARD_SEQUENCE[LATE[0]]
    if values["holdlate"] > first or figures["guard_late1_hold_ps"] <= 1e12 * GLITCH:
        faults.append("ref_guard did not hold the pump before the first late reference edge")
    if figures["guard_standdown_hold_ps"] > 1e12 * GLITCH or figures["guard_standdown_ret_ps"] > 1e12 * GLITCH:
        faults.append("ref_guard held or returned charge on a late reference edge after the first")
    if figures["guard_rearm_hold_ps"] > 1e12 * GLITCH:
        faults.append("ref_guard held the pump on a reference edge within t_guard")
    if not figures["guard_rearmed"]:
        faults.append("ref_guard did not re-arm: a dead reference after an edge within t_guard was not held")
    return faults


def guard_cycles(trace, level):
    """hold and ret in each cycle from the first late fb edge to the second dead reference"""
    fb_edges, _ = _guard_edges()
    cycles = list(LATE) + [REARM, DEAD_AGAIN]
    starts = [fb_edges[index] for index in cycles]
    length = PERIOD - 0.1e-9
    holds = dict(zip(cycles, cycle_high_times(trace["time"], trace["hold"], level, starts, length)))
    rets = dict(zip(cycles, cycle_high_times(trace["time"], trace["ret"], level, starts, length)))
    figures = {f"guard_late{number}_hold_ps": 1e12 * holds[index] for number, index in enumerate(LATE, start=1)}
    figures["guard_standdown_hold_ps"] = 1e12 * max(holds[index] for index in LATE[1:])
    figures["guard_standdown_ret_ps"] = 1e12 * max(rets[index] for index in LATE)
    figures["guard_rearm_hold_ps"] = 1e12 * holds[REARM]
    figures["guard_rearmed"] = float(holds[DEAD_AGAIN] > GLITCH and rets[DEAD_AGAIN] > GLITCH)
    return figures


def guard_budget(figures):
    """Names of the guard's and the reset pulse's budgets that the figures miss"""
    checks = {
        "t_guard": T_GUARD_NS[0] <= figures["guard_hold_ns"] <= T_GUARD_NS[1],
        "t_late": T_LATE_NS[0] <= figures["guard_late_ns"] <= T_LATE_NS[1],
        "returned charge": abs(figures["guard_return_error_pct"]) <= RETURN_ERROR_PCT,
        "reset pulse": RESET_PS[0] <= figures["guard_reset_ps"] <= RESET_PS[1],
    }
    return [name for name, met in checks.items() if not met]


def guard(ctx):
    """The guard sequence's figures, and what the guard did wrong in it"""
    values, trace = _run_guard(ctx)
    figures = guard_figures(ctx, values, trace)
    return figures, guard_faults(ctx.vdd, values, figures)


def measure(ctx):
    offsets, widths = _run_gain(ctx)
    figures = {}

    # take the reset width from the coincident cycle and the gain from the others
    zero = offsets.index(0) + 1
    figures["pfd_reset_ps"] = 0.5e12 * (widths[f"upw{zero}"] + widths[f"dnw{zero}"])
    worst = 0.0
    for index, offset in enumerate(offsets, start=1):
        difference = 1e12 * (widths[f"upw{index}"] - widths[f"dnw{index}"])
        figures[f"pfd_diff_{'m' if offset < 0 else 'p'}{abs(offset)}_ps"] = difference
        if abs(offset) >= LINEAR_FROM_PS:
            worst = max(worst, 100 * abs(difference - offset) / abs(offset))
    figures["pfd_gain_error_pct"] = worst
    figures["pfd_clock_edge_ps"] = 1e12 * widths["refrise"]
    figures["pfd_up_skew_ps"] = 1e12 * widths["upskew"]
    figures["pfd_power_uw"] = -1e6 * ctx.vdd * widths["supply"]

    found, faults = guard(ctx)
    if faults:
        raise SimulationError("; ".join(faults))
    return figures | found


if __name__ == "__main__":
    # corner name, then optional temperature and supply overrides
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else None
    vdd = float(sys.argv[3]) if len(sys.argv) > 3 else None
    folder = Path(tempfile.gettempdir(), "work", "pfd", "_".join([corner] + sys.argv[2:4]))
    print(f"pfd bench at {' '.join(sys.argv[1:4]) or corner} in {folder}", flush=True)
    for name, value in measure(Context.by_hand(corner, folder, temp=temp, vdd=vdd)).items():
        print(f"{name} = {value:.6g}")
