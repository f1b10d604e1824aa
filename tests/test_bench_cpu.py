"""Tests of the benches' CPU lines"""

import pytest

from pllbench.common import SimulationError, cpu_lines, deck_family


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
