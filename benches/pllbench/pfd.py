"""Phase-frequency detector and reference guard testbench"""

import sys
import tempfile
from pathlib import Path

from pllbench.common import Context, SimulationError

PERIOD = 4e-9
EDGE = 16e-12
CLOCK_LOAD = "3f"
OFFSETS_PS = [-100, -20, -5, 0, 5, 20, 100]
LINEAR_FROM_PS = 20
LATE_EDGE = 0.8e-9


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


def _pump_loads():
    return [f"Cload_{net} {net} vss 0.5f" for net in ("up", "upb", "dn", "dnb")]


def _run_gain(ctx):
    """One warm-up cycle, then one cycle for each phase offset of fb behind ref"""
    start = 1e-9
    offsets = [0] + OFFSETS_PS
    ref_edges = [start + index * PERIOD for index in range(len(offsets))]
    fb_edges = [edge + offset * 1e-12 for edge, offset in zip(ref_edges, offsets)]
    stop = ref_edges[-1] + PERIOD
    body = _supply() + _clock("ref", ref_edges, stop) + _clock("fb", fb_edges, stop) + _pump_loads()
    body += ["xpfd ref fb up upb dn dnb vdd vss pfd", ".control", f"tran 0.5p {stop * 1e9:.3f}n 0 1p"]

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
    values = ctx.measures(ctx.simulate("pfd_gain", "\n".join(body)), names)
    return offsets[1:], values


def _run_guard(ctx):
    """Lock, a late reference edge, a dead reference, then the same dead reference disarmed"""
    start = 1e-9
    fb_edges = [start + index * PERIOD for index in range(10)]
    late = LATE_EDGE
    ref_edges = [fb_edges[0], fb_edges[1], fb_edges[2] + late, fb_edges[3], fb_edges[6], fb_edges[7], fb_edges[9]]
    dead = fb_edges[4]
    disarmed = fb_edges[8]
    stop = fb_edges[9] + PERIOD / 2
    arm_low = disarmed - PERIOD / 2

    # drive arm through a kit inverter like the clocks
    arm = (f"varm_in arm_in vss pwl(0 0 {arm_low * 1e12:.3f}p 0 {(arm_low + EDGE) * 1e12:.3f}p {{vdd}})",
           "xarm_drive vss vdrive arm_in arm INVx1_ASAP7_75t_R")
    body = _supply() + _clock("ref", ref_edges, stop) + _clock("fb", fb_edges, stop) + _pump_loads()
    body += list(arm)
    body += ["xpfd ref fb up upb dn dnb vdd vss pfd",
             "xguard up dn ref arm hold ret vdd vss ref_guard",
             "Cload_hold hold vss 0.5f", "Cload_ret ret vss 0.5f",
             ".control", f"tran 0.5p {stop * 1e9:.3f}n 0 2p"]
    half = ctx.vdd / 2
    lock = fb_edges[2] - 0.5e-9
    late_window = fb_edges[2] - 0.5e-9
    dead_window = dead - 0.5e-9
    back = ref_edges[4]

    # check that lock raises neither output
    body += [f"meas tran holdlock max v(hold) from={start:.4e} to={lock:.4e}",
             f"meas tran retlock max v(ret) from={start:.4e} to={lock:.4e}"]

    # time hold against a late but live reference edge
    body += [f"meas tran holdlate trig v(fb) val={half} td={late_window:.4e} rise=1 "
             f"targ v(hold) val={half} td={late_window:.4e} rise=1",
             f"meas tran release trig v(ref) val={half} td={fb_edges[2] + 0.5 * late:.4e} rise=1 "
             f"targ v(hold) val={half} td={fb_edges[2] + 0.5 * late:.4e} fall=1",
             f"meas tran retearly max v(ret) from={fb_edges[2]:.4e} to={fb_edges[3]:.4e}"]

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

    # check that the disarmed guard stays quiet
    body += [f"meas tran holdoff max v(hold) from={disarmed - 1e-9:.4e} to={stop:.4e}",
             f"meas tran retoff max v(ret) from={disarmed - 1e-9:.4e} to={stop:.4e}"]
    names = ["holdlock", "retlock", "holdlate", "release", "retearly", "holdtime", "pumped", "latetime", "retwidth",
             "retrepeat", "holdstays", "returned", "holdoff", "retoff"]
    body += [f"print {name}" for name in names] + [".endc"]
    return ctx.measures(ctx.simulate("pfd_guard", "\n".join(body)), names)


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

    guard = _run_guard(ctx)
    half = ctx.vdd / 2
    for name in ("holdlock", "retlock", "retearly", "retrepeat", "holdoff", "retoff"):
        if guard[name] > half:
            raise SimulationError(f"ref_guard asserted an output where it must stay low ({name} = {guard[name]:.3f} V)")
    if guard["holdlate"] > LATE_EDGE:
        raise SimulationError("ref_guard did not assert hold before the late reference edge")
    if guard["holdstays"] < half:
        raise SimulationError("ref_guard dropped hold while the reference was still missing")
    figures["guard_hold_ns"] = 1e9 * guard["holdtime"]
    figures["guard_late_ns"] = 1e9 * guard["latetime"]
    figures["guard_ret_ns"] = 1e9 * guard["retwidth"]
    figures["guard_ret_ratio"] = guard["retwidth"] / guard["holdtime"]
    figures["guard_pumped_ns"] = 1e9 * guard["pumped"]
    figures["guard_release_ps"] = 1e12 * guard["release"]
    return figures


if __name__ == "__main__":
    # corner name, then optional temperature and supply overrides
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else None
    vdd = float(sys.argv[3]) if len(sys.argv) > 3 else None
    folder = Path(tempfile.gettempdir(), "work", "pfd", "_".join([corner] + sys.argv[2:4]))
    print(f"pfd bench at {' '.join(sys.argv[1:4]) or corner} in {folder}", flush=True)
    for name, value in measure(Context.by_hand(corner, folder, temp=temp, vdd=vdd)).items():
        print(f"{name} = {value:.6g}")
