#!/usr/bin/env python3
"""Mid-code check of the interpolated supply sensitivity"""

import argparse
import cmath
import math
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1])]

from pllbench import sensitivity, spine  # noqa: E402
from pllbench.common import Context  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--target", default="4p0", choices=list(spine.TARGETS))
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--folder", default="build/hand/midcode")
    arguments = parser.parse_args()
    ctx = Context.by_hand(arguments.corner, Path(arguments.folder) / arguments.corner)

    # lock point as the spine bench finds it
    band, vctrl, _ = spine.lock_points(ctx)[arguments.target]
    print(f"# {arguments.target} at {arguments.corner}: band {band}, {vctrl:.4f} V", flush=True)

    # measure both end codes and the mid code, the mid code with its fifteen units apart
    found = {}
    for code in (0, arguments.code, 15):
        figures = sensitivity.phasor_point(ctx, arguments.target, band, vctrl, code)
        found[code] = cmath.rect(figures[f"sensitivity_pct_{arguments.target}_code{code}"],
                                 math.radians(figures[f"sensitivity_deg_{arguments.target}_code{code}"]))

    # compare with the straight line between the end codes
    share = arguments.code / 15
    line = found[0] + share * (found[15] - found[0])
    error = abs(found[arguments.code] - line)
    print(f"code {arguments.code}: measured {abs(found[arguments.code]):.4f} %/% at "
          f"{math.degrees(cmath.phase(found[arguments.code])):+.2f} deg, interpolated {abs(line):.4f} %/% at "
          f"{math.degrees(cmath.phase(line)):+.2f} deg, difference {error:.4f} %/% "
          f"({100 * error / abs(found[arguments.code]):.2f}% of the measured value), "
          f"ngspice CPU {ctx.cpu_since(0):.0f} s", flush=True)


if __name__ == "__main__":
    main()
