#!/usr/bin/env python3
"""Row margins at ss and ss_wire2x from a signoff run"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pll.limits.toml"
CORNERS = ("ss", "ss_wire2x")

# figures of the block bench that feed the model rows, by lock point
MODEL_INPUTS = [
    ("k_per_v_{point}", "K at the {label} lock point", "/V"),
    ("s0_pct_{point}", "ring S0 from a 1% DC supply step at the {label} lock point", "%/%"),
    ("vctrl_lock_{point}", "lock voltage at {label}", "V"),
]
POINTS = {"3p0": "3.0 GHz", "4p0": "4.0 GHz", "4p5": "4.5 GHz"}
NOISE_INPUTS = [
    ("ring_phase_noise_dbc_1mhz", "ring phase noise at 1 MHz offset (estimate)", "dBc/Hz"),
    ("ring_isf_rms", "ring impulse sensitivity, rms", ""),
    ("vco_bias_noise_nv_1mhz", "vco_bias input noise at 1 MHz", "nV/rtHz"),
    ("pump_on_noise_pa_1mhz", "pump output noise at 1 MHz", "pA/rtHz"),
]
VALUE = re.compile(r"(?m)^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class MarginError(ValueError):
    pass


def rows(limits_text):
    """Binding and stretch rows that hold at both corners: name, figure, bound, sense, unit, stretch"""
    table = tomllib.loads(limits_text)
    found = []
    for row in table.get("spec", []):
        corners = row.get("corners")
        if corners is not None and not set(CORNERS) <= set(corners):
            continue
        if ("min" in row) == ("max" in row):
            raise MarginError(f"row {row['name']} has not exactly one of min and max")
        sense = "min" if "min" in row else "max"
        found.append({"name": row["name"], "figure": row["figure"], "bound": float(row[sense]), "sense": sense,
                      "unit": row.get("unit", ""), "stretch": bool(row.get("stretch", False))})
    if not found:
        raise MarginError("no row of the limits holds at ss and ss_wire2x")
    return found


def row_values(path):
    """Each row's value by corner from signoff's values.csv"""
    path = Path(path)
    if not path.exists():
        raise MarginError(f"{path} was not written")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise MarginError(f"{path}: cannot read the record {record}") from None
    return values


def margin(value, bound, sense):
    """Distance to the bound on the passing side: negative when the row is missed"""
    return value - bound if sense == "min" else bound - value


def bench_figures(folder, bench, corner):
    """Every 'name = value' line that a bench printed at a corner, the last of each name"""
    path = Path(folder) / "spec" / bench / corner / "command.log"
    if not path.exists():
        raise MarginError(f"{path} was not written")
    return {name: float(value) for name, value in VALUE.findall(path.read_text())}


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header, *body]:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return lines


def number(value, digits=4):
    return "not measured" if value is None or not math.isfinite(value) else f"{value:.{digits}g}"


def page(folder, run, limits_text):
    values = row_values(Path(folder) / "spec" / "values.csv")
    body = []
    for row in rows(limits_text):
        cells = []
        found = [values.get((row["name"], corner)) for corner in CORNERS]
        if any(value is None for value in found):
            missing = [corner for corner, value in zip(CORNERS, found) if value is None]
            cells = ["not measured at " + " and ".join(missing)] * 4 + [""]
        else:
            low, high = (margin(value, row["bound"], row["sense"]) for value in found)
            cells = [number(found[0]), number(low), number(found[1]), number(high), f"{high - low:+.3g}"]
        limit = f"{'at least' if row['sense'] == 'min' else 'at most'} {row['bound']:g} {row['unit']}".strip()
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        body.append([name, limit, *cells])
    rows_table = table(["Row", "Limit", "ss", "Margin at ss", "ss_wire2x", "Margin at ss_wire2x", "Change"], body)

    figures = {corner: bench_figures(folder, "blocks", corner) for corner in CORNERS}
    inputs = []
    for pattern, label, unit in MODEL_INPUTS:
        for point, words in POINTS.items():
            key = pattern.format(point=point)
            low, high = (figures[corner].get(key) for corner in CORNERS)
            change = f"{high - low:+.3g}" if low is not None and high is not None else ""
            inputs.append([label.format(label=words), unit, number(low), number(high), change])
    for key, label, unit in NOISE_INPUTS:
        low, high = (figures[corner].get(key) for corner in CORNERS)
        change = f"{high - low:+.3g}" if low is not None and high is not None else ""
        inputs.append([label, unit, number(low), number(high), change])
    inputs_table = table(["Model input (bench blocks)", "Unit", "ss", "ss_wire2x", "Change"], inputs)

    title = "Doubled wire loads"
    lines = [
        f".. Generated by benches/margins.py from {run}; rerun it after a signoff run to refresh.",
        "",
        title,
        "=" * len(title),
        "",
        "The corner ss_wire2x is ss with every wire load on the ring and the modulator doubled, which stands in for "
        "the parasitics of a layout that ASAP7 does not provide for analog blocks. The tables below give each row "
        "that holds at ss and ss_wire2x, its margin at both, and the change of the margin, together with the "
        "ring figures that the model rows take from the block bench. Every figure comes from " + run + ", on the "
        "schematic (rows named as model in the specification come from the phase-domain model fed by that run's "
        "block simulations, and jitter is an estimate). A negative margin is a missed row.",
        "",
        "Rows",
        "----",
        "",
        *rows_table,
        "",
        "Figures behind the model rows",
        "-----------------------------",
        "",
        *inputs_table,
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="signoff's output folder of the run, such as build/signoff/pll")
    parser.add_argument("run", help="words that name the run, such as 'the clean-clone CI run on abc1234'")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wire_doubling.rst"))
    arguments = parser.parse_args()
    try:
        text = page(arguments.folder, arguments.run, LIMITS.read_text())
    except (MarginError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"margins: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
