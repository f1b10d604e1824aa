#!/usr/bin/env python3
"""Pump noise by device, second cut against the first"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import noise, ring  # noqa: E402
from pllbench.common import KIT_NAME, ROOT, Context, SimulationError, _kit_cell  # noqa: E402

FIRST_CUT = "582b19e"
TARGET_GHZ = 4.0
FREQUENCIES = (1e6, 10e6)
FREQUENCY_TOLERANCE = 0.01
CLOSURE_TOLERANCE = 1e-3
TOTAL = "onoise_spectrum"
PREFIX = "onoise_"
SHOWN = 12
NAMED_SHARE = 0.01

# an excess below this share of the second cut's power is an even scaling
EVEN_SHARE = 0.01

# each device's role, by its path in the deck
ROLES = (
    (r"^\w\.xbias\.", "bias block"),
    (r"^\w\.xpump\.nref$", "reference diode"),
    (r"^\w\.xpump\.nsink\d$", "sink legs"),
    (r"^\w\.xpump\.nsource\d$", "source legs"),
    (r"^\w\.xpump\.nreturn\d$", "return legs"),
    (r"^\w\.xpump\.nbalance\d$", "return balance sinks"),
    (r"^\w\.xpump\.n(up|dn|ret)_(out|dump)$", "steering switches"),
    (r"^\w\.xpump\.xcode\d\.", "code switches"),
    (r"^\w\.xpump\.nreplica_\w+$", "replica unit"),
    (r"^\w\.xpump\.xreplica_amp\.", "replica amplifier"),
    (r"^\w\.xpump\.xdump_amp\.", "dump buffer"),
    (r"^\w\.xpump\.x(hold_inv|up_out|up_dump|dn_out|dn_dump|ret_out|ret_dump)\.", "switch drivers"),
)


class BreakdownError(ValueError):
    pass


def read_raw(text):
    """Variable names and a table of values (one row a point) from an ngspice ascii rawfile of real data"""
    header, found, body = text.partition("\nValues:\n")
    if not found:
        raise BreakdownError("no Values section")
    fields = dict(re.findall(r"(?m)^([A-Z][\w. ]*):[ \t]*(.*)$", header))
    if fields.get("Flags", "").split() != ["real"]:
        raise BreakdownError(f"flags '{fields.get('Flags')}', not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BreakdownError("no count of variables or points") from None
    variables = header.partition("\nVariables:\n")[2]
    names = []
    for index, line in enumerate(variables.splitlines()):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise BreakdownError(f"variable line {index} reads '{line.strip()}'")
        names.append(words[1])
    if len(names) != count or count < 2 or points < 1:
        raise BreakdownError(f"{len(names)} variables listed against {count}, and {points} points")
    words = body.split()
    if len(words) != points * (count + 1):
        raise BreakdownError(f"{len(words)} values, not {points} points of {count}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BreakdownError("a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BreakdownError("points are not numbered in order")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BreakdownError("a value is not finite")
    return names, table


def by_device(names, table):
    """Frequencies, the total output noise and each device's, in units a root hertz, from the noise1 plot.

    ngspice names a device's noise onoise_DEVICE and each of its generators onoise_DEVICE_GENERATOR,
    so a device is a name that others extend. The squares of the devices must add up to the total's."""
    if names[0] != "frequency" or names.count(TOTAL) != 1:
        raise BreakdownError(f"the plot holds no frequency scale or not one {TOTAL}")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BreakdownError("frequencies are not a rising sweep")
    total = table[:, names.index(TOTAL)]
    noisy = [name for name in names if name.startswith(PREFIX) and name != TOTAL]
    devices = {}
    for index, name in enumerate(names):
        if name in noisy and name[len(PREFIX):] not in devices and any(
                other.startswith(name + "_") for other in noisy):
            devices[name[len(PREFIX):]] = table[:, index]
    if not devices:
        raise BreakdownError("no device noise in the plot; the analysis needs a points-per-summary count")
    power = sum(values ** 2 for values in devices.values())
    if np.any(np.abs(power - total ** 2) > CLOSURE_TOLERANCE * total ** 2):
        worst = float(np.max(np.abs(power / total ** 2 - 1)))
        raise BreakdownError(f"the devices' noise adds up to {worst:.2%} off the total")
    return frequency, total, devices


def point(frequency, hz):
    """The index of the sweep point at hz"""
    index = int(np.argmin(np.abs(np.log(frequency / hz))))
    if abs(frequency[index] / hz - 1) > FREQUENCY_TOLERANCE:
        raise BreakdownError(f"the sweep has no point at {hz:g} Hz")
    return index


def role(device):
    for pattern, name in ROLES:
        if re.search(pattern, device):
            return name
    return "other"


def by_role(powers):
    found = {}
    for device, value in powers.items():
        found[role(device)] = found.get(role(device), 0.0) + value
    return found


def excess(first, second, scale=2.0):
    """Each name's power in the second cut beyond scale times the first, and its share of the whole excess,
    largest first. Where the whole excess is within EVEN_SHARE of the second cut's power, the cuts scale
    evenly and every share is None."""
    names = sorted(set(first) | set(second))
    total = sum(second.values())
    if not total > 0:
        raise BreakdownError("the second cut has no noise power")
    extra = {name: second.get(name, 0.0) - scale * first.get(name, 0.0) for name in names}
    whole = sum(extra.values())
    even = abs(whole) < EVEN_SHARE * total
    return sorted(((name, value, None if even else value / whole) for name, value in extra.items()),
                  key=lambda item: -item[1])


# netlists

def cells_from(files):
    """The cell netlist of a cut from its spice/ files (name to text), the whole PLL's deck left out"""
    kept = [text for name, text in sorted(files.items()) if name != "pll.sp"]
    if "pump.sp" not in files or "bias.sp" not in files:
        raise BreakdownError("the cut has no pump.sp or bias.sp")
    return "\n".join(kept)


def first_cut_cells(commit, pdk):
    """The first cut's cell netlist from git, with the kit cells it calls"""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise BreakdownError(f"git {' '.join(words)}: {result.stderr.strip()}")
        return result.stdout

    files = {}
    for path in git("ls-tree", "--name-only", commit, "spice/").split():
        if path.endswith(".sp"):
            files[Path(path).name] = git("show", f"{commit}:{path}")
    text = cells_from(files)
    for name in sorted(set(KIT_NAME.findall(text))):
        text += "\n" + _kit_cell(pdk, name)
    return text + "\n"


# runs

def device_deck(ctx, vctrl, tag):
    """The block bench's pump noise deck, with every device's part of the output noise written out"""
    circuit, found, _ = noise._pump_deck(ctx, vctrl, tag).partition("\n.control")
    if not found:
        raise BreakdownError("the pump noise deck has no control block")
    return "\n".join([circuit, ".control", "set num_threads=1", "op", f"noise v(sense) vhold {noise.SWEEP} 1",
                      "set filetype=ascii", "setplot noise1", f"write {tag}.raw", ".endc"])


def measure_cut(ctx, label, vctrl):
    # find the lock point unless given
    if vctrl is None:
        print(f"{label}: lock point at {TARGET_GHZ:g} GHz from the ring's band centres and two gain fits", flush=True)
        band, vctrl = ring.lock_point(ctx, TARGET_GHZ)
        print(f"{label}: band {band}, vctrl {vctrl:.4f} V", flush=True)
    # run the block bench's pump noise step, then the same deck by device
    figures = noise.measure_pump(ctx, vctrl)
    tag = "pump_devices"
    path = ctx.dir / f"{tag}.raw"
    path.unlink(missing_ok=True)
    ctx.simulate(tag, device_deck(ctx, vctrl, tag))
    if not path.exists():
        raise BreakdownError(f"{path} was not written")
    frequency, total, devices = by_device(*read_raw(path.read_text()))
    print(f"{label}: vctrl {vctrl:.4f} V, reset pulse {figures['pump_reset_ps']:.1f} ps, white noise averaged over the "
          f"period {figures['pump_noise_white_a2hz']:.3g} A^2/Hz, flicker corner "
          f"{figures['pump_flicker_corner_hz'] / 1e3:.0f} kHz, {len(devices)} noisy devices", flush=True)
    # keep each device's power at the jitter estimate's frequencies
    spectra = {}
    for hz in FREQUENCIES:
        index = point(frequency, hz)
        spectra[hz] = {"total": float(total[index]) ** 2,
                       "devices": {name: float(values[index]) ** 2 for name, values in devices.items()}}
    return {"vctrl": vctrl, "figures": figures, "spectra": spectra}


def density(power):
    return f"{1e12 * math.sqrt(power):.2f}"


def table(title, first, second, shown=None):
    """Rows by the second cut's power, largest first, with each row's share of the excess"""
    shares = {name: share for name, _, share in excess(first, second)}
    print(f"{title:<34} {'first pA/rtHz':>14} {'second pA/rtHz':>15} {'ratio':>7} {'share of excess':>16}", flush=True)
    for name in sorted(shares, key=lambda key: -second.get(key, 0.0))[:shown]:
        low, high = first.get(name, 0.0), second.get(name, 0.0)
        ratio = f"{high / low:.2f}" if low > 0 else "new"
        share = "-" if shares[name] is None else f"{round(100 * shares[name], 1) + 0.0:.1f}%"
        print(f"{name:<34} {density(low):>14} {density(high):>15} {ratio:>7} {share:>16}", flush=True)
    return shares


def report(first, second):
    white = [cut["figures"]["pump_noise_white_a2hz"] for cut in (first, second)]
    pulse = [cut["figures"]["pump_reset_ps"] for cut in (first, second)]
    print(f"\nwhite noise averaged over the period: {white[1]:.3g} A^2/Hz against {white[0]:.3g}, ratio "
          f"{white[1] / white[0]:.2f}; reset pulse {pulse[1]:.1f} ps against {pulse[0]:.1f} ps, ratio "
          f"{pulse[1] / pulse[0]:.2f}, so the white noise with up and dn on grew "
          f"{white[1] / white[0] / (pulse[1] / pulse[0]):.2f} times", flush=True)
    for hz in FREQUENCIES:
        one, two = first["spectra"][hz], second["spectra"][hz]
        print(f"\nwith up and dn on at {hz / 1e6:g} MHz: {density(two['total'])} pA/rtHz against "
              f"{density(one['total'])}, power ratio {two['total'] / one['total']:.2f}", flush=True)
        table("role", by_role(one["devices"]), by_role(two["devices"]))
        shares = table("device", one["devices"], two["devices"], SHOWN)
        if any(share is None for share in shares.values()):
            print(f"excess at {hz / 1e6:g} MHz: none, the second cut's power is within {100 * EVEN_SHARE:g}% of "
                  "twice the first cut's", flush=True)
            continue
        named = [f"{name} ({100 * share:.1f}%)" for name, share in shares.items() if share >= NAMED_SHARE]
        print(f"excess (the second cut's power less twice the first cut's, as an even scaling gives) at "
              f"{hz / 1e6:g} MHz: " + ", ".join(named), flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "pump_noise")
    parser.add_argument("--first", default=FIRST_CUT, help="commit of the first cut's netlist")
    parser.add_argument("--vctrl", type=float, nargs=2, metavar=("FIRST", "SECOND"),
                        help="lock voltages of the two cuts, in place of the ring's lock runs")
    args = parser.parse_args()

    # write the first cut's netlist into its own run folder
    second = Context.by_hand(args.corner, args.folder / args.corner / "second")
    first = Context.by_hand(args.corner, args.folder / args.corner / "first")
    first.netlist.write_text(first_cut_cells(args.first, os.environ.get("PDK_ROOT", "/opt/pdk")))
    print(f"pump noise at {args.corner}: the second cut from spice/, the first cut's netlist from {args.first} in "
          f"{first.netlist}", flush=True)
    # measure both cuts, then compare them device by device
    vctrl = args.vctrl or (None, None)
    found_first = measure_cut(first, "first cut", vctrl[0])
    found_second = measure_cut(second, "second cut", vctrl[1])
    report(found_first, found_second)


if __name__ == "__main__":
    try:
        main()
    except (BreakdownError, SimulationError) as error:
        sys.exit(f"pump noise: {error}")
