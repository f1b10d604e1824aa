"""Corner crossings: budgets, ring ends, headroom, verdicts and the record"""

import math
import tomllib

import pytest

import crossings
from pllbench import divider, noise, pfd, pump, ring, sensitivity
from pllbench.common import Context, SimulationError, _params_override
from nowdroop import plant

BUDGETS = [("low_v", "max", 0.20, "low end"), ("high_v", "min", 0.50, "high end")]


# budgets

def test_judge_passes_figures_inside_their_limits():
    print("window 0.15 to 0.55 V against 0.20 and 0.50")
    assert crossings.judge({"low_v": 0.15, "high_v": 0.55}, BUDGETS) == []


@pytest.mark.parametrize("figures, missed", [
    ({"low_v": 0.25, "high_v": 0.55}, ["low end"]),
    ({"low_v": 0.15, "high_v": 0.45}, ["high end"]),
    ({"low_v": 0.45, "high_v": 0.15}, ["low end", "high end"]),
])
def test_judge_names_each_missed_budget(figures, missed):
    assert crossings.judge(figures, BUDGETS) == missed


def test_judge_meets_a_limit_exactly_at_the_limit():
    assert crossings.judge({"low_v": 0.2, "high_v": 0.5}, BUDGETS) == []


@pytest.mark.parametrize("figures", [{"low_v": 0.15}, {"low_v": math.nan, "high_v": 0.55},
                                     {"low_v": "low", "high_v": 0.55}])
def test_judge_with_a_missing_or_garbled_figure_raises(figures):
    with pytest.raises(crossings.CrossingError):
        crossings.judge(figures, BUDGETS)


def test_judge_with_an_unknown_budget_kind_raises():
    with pytest.raises(crossings.CrossingError):
        crossings.judge({"low_v": 0.1}, [("low_v", "below", 0.2, "low end")])


def test_every_block_has_budgets_and_a_run():
    assert set(crossings.BUDGETS) == set(crossings.RUNS)


def test_leakage_and_dead_zone_figures_lose_their_sign():
    found = crossings.pump_figures({"pump_leak_na": -7.0, "filter_leak_na": 0.5})
    assert found["pump_leak_abs_na"] == 7.0 and found["filter_leak_abs_na"] == 0.5
    assert crossings.judge(found | {"pump_window_low_v": 0.2, "pump_window_high_v": 0.5, "bias_settle_us": 0.3,
                                    "filter_switch_ohm": 600, "filter_precharge_us": 0.6},
                           crossings.BUDGETS["pump"]) == ["held leakage below 6 nA (3 nA times a = 2)"]
    assert crossings.pfd_figures({"pfd_diff_m5_ps": -4.6})["pfd_diff_m5_neg_ps"] == 4.6
    dead = crossings.pfd_figures({"pfd_diff_p5_ps": 4.8, "pfd_diff_m5_ps": 0.3})
    assert crossings.judge(dead, crossings.BUDGETS["pfd"]) == ["no dead zone: fb 5 ps early gives more dn than up"]


# ring band ends

def exponential_ends(low, high, gain=4.0, first=2.0e9, step=1.25):
    """Bands of f = f0 exp(gain (v - low)), each f0 a factor step above the last"""
    return {band: (first * step ** band, first * step ** band * math.exp(gain * (high - low))) for band in ring.BANDS}


def test_ring_figures_of_known_band_ends():
    ends = exponential_ends(0.2, 0.5)
    figures = crossings.ring_figures(0.2, 0.5, ends, 12e9)
    span = math.exp(4.0 * 0.3)
    assert figures["range_low_ghz"] == pytest.approx(2.0)
    assert figures["range_high_ghz"] == pytest.approx(2.0 * 1.25 ** 7 * span)
    assert figures["ring_fmax_ghz"] == pytest.approx(12.0)

    # adjacent bands a factor 1.25 apart overlap by (span - 1.25) / (span - 1) of a band
    assert figures["band_overlap_pct"] == pytest.approx(100 * (span - 1.25) / (span - 1))

    # 4.0 GHz lies in band 0 at 0.2 + ln(2)/4 = 0.373 V, nearer the centre than band 1 at 0.318 V
    assert figures["band_4p0"] == 0
    assert figures["vctrl_lock_4p0"] == pytest.approx(0.2 + math.log(2.0) / 4.0)


@pytest.mark.parametrize("first, band", [(2.0e9, 0), (1.9e9, 1)])
def test_ring_lock_band_is_the_one_nearest_the_centre(first, band):
    figures = crossings.ring_figures(0.2, 0.5, exponential_ends(0.2, 0.5, first=first), 12e9)
    voltages = {candidate: ring._lock_voltage([0.2, 0.5], end, 4e9)
                for candidate, end in exponential_ends(0.2, 0.5, first=first).items()}
    nearest = min((abs(voltage - 0.35), candidate) for candidate, voltage in voltages.items() if voltage)[1]
    assert figures["band_4p0"] == nearest == band


def test_ring_figures_without_a_band_at_4_ghz_give_no_lock_point():
    ends = exponential_ends(0.2, 0.5, first=4.5e9)
    figures = crossings.ring_figures(0.2, 0.5, ends, 30e9)
    assert "vctrl_lock_4p0" not in figures
    assert crossings.judge(figures, crossings.BUDGETS["ring"]) == ["3.0 GHz covered (range_low)"]


def test_ring_figures_show_a_gap_between_bands():
    ends = exponential_ends(0.2, 0.5, step=math.exp(4.0 * 0.3) * 1.1)
    figures = crossings.ring_figures(0.2, 0.5, ends, 1e12)
    assert figures["band_overlap_pct"] < 0
    assert "bands overlap by at least 10% (band_overlap)" in crossings.judge(figures, crossings.BUDGETS["ring"])


@pytest.mark.parametrize("garble", ["missing band", "falling band", "no window", "no top"])
def test_ring_figures_with_garbled_ends_raise(garble):
    ends = exponential_ends(0.2, 0.5)
    low, high, top = 0.2, 0.5, 12e9
    if garble == "missing band":
        del ends[5]
    elif garble == "falling band":
        ends[2] = ends[2][::-1]
    elif garble == "no window":
        high = low
    else:
        top = math.nan
    with pytest.raises(crossings.CrossingError):
        crossings.ring_figures(low, high, ends, top)


# divider headroom

def test_headroom_of_known_frequencies():
    assert crossings.headroom_pct(12.0, 10.0) == pytest.approx(20.0)
    assert crossings.headroom_pct(10.0, 12.0) == pytest.approx(-100 / 6)
    assert crossings.headroom_pct(0.0, 10.0) == pytest.approx(-100.0)


@pytest.mark.parametrize("divided, top", [(math.nan, 10.0), (12.0, 0.0), (-1.0, 10.0), (12.0, math.inf)])
def test_headroom_with_a_garbled_frequency_raises(divided, top):
    with pytest.raises(crossings.CrossingError):
        crossings.headroom_pct(divided, top)


# verdicts of failed runs

STALLED = """Warning: singular matrix
doAnalyses: TRAN:  Timestep too small; time = 5.00127e-06, timestep = 1.25e-22: trouble with node "xmodulator.plate0"
tran simulation(s) aborted
"""
NO_OPERATING_POINT = """Note: Starting source stepping
Warning: source stepping failed
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
 meas ac bandwidth when gain=vexprint1 fall=1 failed!
"""
MEASURE_FAILED = """fall_low            =  7.812029e-06

Error: measure  fall_end  when(WHEN) : out of interval
 meas tran fall_end when v(xmodulator.plate0)=0.0133 fall=1 failed!

held_first          =  4.721710e-01
"""


@pytest.mark.parametrize("text, verdict, reason", [
    (STALLED, "stops ngspice", "Timestep too small"),
    (NO_OPERATING_POINT, "stops ngspice", "timestep too small"),
    (MEASURE_FAILED, "misses", "no value for fall_end"),
    ("Error: unknown subckt: xpump\n", "stops ngspice", "Error: unknown subckt: xpump"),
    ("", "stops ngspice", "ngspice failed with nothing in its log"),
])
def test_a_failed_run_is_judged_from_its_log(text, verdict, reason):
    assert crossings.log_outcome(text) == (verdict, reason)


def test_a_bench_check_misses_and_a_timeout_stops_ngspice():
    assert crossings.outcome(SimulationError("ref_guard dropped hold"))[0] == "misses"
    assert crossings.outcome(SimulationError("x: ngspice had not finished after 3600 s"))[0] == "stops ngspice"


def test_a_watched_context_keeps_each_failed_log(ctx):
    logs = iter([STALLED, MEASURE_FAILED])

    def fails(name, body, timeout=3600):
        ctx.dir.joinpath(f"{name}.log").write_text(next(logs))
        ctx.cpu.append((name, 60.0))
        raise SimulationError(f"{name}: ngspice failed (Error)")

    ctx.simulate = fails
    record = crossings.Record("modulator")
    record.watch(ctx)
    for attempt in range(2):
        with pytest.raises(SimulationError) as raised:
            ctx.simulate("modulator_crossing", "")
    record.failed(raised.value)
    assert record.verdict == "misses" and record.misses == ["no value for fall_end"]
    assert "Timestep too small" in record.note and "attempt2.log" in record.note
    assert (ctx.dir / "modulator_crossing.attempt1.log").read_text() == STALLED



def test_a_watched_context_hands_on_the_divider_bench_options(ctx):
    print("the divider bench judges its own failed measures, so the watched run must pass that option on")
    calls = []

    def runs(name, body, timeout=3600, measures_may_fail=False):
        calls.append((name, timeout, measures_may_fail))
        return "done\n"

    ctx.simulate = runs
    crossings.Record("divider").watch(ctx)
    assert ctx.simulate("divider_n13", "", measures_may_fail=True) == "done\n"
    assert ctx.simulate("divider_n14", "", 60) == "done\n"
    assert calls == [("divider_n13", 3600, True), ("divider_n14", 60, False)]


# a whole crossing on stand-ins for the benches

FAILING = {"modulator_crossing": STALLED, "noise_bias": NO_OPERATING_POINT}

# guard timing, pump currents and noise sources near those of the block bench at tt
GUARD = {"pfd_reset_ps": 60.0, "guard_pumped_ns": 0.48, "guard_late_ns": 1.5, "guard_ret_ns": 1.9}
NOISE = {"ring_phase_white_rad2hz": 4e3, "ring_flicker_corner_hz": 2e5, "vco_bias_noise_white_v2hz": 2e-18,
         "vco_bias_flicker_corner_hz": 1e6, "pump_noise_white_a2hz": 1e-25, "pump_flicker_corner_hz": 1e5}
MODEL_FOUND = {"holdover_drift_pct": 0.4, "model_supply_step_hold_periods": 0.02, "model_supply_step_slips": 0,
               "model_step70_hold_periods": 0.03, "model_step70_slips": 0, "jitter_rms_ps": 2.8}


def fake_benches(monkeypatch, tmp_path, modulator_stalls=False, ring_top=10e9, divider_ghz=12.0):
    def by_hand(cls, corner, folder, temp=None, vdd=None, params=None):
        context = cls(corner, vdd, temp, params, tmp_path / "header.spice", tmp_path / "cells.spice", folder)
        context.cpu.append(("deck", 10.0))

        def leakage_only(name, body, timeout=3600):
            if name in FAILING:
                context.dir.joinpath(f"{name}.log").write_text(FAILING[name])
                raise SimulationError(f"{name}: ngspice failed (Error); see {name}.log")
            assert name == "vco_bias_leakage", f"{name}: a test must not run ngspice"
            return "leakage = 1.5e-10\n"

        context.simulate = leakage_only
        return context

    def modulator(ctx):
        if modulator_stalls:
            ctx.simulate("modulator_crossing", "")
        return {"modulator_cross_min_us": 1.2, "modulator_cross_max_us": 2.8, "modulator_drive_ohm": 60.0}

    ends = exponential_ends(0.18, 0.52)

    def ring_run(ctx, groups, stage):
        points = {}
        for group in groups:
            for band, vctrl, scale in group:
                low, high = ends[band]
                if stage == "lock":
                    frequency = low * math.exp(4.0 * (vctrl - 0.18)) * (1 + 0.002 * (scale - 1) / 0.01)
                else:
                    frequency = ring_top if vctrl == ctx.vdd else (low if vctrl == 0.18 else high)
                points[(band, vctrl, scale)] = {"frequency": frequency}
        return points

    pump_found = {"pump_window_low_v": 0.18, "pump_window_high_v": 0.52, "pump_leak_na": -0.5, "bias_settle_us": 0.3,
                  "filter_switch_ohm": 450.0, "filter_leak_na": 0.2, "filter_precharge_us": 0.6}
    pump_found |= {"pump_up_ua": 40.0, "pump_dn_ua": 40.2, "pump_ret_ua": 10.0}
    guard_found = {"pfd_diff_p5_ps": 4.9, "pfd_diff_m5_ps": -5.1, "guard_hold_ns": 0.5, "guard_late_ns": 1.5,
                   "guard_return_error_pct": 2.0, "guard_reset_ps": 60.0} | GUARD
    bias_found = {"vco_bias_leakage_na": 0.15, "vco_bias_bandwidth_ghz": 3.0, "vco_bias_noise_nv_1mhz": 2.0,
                  "vco_bias_noise_nv_10mhz": 1.5}
    monkeypatch.setattr(Context, "by_hand", classmethod(by_hand))
    monkeypatch.setattr(pump, "measure", lambda ctx: dict(pump_found))
    monkeypatch.setattr(pfd, "measure", lambda ctx: dict(guard_found))
    monkeypatch.setattr(ring, "_run", ring_run)
    monkeypatch.setattr(noise, "measure_bias", lambda ctx, band, vctrl: (dict(bias_found), {}, None))
    monkeypatch.setattr(noise, "measure", lambda ctx, band, vctrl: NOISE | {"noise_vctrl_v": vctrl})
    monkeypatch.setattr(crossings, "model_cases", lambda ctx, figures: dict(MODEL_FOUND))
    monkeypatch.setattr(divider, "highest_ghz", lambda ctx, ratio: divider_ghz + 0.25 * (ratio - 12))
    monkeypatch.setattr(divider, "switch_min_pulse", lambda ctx: (48.0, 30e-6))
    monkeypatch.setattr(sensitivity, "measure_modulator", modulator)


def test_a_crossing_where_every_block_works(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path)
    records = {record.block: record for record in crossings.run_crossing(crossings.CROSSINGS["ss_cold"], tmp_path)}
    assert {block: record.verdict for block, record in records.items()} == dict.fromkeys(crossings.BLOCKS, "works")
    assert records["ring"].figures["window_low_v"] == 0.18
    assert records["divider"].figures["divider_headroom_pct"] == pytest.approx(20.0)
    assert records["pump"].cpu == 10.0
    assert records["vco_bias"].figures["vco_bias_leakage_na"] == pytest.approx(0.15)


def test_a_crossing_with_a_stalled_modulator_and_a_slow_divider(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path, modulator_stalls=True, divider_ghz=9.5)
    records = {record.block: record for record in crossings.run_crossing(crossings.CROSSINGS["ff_hot_low_supply"],
                                                                         tmp_path)}
    assert records["modulator"].verdict == "stops ngspice"
    assert "Timestep too small" in records["modulator"].note
    assert records["divider"].verdict == "misses"
    assert records["divider"].figures["divider_headroom_pct"] == pytest.approx(-5.0)
    assert records["ring"].verdict == "works"


def test_a_crossing_whose_ring_stops_leaves_vco_bias_unrun_and_the_divider_unjudged(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path)

    def stopped(ctx, groups, stage):
        raise SimulationError("ring_ends0_0.dat: no whole cycle after start-up")

    monkeypatch.setattr(ring, "_run", stopped)
    records = {record.block: record for record in crossings.run_crossing(crossings.CROSSINGS["ss_cold"], tmp_path)}
    assert records["ring"].verdict == "misses"
    assert records["vco_bias"].verdict == "not run"
    assert records["divider"].verdict == "not judged"


def test_a_vco_bias_without_an_operating_point_keeps_its_leakage(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path)

    def no_operating_point(ctx, band, vctrl):
        ctx.simulate("noise_bias", "")

    monkeypatch.setattr(noise, "measure_bias", no_operating_point)
    records = {record.block: record for record in crossings.run_crossing(crossings.CROSSINGS["ss_cold"], tmp_path)}
    assert records["vco_bias"].verdict == "stops ngspice"
    assert records["vco_bias"].figures["vco_bias_leakage_na"] == pytest.approx(0.15)


# the record

IDENTITY = {"commit": "abc1234", "tree": "clean", "date": "2026-01-01 00:00 UTC"}

def test_results_read_back_with_every_verdict_and_figure(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path, modulator_stalls=True)
    done = {"ss_cold": crossings.run_crossing(crossings.CROSSINGS["ss_cold"], tmp_path)}
    text = crossings.results_text(IDENTITY, crossings.BLOCKS, done, 70.0, 30.0)
    assert text.startswith("# Generated by `make crossings` (benches/crossings.py)")
    record = tomllib.loads(text)
    assert record["run"]["commit"] == "abc1234" and record["run"]["source"] == "schematic"
    assert record["run"]["blocks"] == crossings.BLOCKS
    crossing = record["crossing"][0]
    assert crossing["name"] == "ss_cold" and crossing["temp"] == 0 and crossing["res_scale"] == 1.2
    blocks = {block["name"]: block for block in crossing["block"]}
    assert blocks["modulator"]["verdict"] == "stops ngspice" and blocks["modulator"]["commit"] == "abc1234"
    assert blocks["ring"]["figures"]["range_low_ghz"] == pytest.approx(2.0)
    assert crossing["cpu_s"] == pytest.approx(10.0 * len(crossings.BLOCKS))


# corner overrides of a hand run

def test_by_hand_takes_passives_temperature_and_supply(tmp_path):
    ctx = Context.by_hand("ss", tmp_path, temp=0, vdd=0.665, params={"res_scale": 0.8, "cap_scale": 0.8})
    header = (tmp_path / "header.spice").read_text()
    print(header)
    assert ".temp 0" in header and ".param vdd=0.665" in header and "7nm_SS.pm" in header
    assert ".param res_scale=0.8" in header and ".param cap_scale=0.8" in header and ".param wire_scale=1.0" in header
    assert ctx.params == {"res_scale": 0.8, "cap_scale": 0.8, "wire_scale": 1.0}


@pytest.mark.parametrize("override", [{"resistor_scale": 1.2}, {"res_scale": 0.0}, {"cap_scale": "big"},
                                      {"cap_scale": math.nan}])
def test_a_garbled_parameter_override_raises(override):
    with pytest.raises(SimulationError):
        _params_override({"res_scale": 1.2, "cap_scale": 1.2, "wire_scale": 1.0}, override)


# blocks chosen for a partial run

def test_a_chosen_block_brings_the_blocks_it_takes_figures_from():
    assert crossings.with_needs(["pfd"]) == ["pfd"]
    assert crossings.with_needs(["vco_bias"]) == ["pump", "ring", "vco_bias"]
    assert crossings.with_needs(["model", "modulator"]) == ["pump", "pfd", "ring", "modulator", "model"]
    assert crossings.with_needs(crossings.BLOCKS) == crossings.BLOCKS


def test_an_unknown_block_raises():
    with pytest.raises(crossings.CrossingError):
        crossings.with_needs(["pfd", "guard"])


def test_a_partial_crossing_runs_only_its_blocks(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path)
    monkeypatch.setattr(divider, "highest_ghz", lambda ctx, ratio: pytest.fail("the divider was not chosen"))
    records = crossings.run_crossing(crossings.CROSSINGS["ss_small_passives"], tmp_path, ["pfd"])
    assert [(record.block, record.verdict) for record in records] == [("pfd", "works")]


# the lock run

def lock_run(band, voltage, gain=4.0, lock_v=0.37, s0=0.002):
    """Frequencies of the lock run for f = 4 GHz exp(gain (v - lock_v)) and a period that falls by s0 per unit of supply"""
    def frequency(vctrl, scale):
        return 4e9 * math.exp(gain * (vctrl - lock_v)) / (1 - s0 * (scale - 1))
    return {point: frequency(point[1], point[2]) for point in crossings.lock_points(band, voltage)}


def test_lock_figures_of_a_known_ring():
    found = crossings.lock_figures(3, 0.36, lock_run(3, 0.36))
    print(found)
    assert found["band_4p0"] == 3
    assert found["k_per_v_4p0"] == pytest.approx(4.0)
    assert found["vctrl_lock_4p0"] == pytest.approx(0.37)
    assert found["s0_pct_4p0"] == pytest.approx(0.002, rel=1e-3)


def test_lock_figures_take_the_sign_of_the_supply_sensitivity():
    assert crossings.lock_figures(3, 0.36, lock_run(3, 0.36, s0=-0.003))["s0_pct_4p0"] == pytest.approx(-0.003, rel=1e-3)


@pytest.mark.parametrize("garble", ["missing point", "zero frequency", "not a number", "falling band"])
def test_lock_figures_with_a_garbled_run_raise(garble):
    frequencies = lock_run(3, 0.36, gain=-4.0 if garble == "falling band" else 4.0)
    point = crossings.lock_points(3, 0.36)[1]
    if garble == "missing point":
        del frequencies[point]
    elif garble == "zero frequency":
        frequencies[point] = 0.0
    elif garble == "not a number":
        frequencies[point] = math.nan
    with pytest.raises(crossings.CrossingError):
        crossings.lock_figures(3, 0.36, frequencies)


# the model block

def test_the_model_block_takes_the_lock_run_and_every_noise_source(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path)
    taken = {}

    def model_cases(ctx, figures):
        taken.update(figures)
        return dict(MODEL_FOUND)

    monkeypatch.setattr(crossings, "model_cases", model_cases)
    records = {record.block: record for record in crossings.run_crossing(crossings.CROSSINGS["ff_large_passives"],
                                                                         tmp_path, ["model"])}
    assert list(records) == ["pump", "pfd", "ring", "model"]
    assert records["model"].verdict == "works"
    assert taken["k_per_v_4p0"] == pytest.approx(4.0)
    assert taken["s0_pct_4p0"] == pytest.approx(0.2, rel=1e-3)
    assert taken["guard_late_ns"] == 1.5 and taken["pump_noise_white_a2hz"] == 1e-25

    # the noise is taken at the lock run's voltage, not at the band ends'
    assert taken["noise_vctrl_v"] == taken["vctrl_lock_4p0"] != records["ring"].figures["vctrl_lock_4p0"]


@pytest.mark.parametrize("figure, missed", [
    ("holdover_drift_pct", "holdover at most 1%"),
    ("model_supply_step_slips", "5% supply step: no slipped cycle"),
    ("model_step70_hold_periods", "0.07 V supply step: no hold longer than one reference period"),
])
def test_the_model_block_misses_each_of_its_cases(figure, missed):
    found = dict(MODEL_FOUND, **{figure: MODEL_FOUND[figure] + 1.01})
    assert crossings.judge(found, crossings.BUDGETS["model"]) == [missed]


def test_a_guard_that_gave_no_timing_leaves_the_model_unrun(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path)

    def faulty(ctx):
        raise SimulationError("ref_guard dropped hold while the reference was still missing")

    monkeypatch.setattr(pfd, "measure", faulty)
    records = {record.block: record for record in crossings.run_crossing(crossings.CROSSINGS["ss_cold"], tmp_path)}
    assert records["pfd"].verdict == "misses"
    assert records["model"].verdict == "not run"
    assert "guard_hold_ns" in records["model"].note


def test_model_cases_on_known_figures_hold_and_a_slow_return_misses(ctx):
    figures = {"pump_up_ua": 80.0, "pump_dn_ua": 80.4, "pump_ret_ua": 20.0, "pump_leak_na": 0.6, "filter_leak_na": 0.2,
               "band_4p0": 2, "vctrl_lock_4p0": 0.35, "k_per_v_4p0": 4.4, "s0_pct_4p0": 0.1, "guard_hold_ns": 0.5,
               **GUARD, **NOISE}
    # the model reads its passives from the corner's cell netlist
    ctx.netlist.write_text("".join(path.read_text() for path in plant.SCHEMATIC))
    found = crossings.model_cases(ctx, figures)
    print({key: found[key] for key in MODEL_FOUND})
    assert crossings.judge(found, crossings.BUDGETS["model"]) == []
    assert 0 < found["holdover_drift_pct"] < 1.0 and found["jitter_rms_ps"] > 0

    # Without the returned charge the pumped 0.5 ns of full current is left in the first period
    # after the reference stops: 0.48 ns x 80.4 uA on 280 pF through K is several percent.
    slow = crossings.model_cases(ctx, figures | {"guard_late_ns": 40.0})
    assert slow["holdover_drift_pct"] > 1.0
    assert "holdover at most 1%" in crossings.judge(slow, crossings.BUDGETS["model"])


# the vco_bias noise deck

def test_the_noise_decks_drive_every_band_bit_from_a_source(ctx):
    deck = noise._bias_deck(ctx, 5, 0.38, "noise_bias")
    print(deck)
    assert "vband0 band0 0 dc {vdd}" in deck and "vband1 band1 0 dc 0" in deck and "vband2 band2 0 dc {vdd}" in deck
    assert "xring vbn vbp band0 band1 band2 vco vdd 0 ring" in deck
    assert ".option rshunt=1e+09" in deck and deck.index(".option rshunt") < deck.index(".control")
    pair = noise._ring_pair(ctx, 6, 0.38, [1e-9], 2e-9)
    assert "vband0 band0 0 dc 0" in pair and "vband2 band2 0 dc {vdd}" in pair
    assert pair.count("band0 band1 band2") == 2 and "{vdd} {vdd}" not in pair


# a run of chosen blocks kept beside the earlier record

def test_a_partial_run_keeps_the_other_blocks_with_their_own_run(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path)
    full = {name: crossings.run_crossing(crossings.CROSSINGS[name], tmp_path) for name in ("ss_cold", "ff_hot_low_supply")}
    earlier = crossings.earlier_records(crossings.results_text(IDENTITY, crossings.BLOCKS, full, 140.0, 60.0))

    # the guard runs again at one crossing, slower than before
    monkeypatch.setattr(pfd, "measure", lambda ctx: {"pfd_diff_p5_ps": 4.9, "pfd_diff_m5_ps": -5.1, "guard_hold_ns": 0.7,
                                                     "guard_late_ns": 1.5, "guard_return_error_pct": 2.0,
                                                     "guard_reset_ps": 60.0} | GUARD)
    done = {"ff_hot_low_supply": crossings.run_crossing(crossings.CROSSINGS["ff_hot_low_supply"], tmp_path, ["pfd"])}
    later = dict(IDENTITY, commit="def5678")
    record = tomllib.loads(crossings.results_text(later, ["pfd"], crossings.merged(done, earlier), 10.0, 5.0))
    print(record["run"])
    assert [crossing["name"] for crossing in record["crossing"]] == ["ss_cold", "ff_hot_low_supply"]
    cold, hot = ({block["name"]: block for block in crossing["block"]} for crossing in record["crossing"])
    assert list(hot) == crossings.BLOCKS
    assert hot["pfd"]["commit"] == "def5678" and hot["pfd"]["verdict"] == "misses"
    assert hot["pfd"]["figures"]["guard_hold_ns"] == pytest.approx(0.7)
    assert hot["pump"]["commit"] == "abc1234" and cold["pfd"]["commit"] == "abc1234"
    assert cold["pfd"]["figures"]["guard_hold_ns"] == pytest.approx(0.5)
    assert record["run"]["commit"] == "def5678" and record["run"]["blocks"] == ["pfd"]


UNKNOWN_BLOCK = """
[run]
commit = "abc1234"
date = "2026-01-01 00:00 UTC"

[[crossing]]
name = "ss_cold"

[[crossing.block]]
name = "guard"
ran = ""
verdict = "works"
misses = []
note = ""
cpu_s = 1.0

[crossing.block.figures]
"""


@pytest.mark.parametrize("text", ["", "[run]\ncommit = 1\n", "[run\n", UNKNOWN_BLOCK])
def test_garbled_earlier_results_raise(text):
    with pytest.raises(crossings.CrossingError):
        crossings.earlier_records(text)
