#!/usr/bin/env python3
"""Development figures for the calibration model"""

from pathlib import Path

TARGET = Path(__file__).with_name("calibration_figures.toml")

# made-up but plausible delays at 1.00 of the supply, in ps, and their supply sensitivity (%/%)
STAGE_PS = 8.5
TRIM_STEP_PS = 0.8
GATE_SENSITIVITY = 1.7
SPINE_PS = 75.0
SPINE_SENSITIVITY = 1.0
CLK_Q_PS = 18.0
SETUP_PS = 6.0

# ring sensitivity at the lock points: magnitude (%/%) and phase (deg) at codes 0 and 15
SENSITIVITY = {0: (0.25, 0.0), 15: (2.5, 10.0)}
POINTS = {"3p0": 3.0, "4p0": 4.0, "4p5": 4.5}
SUPPLIES = {"v095": 0.95, "v100": 1.00, "v105": 1.05}


def scaled(delay, sensitivity, supply):
    return round(delay * supply ** -sensitivity, 3)


def figures():
    values = {}
    for suffix, supply in SUPPLIES.items():
        values[f"spine_delay_ps_{suffix}"] = scaled(SPINE_PS, SPINE_SENSITIVITY, supply)
        values[f"clk_q_ps_{suffix}"] = scaled(CLK_Q_PS, GATE_SENSITIVITY, supply)
        values[f"setup_ps_{suffix}"] = scaled(SETUP_PS, GATE_SENSITIVITY, supply)
        for tap in (0, 7, 15):
            for trim in (0, 32, 63):
                delay = STAGE_PS * (12 + 2 * tap) + TRIM_STEP_PS * trim
                values[f"path_ps_tap{tap}_trim{trim}_{suffix}"] = scaled(delay, GATE_SENSITIVITY, supply)
    values["trim_step_max_ps"] = TRIM_STEP_PS
    values["trim_span_ps"] = round(63 * TRIM_STEP_PS, 3)
    values["tap_step_ps"] = 2 * STAGE_PS
    values["trim_span_over_tap_step"] = round(63 * TRIM_STEP_PS / (2 * STAGE_PS), 4)
    for name, ghz in POINTS.items():
        for code, (magnitude, degrees) in SENSITIVITY.items():
            values[f"sensitivity_pct_{name}_code{code}"] = magnitude
            values[f"sensitivity_deg_{name}_code{code}"] = degrees
            values[f"sensitivity_ghz_{name}_code{code}"] = ghz
    return values


def main():
    lines = ["# Made-up development figures for the calibration model, not from a simulation.",
             f"# Written by {Path(__file__).name}."]
    lines += [f"{name} = {float(value)!r}" for name, value in figures().items()]
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
