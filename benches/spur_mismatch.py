#!/usr/bin/env python3
"""Reference spur and static phase offset over mismatch"""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from pllbench import glitch, mismatch, ring, spur  # noqa: E402
from pllbench.common import Context, LineOutput, SimulationError, run_identity  # noqa: E402
from nowdroop.measure import MeasurementError  # noqa: E402

CORNERS = ("tt", "ss")
SEEDS = glitch.SEEDS
TARGET_GHZ = 4.0

# Each spur run is one ngspice run after another, so four runs side by side keep four runs at once.
JOBS = 4

SPUR = "reference_spur_dbc"
OFFSET = "spur_offset_ps"


class SpreadError(ValueError):
    pass


def figure(figures, name, where):
    """One finite figure of a run; a missing or garbled one raises"""
    if name not in figures:
        raise SpreadError(f"{where} gave no {name}")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise SpreadError(f"{where} gave {name} as '{figures[name]}', not a number") from None
    if not math.isfinite(value):
        raise SpreadError(f"{where} gave {name} as {value}")
    return value


def label(corner, seed):
    return f"{corner}, {'unmatched' if seed is None else f'seed {seed}'}"


def worst(results):
    """The highest spur and the static phase offset of largest size over results, each as
    (value, corner, seed). results maps (corner, seed) to a run's figures."""
    if not results:
        raise SpreadError("no run to take the worst of")
    spurs = [(figure(figures, SPUR, label(*key)), *key) for key, figures in results.items()]
    offsets = [(figure(figures, OFFSET, label(*key)), *key) for key, figures in results.items()]
    return max(spurs, key=lambda item: item[0]), max(offsets, key=lambda item: abs(item[0]))


def seed_name(seed):
    return "unmatched" if seed is None else f"seed{seed}"


def lock_point(corner, folder):
    """Band, vctrl and K at 4.0 GHz with no offsets, from the ring's lock fit"""
    ctx = Context.by_hand(corner, folder / corner / "lock")
    band, vctrl, gain = ring.lock_fit(ctx, TARGET_GHZ)
    print(f"# {corner}: 4.0 GHz in band {band} at {vctrl:.4f} V, K {gain:.3f} /V "
          f"({ctx.cpu_since(0):.0f} s of ngspice CPU)", flush=True)
    return band, vctrl, gain, ctx.cpu_since(0)


def spur_run(corner, seed, lock, folder):
    """The spur deck at one corner and seed; returns its figures and CPU, or the reason it failed"""
    band, vctrl, gain = lock
    ctx = Context.by_hand(corner, folder / corner / seed_name(seed))
    print(f"# {label(corner, seed)}: spur runs start", flush=True)
    try:
        found = spur.measure_spur(ctx, band, vctrl, gain, seed)
        figure(found, SPUR, label(corner, seed))
        figure(found, OFFSET, label(corner, seed))
    except (SimulationError, MeasurementError, SpreadError) as error:
        print(f"# {label(corner, seed)}: failed: {error}", flush=True)
        return None, str(error), ctx.cpu_since(0)
    drawn = "" if seed is None else (f", {found['spur_devices']:.0f} devices at "
                                     f"{found['spur_offset_rms_mv']:.1f} mV rms")
    print(f"# {label(corner, seed)}: reference spur {found[SPUR]:.2f} dBc, static phase offset "
          f"{found[OFFSET]:+.3f} ps (fb behind ref){drawn} ({ctx.cpu_since(0):.0f} s of ngspice CPU)", flush=True)
    return found, "", ctx.cpu_since(0)


def commit():
    identity = run_identity()
    return identity["commit"] + (" with uncommitted changes" if identity["tree"] != "clean" else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", metavar="CORNER", help=f"corners of the locked limits; {' and '.join(CORNERS)} "
                        "when none is named")
    parser.add_argument("--seeds", nargs="+", type=int, default=list(SEEDS), metavar="SEED",
                        help=f"mismatch seeds, by default the glitch bench's {', '.join(map(str, SEEDS))}")
    parser.add_argument("--folder", default="build/hand/spur_mismatch")
    arguments = parser.parse_args()
    sys.stdout = LineOutput(sys.stdout)
    corners = arguments.corners or list(CORNERS)
    seeds = list(dict.fromkeys(arguments.seeds))
    folder = Path(arguments.folder).resolve()
    started = time.time()
    print(f"# spur deck at {', '.join(corners)} on {commit()}, unmatched and with seeds {', '.join(map(str, seeds))} "
          f"of {mismatch.SIGMA_V * 1e3:g} mV delvtrand on every device of pfd, ref_guard, bias, pump, filter, "
          "merged modulator and vco_bias (schematic)", flush=True)

    # lock points with no offsets, the corners side by side
    try:
        with ThreadPoolExecutor(max_workers=max(1, JOBS // ring.JOBS)) as pool:
            locks = dict(zip(corners, pool.map(lambda corner: lock_point(corner, folder), corners)))
    except SimulationError as error:
        print(f"# no lock point, so no spur run: {error}")
        return 1
    cpu = sum(lock[3] for lock in locks.values())

    # every corner and seed, the unmatched run first
    keys = [(corner, seed) for corner in corners for seed in [None, *seeds]]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = dict(zip(keys, pool.map(lambda key: spur_run(*key, locks[key[0]][:3], folder), keys)))
    cpu += sum(spent for _, _, spent in done.values())

    # the table, then the worst of each
    print(f"# {'corner':<10} {'seed':<10} {'spur (dBc)':>11} {'offset (ps)':>12}")
    for (corner, seed), (found, reason, _) in done.items():
        name = "unmatched" if seed is None else str(seed)
        if found is None:
            print(f"# {corner:<10} {name:<10} failed: {reason}")
        else:
            print(f"# {corner:<10} {name:<10} {found[SPUR]:>11.2f} {found[OFFSET]:>+12.3f}")
    failed = [label(*key) for key, (found, _, _) in done.items() if found is None]
    print(f"# {cpu:.0f} s of ngspice CPU, {time.time() - started:.0f} s of wall time", flush=True)
    if failed:
        print(f"# no worst figures, because these runs failed: {'; '.join(failed)}")
        return 1
    sampled = {key: found for key, (found, _, _) in done.items() if key[1] is not None}
    plain = {key: found for key, (found, _, _) in done.items() if key[1] is None}
    (spur_worst, spur_corner, spur_seed), (offset_worst, offset_corner, offset_seed) = worst(sampled)
    (spur_plain, spur_plain_corner, _), (offset_plain, offset_plain_corner, _) = worst(plain)
    print(f"# worst over seeds {', '.join(map(str, seeds))} at {', '.join(corners)}, with the unmatched runs' worst beside it")
    print(f"worst_reference_spur_dbc = {spur_worst:.6g}  # {spur_corner}, seed {spur_seed}; "
          f"unmatched {spur_plain:.6g} at {spur_plain_corner}")
    print(f"worst_static_phase_offset_ps = {offset_worst:.6g}  # {offset_corner}, seed {offset_seed}; "
          f"unmatched {offset_plain:.6g} at {offset_plain_corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
