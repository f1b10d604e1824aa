"""Tests of the glitch bench's measurements and mismatch copies"""

import re

import numpy as np
import pytest

from nowdroop import measure
from pllbench import glitch, mismatch
from pllbench.common import SimulationError

VDD = 0.7


def square(edges, stop, step=1e-12):
    """Low at 0, toggling at every edge, with 2 ps ramps"""
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        rising = index % 2 == 0
        ramp = np.clip((time - edge) / 2e-12 + 0.5, 0.0, 1.0)
        level = np.where(time >= edge - 1e-12, ramp if rising else 1.0 - ramp, level)
    return time, level * VDD


def test_pulses_of_a_clock():
    print("a 4 GHz clock: every whole pulse is 125 ps, high and low in turn")
    edges = np.arange(0.1e-9, 2e-9, 125e-12)
    time, out = square(edges, 2.05e-9)
    starts, widths, high = measure.pulses(time, out, VDD / 2)
    assert np.allclose(widths, 125e-12, atol=0.5e-12)
    assert high[0] and not high[1]
    assert measure.min_pulse_pct(time, out, VDD / 2, 250e-12) == pytest.approx(50.0, abs=0.3)


RUNT_HIGH = [0.1, 0.225, 0.35, 0.475, 0.6, 0.63, 0.755, 0.88, 1.005, 1.13]
RUNT_LOW = [0.1, 0.225, 0.35, 0.475, 0.6, 0.725, 0.755, 0.88, 1.005, 1.13]


@pytest.mark.parametrize("edges, runt_high", [(RUNT_HIGH, True), (RUNT_LOW, False)])
@pytest.mark.parametrize("mirrored", [False, True])
def test_runt_is_found_high_and_low(edges, runt_high, mirrored):
    print(f"a 30 ps runt {'high' if runt_high else 'low'} among 125 ps pulses, "
          f"{'late' if mirrored else 'early'}: 12% of a 250 ps period")
    edges = np.array(edges) * 1e-9
    if mirrored:
        edges = np.sort(1.3e-9 - edges)
    time, out = square(edges, 1.3e-9)
    if mirrored:
        out = VDD - out
    starts, widths, high = measure.pulses(time, out, VDD / 2)
    shortest = int(np.argmin(widths))
    assert high[shortest] == (runt_high != mirrored) or mirrored
    assert widths[shortest] == pytest.approx(30e-12, abs=0.5e-12)
    assert measure.min_pulse_pct(time, out, VDD / 2, 250e-12) == pytest.approx(12.0, abs=0.3)
    others = np.delete(widths, shortest)
    assert np.allclose(others, 125e-12, atol=0.5e-12)


def test_shortest_period_sets_the_share():
    print("the same 100 ps pulse against a 4 ns and a 250 ps period: the shorter is taken by the caller")
    edges = [0.1e-9, 0.2e-9, 0.4e-9, 0.5e-9]
    time, out = square(edges, 0.7e-9)
    assert measure.min_pulse_pct(time, out, VDD / 2, 250e-12) == pytest.approx(40.0, abs=0.5)
    assert measure.min_pulse_pct(time, out, VDD / 2, 4e-9) == pytest.approx(2.5, abs=0.05)


def test_pulses_after_start_only():
    print("a runt before start is left out")
    edges = [0.1e-9, 0.12e-9, 0.3e-9, 0.425e-9, 0.55e-9, 0.675e-9]
    time, out = square(edges, 0.8e-9)
    assert measure.min_pulse_pct(time, out, VDD / 2, 250e-12) == pytest.approx(8.0, abs=0.5)
    assert measure.min_pulse_pct(time, out, VDD / 2, 250e-12, start=0.2e-9) == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("bad", ["flat", "nan", "period"])
def test_pulse_measure_refuses_bad_input(bad):
    print(f"garbled input ({bad}) must raise")
    time = np.linspace(0, 1e-9, 100)
    out = np.zeros_like(time) if bad == "flat" else np.sin(2e10 * time) * VDD
    if bad == "nan":
        out[50] = np.nan
    period = 0.0 if bad == "period" else 250e-12
    with pytest.raises(measure.MeasurementError):
        measure.min_pulse_pct(time, out, VDD / 2, period)


@pytest.mark.parametrize("sign", [1, -1])
def test_period_step_from_a_control_step(sign):
    print(f"vctrl steps by {sign * 2} mV at 50 ns with K = 4 /V: the period moves by 0.80%")
    time = np.linspace(0, 200e-9, 2001)
    control = 0.4 + sign * 2e-3 * (time >= 50e-9)
    found = measure.period_step_pct(time, control, 50e-9, 100e-9, 4.0)
    assert found == pytest.approx(100 * abs(np.exp(-4.0 * sign * 2e-3) - 1), rel=1e-3)
    assert 0.7 < found < 0.9


def test_period_step_takes_the_largest_in_the_window():
    print("a ramp of 1 mV over the window then 5 mV after it: only the window counts")
    time = np.linspace(0, 300e-9, 3001)
    control = 0.4 + 1e-3 * np.clip((time - 50e-9) / 100e-9, 0, 1) + 5e-3 * (time > 200e-9)
    found = measure.period_step_pct(time, control, 50e-9, 100e-9, 5.0)
    assert found == pytest.approx(100 * (1 - np.exp(-5e-3)), rel=2e-3)


@pytest.mark.parametrize("bad", ["gain", "short", "negative"])
def test_period_step_refuses_bad_input(bad):
    print(f"garbled input ({bad}) must raise")
    time = np.linspace(0, 120e-9, 1201)
    control = np.full_like(time, 0.4)
    gain = -1.0 if bad == "gain" else 4.0
    window = -1e-9 if bad == "negative" else 100e-9
    with pytest.raises(measure.MeasurementError):
        measure.period_step_pct(time, control, 50e-9, window, gain)


CELLS = """\
.subckt inner a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ drive
Nn y a vss vss nmos_lvt l=20n nfin=2 $ drive
Cw y vss 0.15f
.ends inner
.subckt outer a y vdd vss
xone a mid vdd vss inner
xtwo mid y vdd vss inner
Rload y vss 1k
.ends outer
"""


def test_every_instance_gets_its_own_offsets():
    print("two calls of outer, each with two inners: four inner copies, eight offsets, all different")
    lines, text, offsets = mismatch.sample(CELLS, ["xa in mid vdd vss outer", "xb mid out vdd vss outer"], seed=7)
    assert lines[0].split()[-1] != lines[1].split()[-1]
    assert lines[0].startswith("xa in mid vdd vss outer__s7__xa")
    assert len(offsets) == 8 and len(set(offsets)) == 8
    assert text.count(".subckt inner__") == 4 and text.count(".subckt outer__") == 2
    assert "Rload y vss 1k" in text and "$" not in text


def test_seed_fixes_the_sample():
    print("the same seed gives the same offsets, another seed others; sigma is 15 mV")
    first = mismatch.sample(CELLS, ["xa in out vdd vss outer"], seed=1)[2]
    again = mismatch.sample(CELLS, ["xa in out vdd vss outer"], seed=1)[2]
    other = mismatch.sample(CELLS, ["xa in out vdd vss outer"], seed=2)[2]
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    many = np.concatenate([mismatch.sample(CELLS, ["xa in out vdd vss outer"], seed=seed)[2] for seed in range(400)])
    assert np.std(many) == pytest.approx(0.015, rel=0.1)


@pytest.mark.parametrize("calls", [["xa in out vdd vss missing"], ["vsource in 0 1"], ["xa"]])
def test_sample_refuses_a_bad_call(calls):
    print(f"{calls[0]!r} must raise")
    with pytest.raises(SimulationError):
        mismatch.sample(CELLS, calls, seed=1)


def test_sample_refuses_a_line_it_cannot_copy():
    print("a continuation line inside a subcircuit must raise")
    with pytest.raises(SimulationError):
        mismatch.sample(CELLS.replace("Rload y vss 1k", "Rload y vss\n+ 1k"), ["xa in out vdd vss outer"], seed=1)


def level_at(edges, time, initial=0):
    level = initial
    for edge, value in edges:
        if edge <= time:
            level = value
    return level


def test_reference_stops_high_then_low():
    print("the reference at the switch: 250 MHz, high from the stop in band search to its return, low after the last fall")
    edges = glitch.reference_edges()
    rises = [time for time, level in edges if level == 1]
    assert np.allclose(np.diff(rises[:3]), glitch.REFERENCE_PERIOD)
    assert level_at(edges, glitch.PARK) == 1 and level_at(edges, glitch.STOP_HIGH - 1e-9) == 0
    assert level_at(edges, glitch.RETURN + 1e-9) == 0
    assert level_at(edges, glitch.FORCE) == 0 and max(time for time, _ in edges) == pytest.approx(glitch.STOP_LOW)


def test_reference_source_is_inverted_for_the_kit_inverter():
    print("the PWL ahead of the kit inverter starts high and falls at the first rise at the switch")
    line = glitch.reference_source()
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").replace("{", " ").replace("}", " ")
              .replace("*vdd", " ").split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 1.0)
    assert points[1] == (pytest.approx(glitch.REFERENCE_RISES[0]), 1.0) and points[2][1] == 0.0


def test_flop_presets_match_the_states():
    print("the ref side's flops preset to 1, the vco side's to 0, at the supply given")
    line = glitch.flop_presets(0.7)
    assert "v(xswitch.xref_second.q)=0.7" in line and "v(xswitch.xref_second.master_b)=0" in line
    assert "v(xswitch.xvco_first.q)=0 " in line and "v(xswitch.xvco_first.slave)=0.7" in line


@pytest.mark.parametrize("band, stepped", [(3, 4), (4, 3), (0, 1), (7, 6), (5, 6)])
def test_band_step_flips_the_most_bits(band, stepped):
    print(f"band {band} steps to {stepped}")
    assert glitch.stepped_band(band) == stepped


def test_slew_cycles_read_from_the_package(tmp_path):
    print("SlewCycles from a package text; missing or garbled must raise")
    from pllbench.common import slew_cycles
    package = tmp_path / "pkg.sv"
    package.write_text("package p;\n  localparam int unsigned SlewCycles = 1250;\nendpackage\n")
    assert slew_cycles(package) == 1250
    package.write_text("package p;\n  localparam int unsigned Other = 3;\nendpackage\n")
    with pytest.raises(SimulationError):
        slew_cycles(package)
    package.write_text("  localparam int Beta = 3;\n")
    with pytest.raises(SimulationError):
        slew_cycles(package)
    assert slew_cycles() == 1250


@pytest.mark.parametrize("moved", [True, False])
def test_walk_step_and_a_plate_that_does_not_move(ctx, moved):
    print(f"a plate that {'crosses in 2 us' if moved else 'never moves'}: figures, or the bench stops")
    time = np.linspace(0, glitch.WALK_STOP, 20001)
    code_edge = glitch.SLEW_RISE + glitch.CODE_LAG
    ramp = np.clip((time - code_edge) / 2e-6, 0, 1) if moved else np.zeros_like(time)
    control = 0.4 + 1e-3 * ramp
    ctx.simulate = lambda name, body, timeout=3600: ""
    ctx.table = lambda file, names: {"time": time, "vctrl": control, "plate": ramp * ctx.vdd}
    if not moved:
        with pytest.raises(SimulationError):
            glitch.walk_run(ctx, "up", 0.4, 4.0)
        return
    result = glitch.walk_run(ctx, "up", 0.4, 4.0)
    assert result["crossing_us"] == pytest.approx(2.0, rel=1e-3)
    assert result["plate_at_handover_pct"] == pytest.approx(100.0)
    assert result["start_pct"] == pytest.approx(100 * (1 - np.exp(-4.0 * 1e-3 * 100e-9 / 2e-6)), rel=0.02)


def control_trace(moves, stop=5e-9, step=1e-12):
    """vctrl at 0.35 V with a step of each (time, volts) in moves"""
    time = np.arange(0.0, stop, step)
    control = np.full_like(time, 0.35)
    for start, size in moves:
        control = control + size * (time >= start)
    return time, control


@pytest.mark.parametrize("size", [3e-3, -2e-3])
def test_band_kick_is_the_move_from_the_step(size):
    print(f"vctrl moves by {size * 1e3:+.0f} mV 0.1 ns after the band step: the kick is {abs(size) * 1e3:.0f} mV")
    time, control = control_trace([(glitch.BAND_STEP - 1e-9, 5e-3), (glitch.BAND_STEP + 0.1e-9, size)])
    assert glitch.band_kick(time, control) == pytest.approx(abs(size), rel=1e-6)


def test_band_kick_ignores_moves_outside_its_window():
    print("a 1 mV kick in the window beside 5 mV moves before the step and after the switch back: 1 mV")
    time, control = control_trace([(glitch.BAND_STEP - 0.5e-9, 5e-3), (glitch.BAND_STEP + 0.2e-9, -1e-3),
                                   (glitch.TO_REFERENCE + 0.1e-9, 5e-3)])
    assert glitch.band_kick(time, control) == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("bad", ["nan", "late", "short"])
def test_band_kick_refuses_bad_input(bad):
    print(f"garbled vctrl ({bad}) must raise")
    time, control = control_trace([])
    if bad == "nan":
        control[len(control) // 2] = np.nan
    elif bad == "late":
        time = time + glitch.BAND_STEP + 1e-12
    else:
        time, control = time[time < glitch.BAND_STEP], control[time < glitch.BAND_STEP]
    with pytest.raises(measure.MeasurementError):
        glitch.band_kick(time, control)


@pytest.mark.parametrize("temp, expected", [(25.0, ["3p", "2p"]), (105.0, ["3p", "2p"]), (0.0, ["2p"])])
def test_switch_run_repeats_a_stalled_run_at_the_next_step_and_starts_at_2ps_when_cold(ctx, monkeypatch, temp,
                                                                                       expected):
    steps = []

    def simulate(name, body, timeout=3600):
        step = re.search(r"(?m)^tran 1p \S+ 0 (\S+)$", body).group(1)
        steps.append(step)
        if step == "3p":
            raise SimulationError(f"{name}: ngspice failed (timestep too small)")
        raise RuntimeError("stop after the deck")

    monkeypatch.setattr(ctx, "temp", temp)
    monkeypatch.setattr(ctx, "simulate", simulate)
    ctx.netlist.parent.mkdir(parents=True, exist_ok=True)
    ctx.netlist.write_text(".subckt ring vbn vbp b0 b1 b2 out vdd vss\nNa out vbn vss vss nmos_lvt l=20n nfin=1\n.ends ring\n")
    monkeypatch.setattr(mismatch, "sample", lambda netlist, calls, seed: (calls, "", np.zeros(3)))
    with pytest.raises(RuntimeError, match="stop after the deck"):
        glitch.switch_run(ctx, 1, 7, 0.36)
    assert steps == expected
