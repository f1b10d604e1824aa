"""Tests of the benches' own measurement code"""

import cmath
import math
import re

import numpy as np
import pytest

from nowdroop.measure import MeasurementError
from pllbench import divider, loop, pfd, pump, ring, sensitivity
from pllbench.common import ROOT, SimulationError

VDD = 0.7


def clock_trace(rises, highs, stop, vdd=VDD, ramp=2e-12):
    """A clock from 0 to vdd that crosses vdd/2 exactly at each rise and at rise + high"""
    highs = np.broadcast_to(np.asarray(highs, dtype=float), np.shape(rises))
    time, value = [0.0], [0.0]
    for rise, high in zip(rises, highs):
        time += [rise - ramp / 2, rise + ramp / 2, rise + high - ramp / 2, rise + high + ramp / 2]
        value += [0.0, vdd, vdd, 0.0]
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


def write_wrdata(path, time, columns):
    """Columns as ngspice's wrdata writes them: a time column before every vector"""
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


def values_text(values):
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items()) + "\n"


# clock switch output

def switch_output(ref_before=(1e-9, 5e-9), vco_count=24, vco_until=13.65e-9, ref_after=(17e-9, 21e-9),
                  vco_high=None, extra=(), final=0.0):
    """out as the switch should give it: ref, then vco pulses, then ref, then parked low"""
    half = divider.VCO_PERIOD / 2
    last = vco_until - divider.VCO_PERIOD
    vco = [last - divider.VCO_PERIOD * index for index in range(vco_count)][::-1]
    rises = list(ref_before) + vco + list(ref_after) + [rise for rise, _ in extra]
    highs = ([divider.REFERENCE_PERIOD / 2] * len(ref_before) + [half] * len(vco)
             + [divider.REFERENCE_PERIOD / 2] * len(ref_after) + [high for _, high in extra])
    if vco_high is not None:
        highs[len(ref_before) + vco_count // 2] = vco_high
    order = np.argsort(rises)
    time, value = clock_trace(np.array(rises)[order], np.array(highs)[order], divider.SWITCH_STOP)
    value[-1] = final
    return {"time": time, "v(out)": value}


def follows(data):
    times, rising = divider.crossings(data, VDD / 2)
    return bool(divider.follows_selection(times, rising, data["v(out)"][-1], VDD))


def test_switch_crossings_give_times_and_edge_direction():
    time, value = clock_trace([1e-9, 3e-9], [0.5e-9, 0.25e-9], 5e-9)
    times, rising = divider.crossings({"time": time, "v(out)": value}, VDD / 2)
    assert times == pytest.approx([1e-9, 1.5e-9, 3e-9, 3.25e-9], abs=1e-15)
    assert list(rising) == [True, False, True, False]


def test_switch_crossings_start_from_a_high_output():
    time = np.array([0.0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9])
    value = np.array([VDD, VDD, 0.0, 0.0, VDD, VDD])
    times, rising = divider.crossings({"time": time, "v(out)": value}, VDD / 2)
    assert times == pytest.approx([1.05e-9, 2.05e-9], abs=1e-15)
    assert list(rising) == [False, True]


@pytest.mark.parametrize("data", [
    {"time": np.linspace(0, 1e-9, 5), "v(out)": np.array([0, 0.7, math.nan, 0, 0.7])},
    {"time": np.linspace(0, 1e-9, 5)},
    {"time": np.linspace(0, 1e-9, 5), "v(out)": np.zeros(4)},
])
def test_switch_crossings_reject_a_garbled_trace(data):
    with pytest.raises(SimulationError):
        divider.crossings(data, VDD / 2)


def test_switch_output_that_follows_the_selection_passes():
    assert follows(switch_output())


def test_switch_needs_eight_vco_pulses():
    assert follows(switch_output(vco_count=divider.SWITCH_VCO_PULSES))
    assert not follows(switch_output(vco_count=divider.SWITCH_VCO_PULSES - 1))


@pytest.mark.parametrize("change", [
    {"ref_before": ()},
    {"ref_after": ()},
    {"vco_count": 0},
    {"ref_after": (), "vco_count": 70, "vco_until": 27e-9},
    {"extra": [(24.5e-9, 0.5e-9), (25.5e-9, 0.5e-9)]},
    {"final": VDD},
])
def test_switch_output_that_ignores_the_selection_fails(change):
    assert not follows(switch_output(**change))


def switch_run(ctx, data, supply="supply = -2.000000e-05\n"):
    def simulate(name, body, timeout=3600):
        write_wrdata(ctx.dir / "switch_out.dat", data["time"], [data["v(out)"]])
        return supply

    ctx.simulate = simulate
    return divider.switch_min_pulse(ctx)


def test_switch_min_pulse_is_half_a_vco_period_for_clean_pulses(ctx):
    pulse, power = switch_run(ctx, switch_output())
    assert pulse == pytest.approx(50.0, abs=0.01)
    assert power == pytest.approx(2e-5 * VDD, rel=1e-6)


def test_switch_min_pulse_finds_a_runt(ctx):
    pulse, _ = switch_run(ctx, switch_output(vco_high=50e-12))
    assert pulse == pytest.approx(20.0, abs=0.01)


def test_switch_min_pulse_is_zero_when_out_ignores_the_selection(ctx):
    pulse, power = switch_run(ctx, switch_output(ref_after=()))
    assert pulse == 0.0
    assert power == pytest.approx(2e-5 * VDD, rel=1e-6)


def test_switch_min_pulse_needs_edges_and_power(ctx):
    with pytest.raises(SimulationError):
        switch_run(ctx, switch_output(), supply="supply = failed\n")
    flat = {"time": np.linspace(0, divider.SWITCH_STOP, 50), "v(out)": np.zeros(50)}
    with pytest.raises(SimulationError):
        switch_run(ctx, flat)


# divider

def divider_text(first, second, high=0.69, low=0.01, supply=-1e-5, ratio=16, ghz=4.0):
    period = 1e-9 / ghz
    edge1 = 2e-9
    edge2 = edge1 + first * period
    edge3 = edge2 + second * period
    return values_text({"edge1": edge1, "edge2": edge2, "edge3": edge3, "fb_high": high, "fb_low": low,
                        "supply": supply})


def divides_with(ctx, text, ratio=16, ghz=4.0):
    ctx.simulate = lambda name, body, timeout=3600, measures_may_fail=False: text
    return divider.divides(ctx, ratio, ghz)


def test_divider_divides_by_its_ratio(ctx):
    good, power = divides_with(ctx, divider_text(16, 16))
    assert good
    assert power == pytest.approx(1e-5 * VDD, rel=1e-6)


@pytest.mark.parametrize("counts", [(15, 15), (17, 17), (16, 17), (17, 16), (8, 8), (32, 32)])
def test_divider_with_a_wrong_count_fails(ctx, counts):
    good, _ = divides_with(ctx, divider_text(*counts))
    assert not good


@pytest.mark.parametrize("levels", [(0.5, 0.01), (0.69, 0.2)])
def test_divider_without_full_swing_fails(ctx, levels):
    good, _ = divides_with(ctx, divider_text(16, 16, *levels))
    assert not good


# what ngspice 45 prints for a measure whose edge never comes
FAILED_EDGE3 = """Error: measure  edge3  when(WHEN) : out of interval
Error: measure  fb_high  max(TRIG) : bad syntax, cannot evaluate right hand side of to=edge3
 meas tran edge3 when v(fb)=0.35 rise=3 failed!
 meas tran fb_high max v(fb) from=edge1 to=edge3 failed!
 meas tran fb_low min v(fb) from=edge1 to=edge3 failed!
 meas tran supply avg i(vdd) from=edge2 to=edge3 failed!
"""


def test_divider_whose_fb_stops_fails(ctx):
    print("edge3 and the measures after it reported failed: the run does not divide")
    kept = [line for line in divider_text(16, 16).splitlines() if line.split()[0] in ("edge1", "edge2")]
    assert divides_with(ctx, "\n".join(kept) + "\n" + FAILED_EDGE3) == (False, None)


@pytest.mark.parametrize("text", [
    "",
    divider_text(16, 16).replace("edge3 = ", "edge3 = failed "),
    "\n".join(line for line in divider_text(16, 16).splitlines() if not line.startswith("supply")),
    divider_text(16, 16).replace("fb_low = ", "fb low = "),
])
def test_divider_with_a_garbled_log_raises(ctx, text):
    print("a measure neither given nor reported failed stops the bench")
    with pytest.raises(SimulationError, match="no value and no failure"):
        divides_with(ctx, text)


@pytest.mark.parametrize("may_fail, extra, passes", [
    (True, "", True), (False, "", False), (True, "Error: no such vector fb\n", False),
    (True, "doAnalyses: TRAN:  Timestep too small\n", False),
])
def test_failed_measures_pass_simulate_only_where_allowed(tmp_path, monkeypatch, may_fail, extra, passes):
    print(f"a log with failed measures{' and ' + extra.strip() if extra else ''}: "
          f"{'returned' if passes else 'raises'} with measures_may_fail={may_fail}")
    from pllbench import common

    def run(deck, log, folder, environment, timeout, name):
        log.write_text("edge1 = 1e-9\n" + FAILED_EDGE3 + extra)
        return 0, 1.0

    monkeypatch.setattr(common, "_run_ngspice", run)
    monkeypatch.setattr(common, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setenv("NGSPICE_SLOTS", "1")
    (tmp_path / "cells.spice").write_text("")
    params = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}
    context = common.Context("tt", VDD, 25, params, tmp_path / "header.spice", tmp_path / "cells.spice",
                             tmp_path / "run")
    if passes:
        assert "edge1 = 1e-9" in context.simulate("divider", "vdd vdd 0 {vdd}", measures_may_fail=may_fail)
    else:
        with pytest.raises(SimulationError):
            context.simulate("divider", "vdd vdd 0 {vdd}", measures_may_fail=may_fail)


def stand_in(monkeypatch, limits, tried=None):
    """divides() of a divider that divides each ratio up to its limit in GHz, and fails above it"""
    def divides(context, ratio, ghz):
        if tried is not None:
            tried.append((ratio, ghz))
        return ghz <= limits[ratio], 3e-5

    monkeypatch.setattr(divider, "divides", divides)


@pytest.mark.parametrize("limit, expected", [
    (99.0, (32.0, None)), (26.0, (25.0, 32.0)), (20.0, (20.0, 25.0)), (19.9, (16.0, 20.0)), (4.0, (4.0, 5.0)),
    (3.9, (0.0, 4.0)),
])
def test_search_climbs_and_falls_to_the_known_rung(ctx, monkeypatch, limit, expected):
    print(f"a divider good to {limit} GHz: highest rung and failed rung {expected}")
    stand_in(monkeypatch, {16: limit})
    assert divider.search(ctx, 16, divider.START_GHZ) == expected
    assert divider.highest_ghz(ctx, 16) == expected[0]


def test_search_without_climb_stays_at_a_dividing_start(ctx, monkeypatch):
    print("a ratio tried at a rung it divides is not tried higher, one that fails there goes lower")
    tried = []
    stand_in(monkeypatch, {14: 30.0, 15: 13.0}, tried)
    assert divider.search(ctx, 14, 20.0, climb=False) == (20.0, None)
    assert divider.search(ctx, 15, 20.0, climb=False) == (12.5, 16.0)
    assert tried == [(14, 20.0), (15, 20.0), (15, 16.0), (15, 12.5)]


def test_search_counts_a_failing_run_as_failing(ctx, monkeypatch):
    print("a run that divides by the wrong count stops the climb")
    texts = {20.0: divider_text(13, 13, ratio=13, ghz=20.0), 25.0: divider_text(14, 14, ratio=13, ghz=25.0)}
    monkeypatch.setattr(ctx, "simulate", lambda name, body, timeout=3600, measures_may_fail=False:
                        texts[20.0] if "_20p00ghz" in name else texts[25.0])
    assert divider.search(ctx, 13, 20.0) == (20.0, 25.0)


@pytest.mark.parametrize("limits, fmax, pilot, failed_line", [
    ({ratio: 22.0 if ratio == divider.PILOT_RATIO else 40.0 for ratio in divider.RATIOS}, 20.0, 20.0,
     "every ratio divides at 20 GHz, and n = 13 fails at 25 GHz"),
    ({ratio: 17.0 if ratio == 18 else 22.0 for ratio in divider.RATIOS}, 16.0, 20.0,
     "every ratio divides at 16 GHz, and n = 18 fails at 20 GHz"),
    ({ratio: 40.0 for ratio in divider.RATIOS}, 32.0, 32.0,
     "are lower bounds: every ratio divides at the top rung, 32 GHz"),
])
def test_divider_fmax_is_the_lowest_ratio_limit(ctx, monkeypatch, limits, fmax, pilot, failed_line):
    print(f"pilot and other ratios with limits {sorted(set(limits.values()))}: divider_fmax_ghz {fmax}")
    tried = []
    stand_in(monkeypatch, limits, tried)
    found = divider.limits(ctx)
    figures, lines = divider.limit_figures(found)
    assert figures["divider_fmax_ghz"] == fmax
    assert any(failed_line in line for line in lines)
    assert figures[f"divider_fmax_n{divider.PILOT_RATIO}_ghz"] == pilot
    assert all(figures[f"divider_fmax_n{ratio}_ghz"] >= fmax for ratio in divider.RATIOS)
    assert not [ratio for ratio, ghz in tried if ratio != divider.PILOT_RATIO and ghz > pilot]


def test_divider_measure_reports_the_search(ctx, monkeypatch, capsys):
    print("measure prints where the divider failed and gives the power and switch figures")
    stand_in(monkeypatch, {ratio: 21.0 for ratio in divider.RATIOS})
    monkeypatch.setattr(divider, "switch_min_pulse", lambda context: (45.0, 4e-5))
    figures = divider.measure(ctx)
    assert figures["divider_fmax_ghz"] == 20.0
    assert figures["divider_power_uw"] == pytest.approx(30.0)
    assert figures["switch_min_pulse_pct"] == 45.0
    assert figures["switch_power_uw"] == pytest.approx(40.0)
    assert "# divider_fmax_ghz: every ratio divides at 20 GHz, and n = 13 fails at 25 GHz" in capsys.readouterr().out


def test_divider_that_fails_at_the_power_point_raises(ctx, monkeypatch):
    monkeypatch.setattr(divider, "divides", lambda context, ratio, ghz: (False, None))
    with pytest.raises(SimulationError):
        divider.measure(ctx)


# ring point

def ring_point(ctx, duty, ring_current=-5e-3, bias_current=-1e-3, period=0.25e-9, vco=None):
    rises = 0.1e-9 + period * np.arange(15)
    time, value = clock_trace(rises, duty * period, ring.STOP)
    if vco is not None:
        value = vco(time)
    write_wrdata(ctx.dir / "ring_test_0.dat", time,
                 [value, np.full_like(time, ring_current), np.full_like(time, bias_current)])
    return ring._point(ctx, "ring_test_0.dat", VDD)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_ring_point_frequency_duty_and_power(ctx, duty):
    point = ring_point(ctx, duty)
    assert point["frequency"] == pytest.approx(4e9, rel=1e-9)
    assert point["duty"] == pytest.approx(100 * duty, abs=1e-6)
    assert point["ring"] == pytest.approx(5e-3 * VDD, rel=1e-9)
    assert point["bias"] == pytest.approx(1e-3 * VDD, rel=1e-9)


@pytest.mark.parametrize("change", [
    {"ring_current": -0.2},
    {"bias_current": 0.2},
    {"bias_current": math.nan},
    {"vco": lambda time: np.zeros_like(time)},
    {"period": 2e-9},
])
def test_ring_point_rejects_a_bad_trace(ctx, change):
    with pytest.raises(SimulationError):
        ring_point(ctx, 0.5, **change)


def test_ring_point_needs_its_file(ctx):
    with pytest.raises(SimulationError):
        ring._point(ctx, "missing.dat", VDD)


# ring lock voltage

GRID = np.linspace(ring.LOCK_LOW, ring.LOCK_HIGH, ring.GRID_POINTS)


def test_lock_voltage_of_an_exponential_tuning_curve():
    frequencies = 3e9 * np.exp(3.5 * (GRID - 0.35))
    assert ring._lock_voltage(GRID, frequencies, 3.3e9) == pytest.approx(0.35 + math.log(1.1) / 3.5, abs=1e-12)
    assert ring._lock_voltage(GRID, frequencies, 2.7e9) == pytest.approx(0.35 + math.log(0.9) / 3.5, abs=1e-12)


def test_lock_voltage_outside_the_window_is_none():
    frequencies = 3e9 * np.exp(3.5 * (GRID - 0.35))
    assert ring._lock_voltage(GRID, frequencies, frequencies[-1] * 1.01) is None
    assert ring._lock_voltage(GRID, frequencies, frequencies[0] * 0.99) is None


@pytest.mark.parametrize("frequencies, target", [
    (3e9 * np.exp(-3.5 * (GRID - 0.35)), 3e9),
    (np.array([2e9, 2.5e9, math.nan, 3.5e9, 4e9]), 3e9),
    (np.array([0.0, 2.5e9, 3e9, 3.5e9, 4e9]), 3e9),
    (np.array([2e9, 2.5e9, 3e9, 3.5e9]), 3e9),
    (np.array([2e9, 2.5e9, 3e9, 3.5e9, 4e9]), math.nan),
])
def test_lock_voltage_rejects_a_garbled_curve(frequencies, target):
    with pytest.raises(SimulationError):
        ring._lock_voltage(GRID, frequencies, target)


# ring gain, supply sensitivity and lock choice

class RingModel:
    """Bands a factor 1.25 apart, exponential in vctrl, with a set supply sensitivity per band"""

    def __init__(self, gains, sensitivities):
        self.gains = gains
        self.sensitivities = sensitivities

    def frequency(self, band, vctrl, scale):
        centre = 2.4e9 * 1.25 ** band * math.exp(self.gains[band] * (vctrl - 0.35))
        return centre / (1 - self.sensitivities[band] * (scale - 1))

    def lock(self, band, target):
        return 0.35 + math.log(target / (2.4e9 * 1.25 ** band)) / self.gains[band]

    def run(self, ctx, groups, stage, steps=None, stop=None):
        return {point: {"frequency": self.frequency(*point), "duty": 40.0 + point[0], "ring": 1e-3 * (point[0] + 1),
                        "bias": 1e-4 * (point[0] + 1)} for points in groups for point in points}


RISING_GAIN = RingModel([3.0 + 0.2 * band for band in range(8)], [0.1 * band - 0.15 for band in range(8)])
FALLING_GAIN = RingModel([4.6 - 0.2 * band for band in range(8)], [0.15 - 0.1 * band for band in range(8)])



class RecordingRing(RingModel):
    """RingModel that keeps the stage, steps and stop of every run"""

    def __init__(self, model):
        super().__init__(model.gains, model.sensitivities)
        self.calls = []

    def run(self, ctx, groups, stage, steps=None, stop=None):
        self.calls.append((stage, steps, stop))
        return super().run(ctx, groups, stage, steps, stop)


@pytest.mark.parametrize("temp, tuning", [(25.0, ("2p", "1p")), (0.0, ("1p",))])
def test_ring_bench_runs_stop_short_and_keep_1ps_for_the_lock_points(ctx, monkeypatch, temp, tuning):
    model = RecordingRing(RISING_GAIN)
    monkeypatch.setattr(ctx, "temp", temp)
    monkeypatch.setattr(ring, "_run", model.run)
    ring.measure_ring(ctx)
    print(model.calls)
    assert model.calls == [("tune", tuning, ring.SHORT_STOP), ("fmax", None, ring.SHORT_STOP),
                           ("lock", None, ring.SHORT_STOP)]


@pytest.mark.parametrize("temp, tuning", [(25.0, ("2p", "1p")), (0.0, ("1p",))])
def test_ring_lock_fit_takes_the_band_centres_at_the_tuning_step_and_the_gain_pairs_at_1ps(ctx, monkeypatch, temp,
                                                                                          tuning):
    model = RecordingRing(FALLING_GAIN)
    monkeypatch.setattr(ctx, "temp", temp)
    monkeypatch.setattr(ring, "_run", model.run)
    ring.lock_fit(ctx, 4.0)
    assert model.calls == [("point", tuning, ring.SHORT_STOP), ("guess", None, ring.SHORT_STOP),
                           ("refine", None, ring.SHORT_STOP)]
    model.calls.clear()
    ring.lock_fits(ctx, [3.0, 4.5], stages=("guess",), stop=3e-9)
    assert [stop for _, _, stop in model.calls] == [3e-9] * 3


def test_ring_point_with_one_edge_after_the_first_raises(ctx):
    time = np.linspace(0, 2.5e-9, 2501)
    vco = np.where((time % 1.2e-9) < 0.6e-9, 0.0, VDD)
    write_wrdata(ctx.dir / "slow.dat", time, [vco, np.full_like(time, -1e-4), np.full_like(time, -1e-4)])
    with pytest.raises(SimulationError, match="too slow"):
        ring._point(ctx, "slow.dat", VDD)


@pytest.mark.parametrize("temp, expected", [(25.0, ["2p", "1p"]), (105.0, ["2p", "1p"]), (0.0, ["1p"])])
def test_ring_tuning_repeats_a_stalled_deck_at_1ps_and_stays_at_1ps_when_cold(ctx, monkeypatch, temp, expected):
    steps = []

    def simulate(name, body):
        step = re.search(r"(?m)^tran (\S+) ", body).group(1)
        steps.append(step)
        if step == "2p":
            raise SimulationError(f"{name}: ngspice failed (timestep too small)")
        return ""

    monkeypatch.setattr(ctx, "temp", temp)
    monkeypatch.setattr(ctx, "simulate", simulate)
    monkeypatch.setattr(ring, "_point", lambda context, file, supply: {"frequency": 4e9})
    found = ring._run(ctx, [[(3, 0.35, 1.0)]], "tune", ring.tuning_steps(ctx))
    assert steps == expected
    assert found[(3, 0.35, 1.0)]["frequency"] == 4e9


def test_ring_tuning_stops_when_every_step_stalls(ctx, monkeypatch):
    def simulate(name, body):
        raise SimulationError(f"{name}: ngspice failed (timestep too small)")

    monkeypatch.setattr(ctx, "simulate", simulate)
    with pytest.raises(SimulationError):
        ring._run(ctx, [[(3, 0.35, 1.0)]], "tune", ring.TUNE_STEPS)

@pytest.mark.parametrize("model", [RISING_GAIN, FALLING_GAIN])
def test_ring_figures_from_a_known_tuning_model(ctx, monkeypatch, model):
    monkeypatch.setattr(ring, "_run", model.run)
    figures = ring.measure_ring(ctx)

    # bands nearest the window centre: 3.0 GHz at it, 4.0 GHz above it and 4.5 GHz below it
    assert [figures[f"band_{name}"] for name in ("3p0", "4p0", "4p5")] == [1, 2, 3]
    for name, band in (("3p0", 1), ("4p0", 2), ("4p5", 3)):
        target = ring.TARGETS[name]
        assert figures[f"vctrl_lock_{name}"] == pytest.approx(model.lock(band, target), abs=1e-9)
        assert figures[f"k_per_v_{name}"] == pytest.approx(model.gains[band], rel=1e-9)
        assert figures[f"s0_pct_{name}"] == pytest.approx(model.sensitivities[band], abs=1e-9)
        assert figures[f"duty_pct_{name}"] == 40.0 + band
        assert figures[f"ring_power_mw_{name}"] == pytest.approx(band + 1.0)
        assert figures[f"vco_bias_power_mw_{name}"] == pytest.approx(0.1 * (band + 1))

    gains = [model.gains[band] for band in (1, 2, 3)]
    sensitivities = [model.sensitivities[band] for band in (1, 2, 3)]
    assert figures["k_min_per_v"] == pytest.approx(min(gains))
    assert figures["k_max_per_v"] == pytest.approx(max(gains))
    assert figures["s0_min_pct"] == pytest.approx(min(sensitivities))
    assert figures["s0_max_pct"] == pytest.approx(max(sensitivities))

    # range and bands straight from the model
    assert figures["range_low_ghz"] == pytest.approx(model.frequency(0, ring.LOCK_LOW, 1) / 1e9)
    assert figures["range_high_ghz"] == pytest.approx(model.frequency(7, ring.LOCK_HIGH, 1) / 1e9)
    assert figures["band2_centre_ghz"] == pytest.approx(2.4 * 1.25 ** 2)
    assert figures["ring_fmax_ghz"] == pytest.approx(model.frequency(7, VDD, 1) / 1e9)


def test_ring_lock_choice_takes_the_band_nearest_the_centre_either_side(ctx, monkeypatch):
    monkeypatch.setattr(ring, "_run", RISING_GAIN.run)
    below = {"3p0": 3.75e9 * math.exp(3.4 * -0.03), "4p0": 4.0e9, "4p5": 4.5e9}
    monkeypatch.setattr(ring, "TARGETS", below)
    assert ring.measure_ring(ctx)["band_3p0"] == 2
    above = dict(below, **{"3p0": 3.75e9 * math.exp(3.4 * 0.03)})
    monkeypatch.setattr(ring, "TARGETS", above)
    assert ring.measure_ring(ctx)["band_3p0"] == 2


def test_ring_with_a_falling_tuning_curve_raises(ctx, monkeypatch):
    model = RingModel([3.0] * 7 + [-3.0], [0.0] * 8)
    monkeypatch.setattr(ring, "_run", model.run)
    with pytest.raises((SimulationError, MeasurementError)):
        ring.measure_ring(ctx)


def test_ring_without_a_band_for_a_target_raises(ctx, monkeypatch):
    monkeypatch.setattr(ring, "_run", RISING_GAIN.run)
    monkeypatch.setattr(ring, "TARGETS", dict(ring.TARGETS, **{"4p5": 40e9}))
    with pytest.raises(SimulationError):
        ring.measure_ring(ctx)


@pytest.mark.parametrize("target_ghz, band", [(3.0, 1), (4.0, 2), (4.5, 3)])
def test_ring_lock_point_from_the_band_centres_and_two_refinements(ctx, monkeypatch, target_ghz, band):
    monkeypatch.setattr(ring, "_run", RISING_GAIN.run)
    found_band, voltage = ring.lock_point(ctx, target_ghz)
    assert found_band == band
    assert voltage == pytest.approx(RISING_GAIN.lock(band, target_ghz * 1e9), abs=1e-9)


@pytest.mark.parametrize("model", [RISING_GAIN, FALLING_GAIN])
def test_ring_lock_fit_gives_the_band_gain(ctx, monkeypatch, model):
    monkeypatch.setattr(ring, "_run", model.run)
    band, voltage, gain = ring.lock_fit(ctx, 4.0)
    assert gain == pytest.approx(model.gains[band], rel=1e-9)
    assert voltage == pytest.approx(model.lock(band, 4.0e9), abs=1e-9)


@pytest.mark.parametrize("target_ghz", [40.0, 0.4])
def test_ring_lock_fit_out_of_reach_raises(ctx, monkeypatch, target_ghz):
    monkeypatch.setattr(ring, "_run", RISING_GAIN.run)
    with pytest.raises(SimulationError):
        ring.lock_fit(ctx, target_ghz)


# period sensitivity to the supply

def modulated_ring(sensitivity_value, period=0.25e-9, depth=0.01, phase_deg=0.0, at_middle=True):
    """A ring whose period moves by -sensitivity_value times the relative supply, shifted by phase_deg,
    at the middle of each cycle or at the edge that starts it"""
    stop = sensitivity.SETTLE + sensitivity.CYCLES / sensitivity.RIPPLE_HZ
    omega = 2 * math.pi * sensitivity.RIPPLE_HZ
    edges = [0.05e-9]
    while edges[-1] < stop - 2 * period:
        instant = edges[-1] + period / 2 if at_middle else edges[-1]
        relative = depth * math.sin(omega * instant + math.radians(phase_deg))
        edges.append(edges[-1] + period * (1 - sensitivity_value * relative))
    edges = np.array(edges[:-1])
    clock_time, clock_value = clock_trace(edges, np.diff(np.append(edges, edges[-1] + period)) / 2, stop)
    time = np.union1d(clock_time, np.arange(0, stop, 5e-12))
    return time, np.interp(time, clock_time, clock_value), VDD * (1 + depth * np.sin(omega * time))


@pytest.mark.parametrize("value", [1.5, 0.2, -0.8])
def test_period_sensitivity_of_a_known_ring(value):
    time, vco, supply = modulated_ring(value)
    found, ripple, frequency = sensitivity.period_sensitivity(time, vco, supply, VDD / 2, sensitivity.SETTLE)
    assert found == pytest.approx(value, abs=0.02 * abs(value) + 0.005)
    assert ripple == pytest.approx(0.01, rel=0.01)
    # the mean over a record that is not a whole number of ripple cycles leans with the ripple
    assert frequency == pytest.approx(4e9, rel=0.003)



@pytest.mark.parametrize("value, phase_deg", [(2.5, 12.0), (0.3, -30.0)])
def test_period_phasor_of_a_known_ring(value, phase_deg):
    time, vco, supply = modulated_ring(value, phase_deg=phase_deg, at_middle=False)
    found, frequency = sensitivity.period_phasor(time, vco, supply, VDD / 2, sensitivity.SETTLE)
    assert abs(found) == pytest.approx(value, rel=0.03)
    assert math.degrees(cmath.phase(found)) == pytest.approx(phase_deg, abs=1.0)
    # the mean over a record that is not a whole number of ripple cycles leans with the ripple
    assert frequency == pytest.approx(4e9, rel=0.005)


def test_period_phasor_places_each_period_at_its_first_edge():
    # a ring that follows the supply at the middle of each cycle leads by half a period at its first edge
    time, vco, supply = modulated_ring(2.0, at_middle=True)
    found, _ = sensitivity.period_phasor(time, vco, supply, VDD / 2, sensitivity.SETTLE)
    half_period_deg = 360 * sensitivity.RIPPLE_HZ * 0.25e-9 / 2
    assert math.degrees(cmath.phase(found)) == pytest.approx(half_period_deg, abs=1.0)


def test_period_phasor_rejects_a_still_supply():
    time, vco, supply = modulated_ring(1.0)
    with pytest.raises(SimulationError):
        sensitivity.period_phasor(time, vco, np.full_like(supply, VDD), VDD / 2, sensitivity.SETTLE)

def test_period_sensitivity_needs_cycles_after_the_start():
    time, vco, supply = modulated_ring(1.0)
    with pytest.raises(SimulationError):
        sensitivity.period_sensitivity(time, vco, supply, VDD / 2, time[-1] - 2e-9)


@pytest.mark.parametrize("garble", ["flat", "nan_supply", "short_supply", "still_supply"])
def test_period_sensitivity_rejects_a_garbled_trace(garble):
    time, vco, supply = modulated_ring(1.0)
    if garble == "flat":
        vco = np.zeros_like(vco)
    elif garble == "nan_supply":
        supply[len(supply) // 2] = math.nan
    elif garble == "short_supply":
        supply = supply[:-10]
    else:
        supply = np.full_like(supply, VDD)
    with pytest.raises(SimulationError):
        sensitivity.period_sensitivity(time, vco, supply, VDD / 2, sensitivity.SETTLE)


LOCKS = {"3p0": (1, 0.35), "4p0": (2, 0.37), "4p5": (3, 0.34)}


@pytest.mark.parametrize("values", [
    {("3p0", 0): 0.1, ("4p0", 0): 0.3, ("4p5", 0): 0.2, ("3p0", 15): 2.0, ("4p0", 15): 2.4, ("4p5", 15): 1.9},
    {("3p0", 0): 0.3, ("4p0", 0): 0.1, ("4p5", 0): 0.2, ("3p0", 15): 1.9, ("4p0", 15): 2.0, ("4p5", 15): 2.4},
])
def test_sensitivity_worst_is_the_highest_at_code_0_and_the_lowest_at_code_15(ctx, monkeypatch, values):
    ctx.simulate = lambda name, body, timeout=3600: ""
    ctx.table = lambda file, names: {"time": file, "vco": None, "supply": None}
    by_file = {f"sensitivity_{name}_code{code}.dat": value for (name, code), value in values.items()}
    monkeypatch.setattr(sensitivity, "period_sensitivity",
                        lambda time, vco, supply, level, start: (by_file[time], 0.0105, 4.2e9))
    figures = sensitivity.measure_sensitivity(ctx, LOCKS)
    assert figures["sensitivity_code0_pct"] == 0.3
    assert figures["sensitivity_code15_pct"] == 1.9
    assert figures["sensitivity_code15_pct_4p0"] == values[("4p0", 15)]
    assert figures["sensitivity_ripple_pct_4p5_code0"] == pytest.approx(1.05)
    assert figures["sensitivity_ghz_3p0_code15"] == pytest.approx(4.2)


def test_sensitivity_without_a_lock_point_raises(ctx):
    with pytest.raises(SimulationError):
        sensitivity.measure_sensitivity(ctx, {"3p0": (1, 0.35), "4p0": (2, 0.37)})


# modulator crossing and drive

def modulator_run(ctx, crossing, drive):
    texts = {"modulator_crossing": values_text(crossing), "modulator_drive": values_text(drive)}
    ctx.simulate = lambda name, body, timeout=3600: texts[name]
    return sensitivity.measure_modulator(ctx)


CROSSING = {"rise_low": 0.25e-6, "rise_high": 1.45e-6, "rise_end": 1.7e-6, "fall_high": 6.05e-6,
            "fall_low": 7.35e-6, "fall_end": 7.9e-6, "held_first": 0.350, "held_last": 0.352}


def test_modulator_figures_from_crossing_times(ctx):
    figures = modulator_run(ctx, CROSSING, {"low_ohm": 800.0, "high_ohm": 950.0})
    assert figures["modulator_rise_us"] == pytest.approx(1.2)
    assert figures["modulator_fall_us"] == pytest.approx(1.3)
    assert figures["modulator_rise_settle_us"] == pytest.approx(1.5)
    assert figures["modulator_fall_settle_us"] == pytest.approx(1.9)
    assert figures["modulator_hold_drift_mv"] == pytest.approx(2.0)
    assert figures["modulator_cross_min_us"] == pytest.approx(1.2)
    assert figures["modulator_cross_max_us"] == pytest.approx(1.9)
    assert figures["modulator_pull_down_ohm"] == 800.0
    assert figures["modulator_pull_up_ohm"] == 950.0
    assert figures["modulator_drive_ohm"] == 950.0


def test_modulator_worst_figures_in_the_other_order(ctx):
    crossing = dict(CROSSING, rise_high=1.75e-6, rise_end=2.3e-6, held_last=0.347)
    figures = modulator_run(ctx, crossing, {"low_ohm": 1200.0, "high_ohm": 700.0})
    assert figures["modulator_cross_min_us"] == pytest.approx(1.3)
    assert figures["modulator_cross_max_us"] == pytest.approx(2.1)
    assert figures["modulator_hold_drift_mv"] == pytest.approx(-3.0)
    assert figures["modulator_drive_ohm"] == 1200.0


def test_modulator_with_a_failed_measure_raises(ctx):
    crossing = dict(CROSSING)
    del crossing["fall_end"]
    with pytest.raises(SimulationError):
        modulator_run(ctx, crossing, {"low_ohm": 800.0, "high_ohm": 950.0})


# charge pump

PUMP_SWEEP = pump.SWEEP_LOW + pump.SWEEP_STEP * np.arange(round((pump.SWEEP_HIGH - pump.SWEEP_LOW) / pump.SWEEP_STEP) + 1)


def pump_sweeps(up_bumps=(), dn_bumps=()):
    """40 uA each way, up falling above 0.6 V and dn below 0.15 V, with single-point bumps in uA"""
    up = 40.0 - 400.0 * np.clip(PUMP_SWEEP - 0.6, 0, None)
    dn = 40.0 - 300.0 * np.clip(0.15 - PUMP_SWEEP, 0, None)
    for current, bumps in ((up, up_bumps), (dn, dn_bumps)):
        for voltage, size in bumps:
            current[np.argmin(np.abs(PUMP_SWEEP - voltage))] += size
    return PUMP_SWEEP, up, dn


def test_pump_figures_of_known_sweeps():
    figures = pump.pump_figures(*pump_sweeps())
    assert figures["pump_up_ua"] == pytest.approx(40.0)
    assert figures["pump_dn_ua"] == pytest.approx(40.0)
    assert figures["pump_mismatch_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["pump_window_low_v"] == pytest.approx(0.145)
    assert figures["pump_window_high_v"] == pytest.approx(0.600)


def test_pump_window_spans_the_sweep_when_every_point_holds():
    figures = pump.pump_figures(PUMP_SWEEP, np.full_like(PUMP_SWEEP, 40.0), np.full_like(PUMP_SWEEP, 40.0))
    assert figures["pump_window_low_v"] == pytest.approx(pump.SWEEP_LOW)
    assert figures["pump_window_high_v"] == pytest.approx(pump.SWEEP_HIGH)


def test_pump_window_ends_where_either_current_leaves_its_spread():
    # up and dn droop together, so the mismatch stays under its limit past the spread limit
    high = np.clip((PUMP_SWEEP - 0.6) / 0.05, 0, None) * 0.1
    low = np.clip((0.15 - PUMP_SWEEP) / 0.05, 0, None) * 0.1
    up = 40.0 * (1 - 0.8 * high - 1.2 * low)
    dn = 40.0 * (1 - 1.2 * high - 0.8 * low)
    figures = pump.pump_figures(PUMP_SWEEP, up, dn)
    assert figures["pump_window_low_v"] == pytest.approx(0.110)
    assert figures["pump_window_high_v"] == pytest.approx(0.640)


@pytest.mark.parametrize("up_size, dn_size, worst", [
    (0.8, 1.2, -200 * 1.2 / 81.2),
    (1.2, 0.8, 200 * 1.2 / 81.2),
])
def test_pump_mismatch_is_the_larger_of_either_sign(up_size, dn_size, worst):
    figures = pump.pump_figures(*pump_sweeps([(0.25, up_size)], [(0.45, dn_size)]))
    assert figures["pump_mismatch_pct"] == pytest.approx(worst)
    assert figures["pump_window_low_v"] == pytest.approx(0.145)
    assert figures["pump_window_high_v"] == pytest.approx(0.600)


def test_pump_mismatch_counts_the_window_ends_and_nothing_beyond():
    figures = pump.pump_figures(*pump_sweeps(dn_bumps=[(0.50, 1.6), (0.505, 3.0)]))
    assert figures["pump_mismatch_pct"] == pytest.approx(-200 * 1.6 / 81.6)
    assert figures["pump_window_high_v"] == pytest.approx(0.500)
    figures = pump.pump_figures(*pump_sweeps(up_bumps=[(0.20, 1.6), (0.195, 3.0)]))
    assert figures["pump_mismatch_pct"] == pytest.approx(200 * 1.6 / 81.6)
    assert figures["pump_window_low_v"] == pytest.approx(0.200)


def test_pump_window_is_empty_when_the_centre_fails():
    figures = pump.pump_figures(*pump_sweeps(dn_bumps=[(pump.CENTRE, 5.0)]))
    assert figures["pump_window_low_v"] == figures["pump_window_high_v"] == pump.CENTRE
    assert figures["pump_mismatch_pct"] == pytest.approx(-200 * 5.0 / 85.0)


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "no_centre", "negative", "cancel"])
def test_pump_figures_reject_garbled_sweeps(garble):
    sweep, up, dn = pump_sweeps()
    if garble == "nan":
        up[40] = math.nan
    elif garble == "short":
        dn = dn[:-1]
    elif garble == "falling":
        sweep, up, dn = sweep[::-1], up[::-1], dn[::-1]
    elif garble == "no_centre":
        sweep, up, dn = sweep[:40], up[:40], dn[:40]
    elif garble == "negative":
        dn = -dn
    else:
        up[80], dn[80] = 10.0, -10.0
    with pytest.raises(SimulationError):
        pump.pump_figures(sweep, up, dn)


def pump_run(ctx, supplies=(3e-4, 3e-4), write=True):
    def simulate(name, body, timeout=3600):
        assert "wrdata pump_sweep_4.dat up_ua dn_ua" in body
        if write:
            sweep, up, dn = pump_sweeps([(0.3, 0.5)])
            write_wrdata(ctx.dir / "pump_sweep_4.dat", sweep, [up, dn])
        return values_text({"up_supply": supplies[0], "dn_supply": supplies[1]})

    ctx.simulate = simulate
    return pump.pump_currents(ctx)


def test_pump_currents_from_the_written_sweeps(ctx):
    figures = pump_run(ctx)
    assert figures["pump_mismatch_pct"] == pytest.approx(200 * 0.5 / 80.5)
    assert figures["pump_window_low_v"] == pytest.approx(0.145)
    assert figures["pump_window_high_v"] == pytest.approx(0.600)


@pytest.mark.parametrize("supplies", [(0.5, 3e-4), (3e-4, -0.5), (math.nan, 3e-4)])
def test_pump_currents_reject_an_unphysical_point(ctx, supplies):
    with pytest.raises(SimulationError):
        pump_run(ctx, supplies)


def test_pump_currents_reject_a_missing_sweep(ctx):
    pump_run(ctx)
    with pytest.raises(SimulationError):
        pump_run(ctx, write=False)


def test_pump_currents_reject_a_failed_measure(ctx):
    ctx.simulate = lambda name, body, timeout=3600: "up_supply = 3e-4\nError: measure  dn_supply  :  failed!\n"
    with pytest.raises(SimulationError):
        pump.pump_currents(ctx)


# closed loop

def fake_loop(ctx, errors, vctrl_final=0.36, probe_edges=True, power_up=()):
    """Reference edges from the deck and fb edges a set error after each"""
    ctx.netlist.write_text((ROOT / "spice" / "modulator.sp").read_text())

    def simulate(name, body, timeout=3600):
        ctx.cpu.append((name, DECK_CPU))
        if name.endswith("_preset"):
            if "pll_preset" in body:
                return WHOLE_PRESET_TEXT
            return PRESET_TEXT + ("vbn = 3.49e-01\nvbp = 3.34e-01\n" if "xvbias" in body else "")
        pulse = re.search(r"pulse\(\S+ \S+ (\d+)p ", body)
        first = float(pulse.group(1)) * 1e-12 if pulse else 0.0
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", body).group(1))
        whole = name.startswith(("cycles", "power"))
        feedback_start = (loop.WHOLE_RESET if whole else loop.RESET_RELEASE) + 5e-9
        if name in ("loop_probe", "cycles_oscillator", "power_oscillator"):
            count = int((stop - feedback_start) / loop.REFERENCE_PERIOD) + 1 if probe_edges else 0
            feedback = feedback_start + loop.REFERENCE_PERIOD * np.arange(count)
            reference = np.array([])
        else:
            reference = first + 7.5e-12 + loop.REFERENCE_PERIOD * np.arange(len(errors))
            feedback = reference + np.asarray(errors)
            reference = np.concatenate([power_up, reference])
            feedback = np.concatenate([power_up, feedback])
        clocks = []
        for edges in (reference, feedback):
            if len(edges):
                clocks.append(clock_trace(edges, loop.REFERENCE_PERIOD / 2, edges[-1] + loop.REFERENCE_PERIOD))
            else:
                clocks.append((np.array([0.0, stop]), np.zeros(2)))

        # keep every clock corner on the time axis so that each crossing is exact
        corners = np.concatenate([clock_time for clock_time, _ in clocks])
        time = np.union1d(np.linspace(0, stop, 2001), corners[corners < stop])
        columns = [np.interp(time, clock_time, clock_value) for clock_time, clock_value in clocks]
        columns += [np.where(time > stop / 2, vctrl_final, 0.3), np.full_like(time, -7e-3), np.zeros_like(time)]
        write_wrdata(ctx.dir / re.search(r"(?m)^wrdata (\S+)", body).group(1), time, columns)
        return f"Total analysis time (seconds) = {ANALYSIS_SECONDS}\n"

    ctx.simulate = simulate


ANALYSIS_SECONDS = 12.5
DECK_CPU = 9.5
PRESET_TEXT = """xbias.gate = 2.68e-01
xpump.vbp = 4.397e-01
xfilter.vmid = 3.508e-01
xmod.vbn = 2.284e-01
xguard.startb = 7.0e-01
iref = 2.775e-01
hold = 0.0e+00
ret = 0.0e+00
vdd = 7.0e-01
up = 0.0e+00
vctrl = 3.5e-01
vsupply#branch = -1.586e-04
"""
WHOLE_PRESET_TEXT = "\n".join(["vdd = 7.0e-01", "up = 0.0e+00", "vctrl = 3.5e-01", "xhold_port.an = 7.0e-01"]
                              + [f"xpll.{line}" for line in PRESET_TEXT.splitlines()[:8]]
                              + ["xpll.guard_hold = 0.0", "xpll.pump_hold = 0.0", "xpll.vbn = 3.49e-01",
                                 "xpll.vbp = 3.34e-01"]) + "\n"


def loop_run(ctx, errors, **options):
    fake_loop(ctx, errors, **options)
    return loop.run(ctx, 4, 0.35)


def settling_errors(lead, ripple, count=60):
    """A decaying error with an alternating ripple, three times larger before the settled cycles"""
    start = lead + 7e-12
    settled = count - loop.SETTLED_CYCLES
    return [start * math.exp(-index / 3) + ripple * (-1) ** index * (1 if index >= settled else 3)
            for index in range(count)]


@pytest.mark.parametrize("ripple", [2e-12, -2e-12])
def test_loop_phase_error_figures(ctx, ripple):
    figures, traces = loop_run(ctx, settling_errors(300e-12, ripple))
    assert figures["start_error_ps"] == pytest.approx(307.0 + 3 * ripple * 1e12, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["vctrl_final_v"] == pytest.approx(0.36)
    assert figures["cycles"] == 60
    assert figures["settling_cpu_s"] == DECK_CPU
    assert traces["errors"][0] > 0


def test_loop_phase_error_with_fb_leading(ctx):
    errors = [-value for value in settling_errors(300e-12, 5e-12)]
    figures, traces = loop_run(ctx, errors)
    assert figures["start_error_ps"] == pytest.approx(322.0, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(5.0, abs=0.01)
    assert traces["errors"][0] < 0


def test_loop_ignores_power_up_edges_before_the_reset(ctx):
    figures, _ = loop_run(ctx, settling_errors(300e-12, 2e-12), power_up=[0.5e-9, 1.5e-9])
    assert figures["start_error_ps"] == pytest.approx(313.0, abs=0.01)
    assert figures["cycles"] == 60


def test_loop_with_too_few_cycles_raises(ctx):
    with pytest.raises(SimulationError):
        loop_run(ctx, settling_errors(300e-12, 2e-12, count=loop.SETTLED_CYCLES + 2))


def test_loop_without_fb_after_reset_raises(ctx):
    with pytest.raises(SimulationError):
        loop_run(ctx, settling_errors(300e-12, 2e-12), probe_edges=False)


def test_loop_power_over_the_last_reference_period(ctx):
    fake_loop(ctx, settling_errors(5e-12, 1e-12, count=6))
    assert loop.power(ctx, 4, 0.35) == pytest.approx(7e-3 * VDD * 1e3, rel=1e-9)


def transistor_trace(ratio_counts, vctrl_start, vctrl_end):
    """fb edges every 4 ns after the reset, with a chosen count of vco cycles in each fb period"""
    period = loop.REFERENCE_PERIOD
    feedback = loop.RESET_RELEASE + 1e-9 + period * np.arange(len(ratio_counts) + 1)
    vco = np.concatenate([start + (np.arange(count) + 0.5) * period / count
                          for start, count in zip(feedback, ratio_counts)])
    reference = feedback - 60e-12
    time = np.linspace(0, feedback[-1] + 1e-9, 400001)
    square = lambda edges, width: np.any([(time >= edge) & (time < edge + width) for edge in edges], axis=0)
    data = {
        "time": time,
        "vco": np.where(square(vco, 20e-12), VDD, 0.0),
        "vctrl": np.interp(time, [reference[0], reference[-1]], [vctrl_start, vctrl_end]),
    }
    return data, reference, feedback


@pytest.mark.parametrize("start, end, sign", [(0.35, 0.352, 1), (0.352, 0.35, -1)])
def test_transistor_cycles_count_and_correction_sign(start, end, sign):
    data, reference, feedback = transistor_trace([16] * 5, start, end)
    figures = loop.transistor_figures(data, reference, feedback, 16, VDD, 1.0)
    assert figures["transistor_count_errors"] == 0
    assert figures["transistor_cycles"] == 6
    assert figures["transistor_start_error_ps"] == pytest.approx(60.0, abs=0.01)
    assert figures["transistor_vctrl_step_mv"] == pytest.approx(2.0 * sign, abs=1e-3)


@pytest.mark.parametrize("lead", [60e-12, -25e-12])
def test_transistor_cycles_static_phase_offset_and_ripple(lead):
    data, reference, feedback = transistor_trace([16] * 5, 0.35, 0.35)
    reference = feedback - lead
    data["vctrl"] = 0.35 + 0.2e-3 * np.sin(2 * np.pi * data["time"] / loop.REFERENCE_PERIOD + 1.0)
    figures = loop.transistor_figures(data, reference, feedback, 16, VDD, 1.0)
    assert figures["static_phase_offset_ps"] == pytest.approx(lead * 1e12, abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["ripple_fundamental_mv"] == pytest.approx(0.2, rel=1e-3)


def test_transistor_cycles_ripple_needs_the_last_cycles():
    data, reference, feedback = transistor_trace([16] * 3, 0.35, 0.352)
    with pytest.raises(SimulationError):
        loop.transistor_figures(data, reference, feedback, 16, VDD, 1.0)


def test_transistor_cycles_count_a_wrong_division():
    data, reference, feedback = transistor_trace([16, 15, 16, 32, 16], 0.35, 0.35)
    figures = loop.transistor_figures(data, reference, feedback, 16, VDD, 1.0)
    assert figures["transistor_count_errors"] == 2


@pytest.mark.parametrize("start, end", [(0.35, 0.352), (0.352, 0.35)])
def test_transistor_verdict_wants_a_correction_that_cuts_the_error(start, end):
    data, reference, feedback = transistor_trace([16] * 5, start, end)
    figures = loop.transistor_figures(data, reference, feedback, 16, VDD, 1.0)
    if end > start:
        assert loop.transistor_verdict(figures) is figures
    else:
        with pytest.raises(SimulationError):
            loop.transistor_verdict(figures)


def test_transistor_verdict_fails_with_fb_leading_and_vctrl_rising():
    figures = {"transistor_count_errors": 0, "transistor_start_error_ps": -60.0, "transistor_vctrl_step_mv": 0.5}
    with pytest.raises(SimulationError):
        loop.transistor_verdict(figures)
    figures["transistor_vctrl_step_mv"] = -0.5
    assert loop.transistor_verdict(figures) is figures


def test_transistor_verdict_fails_on_a_wrong_count():
    data, reference, feedback = transistor_trace([16, 15, 16, 16, 16], 0.35, 0.352)
    with pytest.raises(SimulationError):
        loop.transistor_verdict(loop.transistor_figures(data, reference, feedback, 16, VDD, 1.0))


def test_transistor_cycles_without_edges_raise():
    data, reference, feedback = transistor_trace([16] * 5, 0.35, 0.35)
    with pytest.raises(SimulationError):
        loop.transistor_figures(data, reference[:2], feedback, 16, VDD, 1.0)


def test_analysis_time_is_the_one_that_ngspice_printed():
    text = "No. of Data Rows : 10008\nTotal analysis time (seconds) = 1406.96\nNote: done\n"
    assert loop.analysis_seconds(text, "run") == pytest.approx(1406.96)


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = \n",
                                  "Total analysis time (seconds) = 3\nTotal analysis time (seconds) = 4\n"])
def test_analysis_time_missing_or_repeated_raises(text):
    with pytest.raises(SimulationError):
        loop.analysis_seconds(text, "run")


def test_paced_deck_windows_start_before_each_reference_edge():
    body = loop.deck(loop.SETTLING, 5, 4, 16, 0.36, VDD, 30.74e-9, 100e-9, "2p", (4e9, 4.0, 0.36),
                     "20p", pace=12e-12)
    window = re.search(r"(?m)^vpace_edges pace_edges 0 pulse\(0 1 (\d+)p 10p 10p (\d+)p (\d+)p\)", body)
    assert window is not None
    assert [int(value) for value in window.groups()] == [30690, 280, 2000]
    assert re.search(r"(?m)^bpace pace 0 v = .* time / 12p\)$", body)
    assert re.search(r"(?m)^tran 2p \S+ 0 20p uic$", body)
    assert "pace" not in loop.deck(loop.SETTLING, 5, 4, 16, 0.36, VDD, 30.74e-9, 100e-9, "2p", (4e9, 4.0, 0.36), "5p")


@pytest.mark.parametrize("ratio", [16, 12])
def test_paced_deck_fb_window_opens_around_each_fb_edge(ratio):
    body = loop.deck(loop.SETTLING, 5, 4, ratio, 0.36, VDD, 30.74e-9, 100e-9, "2p", (4e9, 4.0, 0.36),
                     "20p", pace=12e-12)
    expression = re.search(r"(?m)^bpace_fb pace_fb 0 v = (.*)$", body).group(1)

    def window(phase):
        text = expression.replace("v(xosc.phase)", repr(phase))
        return eval(text, {"tanh": math.tanh, "cos": math.cos})

    # fb edges of the stand-in at a quarter and three quarters of a division
    for edge in (ratio / 4, 3 * ratio / 4, ratio + ratio / 4):
        assert window(edge) > 0.99
        assert window(edge - 0.15) > 0.9
        assert window(edge + 0.95) > 0.9
        assert window(edge - 0.3) < 0.05
        assert window(edge + 1.1) < 0.05
        assert window(edge + ratio / 4) < 1e-6


def test_preset_nodes_cover_every_preset_block():
    lines = loop.preset_nodes(PRESET_TEXT, loop.SETTLING)
    assert "v(xpump.vbp)=0.4397" in lines and "v(vdd)=0.7" in lines and "v(iref)=0.2775" in lines
    assert "v(up)" not in lines and "v(vctrl)" not in lines and "branch" not in lines
    assert all(line.startswith(".ic v(") for line in lines.splitlines())


def test_preset_nodes_take_vco_bias_with_the_ring_on_transistors():
    text = PRESET_TEXT + "vbn = 3.49e-01\nvbp = 3.34e-01\n"
    lines = loop.preset_nodes(text, {})
    assert "v(vbn)=0.349" in lines and "v(vbp)=0.334" in lines
    assert "xvbias vctrl vbn vbp" in loop.preset_deck({}, 4, 0.35)
    assert "xvbias" not in loop.preset_deck(loop.SETTLING, 4, 0.35)
    with pytest.raises(SimulationError):
        loop.preset_nodes(PRESET_TEXT, {})


def test_preset_nodes_skip_behavioural_blocks():
    text = "\n".join(line for line in PRESET_TEXT.splitlines() if not line.startswith("xpump."))
    lines = loop.preset_nodes(text, dict(loop.SETTLING, pump="model"))
    assert "xpump" not in lines and "v(xbias.gate)=0.268" in lines


def test_preset_nodes_without_a_block_raise():
    text = "\n".join(line for line in PRESET_TEXT.splitlines() if not line.startswith("xmod."))
    with pytest.raises(SimulationError):
        loop.preset_nodes(text, loop.SETTLING)
    with pytest.raises(SimulationError):
        loop.preset_nodes("Error: no convergence in op\n", loop.SETTLING)


def test_settling_run_is_repeated_once_with_a_finer_pace(ctx):
    fake_loop(ctx, settling_errors(300e-12, 2e-12))
    written = ctx.simulate
    paces = []

    def simulate(name, body, timeout=3600):
        if name == "loop":
            paces.append(re.search(r"time / (\d+)p\)", body).group(1))
            if len(paces) == 1:
                raise SimulationError("loop: ngspice failed (Timestep too small)")
        return written(name, body, timeout)

    ctx.simulate = simulate
    figures, _ = loop.settling(ctx, 4, 0.35, 4.0)
    assert paces == ["8", "6"]
    assert figures["phase_error_ps"] == pytest.approx(2.0, abs=0.01)


def test_settling_run_at_ff_starts_at_the_finer_pace(ctx):
    fake_loop(ctx, settling_errors(300e-12, 2e-12))
    written = ctx.simulate
    paces = []

    def simulate(name, body, timeout=3600):
        if name == "loop":
            paces.append(re.search(r"time / (\d+)p\)", body).group(1))
        return written(name, body, timeout)

    ctx.simulate = simulate
    ctx.corner = "ff"
    loop.settling(ctx, 4, 0.35, 4.0)
    assert paces == ["6"]


def test_settling_run_that_stops_at_every_pace_raises(ctx):
    fake_loop(ctx, settling_errors(300e-12, 2e-12))
    written = ctx.simulate

    def simulate(name, body, timeout=3600):
        if name == "loop":
            raise SimulationError("loop: ngspice failed (Timestep too small)")
        return written(name, body, timeout)

    ctx.simulate = simulate
    with pytest.raises(SimulationError):
        loop.settling(ctx, 4, 0.35, 4.0)


def test_deck_cpu_takes_the_last_run_of_the_deck(ctx):
    ctx.cpu.extend([("loop", 5.0), ("cycles_transistors", 7.0), ("loop", 11.0)])
    assert loop.deck_cpu(ctx, "loop") == 11.0
    assert loop.deck_cpu(ctx, "cycles_transistors") == 7.0
    with pytest.raises(SimulationError):
        loop.deck_cpu(ctx, "power")


# whole lines from steps side by side

def test_line_output_keeps_lines_whole():
    import io
    import threading
    from pllbench.common import LineOutput

    print("two threads print 200 lines each, in pieces; every line must come out whole")
    sink = io.StringIO()
    stream = LineOutput(sink)

    def writer(name):
        for index in range(200):
            stream.write(f"{name}_{index}")
            stream.write(f" = {index}")
            stream.write("\n")

    threads = [threading.Thread(target=writer, args=(name,)) for name in ("alpha", "beta")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines = sink.getvalue().splitlines()
    assert len(lines) == 400
    assert all(re.fullmatch(r"(alpha|beta)_(\d+) = \2", line) for line in lines)


def test_line_output_holds_an_unfinished_line():
    import io
    from pllbench.common import LineOutput

    print("text without a newline stays back until its line ends")
    sink = io.StringIO()
    stream = LineOutput(sink)
    stream.write("power_mw = ")
    assert sink.getvalue() == ""
    stream.write("4.8\nnext")
    assert sink.getvalue() == "power_mw = 4.8\n"


# one ngspice run a core across the benches of a run

def test_slots_hold_back_a_third_run(tmp_path):
    import threading
    import time
    from pllbench.common import Slot

    print("two slots and three runs: the third starts only when a slot is freed")
    started, release = [], threading.Event()

    def run(name):
        with Slot(tmp_path, 2, 0.01) as index:
            started.append((name, index))
            release.wait(5)

    threads = [threading.Thread(target=run, args=(name,)) for name in ("a", "b", "c")]
    for thread in threads:
        thread.start()
        time.sleep(0.05)
    time.sleep(0.2)
    assert len(started) == 2 and {index for _, index in started} == {0, 1}
    release.set()
    for thread in threads:
        thread.join(5)
    assert len(started) == 3


def test_slot_goes_to_the_lower_rank_then_to_the_first_asked(tmp_path):
    import threading
    import time
    from pllbench.common import Slot

    print("one slot held; runs of rank 2, 1 and 1 ask in turn; the rank-1 runs take it in the order asked")
    order = []
    holder = Slot(tmp_path, 1, 0.01)
    holder.__enter__()

    def run(name, rank):
        with Slot(tmp_path, 1, 0.01, rank=rank):
            order.append(name)

    threads = []
    for name, rank in (("late rank", 2), ("first", 1), ("second", 1)):
        threads.append(threading.Thread(target=run, args=(name, rank)))
        threads[-1].start()
        time.sleep(0.05)
    holder.__exit__(None, None, None)
    for thread in threads:
        thread.join(5)
    assert order == ["first", "second", "late rank"]
    assert not list((tmp_path / "queue").iterdir())


def test_first_tickets_skip_dead_processes_and_garbled_names(tmp_path):
    import os
    from pllbench.common import first_tickets

    print("a dead process's ticket is removed, a garbled name is passed over, and rank comes before time")
    queue = tmp_path / "queue"
    queue.mkdir()
    live = os.getpid()
    dead = 2 ** 22 + 12345
    names = [f"1-{200:020d}-{live}-1", f"0-{300:020d}-{live}-2", f"0-{100:020d}-{dead}-3", "0-garbled", f"2-{50:020d}-{live}-4"]
    for name in names:
        (queue / name).touch()
    assert first_tickets(queue, 2) == [f"0-{300:020d}-{live}-2", f"1-{200:020d}-{live}-1"]
    assert first_tickets(queue, 5) == [f"0-{300:020d}-{live}-2", f"1-{200:020d}-{live}-1", f"2-{50:020d}-{live}-4"]
    assert not (queue / f"0-{100:020d}-{dead}-3").exists()


@pytest.mark.parametrize("value", ["0", "two", "-1"])
def test_slot_count_garbled_fails(monkeypatch, value):
    from pllbench.common import slot_count

    print(f"NGSPICE_SLOTS={value} must fail")
    monkeypatch.setenv("NGSPICE_SLOTS", value)
    with pytest.raises(SimulationError):
        slot_count()


def test_slot_count_from_environment(monkeypatch):
    from pllbench.common import slot_count

    print("NGSPICE_SLOTS=3 gives three slots")
    monkeypatch.setenv("NGSPICE_SLOTS", "3")
    assert slot_count() == 3
