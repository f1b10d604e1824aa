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


def _run_times():
    """A full run with a spine of 65 ps, clock-to-q of 25 ps, 13 ps a tap and an 11 ps tap driver"""
    times = {"in_rise": 10e-12, "clk_rise": 75e-12, "in_fall": 85e-12, "clk_fall": 148e-12,
             "clk_next": 225e-12, "q_rise": 100e-12, "q_fall": 250e-12}
    for tap, node in enumerate(replica.TAP_NODES):
        times[f"s{node}_rise"] = times["q_rise"] + 120e-12 + 13e-12 * tap
        times[f"s{node}_fall"] = times["q_fall"] + 118e-12 + 13e-12 * tap
    times["d_fall"] = times["s42_rise"] + 11e-12
    times["d_rise"] = times["s42_fall"] + 11e-12
    return times


def test_figures_of_one_run():
    figures = replica._figures_of(_run_times())
    assert figures["spine"] == pytest.approx(65.0)
    assert figures["clk_q"] == pytest.approx(25.0)
    assert figures["path0"] == pytest.approx(131.0)
    assert figures["path7"] == pytest.approx(222.0)
    assert figures["path15"] == pytest.approx(326.0)


def test_figures_of_a_run_missing_an_edge_fails():
    times = _run_times()
    del times["d_rise"]
    with pytest.raises(KeyError):
        replica._figures_of(times)


# path through a tap

def test_tap_path_adds_the_tap_driver_of_the_last_tap():
    assert replica.tap_path(100e-12, 220e-12, 415e-12, 426e-12) == pytest.approx(131e-12, abs=1e-18)


def test_tap_path_rejects_a_swapped_driver_edge():
    with pytest.raises(SimulationError):
        replica.tap_path(100e-12, 220e-12, 426e-12, 415e-12)


def test_tap_path_rejects_a_missing_tap_node():
    with pytest.raises(SimulationError):
        replica.tap_path(100e-12, None, 415e-12, 426e-12)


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


def test_carry_codes_of_six_bits():
    assert replica.carry_codes(6) == (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)


def test_largest_code_step_takes_the_carries_only():
    delays = {code: 100 + 0.7 * code for code in replica.carry_codes()}
    delays.update({code: delays[code] + 0.5 for code in (32, 63)})
    assert replica.largest_code_step(delays) == pytest.approx(1.2)


def test_largest_code_step_in_either_order():
    small, large = {0: 100.0, 1: 100.7, 2: 101.4, 3: 102.1, 4: 103.9}, {0: 100.0, 1: 101.8, 2: 102.5, 3: 103.2, 4: 103.9}
    assert replica.largest_code_step(small) == pytest.approx(1.8)
    assert replica.largest_code_step(large) == pytest.approx(1.8)


def test_largest_code_step_ignores_a_gap_between_codes():
    assert replica.largest_code_step({0: 100.0, 1: 100.7, 7: 105.0, 8: 105.6}) == pytest.approx(0.7)


def test_largest_code_step_rejects_a_fall_across_a_gap():
    with pytest.raises(SimulationError):
        replica.largest_code_step({0: 100.0, 1: 100.7, 7: 100.5, 8: 101.2})


@pytest.mark.parametrize("delays", [{}, {0: 100.0, 2: 101.4}, {0: 100.0, 1: math.nan}])
def test_largest_code_step_rejects_garbled_input(delays):
    with pytest.raises(SimulationError):
        replica.largest_code_step(delays)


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


def test_spread_includes_both_ends():
    points = replica.spread(-45e-12, 0.0, 16)
    assert points[0] == pytest.approx(-45e-12)
    assert points[-1] == pytest.approx(0.0, abs=1e-20)
    assert points[1] - points[0] == pytest.approx(3e-12)


@pytest.mark.parametrize("low, high, count", [(0.0, 3e-12, 1), (3e-12, 0.0, 16), (0.0, math.nan, 16)])
def test_spread_rejects_an_empty_range(low, high, count):
    with pytest.raises(SimulationError):
        replica.spread(low, high, count)


def test_setup_bracket_rejects_no_leads():
    with pytest.raises(SimulationError):
        replica.setup_bracket([], [])


def test_narrow_judges_every_edge():
    wide = {True: (5.0e-12, 5.2e-12, 0, 0), False: (4.0e-12, 4.3e-12, 0, 0)}
    assert not replica.narrow(wide)
    assert not replica.narrow(dict(zip(wide, reversed(list(wide.values())))))
    assert replica.narrow({True: (5.0e-12, 5.2e-12, 0, 0), False: (4.0e-12, 4.25e-12, 0, 0)})


def test_setup_deck_clocks_from_the_spine_or_the_buffer():
    points = [(-60e-12, True), (-50e-12, False)]
    spine = replica._setup_deck(0.7, points, spine=True)
    buffer = replica._setup_deck(0.7, points)
    assert "xspine in clk vdd vss spine" in spine and "BUFx4" not in spine
    assert "BUFx4_ASAP7_75t_R" in buffer and "xspine" not in buffer
    for deck in (spine, buffer):
        assert deck.count("replica_flop") == 2 and deck.count("clk vss vdd q") == 2

    # the spine's deck runs as much longer as its range starts earlier
    stop = {deck: float(deck.split("tran 1p ")[1].split()[0]) for deck in (spine, buffer)}
    assert stop[spine] - stop[buffer] == pytest.approx(replica.SETUP_RANGE[0] - replica.SPINE_SETUP_RANGE[0])
