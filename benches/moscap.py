#!/usr/bin/env python3
"""MOS capacitance per fin and the kit figures that price the area"""

import argparse
import math
import os
import re
import sys
import zlib
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from pllbench.common import Context, SimulationError, run_identity  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "benches/moscap.py"
RESULTS = ROOT / "sizing" / "moscap.toml"
CORNER = "tt"

DEVICES = ("nmos_lvt", "nmos_rvt", "nmos_slvt", "nmos_sram", "pmos_lvt", "pmos_rvt", "pmos_slvt", "pmos_sram")
FINS = 10
LENGTH = "20n"
SWEEP_LOW, SWEEP_HIGH, SWEEP_STEP = -0.8, 0.8, 0.01
AC_HZ = 1e6

# Finger layers: M1 carries the devices' own wiring and M8 and M9 the supply grid.
FINGER_LAYERS = ("M2", "M3", "M4", "M5", "M6", "M7")

DRM = Path("asap7/docs/asap7_drm.pdf")
TECH_LEF = Path("platforms/asap7/lef/asap7_tech_1x_201209.lef")
RCX_RULES = Path("platforms/asap7/rcx_patterns.rules")
CELL_NETLIST = Path("asap7/netlist/asap7sc7p5t_28_R.cdl")
CELL_LEF = Path("platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef")
# The analog devices are wide, so the library's drivers of a wide device's size set the comparison.
DRIVER_CELL = re.compile(r"(INV|BUF|CKINVDC)x\w*_ASAP7_75t_R")
DRIVER_FINS = 78

# The manual states each pitch as an exact spacing rule in its table of that layer.
DRM_RULES = {
    "fin_pitch_nm": ("FIN.S.1", "Exact vertical FIN pitch"),
    "gate_pitch_nm": ("GATE.S.1", "Exact horizontal GATE pitch"),
    "gate_width_nm": ("GATE.W.1", "Exact horizontal GATE width"),
}


class KitError(RuntimeError):
    pass


def voltages():
    count = int(round((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP)) + 1
    return [round(SWEEP_LOW + index * SWEEP_STEP, 4) for index in range(count)]


def deck(points):
    """Every device's gate on one swept source, its source, drain and body on a source of its own"""
    lines = ["vgate gate 0 dc 0 ac 1"]
    for device in DEVICES:
        lines.append(f"vtie_{device} tie_{device} 0 dc 0")
        lines.append(f"N{device} tie_{device} gate tie_{device} tie_{device} {device} l={LENGTH} nfin={FINS}")
    control = [".control", "set num_threads=1"]
    for index, volts in enumerate(points):
        control += [f"alter vgate dc={volts}", "op"]
        for device in DEVICES:
            control += [f"let leak_{device}_{index} = i(vtie_{device})", f"print leak_{device}_{index}"]
        control.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
        for device in DEVICES:
            control += [f"let cap_{device}_{index} = abs(imag(i(vtie_{device})))/(2*pi*{AC_HZ:g})",
                        f"print cap_{device}_{index}"]
    control += ["quit", ".endc"]
    return "\n".join(lines + control)


def sweep(ctx):
    points = voltages()
    print(f"moscap {ctx.corner}: {len(DEVICES)} devices of {FINS} fins at l={LENGTH}, gate {SWEEP_LOW} to "
          f"{SWEEP_HIGH} V in {len(points)} points", flush=True)
    text = ctx.simulate("moscap_sweep", deck(points))

    # take each value a fin
    names = [f"{kind}_{device}_{index}" for index in range(len(points)) for device in DEVICES
             for kind in ("cap", "leak")]
    values = ctx.measures(text, names)
    curves = {}
    for device in DEVICES:
        capacitance = [values[f"cap_{device}_{index}"] / FINS for index in range(len(points))]
        leakage = [abs(values[f"leak_{device}_{index}"]) / FINS for index in range(len(points))]
        if any(not math.isfinite(value) or value <= 0 for value in capacitance):
            raise SimulationError(f"{device}: a capacitance that is not positive")
        curves[device] = {"cap": capacitance, "leak": leakage}
        print(f"moscap {device}: {min(capacitance) * 1e15:.4f} to {max(capacitance) * 1e15:.4f} fF a fin", flush=True)
    return points, curves


def pdf_text(path):
    """The text of every Flate stream of a PDF, its strings joined with single spaces"""
    data = Path(path).read_bytes()
    words = []
    for stream in re.findall(rb"stream\r?\n(.*?)\r?\nendstream", data, re.S):
        try:
            content = zlib.decompress(stream).decode("latin-1")
        except zlib.error:
            continue
        for group in re.finditer(r"\[(.*?)\]\s*TJ|\(((?:\\.|[^\\)])*)\)\s*Tj", content, re.S):
            if group.group(1) is not None:
                words.append("".join(re.findall(r"\(((?:\\.|[^\\)])*)\)", group.group(1))))
            else:
                words.append(group.group(2))
    return re.sub(r"\s+", " ", " ".join(words))


def drm_pitches(path):
    text = pdf_text(path)
    found = {}
    for key, (rule, description) in DRM_RULES.items():
        match = re.search(rf"{re.escape(rule)} \w+ ?{re.escape(description)} == (\d+(?:\.\d+)?) nm", text)
        if not match:
            raise KitError(f"rule {rule} ({description}) not found in {path}")
        found[key] = float(match.group(1))
        print(f"moscap kit: {rule} {description} = {found[key]:g} nm", flush=True)
    return found


def lef_layers(path):
    """Width and spacing of each routing layer, in um"""
    layers = {}
    for block in re.finditer(r"(?ms)^LAYER (M\d)\s*\n(.*?)^END \1", Path(path).read_text()):
        width = re.search(r"(?m)^\s*WIDTH ([\d.]+) ;", block.group(2))
        spacing = re.search(r"(?m)^\s*SPACING ([\d.]+) ;", block.group(2))
        if width and spacing:
            layers[block.group(1)] = {"width_um": float(width.group(1)), "spacing_um": float(spacing.group(1))}
    return layers


def coupling_at(path, layer_number, spacing_um):
    """Lateral coupling in fF/um to one neighbour at spacing_um, with the layers below and above filled

    The rules give pF/um against spacing, interpolated here between the rows around spacing_um."""
    text = Path(path).read_text()
    header = f"Metal {layer_number} OVER {layer_number - 1} UNDER {layer_number + 1}"
    block = re.search(rf"(?ms)^{header}\s*\nDIST count \d+ width [\d.]+\n(.*?)^END DIST", text)
    if not block:
        raise KitError(f"no '{header}' table in {path}")
    rows = [tuple(float(value) for value in line.split()[:2]) for line in block.group(1).strip().splitlines()]
    rows = [row for row in rows if row[1] > 0]
    for (near, near_value), (far, far_value) in zip(rows, rows[1:]):
        if near <= spacing_um <= far:
            share = (spacing_um - near) / (far - near)
            return 1e3 * (near_value + share * (far_value - near_value))
    raise KitError(f"'{header}' in {path} has no rows around {spacing_um} um")


def finger_density(flow_home):
    layers = lef_layers(flow_home / TECH_LEF)
    rows = []
    for name in FINGER_LAYERS:
        if name not in layers:
            raise KitError(f"layer {name} has no width and spacing in {flow_home / TECH_LEF}")
        width, spacing = layers[name]["width_um"], layers[name]["spacing_um"]
        coupling = coupling_at(flow_home / RCX_RULES, int(name[1:]), spacing)
        density = coupling / (width + spacing)
        rows.append({"layer": name, "width_um": width, "spacing_um": spacing, "coupling_ff_per_um": round(coupling, 5),
                     "density_ff_per_um2": round(density, 4)})
        print(f"moscap finger {name}: {coupling:.4f} fF/um at {spacing * 1e3:.0f} nm, {density:.3f} fF/um2", flush=True)
    return rows


def library_overhead(pdk, flow_home, pitches):
    """Cell area over fins times both pitches, for the kit library's inverters and buffers of many fins"""
    sizes = {found.group(1): float(found.group(2)) * float(found.group(3)) for found in
             re.finditer(r"(?s)MACRO (\S+)\s.*?SIZE ([\d.]+) BY ([\d.]+)", (flow_home / CELL_LEF).read_text())}
    cells = []
    for found in re.finditer(r"(?s)\.SUBCKT (\S+)[^\n]*\n(.*?)\.ENDS", (pdk / CELL_NETLIST).read_text()):
        devices = re.findall(r"(?im)^M\S*\s.*\bl=20n\b.*\bnfin=(\d+)", found.group(2))
        lines = re.findall(r"(?im)^M\S*\s", found.group(2))
        fins = sum(int(count) for count in devices)
        if DRIVER_CELL.fullmatch(found.group(1)) and found.group(1) in sizes and len(devices) == len(lines) \
                and fins >= DRIVER_FINS:
            cells.append((fins, found.group(1)))
    if len(cells) < 3:
        raise KitError(f"fewer than three drivers of {DRIVER_FINS} fins or more in {CELL_NETLIST.name}")
    unit = pitches["fin_pitch_nm"] * pitches["gate_pitch_nm"] * 1e-6
    largest = sorted(cells, reverse=True)
    ratios = [sizes[name] / (fins * unit) for fins, name in largest]
    print(f"moscap library: area over fins times pitches {min(ratios):.2f} to {max(ratios):.2f} for the "
          f"{len(largest)} drivers of {largest[-1][0]} to {largest[0][0]} fins", flush=True)
    return {"cells": [name for _, name in largest], "fins": [fins for fins, _ in largest],
            "ratio": [round(ratio, 3) for ratio in ratios]}


def number_list(values, scale):
    return "[" + ", ".join(f"{value * scale:.6g}" for value in values) + "]"


def results_text(identity, pitches, library, fingers, points, curves):
    lines = [f"# Generated by `make moscap` ({SCRIPT}); do not edit. The area estimate reads it.",
             "# MOS capacitance from ngspice on the kit's BSIM-CMG models at tt; pitches from the kit's design",
             "# rule manual; finger density from the asap7 platform's extraction rules and technology LEF.",
             "", "[run]", f'script = "{SCRIPT}"', f'command = "make moscap"', f'commit = "{identity["commit"]}"',
             f'tree = "{identity["tree"]}"', f'date = "{identity["date"]}"', f'corner = "{CORNER}"', "",
             "[pitch]", f'source = "ASAP7 design rule manual ({DRM.name}), rules FIN.S.1, GATE.S.1 and GATE.W.1"']
    lines += [f"{key} = {value:g}" for key, value in pitches.items()]
    lines += ["", "[library]",
              f'source = "cell area of {CELL_LEF.name} over the fins of {CELL_NETLIST.name} times fin and gate pitch"',
              "cells = [" + ", ".join(f'"{name}"' for name in library["cells"]) + "]",
              f"fins = {library['fins']}", f"ratio = {library['ratio']}"]
    total = sum(row["density_ff_per_um2"] for row in fingers)
    lines += ["", "[finger]",
              f'source = "lateral coupling at minimum spacing between lines of {FINGER_LAYERS[0]} to '
              f'{FINGER_LAYERS[-1]}, '
              f'each between filled layers, from the platform\'s {RCX_RULES.name}, over the line pitch of '
              f'{TECH_LEF.name}"', f"density_ff_per_um2 = {total:.3f}"]
    for row in fingers:
        lines += ["", "[[finger.layer]]"] + [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:g}"
                                              for key, value in row.items()]
    lines += ["", "[sweep]", f"fins = {FINS}", f'length = "{LENGTH}"', f"ac_hz = {AC_HZ:g}",
              'about = "gate swept, source, drain and body tied at 0 V; capacitance and DC gate current a fin"',
              f"vgs_v = {number_list(points, 1)}"]
    for device in DEVICES:
        lines += ["", "[[device]]", f'name = "{device}"',
                  f"cap_ff_per_fin = {number_list(curves[device]['cap'], 1e15)}",
                  f"leak_pa_per_fin = {number_list(curves[device]['leak'], 1e12)}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/moscap", help="run folder for the deck and its log")
    parser.add_argument("--results", default=str(RESULTS), help="results file to write")
    args = parser.parse_args()

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        # read the kit's own figures
        pitches = drm_pitches(pdk / DRM)
        library = library_overhead(pdk, flow_home, pitches)
        fingers = finger_density(flow_home)

        # sweep the devices in ngspice
        ctx = Context.by_hand(CORNER, args.folder)
        points, curves = sweep(ctx)
    except (KitError, SimulationError, OSError) as error:
        print(f"moscap: FAILED: {error}", flush=True)
        return 1
    Path(args.results).write_text(results_text(run_identity(), pitches, library, fingers, points, curves))
    print(f"moscap: wrote {args.results} ({sum(cpu for _, cpu in ctx.cpu):.1f} s of ngspice CPU)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
