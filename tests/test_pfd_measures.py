"""PFD and reference guard measurements"""

import re

import numpy as np
import pytest

from pllbench import pfd
from pllbench.common import SimulationError

VDD = 0.7
HALF = VDD / 2
RAMP = 2e-12


def pulses(spans, stop, start=0.0):
    """A 0 to vdd trace that crosses vdd/2 exactly at the start and end of each span"""
    time, value = [start], [0.0]
    for rise, fall in spans:
        time += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        value += [0.0, VDD, VDD, 0.0]
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


def values_text(values):
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items()) + "\n"


# high time in a window

def test_high_time_of_known_pulses():
    time, value = pulses([(1e-9, 1.3e-9), (2e-9, 2.05e-9)], 4e-9)
    print("two pulses of 300 and 50 ps")
    assert pfd.high_time(time, value, HALF, 0.5e-9, 3e-9) == pytest.approx(350e-12, abs=1e-15)
    assert pfd.high_time(time, value, HALF, 1.1e-9, 2.02e-9) == pytest.approx(220e-12, abs=1e-15)
    assert pfd.high_time(time, value, HALF, 2.5e-9, 4e-9) == 0.0


def test_high_time_of_a_slow_edge_counts_from_the_crossing():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, VDD, VDD, 0.0])
    assert pfd.high_time(time, value, HALF, 0.0, 3e-9) == pytest.approx(2e-9, abs=1e-15)
    assert pfd.high_time(time, value, 0.25 * VDD, 0.0, 3e-9) == pytest.approx(2.5e-9, abs=1e-15)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "lengths", "outside", "empty window"])
def test_high_time_with_a_garbled_trace_raises(garble):
    time, value = pulses([(1e-9, 1.3e-9)], 4e-9)
    start, end = 0.5e-9, 3e-9
    if garble == "nan":
        value[3] = np.nan
    elif garble == "backwards":
        time[2], time[3] = time[3], time[2]
    elif garble == "short":
        time, value = time[:1], value[:1]
    elif garble == "lengths":
        value = value[:-1]
    elif garble == "outside":
        end = 5e-9
    else:
        end = start
    with pytest.raises(SimulationError):
        pfd.high_time(time, value, HALF, start, end)


# guard sequence

def fb_edge(index):
    return pfd._guard_edges()[0][index]


def guard_trace(hold_spans=None, ret_spans=None):
    """hold and ret as the guard should give them over the sequence, with spans in place of any cycle's"""
    late = fb_edge(pfd.LATE[0])
    dead = fb_edge(pfd.DEAD)
    again = fb_edge(pfd.DEAD_AGAIN)
    hold = {pfd.DEAD: (dead + 0.52e-9, fb_edge(pfd.BACK) + 30e-12), pfd.LATE[0]: (late + 0.52e-9, late + 0.83e-9),
            pfd.DEAD_AGAIN: (again + 0.52e-9, fb_edge(pfd.DISARMED) + 0.25e-9)}
    ret = {pfd.DEAD: (dead + 1.46e-9, dead + 3.56e-9), pfd.DEAD_AGAIN: (again + 1.46e-9, again + 3.56e-9)}
    hold.update(hold_spans or {})
    ret.update(ret_spans or {})
    stop = fb_edge(pfd.DISARMED) + 3e-9
    hold_time, hold_value = pulses(sorted(span for span in hold.values() if span), stop)
    ret_time, ret_value = pulses(sorted(span for span in ret.values() if span), stop)
    time = np.union1d(hold_time, ret_time)
    return {"time": time, "hold": np.interp(time, hold_time, hold_value), "ret": np.interp(time, ret_time, ret_value)}


GUARD = {"upreset": 58e-12, "dnreset": 62e-12, "holdlock": 0.01, "retlock": 0.01, "holdlate": 0.52e-9,
         "release": 30e-12, "holdtime": 0.52e-9, "pumped": 0.5e-9, "latetime": 1.46e-9, "retwidth": 2.1e-9,
         "retrepeat": 0.01, "holdstays": 0.69, "returned": 30e-12, "holdoff": 0.01, "retoff": 0.01}


def guard_run(ctx, values=GUARD, trace=None):
    """The guard figures from a stored measure text and trace, as the bench reads them; a fault raises"""
    trace = trace or guard_trace()

    def simulate(name, body, timeout=3600):
        assert name == "pfd_guard"
        columns = [trace["hold"], trace["ret"]]
        np.savetxt(ctx.dir / "guard.dat", np.column_stack([part for column in columns for part in (trace["time"], column)]))
        return values_text(values)

    ctx.simulate = simulate
    figures, faults = pfd.guard(ctx)
    if faults:
        raise SimulationError("; ".join(faults))
    return figures


def test_guard_figures_of_a_good_sequence(ctx):
    print("guard sequence with one clipped hold, a stand-down, a re-arm and a dead reference")
    figures = guard_run(ctx)
    assert figures["guard_late1_hold_ps"] == pytest.approx(310.0, abs=0.01)
    for number in (2, 3, 4):
        assert figures[f"guard_late{number}_hold_ps"] == 0.0
    assert figures["guard_standdown_hold_ps"] == 0.0
    assert figures["guard_standdown_ret_ps"] == 0.0
    assert figures["guard_rearm_hold_ps"] == 0.0
    assert figures["guard_rearmed"] == 1.0
    assert figures["guard_reset_ps"] == pytest.approx(60.0)
    assert figures["guard_hold_ns"] == pytest.approx(0.52)
    assert figures["guard_late_ns"] == pytest.approx(1.46)
    assert figures["guard_ret_ns"] == pytest.approx(2.1)
    assert figures["guard_ret_ratio"] == pytest.approx(2.1 / 0.52)
    assert figures["guard_return_error_pct"] == pytest.approx(5.0)
    assert figures["guard_release_ps"] == pytest.approx(30.0)
    assert pfd.guard_budget(figures) == []


@pytest.mark.parametrize("order", [(pfd.LATE[1], pfd.LATE[3]), (pfd.LATE[3], pfd.LATE[1])])
def test_guard_stand_down_takes_the_worst_cycle_in_either_order(order):
    first, second = order
    spans = {first: (fb_edge(first) + 0.5e-9, fb_edge(first) + 1.5e-9),
             second: (fb_edge(second) + 0.5e-9, fb_edge(second) + 0.8e-9)}
    trace = guard_trace(hold_spans=spans, ret_spans=spans)
    figures = pfd.guard_cycles(trace, HALF)
    assert figures["guard_standdown_hold_ps"] == pytest.approx(1000.0, abs=0.01)
    assert figures["guard_standdown_ret_ps"] == pytest.approx(1000.0, abs=0.01)
    assert figures[f"guard_late{pfd.LATE.index(first) + 1}_hold_ps"] == pytest.approx(1000.0, abs=0.01)
    assert figures[f"guard_late{pfd.LATE.index(second) + 1}_hold_ps"] == pytest.approx(300.0, abs=0.01)


@pytest.mark.parametrize("case", [
    {"hold": {pfd.LATE[2]: (1, 0.6e-9, 0.9e-9)}},
    {"ret": {pfd.LATE[2]: (1, 1.5e-9, 3.5e-9)}},
    {"ret": {pfd.LATE[0]: (1, 1.5e-9, 1.6e-9)}},
    {"hold": {pfd.REARM: (1, 0.5e-9, 0.6e-9)}},
    {"hold": {pfd.LATE[0]: None}},
    {"hold": {pfd.DEAD_AGAIN: None}},
    {"ret": {pfd.DEAD_AGAIN: None}},
])
def test_guard_misbehaviour_in_the_sequence_raises(ctx, case):
    spans = {}
    for net, cycles in case.items():
        spans[net] = {index: None if span is None else (fb_edge(index) + span[1], fb_edge(index) + span[2])
                      for index, span in cycles.items()}
    with pytest.raises(SimulationError):
        guard_run(ctx, trace=guard_trace(spans.get("hold"), spans.get("ret")))


@pytest.mark.parametrize("change", [
    *({name: 0.5} for name in ("holdlock", "retlock", "retrepeat", "holdoff", "retoff")),
    {"holdlate": 0.9e-9},
    {"holdstays": 0.2},
])
def test_guard_measure_misbehaviour_raises(ctx, change):
    with pytest.raises(SimulationError):
        guard_run(ctx, dict(GUARD, **change))


def test_guard_faults_name_each_misbehaviour(ctx):
    late = fb_edge(pfd.LATE[1])
    trace = guard_trace(hold_spans={pfd.LATE[1]: (late + 0.5e-9, late + 1.0e-9), pfd.REARM: (fb_edge(pfd.REARM) + 0.5e-9,
                                                                              fb_edge(pfd.REARM) + 0.6e-9)})
    ctx.simulate = lambda name, body, timeout=3600: (np.savetxt(ctx.dir / "guard.dat", np.column_stack(
        [trace["time"], trace["hold"], trace["time"], trace["ret"]])), values_text(GUARD))[1]
    figures, faults = pfd.guard(ctx)
    assert figures["guard_late2_hold_ps"] == pytest.approx(500.0, abs=0.01)
    assert figures["guard_rearm_hold_ps"] == pytest.approx(100.0, abs=0.01)
    assert faults == ["ref_guard held or returned charge on a late reference edge after the first",
                      "ref_guard held the pump on a reference edge within t_guard"]


def test_guard_without_its_trace_raises(ctx):
    ctx.simulate = lambda name, body, timeout=3600: values_text(GUARD)
    with pytest.raises(SimulationError):
        pfd.guard(ctx)


def test_guard_with_a_missing_measure_raises(ctx):
    values = dict(GUARD)
    del values["pumped"]
    with pytest.raises(SimulationError):
        guard_run(ctx, values)


# guard budgets

@pytest.mark.parametrize("change, missed", [
    ({"holdtime": 0.05e-9, "holdlate": 0.05e-9}, "t_guard"),
    ({"holdtime": 0.7e-9}, "t_guard"),
    ({"latetime": 0.9e-9}, "t_late"),
    ({"latetime": 2.0e-9}, "t_late"),
    ({"retwidth": 2.3e-9}, "returned charge"),
    ({"retwidth": 1.7e-9}, "returned charge"),
    ({"upreset": 30e-12, "dnreset": 34e-12}, "reset pulse"),
    ({"upreset": 90e-12, "dnreset": 86e-12}, "reset pulse"),
])
def test_guard_budget_names_each_miss(ctx, change, missed):
    figures = guard_run(ctx, dict(GUARD, **change))
    assert pfd.guard_budget(figures) == [missed]


def test_guard_budget_with_a_missing_figure_raises(ctx):
    figures = guard_run(ctx)
    del figures["guard_late_ns"]
    with pytest.raises(KeyError):
        pfd.guard_budget(figures)


# phase-frequency detector gain

def pfd_gain_values(errors, reset=60e-12, skew=3e-12):
    """Pulse widths for each offset of fb behind ref, with a relative gain error per offset"""
    values = {}
    for index, offset in enumerate(pfd.OFFSETS_PS, start=1):
        effective = offset * (1 + errors.get(offset, 0.0)) * 1e-12
        values[f"upw{index}"] = reset + max(effective, 0) + (2e-12 if offset == 0 else 0)
        values[f"dnw{index}"] = reset + max(-effective, 0) - (2e-12 if offset == 0 else 0)
    values.update(refrise=15e-12, upskew=skew, supply=-20e-6)
    return values


def pfd_run(ctx, gain):
    """The whole pfd bench on a stored gain text and a good guard run"""
    trace = guard_trace()
    texts = {"pfd_gain": values_text(gain), "pfd_guard": values_text(GUARD)}

    def simulate(name, body, timeout=3600):
        if name == "pfd_guard":
            columns = [trace["hold"], trace["ret"]]
            np.savetxt(ctx.dir / "guard.dat",
                       np.column_stack([part for column in columns for part in (trace["time"], column)]))
        return texts[name]

    ctx.simulate = simulate
    return pfd.measure(ctx)


def test_pfd_figures_from_pulse_widths(ctx):
    figures = pfd_run(ctx, pfd_gain_values({-100: 0.04, 20: -0.02, 5: -1.0}))
    assert figures["pfd_reset_ps"] == pytest.approx(60.0)
    assert figures["pfd_diff_m100_ps"] == pytest.approx(-104.0)
    assert figures["pfd_diff_p100_ps"] == pytest.approx(100.0)
    assert figures["pfd_diff_p20_ps"] == pytest.approx(19.6)
    assert figures["pfd_diff_p5_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pfd_diff_p0_ps"] == pytest.approx(4.0)
    assert figures["pfd_gain_error_pct"] == pytest.approx(4.0)
    assert figures["pfd_clock_edge_ps"] == pytest.approx(15.0)
    assert figures["pfd_up_skew_ps"] == pytest.approx(3.0)
    assert figures["pfd_power_uw"] == pytest.approx(20.0 * VDD)
    assert figures["guard_rearmed"] == 1.0


def test_pfd_gain_error_is_the_worst_offset_in_the_other_order(ctx):
    figures = pfd_run(ctx, pfd_gain_values({-100: 0.02, 20: -0.06, -5: 1.0}))
    assert figures["pfd_gain_error_pct"] == pytest.approx(6.0)


def test_pfd_with_a_failed_measure_raises(ctx):
    gain = pfd_gain_values({})
    del gain["dnw3"]
    with pytest.raises(SimulationError):
        pfd_run(ctx, gain)


def pace_gate_windows(text):
    """(start, stop) of each window in which the deck's pace gate is high"""
    gate = next(line for line in text.splitlines() if line.startswith("vpace_gate"))
    values = re.search(r"pwl\(([^)]*)\)", gate).group(1).split()
    points = [(float(time.rstrip("p")) * (1e-12 if time.endswith("p") else 1), float(level))
              for time, level in zip(values[::2], values[1::2])]
    windows, start = [], None
    for time, level in points:
        if level == 1 and start is None:
            start = time
        elif level == 0 and start is not None:
            windows.append((start, time))
            start = None
    return windows


def test_gain_deck_paces_every_clock_edge_and_its_start(ctx):
    decks = []

    def simulate(name, body, timeout=3600):
        decks.append(body)
        raise SimulationError("stop after the deck")

    ctx.simulate = simulate
    with pytest.raises(SimulationError):
        pfd._run_gain(ctx)
    text = decks[0]
    windows = pace_gate_windows(text)
    print(windows)
    assert re.search(r"(?m)^tran 0.5p \S+ 0 20p$", text)
    assert windows[0][0] == 0.0 and windows[0][1] >= 1e-9 + 250e-12
    offsets = [0] + pfd.OFFSETS_PS
    for index, offset in enumerate(offsets):
        for edge in (1e-9 + index * pfd.PERIOD, 1e-9 + index * pfd.PERIOD + offset * 1e-12):
            for moment in (edge, edge + pfd.PERIOD / 2):
                assert any(start <= moment - 40e-12 and moment + 250e-12 <= stop for start, stop in windows), moment
    print("the step may grow between edges: windows cover less than a third of the run")
    assert sum(stop - start for start, stop in windows) < 0.35 * (len(offsets) + 1) * pfd.PERIOD


def test_gain_deck_that_stops_paced_is_repeated_at_1ps_and_a_second_stop_fails(ctx):
    steps = []

    def simulate(name, body, timeout=3600):
        steps.append((re.search(r"(?m)^tran 0.5p \S+ 0 (\S+)$", body).group(1), "vpace_gate" in body))
        raise SimulationError(f"{name}: ngspice failed (timestep too small)")

    ctx.simulate = simulate
    with pytest.raises(SimulationError, match="timestep too small"):
        pfd._run_gain(ctx)
    assert steps == [("20p", True), ("1p", False)]


def test_gain_deck_repeated_at_1ps_gives_its_widths(ctx):
    names = [f"{net}w{index}" for index in range(1, len(pfd.OFFSETS_PS) + 1) for net in ("up", "dn")]
    values = {name: 60e-12 for name in names} | {"refrise": 10e-12, "upskew": 1e-12, "supply": -3e-6}
    bodies = []

    def simulate(name, body, timeout=3600):
        bodies.append(body)
        if "vpace_gate" in body:
            raise SimulationError(f"{name}: ngspice failed (timestep too small)")
        return "".join(f"{key} = {value:.6e}\n" for key, value in values.items())

    ctx.simulate = simulate
    offsets, widths = pfd._run_gain(ctx)
    assert offsets == pfd.OFFSETS_PS and widths["upw1"] == pytest.approx(60e-12)
    assert len(bodies) == 2 and re.search(r"(?m)^tran 0.5p \S+ 0 1p$", bodies[1])


def test_guard_deck_runs_at_4ps_first(ctx):
    steps = []
    trace = guard_trace()

    def simulate(name, body, timeout=3600):
        steps.append(re.search(r"(?m)^tran 0.5p \S+ 0 (\S+)$", body).group(1))
        columns = [trace["hold"], trace["ret"]]
        np.savetxt(ctx.dir / "guard.dat", np.column_stack([part for column in columns for part in (trace["time"], column)]))
        return values_text(GUARD)

    ctx.simulate = simulate
    figures, faults = pfd.guard(ctx)
    print(f"guard deck steps: {steps}")
    assert steps == ["4p"] and faults == []
    assert figures["guard_hold_ns"] == pytest.approx(0.52)


def test_guard_deck_that_stops_is_repeated_at_2ps_without_the_stopped_trace(ctx):
    steps = []
    trace = guard_trace()

    def simulate(name, body, timeout=3600):
        steps.append(re.search(r"(?m)^tran 0.5p \S+ 0 (\S+)$", body).group(1))
        if len(steps) == 1:
            # a stopped run that still wrote a trace and a log
            np.savetxt(ctx.dir / "guard.dat", np.zeros((4, 4)))
            (ctx.dir / "pfd_guard.log").write_text("timestep too small\n")
            raise SimulationError(f"{name}: ngspice failed (timestep too small)")
        assert not (ctx.dir / "guard.dat").exists()
        columns = [trace["hold"], trace["ret"]]
        np.savetxt(ctx.dir / "guard.dat", np.column_stack([part for column in columns for part in (trace["time"], column)]))
        return values_text(GUARD)

    ctx.simulate = simulate
    figures, _ = pfd.guard(ctx)
    assert steps == ["4p", "2p"]
    assert figures["guard_late_ns"] == pytest.approx(1.46)
    assert (ctx.dir / "pfd_guard_4p.log").read_text() == "timestep too small\n"


def test_guard_deck_that_stops_at_every_attempt_fails(ctx):
    bodies = []

    def simulate(name, body, timeout=3600):
        bodies.append(body)
        raise SimulationError(f"{name}: ngspice failed (timestep too small)")

    ctx.simulate = simulate
    with pytest.raises(SimulationError, match="timestep too small"):
        pfd.guard(ctx)
    assert len(bodies) == 3


def test_guard_deck_that_stops_at_both_steps_goes_straight_to_gmin_stepping(ctx):
    bodies = []
    trace = guard_trace()

    def simulate(name, body, timeout=3600):
        bodies.append(body)
        if len(bodies) < 3:
            (ctx.dir / "pfd_guard.log").write_text(f"operating point failed {len(bodies)}\n")
            raise SimulationError(f"{name}: ngspice failed (operating point)")
        columns = [trace["hold"], trace["ret"]]
        np.savetxt(ctx.dir / "guard.dat", np.column_stack([part for column in columns for part in (trace["time"], column)]))
        return values_text(GUARD)

    ctx.simulate = simulate
    figures, faults = pfd.guard(ctx)
    steps = [re.search(r"(?m)^tran 0.5p \S+ 0 (\S+)$", body).group(1) for body in bodies]
    assert steps == ["4p", "2p", "4p"] and faults == []
    assert [".option noopiter" in body for body in bodies] == [False, False, True]
    last = bodies[-1].splitlines()
    assert last.index(".option noopiter") == last.index(".control") - 1
    assert (ctx.dir / "pfd_guard_2p.log").read_text() == "operating point failed 2\n"
    assert figures["guard_hold_ns"] == pytest.approx(0.52)
