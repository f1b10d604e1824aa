"""Phase-domain model"""

import math

import numpy as np
import pytest

from nowdroop import cases, loop, noise
from nowdroop.controller import constants
from nowdroop.plant import (BOLTZMANN, SCHEMATIC, Curve, Exponential, ModelError, Plant, figure, passives,
                            pump_current, ring_curves, typical_parameters)
from nowdroop.sampled import Guard, SampledLoop, errors_by_reference, reference_edges

QUIET = {"ring_phase_white_rad2hz": 0.0, "ring_flicker_corner_hz": 0.0, "vco_bias_noise_white_v2hz": 0.0,
         "vco_bias_flicker_corner_hz": 0.0, "pump_noise_white_a2hz": 0.0, "pump_flicker_corner_hz": 0.0}


def plant(icp=37.5e-6, gain=4.0, ratio=16, ref_hz=250e6, c2=0.2e-12, cs=5.4e-12, **changes):
    # a loop of 1 kohm and 140 pF, whatever the netlist's impedance level, for the textbook answers
    values = passives(SCHEMATIC, 1.0, 1.0) | {"r_ohm": 1e3, "c1_f": 140e-12, "c2_f": c2, "cs_f": cs}
    return Plant(Exponential(ratio * ref_hz, 0.35, gain), ratio, icp, icp, ref_hz=ref_hz, **values, **changes)


def textbook(icp, gain, ref_hz, r=1e3, c1=140e-12):
    """Crossover (rad/s) of L = Icp K fref (1 + s R C1) / (s^2 C1), which has no shunt capacitance"""
    a = icp * gain * ref_hz / c1
    return math.sqrt((a * a * r * r * c1 * c1 + math.sqrt(a ** 4 * r ** 4 * c1 ** 4 + 4 * a * a)) / 2)


# linear loop

def test_second_order_crossover_and_margin_without_delay():
    print("second-order loop, sampling delay made negligible")
    # a 1000 times faster reference with 1000 times less current keeps L and shrinks the delay to 2 ps
    fast = plant(icp=37.5e-9, ref_hz=250e9, c2=1e-18, cs=0.0)
    crossover, margin = loop.margins(fast)
    omega = textbook(37.5e-9, 4.0, 250e9)
    assert crossover == pytest.approx(omega / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(math.degrees(math.atan(omega * 1e3 * 140e-12)), abs=0.2)

    # closed-loop bandwidth of the textbook loop
    natural = math.sqrt(37.5e-9 * 4.0 * 250e9 / 140e-12)
    damping = natural * 1e3 * 140e-12 / 2
    bandwidth = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    assert loop.bandwidth(fast) == pytest.approx(bandwidth / (2 * math.pi), rel=5e-3)


def test_sampling_delay_takes_half_a_period_of_phase_at_crossover():
    print("second-order loop with the PFD's half-period delay")
    slow = plant(c2=1e-18, cs=0.0)
    crossover, margin = loop.margins(slow)
    omega = textbook(37.5e-6, 4.0, 250e6)
    assert crossover == pytest.approx(omega / (2 * math.pi), rel=2e-3)
    expected = math.degrees(math.atan(omega * 1e3 * 140e-12) - omega * 0.5 / 250e6)
    assert margin == pytest.approx(expected, abs=0.2)


def test_architecture_loop_and_factor_of_two():
    print("architecture values: crossover 5.7 MHz, margin 64 deg, bandwidth 9 MHz")
    found = loop.figures(plant())
    assert found["crossover_hz"] == pytest.approx(5.7e6, rel=0.03)
    assert found["phase_margin_deg"] == pytest.approx(64, abs=1.0)
    assert found["bandwidth_hz"] == pytest.approx(9.0e6, rel=0.03)
    double = loop.figures(plant(icp=75e-6))
    assert double["crossover_hz"] > 1.7 * found["crossover_hz"]
    assert double["bandwidth_hz"] > 1.5 * found["bandwidth_hz"]


def test_loop_gain_does_not_depend_on_ratio():
    low, high = loop.figures(plant(ratio=12)), loop.figures(plant(ratio=18))
    assert low["phase_margin_deg"] == pytest.approx(high["phase_margin_deg"], abs=1e-6)


def test_worst_point_over_ratios_and_bands_in_either_order():
    print("worst bandwidth and margin picked over N and bands, bands given in both orders")
    window = (0.2, 0.5)
    volts = (0.2, 0.35, 0.5)
    curves = {0: Curve(volts, [2.5e9, 3.3e9, 4.4e9]), 1: Curve(volts, [3.2e9, 4.6e9, 6.6e9])}
    currents = {0: (37.5e-6, 37.5e-6), 1: (15e-6, 15e-6)}

    def build(curve, ratio, icp):
        return Plant(curve, ratio, icp[0], icp[1], **passives(SCHEMATIC, 1.0, 1.0))

    for order in ([0, 1], [1, 0]):
        ordered = {band: curves[band] for band in order}
        points, worst = cases.loop_over_ratios(ordered, window, currents.get, build, range(12, 19), 250e6)
        assert worst["bandwidth_min"]["band"] == 1 and worst["bandwidth_max"]["band"] == 0
        assert worst["bandwidth_min"]["bandwidth_hz"] == min(point["bandwidth_hz"] for point in points)
    with pytest.raises(ModelError):
        cases.loop_over_ratios({0: curves[0]}, window, currents.get, build, range(12, 19), 250e6)


# inputs

def test_missing_and_garbled_inputs_raise():
    print("missing figure, negative capacitance, NaN")
    with pytest.raises(ModelError):
        figure({"pump_up_ua": 37.0}, "pump_dn_ua")
    with pytest.raises(ModelError):
        figure({"pump_up_ua": float("nan")}, "pump_up_ua")
    with pytest.raises(ModelError):
        figure({"pump_up_ua": "37 uA"}, "pump_up_ua")
    with pytest.raises(ModelError):
        plant(c2=-0.2e-12)
    with pytest.raises(ModelError):
        plant(icp=float("nan"))
    with pytest.raises(ModelError):
        Exponential(4e9, 0.35, -4.0)
    with pytest.raises(ModelError):
        Curve((0.2, 0.35, 0.5), (3e9, 2e9, 4e9))
    with pytest.raises(ModelError):
        pump_current(8, 37.5e-6)
    figures = {f"band{band}_{point}_ghz": 1.0 + band for band in range(8) for point in ("low", "centre", "high")}
    with pytest.raises(ModelError):
        ring_curves(figures, 0.2, 0.5)
    del figures["band3_centre_ghz"]
    with pytest.raises(ModelError):
        ring_curves(figures, 0.2, 0.5)


def test_curve_recovers_an_exponential():
    curve = Curve((0.2, 0.35, 0.5), [4e9 * math.exp(3.5 * (volts - 0.35)) for volts in (0.2, 0.35, 0.5)])
    assert curve.gain(0.31) == pytest.approx(3.5, rel=1e-9)
    assert curve.voltage(4e9) == pytest.approx(0.35, abs=1e-9)
    assert curve.voltage(9e9) is None
    assert pump_current(7, 37.5e-6) == pytest.approx(60e-6)
    assert pump_current(0, 37.5e-6) == pytest.approx(7.5e-6)


def test_typical_parameters():
    values = typical_parameters()
    assert set(values) == {"ref_hz", "gain_per_v", "icp_unit_a", "r_ohm", "c1_f", "c2_f", "cs_f", "vmid_v",
                           "band_centre_hz"}
    centres = values["band_centre_hz"]
    assert len(centres) == 8 and all(low < high for low, high in zip(centres, centres[1:]))

    # bands about one count of 64 apart at vmid, and 3.0 to 4.5 GHz inside the pump window through K
    assert all(1.005 < high / low < 1.03 for low, high in zip(centres, centres[1:]))
    lowest = values["vmid_v"] + math.log(3.0e9 / centres[0]) / values["gain_per_v"]
    highest = values["vmid_v"] + math.log(4.5e9 / centres[-1]) / values["gain_per_v"]
    assert 0.145 < lowest < values["vmid_v"] < highest < 0.62
    assert values["cs_f"] == pytest.approx(10.8e-12)


# noise

def quiet(**changes):
    return QUIET | changes


def test_free_running_ring_has_the_known_integral():
    print("ring a/f^2 with a flicker corner through a loop too slow to act")
    slow = plant(icp=1e-15)
    a, corner = 1e3, 200e3
    low, high = noise.BAND_HZ
    variance = a * ((1 / low - 1 / high) + corner / 2 * (1 / low ** 2 - 1 / high ** 2))
    expected = math.sqrt(variance) / (2 * math.pi * 4e9)
    found = noise.jitter(slow, quiet(ring_phase_white_rad2hz=a, ring_flicker_corner_hz=corner))
    assert found["ring"] == pytest.approx(expected, rel=0.01)
    assert found["total"] == pytest.approx(math.hypot(found["ring"], found["resistor"]), rel=1e-9)


def test_vco_bias_noise_has_the_known_integral_and_scales():
    print("white vctrl noise through the oscillator, loop too slow to act")
    slow = plant(icp=1e-15)
    white = 1e-17
    low, high = noise.BAND_HZ
    expected = math.sqrt(white * (4.0 * 4e9) ** 2 * (1 / low - 1 / high)) / (2 * math.pi * 4e9)
    found = noise.jitter(slow, quiet(vco_bias_noise_white_v2hz=white))
    assert found["vco_bias"] == pytest.approx(expected, rel=0.01)
    doubled = noise.jitter(slow, quiet(vco_bias_noise_white_v2hz=2 * white))
    assert doubled["vco_bias"] == pytest.approx(math.sqrt(2) * expected, rel=0.01)


def test_loop_suppresses_ring_noise_and_resistor_noise_follows_temperature():
    sources = quiet(ring_phase_white_rad2hz=1e3)
    assert noise.jitter(plant(), sources)["ring"] < 0.2 * noise.jitter(plant(icp=1e-15), sources)["ring"]
    hot, cold = plant(temp_c=105.0), plant(temp_c=0.0)
    ratio = noise.jitter(hot, QUIET)["resistor"] / noise.jitter(cold, QUIET)["resistor"]
    assert ratio == pytest.approx(math.sqrt(378.15 / 273.15), rel=1e-6)
    _, output = noise.phase_noise(plant(), QUIET, [1e6])
    assert noise.densities(plant(), QUIET, [1e6])["resistor"][0] == pytest.approx(4 * BOLTZMANN * 298.15 * 1e3)
    assert output["total"][0] > 0


def test_noise_sources_missing_negative_or_nan_raise():
    for broken in ({k: v for k, v in QUIET.items() if k != "pump_noise_white_a2hz"},
                   quiet(pump_noise_white_a2hz=-1e-24), quiet(ring_phase_white_rad2hz=float("nan")),
                   quiet(extra_source=1.0)):
        with pytest.raises(ModelError):
            noise.jitter(plant(), broken)


def test_phase_noise_plot_is_written(tmp_path):
    path = noise.plot(plant(), quiet(ring_phase_white_rad2hz=1e3), tmp_path / "phase_noise.png", "test")
    assert path.exists() and path.stat().st_size > 1000


# sampled loop

def test_sampled_loop_follows_the_linear_loop_for_a_small_step():
    print("sampled loop against the linear loop after a 20 ps step")
    model = plant()
    step = 20e-12
    record = cases.settle_run(model, None, 120, lead_s=step)
    sampled = errors_by_reference(record)
    # the linear loop spreads each cycle's charge over the period, so it trails the sampled loop
    # by about half a period; compare at the middle of each period
    times = (np.arange(len(sampled)) + 0.5) / model.ref_hz
    linear = step * loop.error_trajectory(model, times)
    assert sampled[0] == pytest.approx(step, rel=1e-3)
    assert np.max(np.abs(sampled - linear)) < 0.06 * step
    assert record.slips == 0


def test_agreement_catches_a_factor_of_two():
    print("model against its own trajectory, and against twice the pump current or gain")
    model = plant(icp=38e-6, gain=4.07)
    measured = errors_by_reference(cases.settle_run(model, None, 72, lead_s=227e-12))[:72]
    assert cases.agreement(model, measured)["error_pct"] < 1.0
    for wrong in (plant(icp=76e-6, gain=4.07), plant(icp=38e-6, gain=8.14), plant(icp=19e-6, gain=4.07)):
        assert cases.agreement(wrong, measured)["error_pct"] > 20
    with pytest.raises(ModelError):
        cases.agreement(model, [227e-12])
    with pytest.raises(ModelError):
        cases.agreement(model, [227e-12, float("nan")])


def test_filter_conserves_charge():
    model = plant()
    engine = SampledLoop(model)
    vc, vt = engine._filter(0.35, 0.35, 1e-6, 1e-6)
    assert model.cp_f * (vc - 0.35) + model.c1_f * (vt - 0.35) == pytest.approx(1e-12, rel=1e-9)
    assert vc - vt == pytest.approx(1e-6 * 1e3 * model.c1_f / (model.c1_f + model.cp_f), rel=1e-6)


def guard(ret_share=1.0, stand_down=False, icp=37.5e-6):
    # the returned charge matches the pumped charge when ret_share is 1
    return Guard(0.5e-9, 1.5e-9, 2.0e-9, icp / 4 * ret_share, stand_down)


def test_holdover_drift_from_leakage():
    print("holdover with 5 nA of held leakage, either sign, against charge on C1 and Cp")
    for leak in (5e-9, -5e-9):
        model = plant(held_leak_a=leak)
        found = cases.holdover(model, guard())
        volts = leak * 10e-6 / (model.c1_f + model.cp_f)
        expected = 100 * (math.exp(4.0 * volts) - 1)
        assert found["errors_pct"][-1] == pytest.approx(expected, rel=0.03)
        assert found["drift_pct"] >= abs(expected)
    once = cases.holdover(plant(held_leak_a=5e-9), guard())["errors_pct"][-1]
    twice = cases.holdover(plant(held_leak_a=10e-9), guard())["errors_pct"][-1]
    assert twice == pytest.approx(2 * once, rel=0.05)


def test_holdover_needs_the_returned_charge():
    print("holdover with and without the guard's returned charge")
    matched = cases.holdover(plant(), guard())
    short = cases.holdover(plant(), guard(ret_share=0.5))
    assert matched["drift_pct"] < 1.0 and abs(matched["errors_pct"][-1]) < 0.005
    assert short["drift_pct"] > matched["drift_pct"]

    # half of 0.5 ns of 37.5 uA left on C1 and Cp
    volts = -0.5 * 37.5e-6 * 0.5e-9 / (140e-12 + 5.6e-12)
    assert short["errors_pct"][-1] == pytest.approx(100 * (math.exp(4.0 * volts) - 1), rel=0.1)


def test_holdover_mid_crossing_stops_at_hold():
    print("plate crossing stopped by hold, against the same plate left to move")
    package = constants()
    model = plant(vdd=0.735)
    held = cases.holdover_mid_crossing(model, guard(), package, 1e-6)
    free = cases.holdover_mid_crossing(model, guard(), package | {"RefLossFbCycles": 400}, 1e-6)
    assert held["drift_pct"] < 1.0
    assert free["errors_pct"][-1] > 0.5


def test_supply_step_guard_holds_at_most_a_period_and_stand_down():
    print("5% supply step and 70 mV step at code 15")
    model = plant(code=15, s0=0.003)
    small = cases.supply_step(model, guard(), 0.035)
    assert small["hold_periods"] <= 1.0 and small["slips"] == 0
    armed = cases.supply_step(model, guard(), 0.07)
    stood = cases.supply_step(model, guard(stand_down=True), 0.07)
    assert armed["holds"] > stood["holds"] >= 1
    assert stood["final_ps"] < 1.0
    with pytest.raises(ModelError):
        Guard(1.5e-9, 0.5e-9, 2e-9, 9e-6)


def test_modulator_step_moves_the_period_little():
    found = cases.modulator_step(plant(), guard(), 1.0e-6)
    assert 0 < found["period_pct"] < 0.5
    fast = cases.modulator_step(plant(), guard(), 0.1e-6)
    assert fast["period_pct"] > 3 * found["period_pct"]


# cold start and spur

def test_band_search_picks_the_highest_band_not_too_fast():
    package = constants()
    volts = (0.2, 0.35, 0.5)
    centres = [2.0e9 * 1.25 ** band for band in range(8)]
    curves = {band: Curve(volts, [centre * math.exp(4 * (v - 0.35)) for v in volts]) for band, centre in enumerate(centres)}
    for ratio in (12, 16, 18):
        band = cases.band_search(curves, ratio, package, 0.35, 250e6)
        assert centres[band] <= ratio * 250e6 * (1 + 1 / 64)
        assert band == 7 or centres[band + 1] > ratio * 250e6


def test_cold_start_locks_after_four_windows():
    print("cold start on an exponential band set")
    package = constants()
    volts = (0.2, 0.35, 0.5)
    centres = [2.0e9 * 1.25 ** band for band in range(8)]
    curves = {band: Curve(volts, [centre * math.exp(4 * (v - 0.35)) for v in volts]) for band, centre in enumerate(centres)}
    values = passives(SCHEMATIC, 1.0, 1.0)

    def build(curve, band):
        return Plant(curve, 16, 37.5e-6, 37.5e-6, **values)

    found = cases.cold_start(curves, 16, package, build, 0.35, 700.0, start_phases=2)
    release = found["release_s"]
    assert release == pytest.approx((250 + 3 * 96) * 4e-9)
    assert release + 4 * 64 * 4e-9 <= found["lock_s"] < 10e-6


def test_spur_known_answer():
    assert cases.spur_dbc(1e-3, 4.0, 4e9, 250e6) == pytest.approx(20 * math.log10(0.032))
    assert cases.spur_dbc(2e-3, 4.0, 4e9, 250e6) - cases.spur_dbc(1e-3, 4.0, 4e9, 250e6) == pytest.approx(6.0206, abs=1e-3)
    for broken in ((0.0, 4.0), (-1e-3, 4.0), (float("nan"), 4.0), (1e-3, -4.0)):
        with pytest.raises(ModelError):
            cases.spur_dbc(broken[0], broken[1], 4e9, 250e6)
    model = plant()
    assert cases.ripple_from_mismatch(model, 38e-6, 37e-6, 60e-12) == pytest.approx(
        2 * 1e-6 * 60e-12 * 250e6 * abs(1 / (2j * math.pi * 250e6 * model.cp_f)), rel=0.02)


def test_reference_edges_and_slips():
    edges = reference_edges(1e-9, 4e-9, 5)
    assert edges == pytest.approx([1e-9, 5e-9, 9e-9, 13e-9, 17e-9])
    assert SampledLoop._fb_slips(edges, edges + 0.1e-9) == 0
    assert SampledLoop._fb_slips(edges, np.sort(np.append(edges, 9.5e-9))) == 1


def test_five_point_curve_follows_an_s_shaped_tuning():
    volts = [0.15, 0.27, 0.38, 0.50, 0.62]

    # K of 3.5 /V up to 0.45 V, then 0.9 /V, as the ring's tuning flattens at the top of the window
    def log_hz(v):
        return math.log(3e9) + 3.5 * (min(v, 0.45) - 0.38) + 0.9 * max(v - 0.45, 0.0)

    curve = Curve(volts, [math.exp(log_hz(v)) for v in volts])
    assert curve.gain(0.33) == pytest.approx(3.5, rel=0.08)
    assert curve.gain(0.58) == pytest.approx(0.9, rel=0.25)
    assert curve.voltage(3e9) == pytest.approx(0.38, abs=1e-6)
    assert curve.voltage(1e9) is None


def test_ring_curves_take_every_grid_point():
    volts = [0.15, 0.27, 0.38, 0.50, 0.62]
    figures = {f"tuning_point{index}_v": value for index, value in enumerate(volts)}
    for band in range(8):
        for index, value in enumerate(volts):
            figures[f"band{band}_point{index}_ghz"] = (2.0 + 0.4 * band) * math.exp(4.0 * (value - 0.38))
    curves = ring_curves(figures, 0.15, 0.62)
    assert curves[3].gain(0.38) == pytest.approx(4.0, rel=0.01)
    with pytest.raises(ModelError):
        ring_curves(figures, 0.145, 0.62)
    del figures["band5_point2_ghz"]
    with pytest.raises(ModelError):
        ring_curves(figures, 0.15, 0.62)
