"""Warm restart at a new N"""

import math

import pytest

from nowdroop import cases
from nowdroop.controller import constants
from nowdroop.plant import SCHEMATIC, Curve, ModelError, Plant, passives, ring_curves
from pllbench import model_rows
from test_model_rows import schematic_text, synthetic_figures

VMID = 0.35
REF_HZ = 250e6
PERIOD = 1 / REF_HZ
VOLTS = (0.2, 0.35, 0.5)


def reading(counts, ratio=16):
    """Curves of K = 4 /V whose bands read the given counts over the Count window at vmid"""
    window = constants()["BandCountCycles"]
    curves = {}
    for band, count in enumerate(counts):
        centre = (count + 0.5) / window * ratio * REF_HZ
        curves[band] = Curve(VOLTS, [centre * math.exp(4 * (volts - VMID)) for volts in VOLTS])
    return curves


def build(curve, band):
    return Plant(curve, 16, 37.5e-6, 37.5e-6, **passives(SCHEMATIC, 1.0, 1.0))


# band 4 reads 64 and is the search's; band 3 reads 63, inside the slack; band 5 reads 70
STEPPED = (40, 50, 58, 63, 64, 70, 80, 90)


# trial rule

def test_trial_rule_at_its_edges():
    package = constants()
    window, slack = package["BandCountCycles"], package["BandTrialSlack"]
    print(f"trial at N = 16 with a window of {window} and a slack of {slack}")
    edges = [
        ("band 0 read fast", 0, window + 5, True),
        ("band 0 read slow", 0, window - slack - 1, False),
        ("middle band one count fast", 3, window + 1, False),
        ("middle band exactly on the window", 3, window, True),
        ("middle band at the slack", 3, window - slack, True),
        ("middle band one count below the slack", 3, window - slack - 1, False),
        ("band 7 read slow", 7, window - 20, True),
        ("band 7 read fast", 7, window + 1, False),
    ]
    for label, band, count, expected in edges:
        counts = [window] * 8
        counts[band] = count
        found = cases.band_trial(reading(counts), 16, band, package, VMID, REF_HZ)
        print(f"{label}: reads {found[0]}, {'accepted' if found[1] else 'refused'}")
        assert found == (count, expected)


def test_trial_counts_as_the_search_does():
    package = constants()
    curves = reading(STEPPED)
    band = cases.band_search(curves, 16, package, VMID, REF_HZ)
    assert band == 4
    assert cases.band_trial(curves, 16, band, package, VMID, REF_HZ) == (64, True)
    assert cases.band_trial(curves, 16, band + 1, package, VMID, REF_HZ) == (70, False)


# release and lock

def test_release_after_one_trial_accepted_and_four_refused():
    print("stored band 3 accepted, stored band 5 refused, both precharged from 0.45 V")
    package = constants()
    curves = reading(STEPPED)
    accepted = cases.warm_start(curves, 16, 3, package, build, VMID, 700.0, (0.45,), start_phases=2)
    refused = cases.warm_start(curves, 16, 5, package, build, VMID, 700.0, (0.45,), start_phases=2)
    print(f"accepted: released at {accepted['release_s'] * 1e6:.3f} us, lock at {accepted['lock_s'] * 1e6:.3f} us; "
          f"refused: released at {refused['release_s'] * 1e6:.3f} us, lock at {refused['lock_s'] * 1e6:.3f} us")

    # 250 cycles of precharge, then trials of 32 + 64 cycles at 4 ns
    assert accepted["release_s"] == pytest.approx((250 + 96) * 4e-9, rel=1e-12)
    assert refused["release_s"] == pytest.approx((250 + 4 * 96) * 4e-9, rel=1e-12)
    assert (accepted["band"], accepted["count"], accepted["accepted"]) == (3, 63, True)
    assert (refused["band"], refused["count"], refused["accepted"]) == (4, 70, False)
    for found in (accepted, refused):
        assert found["release_s"] + 4 * 64 * 4e-9 <= found["lock_s"] < found["release_s"] + 2e-6


def test_precharge_starts_from_the_previous_lock_voltage():
    print("a slow precharge (5 kohm) leaves a visible share of the previous lock voltage at release")
    package = constants()
    curves = reading(STEPPED)
    plant = build(curves[3], 3)
    tau = 5e3 * (plant.c1_f + plant.cp_f)
    found = cases.warm_start(curves, 16, 3, package, build, VMID, 5e3, (0.45,), start_phases=1)
    expected = VMID + 0.1 * math.exp(-(250 + 96) * 4e-9 / tau)
    print(f"start {found['start_v']:.4f} V, expected {expected:.4f} V")
    assert found["start_v"] == pytest.approx(expected, rel=1e-9)
    assert found["start_v"] - VMID > 0.03
    assert found["source_v"] == 0.45


def test_warm_accepted_beats_cold_beats_refused():
    print("one plant: warm restart with band 4 stored, cold start, warm restart with band 5 stored")
    package = constants()
    curves = reading(STEPPED)
    runs = {}
    cold = cases.cold_start(curves, 16, package, build, VMID, 700.0, start_phases=2, runs=runs)
    accepted = cases.warm_start(curves, 16, 4, package, build, VMID, 700.0, (0.25, 0.45), start_phases=2, runs=runs)
    refused = cases.warm_start(curves, 16, 5, package, build, VMID, 700.0, (0.25, 0.45), start_phases=2, runs=runs)
    print(f"lock at {accepted['lock_s'] * 1e6:.3f}, {cold['lock_s'] * 1e6:.3f} and {refused['lock_s'] * 1e6:.3f} us")
    assert cold["band"] == accepted["band"] == refused["band"] == 4
    assert accepted["lock_s"] < cold["lock_s"] < refused["lock_s"]

    # the three start within 50 uV of vmid, so each locks as long after its release as the others
    assert refused["lock_s"] - cold["lock_s"] == pytest.approx(96 * 4e-9, rel=1e-9)
    assert cold["lock_s"] - accepted["lock_s"] == pytest.approx(2 * 96 * 4e-9, rel=1e-9)


def test_worst_source_in_either_order():
    print("a slow precharge from 0.2 V and from 0.45 V, sources given in both orders")
    package = constants()
    curves = reading(STEPPED)
    single = {source: cases.warm_start(curves, 16, 4, package, build, VMID, 5e3, (source,), start_phases=2)["lock_s"]
              for source in (0.2, 0.45)}
    print(f"lock at {single[0.2] * 1e6:.3f} us from 0.2 V and {single[0.45] * 1e6:.3f} us from 0.45 V")
    assert single[0.2] > single[0.45]
    for order in ((0.2, 0.45), (0.45, 0.2)):
        found = cases.warm_start(curves, 16, 4, package, build, VMID, 5e3, order, start_phases=2)
        assert (found["lock_s"], found["source_v"]) == (single[0.2], 0.2)


def test_precharge_sources_take_both_extremes_over_the_other_ratios():
    voltages = {12: 0.31, 13: 0.42, 14: 0.27, 15: 0.36, 16: None, 17: 0.45, 18: 0.33}
    assert cases.precharge_sources(voltages, 15) == {14: 0.27, 17: 0.45}
    assert cases.precharge_sources(voltages, 17) == {14: 0.27, 13: 0.42}
    reordered = dict(reversed(list(voltages.items())))
    for given in (voltages, reordered):
        assert cases.precharge_sources(given, 14) == {12: 0.31, 17: 0.45}
        assert cases.precharge_sources(given, 15) == {14: 0.27, 17: 0.45}


# worst over N

def test_worst_over_ratios_in_either_order():
    times = {12: 2.41e-6, 13: 3.56e-6, 14: 2.67e-6}
    assert model_rows.worst_ratio(times) == 13
    assert model_rows.worst_ratio(dict(reversed(list(times.items())))) == 13
    assert model_rows.worst_ratio({17: 2.4e-6, 18: 2.9e-6}) == 18
    assert model_rows.worst_ratio({18: 2.9e-6, 17: 2.4e-6}) == 18
    assert model_rows.worst_row("warm_start_us", times, "test") == {"warm_start_us": pytest.approx(3.56)}
    unlocked = times | {15: math.inf}
    assert model_rows.worst_row("warm_refused_us", unlocked, "test") == {"warm_refused_us": cases.LOCK_LIMIT * 1e6}


def fixed_lock(plant, package, start, start_phases, limit):
    """Every start locks 4 windows after release, so each time is its release plus 1.024 us"""
    return 4 * 64 * PERIOD


def test_row_takes_the_refused_time_where_the_search_band_is_refused(ctx, monkeypatch, capsys):
    print("row on bands 22% apart, where the trial refuses the searched band at N = 13 to 17")
    ctx.netlist.write_text(schematic_text())
    monkeypatch.setattr(cases, "_lock_after_release", fixed_lock)
    figures = synthetic_figures()
    curves = ring_curves(figures, 0.2, 0.5)
    runs = {}
    row, cold = model_rows.cold_start_row(ctx, figures, curves, [4] * 8, runs)
    found = model_rows.warm_start_row(ctx, figures, curves, [4] * 8, cold, runs)
    log = capsys.readouterr().out
    print(log)
    assert row["lock_time_us"] == pytest.approx((250 + 3 * 96) * 0.004 + 1.024)
    assert found["warm_refused_us"] == pytest.approx((250 + 4 * 96) * 0.004 + 1.024)
    assert found["warm_start_us"] == pytest.approx(found["warm_refused_us"])
    assert "the trial refuses the band that the search picks at N = 13, 14, 15, 16, 17" in log


def test_row_with_bands_one_count_apart(ctx, monkeypatch):
    print("row on bands 1.6% apart, where the trial accepts the searched band at every N")
    ctx.netlist.write_text(schematic_text())
    monkeypatch.setattr(cases, "_lock_after_release", fixed_lock)
    figures = synthetic_figures()
    curves = {band: Curve(VOLTS, [3.4e9 * 1.016 ** band * math.exp(4 * (volts - VMID)) for volts in VOLTS])
              for band in range(8)}
    runs = {}
    _, cold = model_rows.cold_start_row(ctx, figures, curves, [4] * 8, runs)
    found = model_rows.warm_start_row(ctx, figures, curves, [4] * 8, cold, runs)
    assert found["warm_start_us"] == pytest.approx((250 + 96) * 0.004 + 1.024)
    assert found["warm_refused_us"] == pytest.approx((250 + 4 * 96) * 0.004 + 1.024)


# inputs

def test_missing_or_garbled_constant_raises():
    curves = reading(STEPPED)
    package = constants()
    broken = [{k: v for k, v in package.items() if k != "BandTrialSlack"}, package | {"BandTrialSlack": "1"},
              package | {"BandTrialSlack": -1}, package | {"BandTrialSlack": 1.5}, package | {"BandTrialSlack": True},
              {k: v for k, v in package.items() if k != "BandCountCycles"}, package | {"BandBits": None}]
    for garbled in broken:
        with pytest.raises(ModelError):
            cases.band_trial(curves, 16, 4, garbled, VMID, REF_HZ)
    for band in (8, -1, "4"):
        with pytest.raises(ModelError):
            cases.band_trial(curves, 16, band, package, VMID, REF_HZ)
    with pytest.raises(ModelError):
        cases.band_trial(curves, 16, 4, package, float("nan"), REF_HZ)
    with pytest.raises(ModelError):
        cases.warm_start(curves, 16, 4, {k: v for k, v in package.items() if k != "PrechargeCycles"}, build, VMID,
                         700.0, (0.45,), start_phases=1)


def test_missing_or_garbled_source_or_time_raises():
    curves = reading(STEPPED)
    package = constants()
    for sources in ((), (float("nan"),), ("high",)):
        with pytest.raises(ModelError):
            cases.warm_start(curves, 16, 4, package, build, VMID, 700.0, sources, start_phases=1)
    with pytest.raises(ModelError):
        cases.warm_start(curves, 16, 4, package, build, VMID, -700.0, (0.45,), start_phases=1)
    with pytest.raises(ModelError):
        cases.precharge_sources({15: 0.36, 16: None}, 15)
    with pytest.raises(ModelError):
        cases.precharge_sources({15: 0.36, 16: float("nan")}, 15)
    for times in ({}, {12: float("nan")}, {12: 2.4e-6, 13: None}, {12: "2.4 us"}, {12: -2.4e-6}, {12: 0.0}):
        with pytest.raises(ModelError):
            model_rows.worst_ratio(times)


def test_missing_figure_stops_the_warm_row(ctx):
    ctx.netlist.write_text(schematic_text())
    figures = synthetic_figures()
    curves = ring_curves(figures, 0.2, 0.5)
    cold = {ratio: {"band": 2, "lock_s": 3.2e-6} for ratio in range(12, 19)}
    for name in ("filter_vmid_v", "filter_switch_ohm", "pfd_reset_ps"):
        with pytest.raises(ModelError):
            model_rows.warm_start_row(ctx, {k: v for k, v in figures.items() if k != name}, curves, [4] * 8, cold, {})
    with pytest.raises(ModelError):
        model_rows.warm_start_row(ctx, figures | {"filter_switch_ohm": float("nan")}, curves, [4] * 8, cold, {})
