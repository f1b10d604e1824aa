"""Model rows of the benches, on synthetic block figures"""

import math

import numpy as np
import pytest

from nowdroop import cases
from nowdroop.plant import Exponential, ModelError, Plant, passives, ring_curves
from nowdroop.sampled import errors_by_reference
from pllbench import model_rows
from pllbench.common import Context

WINDOW = (0.2, 0.5)
CENTRES_GHZ = [2.0 * 1.22 ** band for band in range(8)]


def synthetic_figures(gain=4.0):
    """Block figures of an exponential ring, a matched pump and the guard at its nominal timing"""
    figures = {"pump_up_ua": 37.6, "pump_dn_ua": 37.4, "pump_window_low_v": WINDOW[0], "pump_window_high_v": WINDOW[1],
               "pump_ret_ua": 9.375, "pump_leak_na": 0.04, "filter_leak_na": -0.04, "filter_switch_ohm": 350.0,
               "filter_vmid_v": 0.35, "filter_precharge_us": 0.45, "pfd_reset_ps": 50.0,
               "guard_hold_ns": 0.52, "guard_pumped_ns": 0.5, "guard_late_ns": 1.52, "guard_ret_ns": 2.0}
    for band, centre in enumerate(CENTRES_GHZ):
        for point, volts in zip(("low", "centre", "high"), (WINDOW[0], sum(WINDOW) / 2, WINDOW[1])):
            figures[f"band{band}_{point}_ghz"] = centre * math.exp(gain * (volts - 0.35))
    for name, hz in model_rows.TARGETS.items():
        band = max(band for band, centre in enumerate(CENTRES_GHZ) if centre * 1e9 <= hz)
        figures[f"band_{name}"] = band
        figures[f"vctrl_lock_{name}"] = 0.35 + math.log(hz / (CENTRES_GHZ[band] * 1e9)) / gain
        figures[f"k_per_v_{name}"] = gain
        figures[f"s0_pct_{name}"] = 0.2
    return figures


@pytest.fixture
def ctx(tmp_path):
    params = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}
    context = Context("tt", 0.7, 25, params, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")

    def refuse(name, body, timeout=3600):
        raise AssertionError(f"{name}: a test must not run ngspice")

    context.simulate = refuse
    return context


def test_blocks_rows_on_an_exponential_ring(ctx):
    print("every model row of the block bench on synthetic figures")
    found = model_rows.blocks(ctx, synthetic_figures())
    assert 7.5 < found["bandwidth_min_mhz"] <= found["bandwidth_max_mhz"] < 10.5
    assert found["phase_margin_min_deg"] > 60
    assert found["model_gain_curve_error_pct"] < 0.5
    assert 0 < found["lock_time_us"] < 10
    assert found["reference_spur_dbc"] < -60
    assert "jitter_rms_ps" not in found
    assert found["model_supply_step_hold_periods"] <= 1.0


def test_loop_rows_follow_the_gain(ctx):
    found = {}
    for gain in (2.0, 4.0):
        figures = synthetic_figures(gain)
        curves = ring_curves(figures, *WINDOW)
        found[gain] = model_rows.loop_rows(ctx, figures, curves, [4] * 8)
    assert found[4.0]["bandwidth_min_mhz"] > 1.6 * found[2.0]["bandwidth_min_mhz"]


def test_missing_or_garbled_figure_stops_the_rows(ctx):
    for name, value in (("pump_dn_ua", None), ("band3_centre_ghz", None), ("pfd_reset_ps", float("nan")),
                        ("pump_up_ua", -37.0), ("k_per_v_4p0", "fast")):
        figures = synthetic_figures()
        if value is None:
            del figures[name]
        else:
            figures[name] = value
        with pytest.raises(ModelError):
            model_rows.blocks(ctx, figures)


def test_partial_noise_sources_raise():
    assert model_rows.noise_sources({"pump_up_ua": 37.0}) is None
    with pytest.raises(ModelError):
        model_rows.noise_sources({"ring_phase_white_rad2hz": 1e3})


def test_jitter_row_when_sources_are_measured(ctx):
    figures = synthetic_figures() | {"ring_phase_white_rad2hz": 1e3, "ring_flicker_corner_hz": 1e5,
                                     "vco_bias_noise_white_v2hz": 8.4e-18, "vco_bias_flicker_corner_hz": 1e6,
                                     "pump_noise_white_a2hz": 1e-24, "pump_flicker_corner_hz": 1e5}
    found = model_rows.jitter_row(ctx, figures, [4] * 8)
    assert 0 < found["jitter_rms_ps"] < 100
    assert (ctx.dir / "phase_noise_tt.png").exists()


def test_crossing_time():
    assert model_rows.crossing_time({}) == model_rows.SHORTEST_CROSSING
    assert model_rows.crossing_time({"modulator_rise_us": 1.6, "modulator_fall_us": 2.0}) == pytest.approx(2e-6)
    assert model_rows.crossing_time({"modulator_rise_us": 2.0, "modulator_fall_us": 1.6}) == pytest.approx(2e-6)


def test_holdover_row_and_leak_of_either_sign(ctx):
    print("holdover row: 0.04 nA passes, 100 nA into or out of vctrl fails")
    figures = synthetic_figures()
    assert model_rows.holdover(ctx, figures)["holdover_drift_pct"] < 1.0
    for leak in (100.0, -100.0):
        assert model_rows.holdover(ctx, figures | {"pump_leak_na": leak})["holdover_drift_pct"] > 1.0


def test_agreement_row(ctx, monkeypatch):
    print("loop bench comparison: the model's own trajectory, and one from twice the pump current")
    monkeypatch.setattr(model_rows.pump, "pump_currents", lambda context: {"pump_up_ua": 38.0, "pump_dn_ua": 38.0})
    values = passives()
    values.pop("cu_f")
    model = Plant(Exponential(4e9, 0.36, 4.07), 16, 38e-6, 38e-6, **values)
    same = errors_by_reference(cases.settle_run(model, None, 40, lead_s=227e-12))[:40]
    assert model_rows.agreement(ctx, {"errors": same}, 4, 0.36, 4.07)["model_error_pct"] < 1.0
    other = errors_by_reference(cases.settle_run(model.replace(icp_up_a=76e-6, icp_dn_a=76e-6), None, 40,
                                                 lead_s=227e-12))[:40]
    found = model_rows.agreement(ctx, {"errors": other}, 4, 0.36, 4.07)
    assert found["model_error_pct"] > 20
    with pytest.raises(ModelError):
        model_rows.agreement(ctx, {"errors": np.array([227e-12])}, 4, 0.36, 4.07)
