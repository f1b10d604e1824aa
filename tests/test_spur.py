"""Reference spur in steady lock, on synthetic traces"""

import math
import re

import numpy as np
import pytest

from pllbench import spur
from pllbench.common import SimulationError

PERIOD = 4e-9
EDGES = spur.FIRST_EDGE + PERIOD * np.arange(spur.CYCLES)
STEP = 1e-12


def record(ripple=20e-6, charge=0.0, phase=0.7, drift=2e-6):
    """vctrl with a 250 MHz sine and a drift, and a pump current of an up pulse and a dn pulse at each edge.

    The dn pulse is 50 ps of 37.5 uA and the up pulse carries charge more than it."""
    time = np.arange(0.0, EDGES[-1] + PERIOD / 2, STEP)
    vctrl = 0.35 + ripple * np.sin(2 * math.pi * time / PERIOD + phase) + drift * time / PERIOD
    current = np.zeros_like(time)
    width = 50e-12
    samples = round(width / STEP)
    for edge in EDGES:
        start = round(edge / STEP)
        current[start:start + samples] += 37.5e-6 + charge / width
        current[start + samples:start + 2 * samples] -= 37.5e-6
    return time, vctrl, current


def test_known_ripple_gives_its_spur_and_double_moves_it_6_db():
    print("20 uV at 250 MHz through K = 4 /V at 4.0 GHz: 20 log10(4 x 4e9 x 20e-6 / 5e8)")
    found = spur.spur_figures(*record(20e-6), EDGES, 4.0)
    assert found["ripple"] == pytest.approx(20e-6, rel=2e-3)
    assert found["spur"] == pytest.approx(20 * math.log10(4 * 4e9 * 20e-6 / 5e8), abs=0.02)
    assert found["spur"] == pytest.approx(-63.88, abs=0.02)

    print("twice the ripple: 6.02 dB more; twice K: the same")
    double = spur.spur_figures(*record(40e-6), EDGES, 4.0)
    assert double["spur"] - found["spur"] == pytest.approx(6.02, abs=0.03)
    assert spur.spur_figures(*record(20e-6), EDGES, 8.0)["spur"] == pytest.approx(double["spur"], abs=0.03)


def test_net_charge_of_each_sign():
    print("up pulses 0.05 fC larger, then smaller, than the dn pulses")
    for charge in (0.05e-15, -0.05e-15):
        found = spur.spur_figures(*record(charge=charge), EDGES, 4.0)
        assert found["charge"] == pytest.approx(charge, rel=0.05)
        assert len(found["charges"]) == spur.MEASURED
        assert not spur.steady(found)

    print("a balanced pump is steady, and so is one just inside the 0.012 fC bound")
    assert spur.steady(spur.spur_figures(*record(charge=0.0), EDGES, 4.0))
    assert spur.steady(spur.spur_figures(*record(charge=0.011e-15), EDGES, 4.0))
    assert not spur.steady(spur.spur_figures(*record(charge=0.014e-15), EDGES, 4.0))


def linear_pump(offset_of_zero, slope=36e-6, calls=None):
    def charge_at(offset):
        if calls is not None:
            calls.append(offset)
        return {"charge": slope * (offset - offset_of_zero)}
    return charge_at


def test_offset_found_by_secant_within_the_run_bound():
    for zero in (-3e-12, 2.5e-12):
        print(f"pump with zero net charge at fb {zero * 1e12:+.1f} ps, and 4% less current than the first step assumes")
        calls = []
        offset, found = spur.find_offset(linear_pump(zero, calls=calls))
        assert offset == pytest.approx(zero, abs=spur.CHARGE_LIMIT / 36e-6)
        assert spur.steady(found)
        assert len(calls) <= 3


def test_run_whose_charge_is_not_zero_fails():
    print("a pump whose charge jumps by 0.1 fC at 1 ps never reaches the bound, and fails after the run bound")
    calls = []

    def stuck(offset):
        calls.append(offset)
        return {"charge": 0.05e-15 if offset >= 1e-12 else -0.05e-15}

    with pytest.raises(SimulationError, match="no fb offset"):
        spur.find_offset(stuck)
    assert len(calls) == spur.RUNS

    print("a charge that falls as fb lags is refused")
    with pytest.raises(SimulationError, match="does not rise"):
        spur.find_offset(linear_pump(1e-12, slope=-36e-6))


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "few edges"])
def test_garbled_traces_fail(garble):
    print(f"a spur record that is {garble} must fail")
    time, vctrl, current = record()
    edges = EDGES
    if garble == "nan":
        current[len(current) // 2] = np.nan
    elif garble == "short":
        time, vctrl, current = time[:len(time) // 2], vctrl[:len(time) // 2], current[:len(time) // 2]
    elif garble == "backwards":
        time = time.copy()
        time[100], time[101] = time[101], time[100]
    else:
        edges = EDGES[:spur.MEASURED]
    with pytest.raises(SimulationError):
        spur.spur_figures(time, vctrl, current, edges, 4.0)


def test_idle_current_is_read_once_or_fails():
    print("the preset op run's current of vcontrol, and logs without it or with it twice")
    assert spur.idle_current("v(vctrl) = 0.352\nvcontrol#branch = -2.5e-11\n") == pytest.approx(-2.5e-11)
    for text in ("v(vctrl) = 0.352\n", "vcontrol#branch = 1e-11\nvcontrol#branch = 2e-11\n",
                 "vcontrol#branch = garbled\n"):
        with pytest.raises(SimulationError):
            spur.idle_current(text)


def test_missing_record_fails(ctx):
    print("a run that writes no record fails")
    ctx.simulate = lambda name, body, timeout=3600: "done\n"
    with pytest.raises(SimulationError, match="was not written"):
        spur.run(ctx, 4, 0.35, 0.0, "", 4.0, "spur_run0")


def test_deck_holds_the_control_node_with_nothing_ideal():
    print("the control node meets the pump through a 0 V meter, and the start clamp lets go before the first edge")
    text = spur.deck(4, 0.352, 1.5e-12, ".ic v(xpump.source)=0.5")
    sources = [line.split() for line in text.splitlines() if line[:1].lower() in "vbie"]
    touching = [fields for fields in sources if {"vctrl", "pump_out"} & {field.lower() for field in fields[1:3]}]
    assert [fields[:3] for fields in touching] == [["vmeter", "pump_out", "vctrl"], ["bstart", "vctrl", "vss"]]
    assert touching[0][3:] == ["0"]
    assert "time < 1e-09 ?" in " ".join(touching[1]) and spur.FIRST_EDGE > 1e-9 + 2 * 16e-12
    assert "modulator_tied" in text and "INVx2_ASAP7_75t_R" in text

    print("fb's first edge 1.5 ps behind ref's, both 16 ps edges centred on the edge time")
    ref, fb = ([line for line in text.splitlines() if line.startswith(f"v{name}_in")][0] for name in ("ref", "fb"))
    assert "1492.000p" in ref and "1508.000p" in ref
    assert "1493.500p" in fb and "1509.500p" in fb


def test_deck_paces_every_clock_edge_and_the_start():
    from test_pfd_measures import pace_gate_windows

    offset = 0.8e-12
    text = spur.deck(4, 0.352, offset, "")
    windows = pace_gate_windows(text)
    print(windows)
    assert re.search(r"(?m)^tran 0.5p \S+ 0 20p uic$", text)
    assert windows[0][0] == 0.0 and windows[0][1] >= spur.FIRST_EDGE + 250e-12
    for edge in EDGES:
        for moment in (edge, edge + offset, edge + PERIOD / 2, edge + offset + PERIOD / 2):
            assert any(start <= moment - 40e-12 and moment + 250e-12 <= stop for start, stop in windows), moment
    print("the step may grow between edges: windows cover less than a third of each cycle after the first edge")
    assert sum(stop - start for start, stop in windows[1:]) < 0.35 * (spur.CYCLES - 1) * PERIOD


def test_run_that_stops_paced_is_repeated_at_2ps(ctx):
    from test_pfd_measures import pace_gate_windows

    decks = []

    def simulate(name, body, timeout=3600):
        decks.append(body)
        if "vpace_gate" in body:
            raise SimulationError(f"{name}: ngspice failed (timestep too small)")
        time, vctrl, current = record()
        ref = np.where(((time - spur.FIRST_EDGE) % PERIOD) < PERIOD / 2, 0.7, 0.0) * (time >= spur.FIRST_EDGE)
        np.savetxt(ctx.dir / "spur.dat", np.column_stack([time, ref, time, vctrl, time, current]))
        return ""

    ctx.simulate = simulate
    found = spur.run(ctx, 4, 0.35, 0.0, "", 4.0, "spur_run0")
    assert len(decks) == 2 and pace_gate_windows(decks[0])
    assert re.search(r"(?m)^tran 0.5p \S+ 0 2p uic$", decks[1]) and "vpace_gate" not in decks[1]
    assert found["ripple"] == pytest.approx(20e-6, rel=2e-3)


def test_run_that_stops_at_2ps_too_fails(ctx):
    def simulate(name, body, timeout=3600):
        raise SimulationError(f"{name}: ngspice failed (timestep too small)")

    ctx.simulate = simulate
    with pytest.raises(SimulationError, match="timestep too small"):
        spur.run(ctx, 4, 0.35, 0.0, "", 4.0, "spur_run0")


@pytest.mark.parametrize("temp, first", [(25.0, "12.000p"), (105.0, "12.000p"), (0.0, "8.000p")])
def test_cold_corner_takes_the_finer_pace(ctx, monkeypatch, temp, first):
    decks = []

    def simulate(name, body, timeout=3600):
        decks.append(body)
        raise SimulationError(f"{name}: ngspice failed (timestep too small)")

    monkeypatch.setattr(ctx, "temp", temp)
    ctx.simulate = simulate
    with pytest.raises(SimulationError):
        spur.run(ctx, 4, 0.35, 0.0, "", 4.0, "spur_run0")
    assert f"time / {first})" in decks[0] and "vpace_gate" not in decks[1]
