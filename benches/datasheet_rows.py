#!/usr/bin/env python3
"""Datasheet rows and power by block from a signoff run"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pll.limits.toml"
ROWS_FILE = ROOT / "doc" / "datasheet_rows.rst"
POWER_PLOT = ROOT / "doc" / "plots" / "power_by_block.png"
VALUE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")

# rows whose 'about' names no source take the kind of their bench
BENCH_KIND = {"logic": "RTL of the logic", "flow": "layout of the logic", "loop": "schematic"}

# block bench figures at tt, in the unit each is printed in
POWER_PARTS = [
    ("ring", "ring_power_mw_4p0", 1.0),
    ("vco_bias", "vco_bias_power_mw_4p0", 1.0),
    ("pump and bias", "pump_supply_uw", 1e-3),
    ("pfd", "pfd_power_uw", 1e-3),
    ("divider", "divider_power_uw", 1e-3),
    ("clock switch", "switch_power_uw", 1e-3),
]
WHOLE_POWER = "power_mw"


class DatasheetError(ValueError):
    pass


def limit_rows(limits_text):
    """Every [[spec]] row with its corners, bounds and source, in the order of the limits"""
    table = tomllib.loads(limits_text)
    corners = [corner["name"] for corner in table.get("corner", [])]
    if not corners:
        raise DatasheetError("the limits hold no [[corner]]")
    found = []
    for row in table.get("spec", []):
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"row {row.get('name')} has neither min nor max")
        own = row.get("corners", corners)
        unknown = [name for name in own if name not in corners]
        if unknown:
            raise DatasheetError(f"row {row['name']} names corners {unknown} that the limits lack")
        found.append({"name": row["name"], "figure": row["figure"], "min": row.get("min"), "max": row.get("max"),
                      "unit": row.get("unit", ""), "stretch": bool(row.get("stretch", False)), "corners": own,
                      "source": source(row)})
    if not found:
        raise DatasheetError("the limits hold no [[spec]] row")
    return found


def source(row):
    """Bench and kind of a row: model, model estimate, schematic, RTL or layout of the logic"""
    bench = row["figure"].split(".")[0]
    about = row.get("about", "")
    tail = re.search(r"\(([^()]*)\)\s*$", about)
    words = tail.group(1) if tail else ""
    if "model" in words:
        kind = "model estimate" if "estimate" in words else "model"
    elif "transistor" in words:
        kind = "schematic"
    elif "model" in about and "transistor" in about:
        kind = "model against schematic"
    elif "transistor" in about:
        kind = "schematic"
    elif bench in BENCH_KIND:
        kind = BENCH_KIND[bench]
    else:
        raise DatasheetError(f"row {row['name']}: its 'about' names no model, transistors or bench kind")
    return f"bench {bench}, {kind}"


def margin(value, row):
    """Distance to the nearer bound on the passing side, negative when missed"""
    sides = [value - row["min"]] if row["min"] is not None else []
    sides += [row["max"] - value] if row["max"] is not None else []
    return min(sides)


def run_values(path):
    """Values by row and by the run's place (corner and conditions), as signoff's values.csv lists them"""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} was not written")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: the value of {record.get('row')} at {record.get('where')} is "
                                     f"'{record.get('value')}', not a number") from None
            if not math.isfinite(value) or not record["where"]:
                raise DatasheetError(f"{path}: {record['row']} is {value} at '{record['where']}'")
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append(value)
    return values


def run_reasons(path):
    """The verdict and, for each row, the text that signoff gave it: the item of a binding row, the note of a stretch row"""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} was not written, so the run did not finish")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        reasons = {item["name"]: item.get("text", "") + (f" (open: {item['pending']})" if item.get("pending") else "")
                   for item in spec["items"]}
        for note in spec.get("notes", []):
            found = re.match(r"stretch row (\S+), [^:]*: (.*)", note)
            if found:
                reasons[found.group(1)] = found.group(2)
        return report["verdict"], reasons
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a signoff report with a spec check ({error!r})") from None


def number(value):
    return f"{value:.4g}"


def entries(rows, values, reasons):
    """One line for each row at each of its corners: worst figure and margin, or missing with the reason"""
    known = {row["name"] for row in rows}
    strangers = sorted(set(values) - known)
    if strangers:
        raise DatasheetError(f"the run has rows that the limits lack: {', '.join(strangers)}")
    lines = []
    for row in rows:
        found = values.get(row["name"], {})
        places = {where: where.split()[0] for where in found}
        foreign = sorted(where for where, corner in places.items() if corner not in row["corners"])
        if foreign:
            raise DatasheetError(f"row {row['name']} has values at {', '.join(foreign)}, outside its corners")
        bound = " and ".join(f"at {word} {row[side]:g}" for side, word in (("min", "least"), ("max", "most"))
                             if row[side] is not None) + (f" {row['unit']}" if row["unit"] else "")
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        for corner in row["corners"]:
            wheres = [where for where, place in places.items() if place == corner]
            if not wheres:
                reason = reasons.get(row["name"]) or "no reason recorded in the run's report"
                if found:
                    reason = f"no value at {corner} in the run"
                lines.append([name, bound, corner, "missing", "", f"missing: {reason}", row["source"]])
                continue
            for where in wheres:
                worst = min(found[where], key=lambda value: margin(value, row))
                spare = margin(worst, row)
                verdict = "met" if spare >= 0 else "missed"
                place = corner + (f" ({', '.join(where.split()[1:])})" if len(where.split()) > 1 else "")
                lines.append([name, bound, place, number(worst), f"{spare:+.4g}", verdict, row["source"]])
    return lines


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header, *body]:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}".rstrip() for cell in record[1:]]
    return lines


def page(folder, run, limits_text):
    folder = Path(folder)
    rows = limit_rows(limits_text)
    values = run_values(folder / "spec" / "values.csv")
    verdict, reasons = run_reasons(folder / "report.json")
    body = entries(rows, values, reasons)
    missing = sum(line[3] == "missing" for line in body)
    missed = sum(line[5] == "missed" for line in body)
    lines = [
        f".. Generated by benches/datasheet_rows.py from {run}; rerun it after a signoff run to refresh.",
        "",
        f"Every figure below comes from {run}, whose verdict was SIGNOFF {verdict}. Each row is given at each "
        "corner that it holds at, with its worst value there and the margin to its limit, which is negative "
        f"when the row is missed. {missed} entries are missed and {missing} are missing. A missing figure "
        "gives the reason that signoff recorded. Stretch rows gate nothing. No analog block is from an "
        "extracted layout, and jitter and the reference spur are estimates.",
        "",
        *table(["Row", "Limit", "Corner", "Figure", "Margin", "Verdict", "Source"], body),
        "",
    ]
    return "\n".join(lines)


def block_figures(folder, corner="tt"):
    """Every 'name = value' line of the block bench at a corner, the last of each name"""
    path = Path(folder) / "spec" / "blocks" / corner / "command.log"
    if not path.exists():
        raise DatasheetError(f"{path} was not written")
    figures = {}
    for name, text in VALUE.findall(path.read_text()):
        try:
            figures[name] = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: {name} is '{text}', not a number") from None
    return figures


def power_parts(figures):
    """Each block's power and the whole PLL's in mW; a missing, negative or non-finite figure raises"""
    parts = {}
    for label, name, scale in [*POWER_PARTS, ("whole PLL in lock", WHOLE_POWER, 1.0)]:
        value = figures.get(name)
        if value is None or not math.isfinite(value) or value < 0:
            raise DatasheetError(f"the block bench gives {name} as {value}")
        parts[label] = value * scale
    return parts


def draw_power(parts, target, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = list(parts)
    blocks = labels[:-1]
    total = sum(parts[label] for label in blocks)
    shown = [*blocks, "sum of the blocks", labels[-1]]
    values = [*(parts[label] for label in blocks), total, parts[labels[-1]]]
    colours = ["tab:blue"] * len(blocks) + ["tab:grey", "tab:orange"]
    figure, axes = plt.subplots(figsize=(5.6, 3.0))
    positions = range(len(shown))[::-1]
    axes.barh(list(positions), values, color=colours)
    for position, value in zip(positions, values):
        axes.text(value, position, f" {value:.3g}", va="center", fontsize=7)
    axes.set_yticks(list(positions), shown, fontsize=7)
    axes.set_xlabel("supply power at 4.0 GHz (mW)")
    axes.set_xlim(0, max(values) * 1.2)
    axes.set_title(f"Power by block, tt, schematic ({run}, bench blocks)\n"
                   "generated by benches/datasheet_rows.py", fontsize=7)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="signoff's output folder of a finished run, such as build/signoff/pll")
    parser.add_argument("run", help="words that name the run, such as 'the clean-clone CI run on abc1234'")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(ROWS_FILE))
    parser.add_argument("--plot", default=str(POWER_PLOT))
    arguments = parser.parse_args()
    try:
        print(f"datasheet_rows: reading {arguments.folder}")
        text = page(arguments.folder, arguments.run, Path(arguments.limits).read_text())
        parts = power_parts(block_figures(arguments.folder))
        Path(arguments.out).write_text(text)
        print(f"datasheet_rows: wrote {arguments.out}")
        draw_power(parts, arguments.plot, arguments.run)
        print(f"datasheet_rows: wrote {arguments.plot}")
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
