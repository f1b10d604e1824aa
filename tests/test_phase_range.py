"""Tests of the phase code's decks and the lag range"""

import math

import pytest

from pllbench import analog_top, sensitivity, spine
from pllbench.common import ROOT, SimulationError, deck_family
from test_bench_measures import VDD, modulated_ring

LOCKS = {"3p0": (1, 0.33, 4.6), "4p0": (3, 0.35, 4.4), "4p5": (5, 0.37, 4.2)}


def modulator_nets(call):
    """Each port of the modulator subcircuit with the net that a call puts on it"""
    fields = call.split()
    name = fields[-1].replace("_tied", "")
    ports = analog_top.subcircuit((ROOT / "spice" / "modulator.sp").read_text(), name)[0]
    assert len(fields) - 2 == len(ports), call
    return dict(zip(ports, fields[1:-1]))


@pytest.mark.parametrize("code, phase, bits", [(15, 3, ("vdd_chip", "vdd_chip")), (15, 1, ("vdd_chip", "0")),
                                               (0, 2, ("0", "vdd_chip")), (7, 1, ("vdd_chip", "0")),
                                               (15, 0, ("0", "0"))])
def test_sensitivity_deck_drives_each_phase_bit_on_its_port(code, phase, bits):
    print(f"code {code} at phase code {phase}: phase0 and phase1 on {bits}")
    nets = modulator_nets(sensitivity._modulator_call(code, phase))
    assert (nets["phase0"], nets["phase1"]) == bits
    assert [nets[f"code{index}"] for index in range(15)].count("vdd_chip") == code


@pytest.mark.parametrize("phase", [4, -1])
def test_sensitivity_deck_refuses_a_phase_code_out_of_range(phase):
    print(f"phase code {phase} must fail")
    with pytest.raises(SimulationError):
        sensitivity._modulator_call(15, phase)


def test_phase_deck_is_a_family_of_its_own(ctx, monkeypatch):
    print("the run at phase code 3 is named phasor_phase3_4p0_code15 and gives figures ending in _phase3")
    names = []

    def run(context, tag, band, vctrl, code, phase=0):
        names.append((tag, phase))
        time, vco, supply = modulated_ring(2.0, phase_deg=-20.0, at_middle=False)
        return {"time": time, "vco": vco, "supply": supply}

    monkeypatch.setattr(sensitivity, "run_point", run)
    figures = sensitivity.phasor_point(ctx, "4p0", 3, 0.35, 15, 3)
    assert names == [("phasor_phase3_4p0_code15", 3)]
    assert deck_family(names[0][0]) == "phasor_phase"
    assert deck_family("phasor_4p0_code15") == "phasor"
    assert figures["sensitivity_deg_4p0_code15_phase3"] == pytest.approx(-20.0, abs=1.0)
    assert figures["sensitivity_pct_4p0_code15_phase3"] == pytest.approx(2.0, rel=0.03)
    assert sorted(sensitivity.phasor_point(ctx, "4p0", 3, 0.35, 15)) == [
        "sensitivity_deg_4p0_code15", "sensitivity_ghz_4p0_code15", "sensitivity_pct_4p0_code15"]


def test_lag_of_a_known_phasor_pair_is_positive():
    print("a ring at +15 deg and one at -20 deg: the second lags by 35 deg, the first leads by 35")
    found = {}
    for phase_deg in (15.0, -20.0):
        time, vco, supply = modulated_ring(2.5, phase_deg=phase_deg, at_middle=False)
        value, _ = sensitivity.period_phasor(time, vco, supply, VDD / 2, sensitivity.SETTLE)
        found[phase_deg] = math.degrees(math.atan2(value.imag, value.real))
    assert spine.phase_lag_deg(found[15.0], found[-20.0]) == pytest.approx(35.0, abs=1.5)
    assert spine.phase_lag_deg(found[-20.0], found[15.0]) == pytest.approx(-35.0, abs=1.5)


def test_a_ring_that_follows_the_supply_later_lags():
    print("a ring that follows the supply 0.5 ns later than another lags it by 27 deg at 150 MHz")
    delay_deg = 360 * sensitivity.RIPPLE_HZ * 0.5e-9
    angles = []
    for shift in (0.0, -delay_deg):
        time, vco, supply = modulated_ring(2.0, phase_deg=10.0 + shift, at_middle=False)
        value, _ = sensitivity.period_phasor(time, vco, supply, VDD / 2, sensitivity.SETTLE)
        angles.append(math.degrees(math.atan2(value.imag, value.real)))
    assert spine.phase_lag_deg(*angles) == pytest.approx(delay_deg, abs=1.0)


@pytest.mark.parametrize("reference, shifted, lag", [(170.0, -170.0, -20.0), (-170.0, 170.0, 20.0),
                                                     (10.0, -30.0, 40.0), (-30.0, 10.0, -40.0), (0.0, 180.0, 180.0)])
def test_lag_wraps_into_half_a_turn(reference, shifted, lag):
    print(f"{shifted} deg against {reference} deg lags by {lag} deg")
    assert spine.phase_lag_deg(reference, shifted) == pytest.approx(lag, abs=1e-9)


@pytest.mark.parametrize("reference, shifted", [(math.nan, 0.0), (0.0, math.inf)])
def test_lag_of_a_garbled_angle_fails(reference, shifted):
    print("an angle that is not a number must fail")
    with pytest.raises(SimulationError):
        spine.phase_lag_deg(reference, shifted)


@pytest.mark.parametrize("lead, shifted, lag", [(15.0, -24.0, 39.0), (-5.0, 10.0, -15.0)])
def test_ring_phasors_add_one_run_at_phase_code_3(ctx, monkeypatch, lead, shifted, lag):
    print(f"six runs at phase code 0 and one at 4.0 GHz, code 15, phase code 3: {lag} deg of lag")
    calls = []

    def point(context, name, band, vctrl, code, phase=0):
        calls.append((name, code, phase))
        assert (band, vctrl) == LOCKS[name][:2]
        suffix = f"_phase{phase}" if phase else ""
        degrees = {0: lead, 3: shifted}[phase] if (name, code) == ("4p0", 15) else 0.0
        return {f"sensitivity_pct_{name}_code{code}{suffix}": 1.0, f"sensitivity_deg_{name}_code{code}{suffix}": degrees}

    def bias(context, band, vctrl):
        calls.append(("bias", band, vctrl))
        return {"vco_bias_bandwidth_ghz": 7.5}, {}, None

    monkeypatch.setattr(spine, "lock_points", lambda context: LOCKS)
    monkeypatch.setattr(sensitivity, "phasor_point", point)
    monkeypatch.setattr(spine.bias_noise, "measure_bias", bias)
    figures = spine.ring_phasors(ctx)
    assert ("bias", *LOCKS["4p0"][:2]) in calls
    calls.remove(("bias", *LOCKS["4p0"][:2]))
    assert sorted(calls) == sorted([(name, code, 0) for name in LOCKS for code in (0, 15)] + [("4p0", 15, 3)])
    assert figures["vco_bias_bandwidth_ghz"] == 7.5
    assert figures["phase_range_deg"] == pytest.approx(lag, abs=1e-9)
    assert figures["band_4p0"] == 3 and figures["vctrl_lock_4p0"] == 0.35 and figures["k_per_v_4p0"] == 4.4


def test_ring_phasors_without_the_phase_run_fail(ctx, monkeypatch):
    print("a phase code 3 run that gave no angle must fail, not print a range")

    def point(context, name, band, vctrl, code, phase=0):
        if phase:
            return {}
        return {f"sensitivity_deg_{name}_code{code}": 10.0}

    monkeypatch.setattr(spine, "lock_points", lambda context: LOCKS)
    monkeypatch.setattr(sensitivity, "phasor_point", point)
    with pytest.raises(SimulationError):
        spine.ring_phasors(ctx)
