"""Model rows of the benches, on synthetic block figures"""

import math

import numpy as np
import pytest

from nowdroop import cases, loop
from nowdroop.plant import SCHEMATIC, Exponential, ModelError, Plant, passives, ring_curves
from nowdroop.sampled import errors_by_reference
from pllbench import model_rows
from pllbench.common import Context

WINDOW = (0.2, 0.5)
CENTRES_GHZ = [2.0 * 1.22 ** band for band in range(8)]


def synthetic_figures(gain=4.0):
    """Block figures of an exponential ring, a matched pump and the guard at its nominal timing"""
    figures = {"pump_up_ua": 75.2, "pump_dn_ua": 74.8, "pump_window_low_v": WINDOW[0], "pump_window_high_v": WINDOW[1],
               "pump_ret_ua": 18.75, "pump_leak_na": 0.08, "filter_leak_na": -0.04, "filter_switch_ohm": 350.0,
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
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(path.read_text() for path in SCHEMATIC))
    context = Context("tt", 0.7, 25, params, tmp_path / "header.spice", cells, tmp_path / "run")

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
    assert "reference_spur_dbc" not in found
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
    values = passives(SCHEMATIC, 1.0, 1.0)
    model = Plant(Exponential(4e9, 0.36, 4.07), 16, 38e-6, 38e-6, **values)
    same = errors_by_reference(cases.settle_run(model, None, 40, lead_s=227e-12))[:40]
    assert model_rows.agreement(ctx, {"errors": same}, 4, 0.36, 4.07)["model_error_pct"] < 1.0
    other = errors_by_reference(cases.settle_run(model.replace(icp_up_a=76e-6, icp_dn_a=76e-6), None, 40,
                                                 lead_s=227e-12))[:40]
    found = model_rows.agreement(ctx, {"errors": other}, 4, 0.36, 4.07)
    assert found["model_error_pct"] > 20
    with pytest.raises(ModelError):
        model_rows.agreement(ctx, {"errors": np.array([227e-12])}, 4, 0.36, 4.07)


def corner_context(tmp_path, text, scale=1.0):
    """A context at tt whose cell netlist is the given text"""
    tmp_path.mkdir(parents=True, exist_ok=True)
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    params = {"res_scale": scale, "cap_scale": scale, "wire_scale": 1.0}
    return Context("tt", 0.7, 25, params, tmp_path / "header.spice", cells, tmp_path / "run")


def schematic_text():
    return "".join(path.read_text() for path in SCHEMATIC)


def test_passives_follow_the_netlist_and_its_scales(tmp_path):
    print("passives of the project's netlist at res_scale and cap_scale 1.2")
    values = model_rows.corner_passives(corner_context(tmp_path, schematic_text(), 1.2))
    assert values["r_ohm"] == pytest.approx(600.0)
    assert values["c1_f"] == pytest.approx(336e-12)
    assert values["c2_f"] == pytest.approx(0.48e-12)
    assert values["cu_f"] == pytest.approx(0.864e-12)
    assert values["cs_f"] == pytest.approx(15 * 0.864e-12)

    print("the precharge divider: vmid at half supply, 150 ohm at scale 1")
    divider = model_rows.precharge_divider(SCHEMATIC, 1.0, 0.7)
    assert divider == pytest.approx({"vmid_v": 0.35, "divider_ohm": 150.0})

    print("a continuation line and a bare value with a suffix read as the same capacitor")
    text = schematic_text().replace("C1 top vss {280p*cap_scale}", "C1 top vss\n+ 280p $ fixed")
    assert model_rows.corner_passives(corner_context(tmp_path, text))["c1_f"] == pytest.approx(280e-12)


def test_bandwidth_moves_with_c1_in_the_netlist(tmp_path):
    print("C1 cut from 280 to 28 pF in a copy of the netlist: more impedance at crossover, so more bandwidth")
    figures = synthetic_figures()
    table = [4] * 8
    nominal = model_rows.lock_plant(corner_context(tmp_path / "nominal", schematic_text()), figures, table)
    text = schematic_text()
    assert text.count("{280p*cap_scale}") == 1
    cut = model_rows.lock_plant(corner_context(tmp_path / "cut", text.replace("{280p*cap_scale}", "{28p*cap_scale}")),
                                figures, table)
    assert cut.c1_f == pytest.approx(28e-12) and nominal.c1_f == pytest.approx(280e-12)
    before, after = loop.figures(nominal)["bandwidth_hz"], loop.figures(cut)["bandwidth_hz"]
    print(f"bandwidth {before / 1e6:.2f} MHz with 280 pF, {after / 1e6:.2f} MHz with 28 pF")
    assert after > 1.2 * before
    assert after == pytest.approx(loop.figures(nominal.replace(c1_f=28e-12))["bandwidth_hz"], rel=1e-9)


@pytest.mark.parametrize("change", [
    ("C1 top vss {280p*cap_scale}\n", ""),
    ("{280p*cap_scale}", "{280p*res_scale}"),
    ("{280p*cap_scale}", "{280p*cap_scale+1f}"),
    ("{280p*cap_scale}", "280x"),
    ("{280p*cap_scale}", "{c1_value}"),
    ("Cu vctrl plate {0.72p*cap_scale}", "Cu vctrl plate {0.72p*cap_scale} m=2"),
    (".subckt filter ", ".subckt filter_old "),
])
def test_netlist_without_the_device_or_with_an_unread_value_fails(tmp_path, change):
    print(f"netlist with '{change[0].strip()}' made '{change[1]}' must fail")
    text = schematic_text()
    assert change[0] in text
    with pytest.raises(ModelError):
        model_rows.corner_passives(corner_context(tmp_path, text.replace(change[0], change[1])))


def test_missing_netlist_fails(tmp_path):
    print("a netlist that does not exist fails, and so does an empty list of them")
    with pytest.raises(ModelError):
        passives(tmp_path / "absent.spice", 1.0, 1.0)
    with pytest.raises(ModelError):
        passives([], 1.0, 1.0)


def test_figure_of_merit_known_answer():
    # 2.4 ps at 4.14 mW: -232.40 dB of jitter and +6.17 dB of power
    assert model_rows.figure_of_merit_db(2.4, 4.14) == pytest.approx(-226.23, abs=0.01)
    assert model_rows.figure_of_merit_db(1.0, 1.0) == pytest.approx(-240.0, abs=1e-9)


def test_figure_of_merit_weighs_jitter_twice_power():
    base = model_rows.figure_of_merit_db(2.0, 3.0)
    assert model_rows.figure_of_merit_db(4.0, 3.0) - base == pytest.approx(6.02, abs=0.01)
    assert model_rows.figure_of_merit_db(2.0, 6.0) - base == pytest.approx(3.01, abs=0.01)


@pytest.mark.parametrize("jitter, power", [(0.0, 4.0), (-2.0, 4.0), (2.0, float("nan")), (2.0, None), ("2", 4.0)])
def test_figure_of_merit_refuses_garbled_input(jitter, power):
    with pytest.raises(ModelError):
        model_rows.figure_of_merit_db(jitter, power)


def test_fom_row_takes_the_whole_pll_power_first():
    figures = {"jitter_rms_ps": 2.0, "power_mw": 3.0, "power_sum_mw": 6.0}
    assert model_rows.fom_row(figures)["fom_db"] == pytest.approx(model_rows.figure_of_merit_db(2.0, 3.0))
    del figures["power_mw"]
    assert model_rows.fom_row(figures)["fom_db"] == pytest.approx(model_rows.figure_of_merit_db(2.0, 6.0))


def test_fom_row_needs_a_power():
    with pytest.raises(ModelError):
        model_rows.fom_row({"jitter_rms_ps": 2.0})
    assert model_rows.fom_row({"power_mw": 3.0}) == {}
