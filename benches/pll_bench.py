#!/usr/bin/env python3
"""PLL command bench"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from pllbench import divider, glitch, loop, model_rows, noise, pfd, pump, ring, sensitivity, spine, spur  # noqa: E402
from pllbench.common import RANKS, Context, LineOutput, SimulationError  # noqa: E402
from nowdroop.measure import MeasurementError  # noqa: E402
from nowdroop import cases  # noqa: E402
from nowdroop.plant import ModelError  # noqa: E402
from nowdroop.sens_cal import HarnessError  # noqa: E402

TARGETS = {"3p0": 3.0, "4p0": 4.0, "4p5": 4.5}


def report(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}", flush=True)


def step(title, function, ctx, *args, prefix="", **kwargs):
    """One bench step, with the ngspice CPU of its runs (those named from prefix where steps overlap)"""
    print(f"# {title}", flush=True)
    started = time.time()
    mark = len(ctx.cpu)
    figures = function(ctx, *args, **kwargs)
    print(f"# {title} took {ctx.cpu_since(mark, prefix):.0f} s of ngspice CPU, {time.time() - started:.0f} s of wall time",
          flush=True)
    return figures


def cpu_summary(ctx, bench):
    for line in ctx.cpu_lines(bench):
        print(line, flush=True)


def lock_points(figures):
    return {key: (int(figures[f"band_{key}"]), figures[f"vctrl_lock_{key}"]) for key in TARGETS}


def blocks(ctx):
    figures = {}

    # Every bench command starts at once, and the block bench's chain of steps (pump, ring over
    # bands, then noise, sensitivity, spur and power) is the longest after the loop bench's, so its
    # runs take a free ngspice slot before the glitch and spine benches' runs.
    ctx.rank = RANKS["blocks"]

    # The fast corner at 105 C exists for the holdover row alone, so it measures only what the
    # phase-domain model's holdover run takes: leakage, pump and guard, and K at 4.0 GHz.
    if ctx.corner == "ff" and ctx.temp == 105:
        print("# ff at 105 C serves the holdover row: held leakage, guard timing and K for the model")

        # the fault run of the holdover row waits on this chain alone, so its steps run side by side
        with ThreadPoolExecutor(max_workers=2) as pool:
            held = pool.submit(step, "pump held at its own input, then by pll's hold input with the guard disarmed",
                               held_pump, ctx, prefix="pump_hold")
            found = pool.submit(step, "pump, guard, pll's hold gate and lock point for holdover",
                                model_rows.holdover_measure, ctx, prefix=model_rows.HOLDOVER_DECKS)
            figures |= held.result() | found.result()
        print("# pump_leak_controller_na: the controller's hold through its port buffer and pll's own gate, "
              "guard, bias and pump from pll's netlist, arm low", flush=True)
        report(figures)
        found = step("phase-domain model, holdover", model_rows.holdover, ctx, figures, tuple(model_rows.HELD_PATHS),
                     gate=True)
        report(found)
        cpu_summary(ctx, "blocks")
        return figures | found

    # pump first, because its window bounds the ring's tuning
    figures |= step("pump, bias and filter", pump.measure, ctx)
    report(figures)
    low, high = figures["pump_window_low_v"], figures["pump_window_high_v"]

    # The divider, switch, PFD and guard do not depend on the ring, so they run beside it, and
    # the noise, sensitivity, spur and power runs start together once the lock points are known.
    with ThreadPoolExecutor(max_workers=5) as pool:
        side = pool.submit(divider_and_pfd, ctx)
        found = step("ring over bands and lock points", ring.measure, ctx, low, high, prefix="ring_")
        report(found)
        figures |= found

        locks = lock_points(figures)
        band, vctrl = locks["4p0"]
        jobs = [
            pool.submit(step, "noise sources at the 4.0 GHz lock point", noise.measure, ctx, band, vctrl,
                        prefix="noise_"),
            pool.submit(step, "supply sensitivity at 150 MHz", sensitivity.measure, ctx, locks, prefix="sensitivity_"),
            pool.submit(step, "reference spur in steady lock at the 4.0 GHz lock point", spur.measure_spur, ctx, band,
                        vctrl, figures["k_per_v_4p0"], prefix="spur_"),
        ]
        if ctx.corner == "tt":
            jobs.append(pool.submit(step, "PLL power in lock on transistors", whole_power, ctx, band, vctrl,
                                    prefix="power"))
        for job in [side, *jobs]:
            found = job.result()
            report(found)
            figures |= found

    figures["divider_headroom_pct"] = 100.0 * (figures["divider_fmax_ghz"] / figures["ring_fmax_ghz"] - 1.0)
    report({"divider_headroom_pct": figures["divider_headroom_pct"]})

    # PLL power at 4.0 GHz from the whole PLL on transistors in lock, with the sum of each block's
    # supply power in its own bench as a cross-check; the modulator, guard and filter draw leakage only
    parts = {
        "ring_power_mw_4p0": figures["ring_power_mw_4p0"],
        "vco_bias_power_mw_4p0": figures["vco_bias_power_mw_4p0"],
        "pump_bias_power_mw": figures["pump_supply_uw"] / 1e3,
        "pfd_power_mw": figures["pfd_power_uw"] / 1e3,
        "divider_power_mw": figures["divider_power_uw"] / 1e3,
        "switch_power_mw": figures["switch_power_uw"] / 1e3,
    }
    found = {"power_sum_mw": sum(parts.values())}
    print("# power_sum_mw is the sum of " + ", ".join(parts))
    report(found)
    figures |= found

    # phase-domain model on the figures measured above at this corner
    found = step("phase-domain model", model_rows.blocks, ctx, figures)
    report(found)
    figures |= found

    figures["bench_cpu_s"] = ctx.cpu_since(0)
    report({"bench_cpu_s": figures["bench_cpu_s"]})
    cpu_summary(ctx, "blocks")
    return figures


def held_pump(ctx):
    return pump.pump_hold(ctx) | pump.controller_hold(ctx)


def divider_and_pfd(ctx):
    figures = step("divider and clock switch", divider.measure, ctx, prefix=("divider_", "clock_switch"))
    return figures | step("pfd and reference guard", pfd.measure, ctx, prefix="pfd_")


def whole_power(ctx, band, vctrl):
    figures = {"power_mw": loop.power(ctx, band, vctrl)}
    print(f"# power_mw is the supply power of pll (spice/pll.sp) on transistors in lock at 4.0 GHz (band {band}, "
          f"vctrl {vctrl:.3f} V), over the last of {loop.POWER_CYCLES} reference cycles, with the port buffers, "
          "the reference driver and the spine's first stage on supplies of their own", flush=True)
    print(f"# power run: {loop.MERGED_NOTE}", flush=True)
    return figures


def closed_loop(ctx):
    # the loop's two long runs are the longest of a CI run, so its runs take a free slot first
    ctx.rank = RANKS["loop"]

    band, vctrl, gain = step("lock point and gain at 4.0 GHz", ring.lock_fit, ctx, 4.0)
    print(f"# stand-in fitted at {ctx.corner}: band {band}, lock voltage {vctrl:.4f} V, K {gain:.3f} /V", flush=True)
    report({"band": band, "vctrl_preset_v": vctrl, "gain_per_v": gain})

    # The whole loop on transistors takes over 30 minutes a corner, so two runs serve in
    # its place, side by side: the settling run with the oscillator and divider fitted to
    # the ring bench, and ten reference cycles with every block on transistors.
    print("# phase_error_ps and start_error_ps come from the settling run: pfd, ref_guard, bias, pump, filter,")
    print("# modulator, ref_buffer and a kit inverter on transistors; vco_bias, ring and divider behavioural, fitted here")
    print("# transistor_* figures come from ten reference cycles of pll (spice/pll.sp) on transistors, every controller")
    print("# output through its port buffer, started at the lock voltage;")
    print(f"# ten cycles: {loop.MERGED_NOTE}")
    print(f"# static_phase_offset_ps, ripple_mv and ripple_fundamental_mv from their last {loop.LAST_CYCLES} cycles")
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(step, "settling run from a phase error", loop.settling, ctx, band, vctrl, gain,
                               prefix="loop")
        cycles = pool.submit(step, "ten reference cycles on transistors", loop.transistor_cycles, ctx, band, vctrl,
                             prefix="cycles")
        figures, traces = settling.result()
        for index, error in enumerate(traces["errors"]):
            print(f"# cycle {index} phase error {error * 1e12:.1f} ps")
        report(figures)
        found = step("sampled model from the settling run's start", model_rows.agreement, ctx, traces, band, vctrl, gain,
                     prefix="pump")
        report(found)
        figures |= found

        # The two runs serve together: a ten-cycle run that fails, miscounts or corrects the
        # wrong way stops the bench, and with it every figure of the loop.
        found = cycles.result()

    # The ten cycles are still correcting their preset error, so their ripple overstates the spur.
    # The row's spur comes from the steady-lock deck of the block bench.
    found["cycles_spur_dbc"] = cases.spur_dbc(found["ripple_fundamental_mv"] * 1e-3, gain, 16 * 250e6, 250e6)
    report(found)
    total = {"bench_cpu_s": ctx.cpu_since(0)}
    report(total)
    cpu_summary(ctx, "loop")
    return figures | found | total


def glitches(ctx):
    print("# min_pulse_pct is the shortest high or low time at the spine input over the switch runs of every seed,")
    print("# as a share of the shorter of the reference and vco periods, 0 where out did not follow sel or park")
    print("# code_step_period_pct is the modulator deck's vctrl change through K (open loop, pump held)")
    figures = step("clock switch, band and modulator steps", glitch.measure_all, ctx)
    figures["bench_cpu_s"] = ctx.cpu_since(0)
    report(figures)
    cpu_summary(ctx, "glitch")
    return figures


def spine_bench(ctx):
    print("# spine, replica and flop figures come from transistor runs of the spine and replica cells;")
    print("# sensitivity_* from vco_bias, ring, filter, merged modulator and held pump on transistors at each lock point;")
    print("# code_error, fmax_gain_pct and cal_fail_missed from the calibration model on those figures, with the RTL")
    print("# sens_cal built by Verilator; phase_code_error, fmax_gain_phase_pct and tracking_share_pct from the same")
    print("# model and RTL in the phase mode, with S(k, p) from the local phase filter read from the netlist;")
    print("# phase_resistor_jitter_ps_* is an estimate of the phase resistors' noise alone;")
    print("# warm_calibration_us from the same model and RTL, restarted at 4.0 GHz on its stored pair")
    figures = step("spine, replica and ring sensitivity on transistors", spine.measure, ctx)
    report(figures)
    found = step("calibration on the replica, model with sens_cal", spine.calibrate, ctx, figures)
    report(found)
    total = {"bench_cpu_s": ctx.cpu_since(0)}
    report(total)
    cpu_summary(ctx, "spine")
    return figures | found | total


def guard(ctx):
    figures, faults = step("reference guard sequence", pfd.guard, ctx)
    report(figures)
    missed = pfd.guard_budget(figures)
    for name in missed:
        print(f"# guard budget missed: {name}", flush=True)
    for fault in faults:
        print(f"# {fault}", flush=True)
    cpu_summary(ctx, "guard")
    if missed or faults:
        raise SimulationError(f"{len(missed)} budgets missed and {len(faults)} faults in the guard sequence")
    return figures


def main():
    parser = argparse.ArgumentParser()
    modes = {"blocks": blocks, "loop": closed_loop, "glitch": glitches, "guard": guard, "spine": spine_bench}
    parser.add_argument("mode", choices=list(modes))
    parser.add_argument("--hand", metavar="CORNER", help="run outside signoff at a corner of the locked limits")
    parser.add_argument("--folder", default="build/hand")
    arguments = parser.parse_args()
    sys.stdout = LineOutput(sys.stdout)
    try:
        if arguments.hand:
            ctx = Context.by_hand(arguments.hand, Path(arguments.folder) / arguments.mode / arguments.hand)
        else:
            ctx = Context.from_signoff()
        print(f"# bench {arguments.mode} at {ctx.corner}: {ctx.vdd} V, {ctx.temp} C, {ctx.params}", flush=True)
        modes[arguments.mode](ctx)
    except (SimulationError, MeasurementError, ModelError, HarnessError) as failure:
        print(f"# bench {arguments.mode} stopped: {failure}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
