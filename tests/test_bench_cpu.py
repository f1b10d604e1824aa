"""Tests of the benches' CPU lines and time-step pacing"""

import math
import re

import pytest

from pllbench.common import SimulationError, cpu_lines, deck_family, pace_windows, pacing


@pytest.mark.parametrize("name, family", [
    ("ring_tune3", "ring_tune"),
    ("ring_guess_3p0_0", "ring_guess"),
    ("sensitivity_3p0_code15", "sensitivity"),
    ("glitch_switch_2", "glitch_switch"),
    ("glitch_walk_up", "glitch_walk"),
    ("divider_n12_12p00ghz", "divider"),
    ("clock_switch", "clock_switch"),
    ("spur_run0", "spur_run"),
    ("loop", "loop"),
])
def test_deck_family_groups_a_deck_with_its_siblings(name, family):
    assert deck_family(name) == family


@pytest.mark.parametrize("name", ["", "3p0_ring", "_ring"])
def test_deck_name_without_a_word_fails(name):
    with pytest.raises(SimulationError):
        deck_family(name)


def test_cpu_lines_give_the_total_then_each_family_largest_first():
    runs = [("ring_tune0", 10.0), ("spur_run0", 30.0), ("ring_tune1", 12.5), ("spur_run1", 5.0), ("pfd_gain", 1.0)]
    lines = cpu_lines("blocks", "tt", runs)
    print("\n".join(lines))
    assert lines[0] == "# bench blocks at tt: 58 s of ngspice CPU in 5 runs"
    assert lines[1:] == ["# bench blocks at tt: spur_run 35 s in 2 runs",
                         "# bench blocks at tt: ring_tune 22 s in 2 runs",
                         "# bench blocks at tt: pfd_gain 1 s in 1 runs"]


def test_cpu_lines_order_does_not_depend_on_the_order_of_runs():
    runs = [("ring_tune0", 3.0), ("noise_isf", 40.0)]
    assert cpu_lines("glitch", "ss", runs) == cpu_lines("glitch", "ss", runs[::-1])
    assert cpu_lines("glitch", "ss", runs)[1] == "# bench glitch at ss: noise_isf 40 s in 1 runs"


def test_cpu_lines_of_a_bench_without_runs_say_so():
    assert cpu_lines("guard", "tt", []) == ["# bench guard at tt: 0 s of ngspice CPU in 0 runs"]


def test_context_cpu_lines_use_its_own_runs_and_corner(ctx):
    ctx.cpu.extend([("pfd_guard", 2.0), ("pfd_gain", 4.0)])
    assert ctx.cpu_lines("guard")[0] == "# bench guard at tt: 6 s of ngspice CPU in 2 runs"


# time-step pacing

def gate_points(lines):
    """(time, level) pairs of the pace gate's PWL"""
    gate = next(line for line in lines if line.startswith("vpace_gate"))
    values = re.search(r"pwl\(([^)]*)\)", gate).group(1).split()
    times = [float(value[:-1]) * 1e-12 if value.endswith("p") else float(value) for value in values[::2]]
    return list(zip(times, [float(value) for value in values[1::2]]))


def test_pace_windows_merge_overlaps_whatever_the_order_of_edges():
    edges = [4.0e-9, 1.0e-9, 1.1e-9, 8.0e-9]
    found = pace_windows(edges, 50e-12, 300e-12)
    print(found)
    assert found == [pytest.approx((0.95e-9, 1.4e-9)), pytest.approx((3.95e-9, 4.3e-9)),
                     pytest.approx((7.95e-9, 8.3e-9))]
    assert pace_windows(edges[::-1], 50e-12, 300e-12) == found


def test_pace_windows_take_spans_and_start_at_zero():
    found = pace_windows([1.5e-9, 3.5e-9], 50e-12, 300e-12, spans=[(0.0, 1.5e-9)])
    assert found == [pytest.approx((0.0, 1.8e-9)), pytest.approx((3.45e-9, 3.8e-9))]
    assert pace_windows([20e-12], 50e-12, 100e-12) == [pytest.approx((0.0, 120e-12))]


@pytest.mark.parametrize("edges, lead, length, spans", [
    ([], 50e-12, 300e-12, ()),
    ([1e-9, math.nan], 50e-12, 300e-12, ()),
    ([1e-9], 50e-12, 0.0, ()),
    ([1e-9], -1e-12, 300e-12, ()),
    ([1e-9], 50e-12, 300e-12, [(2e-9, 1e-9)]),
])
def test_pace_windows_refuse_garbled_input(edges, lead, length, spans):
    with pytest.raises(SimulationError):
        pace_windows(edges, lead, length, spans)


def test_pacing_gate_is_high_exactly_inside_each_window():
    windows = [(0.0, 1.8e-9), (3.45e-9, 3.8e-9)]
    lines = pacing(windows, 12e-12)
    points = gate_points(lines)
    print(points)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[0] == (0.0, 1.0)
    assert points[1] == pytest.approx((1.8e-9, 1.0)) and points[2][1] == 0.0
    assert points[3] == pytest.approx((3.45e-9, 0.0)) and points[4][1] == 1.0
    assert points[5] == pytest.approx((3.8e-9, 1.0)) and points[-1][1] == 0.0
    assert "sin(6.2831853 * time / 12.000p)" in lines[2]

    print("a first window after zero starts the gate low")
    assert gate_points(pacing([(1e-9, 2e-9)], 8e-12))[0] == (0.0, 0.0)


def test_pace_node_touches_nothing_else():
    lines = pacing([(1e-9, 2e-9)], 8e-12)
    nodes = {field for line in lines if not line.startswith("*") for field in line.split()[1:3]}
    assert nodes == {"pace_gate", "pace", "0"}


@pytest.mark.parametrize("windows, period", [([], 12e-12), ([(1e-9, 2e-9)], 0.0), ([(1e-9, 1.005e-9)], 12e-12)])
def test_pacing_refuses_garbled_input(windows, period):
    with pytest.raises(SimulationError):
        pacing(windows, period)
