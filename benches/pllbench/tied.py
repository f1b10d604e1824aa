"""Modulator with its units merged"""

import os
import re

from . import analog_top
from .common import CONTROL_DRIVER, GENERATED, SimulationError, _kit_cell

# Where every unit holds the same code (the sensitivity decks at code 0 and 15, and the loop decks
# at code 0), the fifteen units are one circuit in parallel fifteen times over. ngspice's m on a
# subcircuit call does not reach the kit's compiled devices (a call with m=15 drew the current of
# one device), so the merged unit multiplies every device's fins and every capacitor instead. Fifteen
# nmos_rvt devices of 112 fins and one of 1680 fins gave the same drain current and capacitance
# within 0.02% at tt (op and ac at 1 GHz). The phase filter's resistors are the only resistors that
# merge: fifteen in parallel are one of a fifteenth the resistance.
UNITS = 15
RESISTORS = ("Rphase0", "Rphase1")
MERGED_RESISTORS = {resistor.lower() for resistor in RESISTORS}
UNIT = "modulator_unit"
TOP = "modulator"
TIED = "modulator_tied"
SPLIT = "modulator_split"
TOP_TIED = "pll_tied"

SUBCKT = r"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*\n?"
FINS = re.compile(r"(?i)\bnfin=(\d+)\b")


def _subckt(text, name):
    found = re.search(SUBCKT.format(name=re.escape(name)), text)
    if not found:
        raise SimulationError(f"the netlist has no subcircuit {name}")
    return found.group(1).split(), found.group(2)


def _scaled(value, factor):
    return f"{{{factor}*({value.strip('{}')})}}"


def _divided(value, factor):
    return f"{{({value.strip('{}')})/{factor}}}"


def merged_unit(text, units=UNITS):
    """modulator_unit with every device's fins and every capacitor multiplied by units, and the phase
    filter's resistors divided by it"""
    return merged_cell(text, UNIT, f"{UNIT}_tied", units)


def merged_cell(text, cell, name, units=UNITS):
    """A subcircuit of transistors, capacitors and the phase filter's resistors under a new name, with
    every device's fins and every capacitor multiplied by units and those resistors divided by it"""
    ports, body = _subckt(text, cell)
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or line.lstrip().startswith("*"):
            lines.append(line)
            continue
        kind = fields[0][0].upper()
        device = line.split("$")[0].rstrip()
        if kind == "N":
            fins = FINS.findall(device)
            if len(fins) != 1:
                raise SimulationError(f"{cell}: no single nfin in '{device}'")
            lines.append(FINS.sub(f"nfin={int(fins[0]) * units}", device))
        elif kind == "C" and len(fields) >= 4:
            lines.append(" ".join(fields[:3] + [_scaled(fields[3], units)]))
        elif kind == "R" and fields[0].lower() in MERGED_RESISTORS and len(device.split()) == 4:
            lines.append(" ".join(fields[:3] + [_divided(fields[3], units)]))
        else:
            raise SimulationError(f"{cell}: cannot merge '{device}'")
    return f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n"


def merged_top(text, units=UNITS):
    """modulator with one merged unit on code0 in place of its units, the same ports otherwise"""
    ports, body = _subckt(text, TOP)
    calls = [line for line in body.splitlines() if re.match(rf"(?i)^x\w+\s.*\b{UNIT}\s*$", line.strip())]
    if len(calls) != units:
        raise SimulationError(f"{TOP} calls {UNIT} {len(calls)} times, not {units}")

    # every unit must differ only in its plate and its code
    shared = {tuple(field for index, field in enumerate(call.split()[1:-1]) if index not in (1, 2)) for call in calls}
    if len(shared) != 1:
        raise SimulationError(f"the units of {TOP} do not share their other nets")
    first = calls[0].split()
    if first[3].lower() != "code0":
        raise SimulationError(f"the first unit of {TOP} is driven by {first[3]}, not code0")

    kept = [line for line in body.splitlines() if line not in calls[1:]]
    dropped = {call.split()[2] for call in calls[1:]}
    stray = [line for line in kept if dropped & set(line.split("$")[0].split()[1:])]
    if stray:
        raise SimulationError(f"{TOP} ties its own elements to the other units' plates: {stray[0].strip()}")
    kept = [" ".join(first[:-1] + [f"{UNIT}_tied"]) if line == calls[0] else line for line in kept]
    return f".subckt {TIED} {' '.join(ports)}\n" + "\n".join(kept) + f"\n.ends {TIED}\n"


def split_top(text, units=UNITS):
    """modulator with unit 0 as it is on code0 and the other units merged into one on code1.

    For decks in which one unit moves and the rest hold one code; code2 to code14 drive nothing."""
    ports, body = _subckt(text, TOP)
    calls = [line for line in body.splitlines() if re.match(rf"(?i)^x\w+\s.*\b{UNIT}\s*$", line.strip())]
    if len(calls) != units:
        raise SimulationError(f"{TOP} calls {UNIT} {len(calls)} times, not {units}")
    second = calls[1].split()
    if second[3].lower() != "code1":
        raise SimulationError(f"the second unit of {TOP} is driven by {second[3]}, not code1")

    # the units must share every net but their plate and code, which merged_top checks
    merged_top(text, units)
    kept = [line for line in body.splitlines() if line not in calls[2:]]
    kept = [" ".join(second[:-1] + [f"{UNIT}_rest"]) if line == calls[1] else line for line in kept]
    rest = merged_unit(text, units - 1).replace(f"{UNIT}_tied", f"{UNIT}_rest")
    return rest + f".subckt {SPLIT} {' '.join(ports)}\n" + "\n".join(kept) + f"\n.ends {SPLIT}\n"


def netlist(text, units=UNITS):
    """Both merged subcircuits, for a deck's include"""
    return (f"* generated by benches/pllbench/tied.py from the cell netlist: {TOP} with its {units} units "
            f"merged into one\n" + merged_unit(text, units) + merged_top(text, units))


def include(ctx, units=UNITS, split=False):
    """An .include line for the merged modulator, or the split one, written once into the run folder"""
    path = ctx.dir / (f"{SPLIT}.spice" if split else "modulator_tied.spice")
    source = ctx.netlist.read_text()
    if split:
        text = (f"* generated by benches/pllbench/tied.py from the cell netlist: {TOP} with unit 0 alone and "
                f"the other {units - 1} units merged into one\n" + split_top(source, units))
    else:
        text = netlist(source, units)
    if not path.exists() or path.read_text() != text:
        scratch = path.with_suffix(f".{id(text)}.tmp")
        scratch.write_text(text)
        scratch.replace(path)
    return f".include {path}"


# register both for decks that call them
GENERATED[TIED] = include
GENERATED[SPLIT] = lambda ctx: include(ctx, split=True)


# One port buffer must drive the code net of the merged unit as fifteen drive the fifteen units.
# A single BUFx2 lost to the fifteen units' latch keepers through their open pass gates, and the
# op run settled with code at 0.30 V and the merged plate then rose onto vctrl.
DRIVER_TIED = f"{CONTROL_DRIVER}_tied"


def merged_driver(kit_text, units=UNITS):
    """The controller's port buffer with fifteen times the fins of each device, as fifteen in parallel"""
    return merged_cell(kit_text, CONTROL_DRIVER, DRIVER_TIED, units)


def merged_pll(text):
    """pll with the merged modulator in place of its fifteen units, for decks that tie every code bit to one net"""
    return analog_top.variant(text, TOP_TIED, swap={TOP: TIED})


def include_pll(ctx, source=None):
    """.include lines for pll itself, the merged modulator and pll_tied, which calls it"""
    source = analog_top.NETLIST.read_text() if source is None else source
    return "\n".join([f".include {analog_top.NETLIST}", include(ctx),
                      analog_top.write(ctx, TOP_TIED, merged_pll(source)), include_driver(ctx)])


def include_driver(ctx):
    """An .include line for the merged port buffer, from the kit's own cell"""
    kit = _kit_cell(os.environ.get("PDK_ROOT", "/opt/pdk"), CONTROL_DRIVER)
    return analog_top.write(ctx, DRIVER_TIED, merged_driver(kit), f"the kit's {CONTROL_DRIVER}")
