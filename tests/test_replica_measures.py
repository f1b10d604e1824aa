"""Tests of the spine and replica bench's measurement code"""

import math

import pytest

from pllbench import replica
from pllbench.common import SimulationError


# edge delays

def test_edge_delay_is_end_minus_start():
    assert replica.edge_delay(100e-12, 163e-12) == pytest.approx(63e-12, abs=1e-18)


def test_edge_delay_rejects_a_swapped_edge():
    with pytest.raises(SimulationError):
        replica.edge_delay(163e-12, 100e-12)


@pytest.mark.parametrize("pair", [(None, 1e-10), (1e-10, math.nan), (math.inf, 2e-10)])
def test_edge_delay_rejects_a_missing_time(pair):
    with pytest.raises(SimulationError):
        replica.edge_delay(*pair)


def test_worst_delay_picks_the_larger_edge_in_both_orders():
    slow, fast = (0.0, 40e-12), (100e-12, 120e-12)
    assert replica.worst_delay(slow, fast) == pytest.approx(40e-12)
    assert replica.worst_delay(fast, slow) == pytest.approx(40e-12)


def test_figures_of_one_run():
    times = {"in_rise": 10e-12, "clk_rise": 75e-12, "in_fall": 85e-12, "clk_fall": 148e-12,
             "clk_next": 225e-12, "q_rise": 97e-12, "q_fall": 250e-12, "d_fall": 220e-12, "d_rise": 380e-12}
    figures = replica._figures_of(times)
    assert figures["spine"] == pytest.approx(65.0)
    assert figures["clk_q"] == pytest.approx(25.0)
    assert figures["path"] == pytest.approx(130.0)


def test_figures_of_a_run_missing_an_edge_fails():
    times = {"in_rise": 10e-12, "clk_rise": 75e-12, "in_fall": 85e-12, "clk_fall": 148e-12,
             "clk_next": 225e-12, "q_rise": 97e-12, "q_fall": 250e-12, "d_fall": 220e-12}
    with pytest.raises(KeyError):
        replica._figures_of(times)


# trim and tap steps

def test_largest_step_and_span_of_a_linear_trim():
    delays = [100 + 0.8 * code for code in range(64)]
    assert replica.largest_step(delays) == pytest.approx(0.8)
    assert replica.span(delays) == pytest.approx(50.4)


def test_largest_step_finds_a_wide_step_at_the_middle_code():
    delays = [100 + 0.8 * code + (0.9 if code >= 32 else 0.0) for code in range(64)]
    assert replica.largest_step(delays) == pytest.approx(1.7)


def test_largest_step_rejects_a_falling_code():
    delays = [100 + 0.8 * code - (2.0 if code >= 32 else 0.0) for code in range(64)]
    with pytest.raises(SimulationError):
        replica.largest_step(delays)


@pytest.mark.parametrize("delays", [[], [1.0], [1.0, math.nan, 3.0]])
def test_step_and_span_reject_garbled_input(delays):
    with pytest.raises(SimulationError):
        replica.largest_step(delays)
    with pytest.raises(SimulationError):
        replica.span(delays)


def test_span_rejects_a_reversed_trim():
    with pytest.raises(SimulationError):
        replica.span([150.0, 120.0, 100.0])


# setup search

def test_setup_bracket_in_either_order():
    leads = [2e-12, 6e-12, 10e-12, 14e-12]
    captured = [False, False, True, True]
    assert replica.setup_bracket(leads, captured) == (6e-12, 10e-12)
    assert replica.setup_bracket(leads[::-1], captured[::-1]) == (6e-12, 10e-12)


@pytest.mark.parametrize("captured", [[True] * 4, [False] * 4, [False, True, False, True]])
def test_setup_bracket_needs_a_clean_edge_of_failure(captured):
    with pytest.raises(SimulationError):
        replica.setup_bracket([2e-12, 6e-12, 10e-12, 14e-12], captured)


def test_setup_bracket_rejects_no_leads():
    with pytest.raises(SimulationError):
        replica.setup_bracket([], [])
