#!/usr/bin/env python3
"""Area estimate of the IP by block, from the cell netlists"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice_netlist import NetlistError, assignments, evaluate, read_cells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
KIT = ROOT / "sizing" / "moscap.toml"

TOP = "pll"
BLOCKS = ("bias", "pfd", "ref_buffer", "ref_guard", "pump", "filter", "modulator", "vco_bias", "ring", "divider",
          "clock_switch", "spine", "replica")
GLOBALS = {"cap_scale": 1.0, "res_scale": 1.0, "wire_scale": 1.0}
MODELS = {f"{kind}_{flavour}" for kind in ("nmos", "pmos") for flavour in ("lvt", "rvt", "slvt", "sram")}
DEVICE_PARAMETERS = {"nfin", "l", "nf", "m"}

# Area of one fin under one gate, times this, for contacts, spacing and wells. The kit library's
# inverters and buffers of 78 fins or more come to 1.76 to 2.19 by the same count (the library
# section of the kit file), without well taps or guard rings.
OVERHEAD = 2.0

# the controller through the stock flow (make flow, layout of the logic)
CONTROLLER = {"die_um": 37.0, "cells_um2": 470.0, "run": "make flow on b1277b2"}


class AreaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mos:
    low: float
    high: float
    why: str


@dataclass(frozen=True)
class Finger:
    why: str


@dataclass(frozen=True)
class Wire:
    why: str


# How each capacitor is built, by cell and name. Every Cw_ capacitor is a wire load and needs no
# entry. A window is the voltage of the capacitor's first node over its second.
CAPACITORS = {
    ("filter", "c1"): Mos(0.20, 0.50, "top of the zero, at vctrl in lock, the pump's window"),
    ("filter", "c2"): Mos(0.20, 0.50, "vctrl, the pump's window"),
    ("filter", "cmid"): Mos(0.20, 0.50, "vmid, half the supply from the divider, pulled toward the top of C1 "
                                        "whenever the precharge switch closes"),
    ("modulator_unit", "cf"): Mos(0.665, 0.735, "the pull-ups' local supply, at the supply of every corner"),
    ("modulator_unit", "cu"): Finger("its plate sits at either rail"),
    ("ring_stage", "cb0"): Finger("at a band switch on the stage output, which swings rail to rail"),
    ("ring_stage", "cb1"): Finger("at a band switch on the stage output, which swings rail to rail"),
    ("ring_stage", "cb2"): Finger("at a band switch on the stage output, which swings rail to rail"),
    ("bias", "creference"): Finger("small, at a density that holds at any bias"),
    ("bias", "ccomp"): Finger("small, at a density that holds at any bias"),
    ("pump", "cvbp"): Finger("small, at a density that holds at any bias"),
    ("pump", "cdump"): Finger("small, at a density that holds at any bias"),
    ("spine", "ccore"): Wire("stands for the core's clock wiring"),
}


@dataclass
class Record:
    kind: str
    path: str
    cell: str
    name: str
    count: float
    value: float = 0.0
    fin_gates: float = 0.0
    area_um2: float = 0.0
    how: str = ""
    leak_a: float = 0.0


def read_kit(path):
    """The kit figures and MOS capacitance curves that make moscap writes; missing or garbled raises"""
    path = Path(path)
    if not path.exists():
        raise AreaError(f"{path} is missing: run make moscap")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise AreaError(f"{path} is garbled: {error}") from None

    def positive(section, key):
        value = data.get(section, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, int | float) or not math.isfinite(value) or value <= 0:
            raise AreaError(f"{path}: [{section}] {key} is missing or not a positive number")
        return float(value)

    def numbers(table, key, where):
        values = table.get(key)
        if not isinstance(values, list) or len(values) < 2 or not all(
                isinstance(value, int | float) and not isinstance(value, bool) and math.isfinite(value)
                for value in values):
            raise AreaError(f"{path}: {where} {key} is missing or not a list of numbers")
        return [float(value) for value in values]

    run = data.get("run", {})
    if not isinstance(run.get("commit"), str) or not isinstance(run.get("command"), str):
        raise AreaError(f"{path}: [run] has no command or commit")
    kit = {"run": run, "fin_pitch_nm": positive("pitch", "fin_pitch_nm"),
           "gate_pitch_nm": positive("pitch", "gate_pitch_nm"), "gate_width_nm": positive("pitch", "gate_width_nm"),
           "finger_ff_per_um2": positive("finger", "density_ff_per_um2"), "library": data.get("library", {})}
    voltages = numbers(data.get("sweep", {}), "vgs_v", "[sweep]")
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise AreaError(f"{path}: [sweep] vgs_v does not rise")
    kit["vgs_v"] = voltages
    devices = data.get("device")
    if not isinstance(devices, list) or not devices:
        raise AreaError(f"{path}: no [[device]] curves")
    kit["curves"] = {}
    for device in devices:
        name = device.get("name") if isinstance(device, dict) else None
        if name not in MODELS:
            raise AreaError(f"{path}: a [[device]] is not one of the kit's models ({name!r})")
        cap = numbers(device, "cap_ff_per_fin", name)
        leak = numbers(device, "leak_pa_per_fin", name)
        if len(cap) != len(voltages) or len(leak) != len(voltages):
            raise AreaError(f"{path}: {name} has {len(cap)} and {len(leak)} points for {len(voltages)} voltages")
        if min(cap) <= 0 or min(leak) < 0:
            raise AreaError(f"{path}: {name} has a capacitance that is not positive or a negative leakage")
        kit["curves"][name] = {"cap": cap, "leak": leak}
    return kit


def fin_gate_um2(kit):
    return kit["fin_pitch_nm"] * kit["gate_pitch_nm"] * 1e-6 * OVERHEAD


def over_window(voltages, values, low, high, pick):
    """pick (min or max) of a curve over [low, high], with its ends interpolated"""
    if low < voltages[0] - 1e-9 or high > voltages[-1] + 1e-9 or low > high:
        raise AreaError(f"window {low} to {high} V lies outside the sweep of {voltages[0]} to {voltages[-1]} V")

    def at(volts):
        for index in range(len(voltages) - 1):
            if voltages[index] - 1e-9 <= volts <= voltages[index + 1] + 1e-9:
                share = (volts - voltages[index]) / (voltages[index + 1] - voltages[index])
                return values[index] + share * (values[index + 1] - values[index])
        return values[-1]

    inside = [value for volts, value in zip(voltages, values) if low < volts < high]
    return pick([at(low), at(high)] + inside)


def best_mos(kit, low, high, lower_on_vss):
    """The device and orientation with the highest lowest capacitance a fin over the window

    An nmos body is the substrate, so an nmos serves only with its source and drain on vss. A pmos sits
    in an n-well that can follow either plate."""
    options = []
    for device, curve in kit["curves"].items():
        if device.startswith("nmos") and lower_on_vss:
            options.append((low, high, device, "gate on the upper plate"))
        if device.startswith("pmos"):
            options.append((-high, -low, device, "gate on the lower plate"))
            options.append((low, high, device, "gate on the upper plate"))
    if not options:
        raise AreaError(f"no device of the kit file can make a capacitor over {low} to {high} V")
    choices = []
    for start, stop, device, orientation in options:
        curve = kit["curves"][device]
        lowest = over_window(kit["vgs_v"], curve["cap"], start, stop, min)
        leak = over_window(kit["vgs_v"], curve["leak"], start, stop, max)
        choices.append((lowest, device, orientation, leak))
    return max(choices)


def transistor(element, scope, kit, cell, path, count):
    fields = element.fields
    start = next((index for index, item in enumerate(fields) if "=" in item), len(fields))
    if start < 3:
        raise AreaError(f"{element.where}: {element.name} has no model")
    model = fields[start - 1].lower()
    if model not in MODELS:
        raise AreaError(f"{element.where}: {element.name} uses '{fields[start - 1]}', not a kit transistor")
    values = assignments(fields[start:], element.where)
    unknown = sorted(set(values) - DEVICE_PARAMETERS)
    if unknown:
        raise AreaError(f"{element.where}: {element.name} has {', '.join(unknown)}, which the estimate does not read")
    for needed in ("nfin", "l"):
        if needed not in values:
            raise AreaError(f"{element.where}: {element.name} has no {needed}")
    found = {key: evaluate(text, scope) for key, text in values.items()}
    for key in ("nfin", "nf", "m"):
        value = found.get(key, 1.0)
        if value < 1 or abs(value - round(value)) > 1e-9:
            raise AreaError(f"{element.where}: {element.name} has {key} = {value:g}, not a whole number of one or more")
    length_nm = found["l"] * 1e9
    if length_nm < kit["gate_width_nm"] * (1 - 1e-6):
        raise AreaError(f"{element.where}: {element.name} is {length_nm:g} nm long, below the kit's gate")

    # a channel longer than the kit's one gate width is drawn as that many gates in series
    gates = math.ceil(length_nm / kit["gate_width_nm"] - 1e-6)
    fin_gates = round(found["nfin"]) * round(found.get("nf", 1)) * round(found.get("m", 1)) * gates * count
    return Record("device", path, cell, element.name, count, fin_gates=fin_gates,
                  area_um2=fin_gates * fin_gate_um2(kit), how=f"{model} l={length_nm:g}n")


def capacitor(element, scope, kit, cell, path, count, capacitors):
    fields = element.fields
    if len(fields) < 4 or "=" in fields[3]:
        raise AreaError(f"{element.where}: {element.name} has no value")
    extra = assignments(fields[4:], element.where)
    if set(extra) - {"m"}:
        raise AreaError(f"{element.where}: {element.name} has {', '.join(sorted(set(extra) - {'m'}))}, "
                        "which the estimate does not read")
    multiplier = evaluate(extra["m"], scope) if "m" in extra else 1.0
    value = evaluate(fields[3], scope) * multiplier
    if value <= 0:
        raise AreaError(f"{element.where}: {element.name} is {value:g} F, not a positive capacitance")
    key = (cell, element.name.lower())
    rule = Wire("a wire load") if element.name.lower().startswith("cw_") else capacitors.get(key)
    if rule is None:
        raise AreaError(f"{element.where}: capacitor {element.name} of {cell} has no rule for its area")
    record = Record("capacitor", path, cell, element.name, count, value=value * count)
    if isinstance(rule, Wire):
        record.kind, record.how = "wire", rule.why
    elif isinstance(rule, Finger):
        record.area_um2 = value * count * 1e15 / kit["finger_ff_per_um2"]
        record.how = f"metal fingers at {kit['finger_ff_per_um2']:.2f} fF/um2 ({rule.why})"
    else:
        nodes = [node.lower() for node in fields[1:3]]
        lowest, device, orientation, leak = best_mos(kit, rule.low, rule.high, nodes[1] in ("vss", "0"))
        fins = value / (lowest * 1e-15)
        record.fin_gates = fins * count
        record.area_um2 = fins * count * fin_gate_um2(kit)
        record.leak_a = leak * 1e-12 * fins * count
        record.how = (f"{device}, {orientation}, {lowest:.4f} fF a fin at least over {rule.low:.3g} to "
                      f"{rule.high:.3g} V ({rule.why})")
    return record


def flatten(cells, name, kit, capacitors=CAPACITORS, scope=None, path="", count=1, records=None):
    """Every device, capacitor and resistor under a cell, with instance counts multiplied in"""
    records = [] if records is None else records
    cell = cells.get(name)
    if cell is None:
        raise AreaError(f"no subcircuit {name}")
    if scope is None:
        scope = dict(GLOBALS)
        scope.update({key: evaluate(text, GLOBALS) for key, text in cell.defaults.items()})
    path = path or name

    # price each element, and descend into each instance with its own parameters
    for element in cell.elements:
        kind = element.name[0].upper()
        if kind in "MN":
            records.append(transistor(element, scope, kit, name, path, count))
        elif kind == "C":
            records.append(capacitor(element, scope, kit, name, path, count, capacitors))
        elif kind == "R":
            if len(element.fields) < 4:
                raise AreaError(f"{element.where}: {element.name} has no value")
            value = evaluate(element.fields[3], scope)
            records.append(Record("resistor", path, name, element.name, count, value=value))
        elif kind == "X":
            fields = element.fields
            start = next((index for index, item in enumerate(fields) if "=" in item), len(fields))
            child_name = fields[start - 1].lower()
            child = cells.get(child_name)
            if child is None:
                raise AreaError(f"{element.where}: {element.name} calls {fields[start - 1]}, which no netlist defines")
            if start - 2 != len(child.ports):
                raise AreaError(f"{element.where}: {element.name} has {start - 2} nodes for the {len(child.ports)} "
                                f"ports of {child_name}")
            given = assignments(fields[start:], element.where)
            multiplier = evaluate(given.pop("m"), scope) if "m" in given else 1.0
            if multiplier < 1 or abs(multiplier - round(multiplier)) > 1e-9:
                raise AreaError(f"{element.where}: {element.name} has m = {multiplier:g}, not a whole number")
            unknown = sorted(set(given) - set(child.defaults))
            if unknown:
                raise AreaError(f"{element.where}: {element.name} sets {', '.join(unknown)}, which {child_name} lacks")
            inner = dict(GLOBALS)
            inner.update({key: evaluate(text, GLOBALS) for key, text in child.defaults.items()})
            inner.update({key: evaluate(text, scope) for key, text in given.items()})
            flatten(cells, child_name, kit, capacitors, inner, f"{path}/{element.name}", count * round(multiplier),
                    records)
        else:
            raise AreaError(f"{element.where}: {element.name} is not a device, capacitor, resistor or instance")
    return records


def summary(records):
    devices = sum(record.area_um2 for record in records if record.kind == "device")
    capacitors = sum(record.area_um2 for record in records if record.kind == "capacitor")
    return {"devices_um2": devices, "capacitors_um2": capacitors, "total_um2": devices + capacitors,
            "fin_gates": sum(record.fin_gates for record in records if record.kind == "device"),
            "device_count": sum(record.count for record in records if record.kind == "device"),
            "capacitance_f": sum(record.value for record in records if record.kind == "capacitor"),
            "wire_f": sum(record.value for record in records if record.kind == "wire"),
            "resistor_count": sum(record.count for record in records if record.kind == "resistor")}


def estimate(spice_files, kit, top=TOP, blocks=BLOCKS, capacitors=CAPACITORS):
    """Area by block, the top level's own devices, the top in all, and every capacitor of the top"""
    try:
        cells = read_cells(spice_files)
        inside = [element.fields[next((index for index, item in enumerate(element.fields) if "=" in item),
                                      len(element.fields)) - 1].lower()
                  for element in cells[top].elements if element.name[0].upper() == "X"] if top in cells else []
        if top not in cells:
            raise AreaError(f"no subcircuit {top}")
        strays = sorted(set(inside) - set(blocks))
        if strays:
            raise AreaError(f"{top} calls {', '.join(strays)}, which the list of blocks lacks")

        # price each block alone, then the top with its own gates
        result = {"blocks": {}, "inside": [block for block in blocks if block in inside],
                  "outside": [block for block in blocks if block not in inside]}
        for block in blocks:
            result["blocks"][block] = summary(flatten(cells, block, kit, capacitors))
        records = flatten(cells, top, kit, capacitors)
        result["top"] = summary(records)
        result["top_own"] = summary([record for record in records if record.path == top])
        result["records"] = records
    except NetlistError as error:
        raise AreaError(str(error)) from None
    return result


def report(result, kit, kit_path):
    run = kit["run"]

    # state the basis
    shown = Path(kit_path).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    print(f"area: kit figures from {shown} ({run['command']} on {run['commit']}, {run.get('tree', 'tree unknown')})")
    print(f"area: fin pitch {kit['fin_pitch_nm']:g} nm, gate pitch {kit['gate_pitch_nm']:g} nm, overhead {OVERHEAD:g}, "
          f"{fin_gate_um2(kit) * 1e6:.0f} nm2 a fin under a gate")
    library = kit["library"]
    if library.get("ratio") and library.get("fins"):
        print(f"area: the kit library's {len(library['ratio'])} inverters and buffers of {min(library['fins'])} to "
              f"{max(library['fins'])} fins come to {min(library['ratio']):.2f} to {max(library['ratio']):.2f} "
              "times fins and pitches")
    print(f"area: metal finger capacitors at {kit['finger_ff_per_um2']:.2f} fF/um2")

    print("\narea by block (um2, schematic estimate)")
    print(f"{'block':<14}{'devices':>10}{'fin-gates':>11}{'capacitors':>12}{'pF':>9}{'total':>11}")

    def row(label, figures):
        print(f"{label:<14}{figures['devices_um2']:>10.1f}{figures['fin_gates']:>11.0f}"
              f"{figures['capacitors_um2']:>12.1f}{figures['capacitance_f'] * 1e12:>9.2f}{figures['total_um2']:>11.1f}")

    for block in result["inside"]:
        row(block, result["blocks"][block])
    row(f"{TOP} own", result["top_own"])
    row(f"{TOP} in all", result["top"])
    share = result["top"]["capacitors_um2"] / result["top"]["total_um2"]
    print(f"capacitors are {100 * share:.1f}% of {TOP}")
    print(f"outside {TOP}, driven by it at the core:")
    for block in result["outside"]:
        row(block, result["blocks"][block])
    controller = CONTROLLER["die_um"] ** 2
    print(f"controller pll_ctrl: die {CONTROLLER['die_um']:.1f} um square ({controller:.0f} um2), "
          f"{CONTROLLER['cells_um2']:.0f} um2 of cells ({CONTROLLER['run']}, layout)")
    print(f"{TOP} and controller: {result['top']['total_um2'] + controller:.0f} um2")

    # list the capacitors by cell and name, largest first
    print(f"\ncapacitors of {TOP}")
    grouped = {}
    for record in result["records"]:
        if record.kind == "capacitor":
            entry = grouped.setdefault((record.cell, record.name), {"count": 0, "value": 0.0, "area": 0.0, "leak": 0.0,
                                                                     "how": record.how})
            entry["count"] += record.count
            entry["value"] += record.value
            entry["area"] += record.area_um2
            entry["leak"] += record.leak_a
    for (cell, name), entry in sorted(grouped.items(), key=lambda item: -item[1]["area"]):
        leak = ""
        if entry["leak"]:
            fingers = entry["value"] * 1e15 / kit["finger_ff_per_um2"]
            leak = f", gate leakage up to {entry['leak'] * 1e9:.0f} nA at tt; {fingers:.1f} um2 in metal fingers"
        print(f"  {cell} {name} x{entry['count']:g}: {entry['value'] * 1e12:.3f} pF, {entry['area']:.1f} um2, "
              f"{entry['how']}{leak}")
    wires = result["top"]["wire_f"] + sum(result["blocks"][block]["wire_f"] for block in result["outside"])
    print(f"wire loads (Cw_ and the spine's Ccore): {wires * 1e12:.3f} pF, no area, because they stand for wiring")
    resistors = result["top"]["resistor_count"] + sum(result["blocks"][b]["resistor_count"] for b in result["outside"])
    print(f"resistors: {resistors:g}, ideal in the netlists and not priced, because the kit has no resistor device")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", default=str(SPICE), help="folder of the cell netlists")
    parser.add_argument("--kit", default=str(KIT), help="kit figures written by make moscap")
    args = parser.parse_args()

    files = sorted(Path(args.spice).glob("*.sp"))
    print(f"area: reading {len(files)} netlists in {args.spice}", flush=True)
    try:
        if not files:
            raise AreaError(f"no netlists in {args.spice}")
        kit = read_kit(args.kit)
        result = estimate(files, kit)
    except AreaError as error:
        print(f"area: FAILED: {error}", flush=True)
        return 1
    report(result, kit, args.kit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
