#!/usr/bin/env python3
"""Replica error flop check"""

import argparse
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1])]

from pllbench import replica  # noqa: E402
from pllbench.common import Context, SimulationError, control_input  # noqa: E402

EDGE = 10e-12

# rising clock edges: slow cycles that the tap-15 path meets, fast ones it misses, then slow again
SLOW = 600e-12
FAST = 300e-12
RISES = ([0.3e-9 + SLOW * index for index in range(7)] + [4.2e-9 + FAST * index for index in range(6)] +
         [6.3e-9 + SLOW * index for index in range(3)] + [8.1e-9 + SLOW * index for index in range(4)])
STOP = 10.3e-9

# clear over the first two edges, whose capture follows the preset state, and again after the fast cycles
CLEARS = [(0.0, 1.2e-9), (7.7e-9, 8.0e-9)]

# err sampled after the slow cycles, after the fast ones, through the slow ones, and after the clear
SAMPLES = {"err_slow": 4.15e-9, "err_fast": 6.2e-9, "err_held": 7.65e-9, "err_cleared": 10.2e-9}
EXPECT_HIGH = {"err_slow": False, "err_fast": True, "err_held": True, "err_cleared": False}


def clock_wave(volts):
    """Rising edges at RISES, each high for 250 ps"""
    points = ["0 0"]
    for rise in RISES:
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {volts}", f"{rise + 250e-12:.6g} {volts}",
                   f"{rise + 250e-12 + EDGE:.6g} 0"]
    return f"pwl({' '.join(points)})"


def clear_wave(volts):
    """High from the start to the first clear's end, then high over the second"""
    (_, first_end), (second_start, second_end) = CLEARS
    points = [f"0 {volts}", f"{first_end:.6g} {volts}", f"{first_end + EDGE:.6g} 0",
              f"{second_start:.6g} 0", f"{second_start + EDGE:.6g} {volts}", f"{second_end:.6g} {volts}",
              f"{second_end + EDGE:.6g} 0"]
    return f"pwl({' '.join(points)})"


def deck(ctx):
    volts = ctx.vdd
    lines = replica._replica_lines(volts, 0)
    lines = [line for line in lines if not line.startswith(("vclock ", "vclear "))]
    at = lines.index(".options method=trap klu rshunt=1e9")
    lines[at:at] = [f"vclock source vss {clock_wave(volts)}", f"vdrive vdd_drive vss {volts}",
                    *control_input("clear", clear_wave(volts))]
    lines += [f"tran 1p {STOP:g} 0 1p"]
    lines += [f"meas tran {name} find v(err) at={time:g}" for name, time in SAMPLES.items()]
    lines.append(".endc")
    return "\n".join(lines)


def judge(found, vdd):
    """Samples of err that are not at the expected rail (within 10% of the supply); a missing one raises"""
    missing = sorted(set(SAMPLES) - set(found))
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    wrong = []
    for name in SAMPLES:
        value = float(found[name])
        good = value > 0.9 * vdd if EXPECT_HIGH[name] else value < 0.1 * vdd
        if not good:
            wrong.append(name)
    return wrong


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--folder", default="build/hand/replica_error")
    arguments = parser.parse_args()
    ctx = Context.by_hand(arguments.corner, Path(arguments.folder) / arguments.corner)
    print(f"replica error flop at {arguments.corner}: tap 15, trim 0, clock at {SLOW * 1e12:.0f} ps, "
          f"{FAST * 1e12:.0f} ps, then {SLOW * 1e12:.0f} ps, clear after the fast cycles", flush=True)
    try:
        found = ctx.measures(ctx.simulate("replica_error", deck(ctx)), list(SAMPLES))
    except SimulationError as error:
        print(f"replica error flop at {arguments.corner}: stopped: {error}")
        return 1
    wrong = judge(found, ctx.vdd)
    for name, value in found.items():
        print(f"{name} = {value:.4f} V ({'WRONG' if name in wrong else 'as expected'})", flush=True)
    print(f"replica error flop at {arguments.corner}: {len(wrong)} wrong of {len(found)}, "
          f"ngspice CPU {ctx.cpu_since(0):.0f} s", flush=True)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
