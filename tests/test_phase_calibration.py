"""Phase code in the calibration model"""

import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from nowdroop import calibration, noise, sens_cal  # noqa: E402
from nowdroop.plant import BOLTZMANN, Exponential, ModelError, Plant, passives  # noqa: E402
from test_calibration import NAMES, linear  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "phase_filter.sp"
STEPS = (133.3, 266.7)


def held(r_ohm=1000.0, c1_f=140e-12, c2_f=1.0, cu_f=0.36e-12, cf_f=2e-12):
    """A phase filter whose vctrl is held by a huge C2, so each unit sees Cu to ground"""
    return calibration.PhaseFilter(r_ohm, c1_f, c2_f, cu_f, 15, cf_f, STEPS)


def flat():
    """A phase filter with a flat coupling: no filter resistor, no shunt at vctrl"""
    return calibration.PhaseFilter(1e15, 1.0, 1e-30, 0.36e-12, 15, 2e-12, STEPS)


def with_phase3(values, magnitude=1.0, degrees=0.0, bias_ghz=1e6):
    # vco_bias's pole far above the droop frequencies unless a test sets it
    return values | {"sensitivity_pct_4p0_code15_phase3": magnitude, "sensitivity_deg_4p0_code15_phase3": degrees,
                     "vco_bias_bandwidth_ghz": bias_ghz}


def degrees_of(value):
    return math.degrees(cmath.phase(value))


# phase filter

def test_phase_code_bits_select_the_steps():
    local = held()
    assert [local.resistance(phase) for phase in range(4)] == [0, 133.3, 266.7, 400.0]
    for phase in (4, -1, 1.5):
        with pytest.raises(ModelError):
            local.resistance(phase)


def test_lag_with_vctrl_held_is_a_first_order_low_pass():
    local = held()
    omega = 2 * math.pi * 150e6
    assert local.lag(150e6, 0) == 1
    for phase, resistance in ((1, 133.3), (2, 266.7), (3, 400.0)):
        expected = math.degrees(math.atan(omega * resistance * 2.36e-12))
        found = -degrees_of(local.lag(150e6, phase))
        print(f"phase {phase}: lag {found:.2f} deg against {expected:.2f}")
        assert found == pytest.approx(expected, abs=0.01)
        assert abs(local.lag(150e6, phase)) == pytest.approx(math.cos(math.radians(expected)), rel=1e-4)


def test_coupling_is_the_high_pass_of_r_and_the_units():
    local = calibration.PhaseFilter(1000.0, 1.0, 0.0, 0.36e-12, 15, 2e-12, STEPS)
    corner = 1 / (2 * math.pi * 1000.0 * 15 * 0.36e-12)
    value = local.coupling(corner)
    print(f"corner {corner / 1e6:.1f} MHz: {abs(value):.4f} at {degrees_of(value):+.2f} deg")
    assert abs(value) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert degrees_of(value) == pytest.approx(45.0, abs=1e-4)
    assert degrees_of(local.coupling(2 * corner)) == pytest.approx(math.degrees(math.atan(0.5)), abs=1e-4)


def test_netlist_filter_lags_by_the_sized_amounts():
    lags = {}
    for corner, scale in (("tt", 1.0), ("ss", 1.2), ("ff", 0.8)):
        local = calibration.PhaseFilter.from_netlist(CASE, scale, scale)
        assert local.units == 15 and local.resistance(3) == pytest.approx(400.0 * scale)
        lags[corner] = -degrees_of(local.lag(150e6, 3))
        print(f"{corner}: phase 3 lags by {lags[corner]:.1f} deg, coupling leads by "
              f"{degrees_of(local.coupling(150e6)):.1f} deg")
    assert 25 < lags["ff"] < lags["tt"] < lags["ss"] < 55
    local = calibration.PhaseFilter.from_netlist(CASE, 1.0, 1.0)
    assert degrees_of(local.coupling(150e6)) == pytest.approx(10.7, abs=0.3)
    assert degrees_of(local.coupling(100e6)) > degrees_of(local.coupling(150e6)) > degrees_of(local.coupling(300e6))


@pytest.mark.parametrize("device, line", [("Rphase1", None), ("Rphase1", "Rphase1 vdd middle {266.7*cap_scale}"),
                                          ("Rphase0", "Rphase0 middle local {13x3*res_scale}"), ("Cf", None)])
def test_missing_or_garbled_phase_devices_fail(tmp_path, device, line):
    print(f"{device} replaced by {line!r}")
    lines = CASE.read_text().splitlines()
    found = [index for index, text in enumerate(lines) if text.startswith(device + " ")]
    assert len(found) == 1
    if line is None:
        del lines[found[0]]
    else:
        lines[found[0]] = line
    broken = tmp_path / "broken.sp"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        calibration.PhaseFilter.from_netlist(broken, 1.0, 1.0)


# S(k, p)

def test_only_the_coupled_part_is_filtered():
    values = with_phase3(linear(degrees=(5.0, 17.0), low=0.3, high=2.9))
    replica = calibration.Replica(values, held())
    low = 0.3 * cmath.exp(1j * math.radians(5.0))
    high = 2.9 * cmath.exp(1j * math.radians(17.0))
    for phase in range(4):
        lag = held().lag(150e6, phase)
        assert replica.ring("4p0", 0, phase) == pytest.approx(low)
        assert replica.ring("4p0", 15, phase) == pytest.approx(low + (high - low) * lag)
        assert replica.ring("4p0", 6, phase) == pytest.approx(low + 0.4 * (high - low) * lag)
    assert replica.ring("4p0", 15) == pytest.approx(high)


def test_missing_or_garbled_phase3_figure_fails():
    values = with_phase3(linear())
    calibration.Replica(values, held())
    calibration.Replica(linear())
    for name, value in (("sensitivity_pct_4p0_code15_phase3", None), ("sensitivity_deg_4p0_code15_phase3", None),
                        ("sensitivity_pct_4p0_code15_phase3", "2.3 %"), ("sensitivity_deg_4p0_code15_phase3", math.nan),
                        ("sensitivity_pct_4p0_code15_phase3", -1.0), ("vco_bias_bandwidth_ghz", None),
                        ("vco_bias_bandwidth_ghz", 0.0)):
        broken = dict(values)
        if value is None:
            del broken[name]
        else:
            broken[name] = value
        with pytest.raises(ModelError):
            calibration.Replica(broken, held())
    with pytest.raises(ModelError):
        calibration.Replica(values).ring("4p0", 15, 3)
    with pytest.raises(ModelError):
        calibration.Replica(values).at_droop(100e6)


def test_the_coupled_part_follows_the_pole_of_vco_bias_away_from_150_mhz():
    values = linear(degrees=(5.0, 17.0), low=0.3, high=2.9)
    far = calibration.Replica(with_phase3(values), flat())
    near = calibration.Replica(with_phase3(values, bias_ghz=2.0), flat())
    assert near.response(0) == 1.0
    for droop_hz in (100e6, 300e6):
        ratio = near.at_droop(droop_hz).response(0) / far.at_droop(droop_hz).response(0)
        expected = (1 + 1j * 0.075) / (1 + 1j * droop_hz / 2e9)
        print(f"{droop_hz / 1e6:.0f} MHz: pole at 2 GHz turns the coupled part by {degrees_of(ratio):+.2f} deg")
        assert ratio == pytest.approx(expected, rel=1e-6)
    assert degrees_of(near.at_droop(300e6).response(0) / far.at_droop(300e6).response(0)) < -4.0
    assert degrees_of(near.at_droop(100e6).response(0) / far.at_droop(100e6).response(0)) > 1.4


DROOP_LINE = re.compile(r"^# (?P<label>\S+): estimate .* to (?P<mhz>\d+) MHz through two factors, the filter's "
                        r"high-pass \(its resistor with the 15 units\) (?P<high_pass>[\d.]+ at [-+][\d.]+) deg and "
                        r"vco_bias's pole at (?P<pole_ghz>[\d.]+) GHz (?P<bias_pole>[\d.]+ at [-+][\d.]+) deg, "
                        r"product (?P<product>[\d.]+ at [-+][\d.]+) deg; "
                        r"each phase code adds its local node's lag at \d+ MHz, (?P<lags>[-\d., ]+) deg", re.M)


def printed(text):
    """The printed phasor "0.9775 at +5.10" as a complex number"""
    magnitude, degrees = text.split(" at ")
    return float(magnitude) * cmath.exp(1j * math.radians(float(degrees)))


def droop_line(replica, label, capsys):
    factors = calibration.droop_log(replica, label)
    log = capsys.readouterr().out
    print(log)
    found = DROOP_LINE.search(log)
    assert found, "the droop line does not read"
    return found, factors


def known_corner_filter(corner_hz=150e6):
    """R with the 15 units' Cu high-passes vctrl at corner_hz; C1 huge and no C2"""
    resistance = 1 / (2 * math.pi * corner_hz * 15 * 0.36e-12)
    return calibration.PhaseFilter(resistance, 1.0, 0.0, 0.36e-12, 15, 2e-12, STEPS)


@pytest.mark.parametrize("droop_hz", [100e6, 300e6])
def test_droop_log_factors_multiply_to_the_printed_product(capsys, droop_hz):
    values = with_phase3(linear(degrees=(5.0, 17.0), low=0.3, high=2.9), bias_ghz=1.0)
    local = calibration.PhaseFilter.from_netlist(CASE, 1.0, 1.0)
    replica = calibration.Replica(values, local).at_droop(droop_hz)
    found, factors = droop_line(replica, "4p0_droop", capsys)
    assert found["label"] == "4p0_droop" and int(found["mhz"]) == round(droop_hz / 1e6)
    assert float(found["pole_ghz"]) == pytest.approx(1.0)
    high_pass, pole, product = (printed(found[name]) for name in ("high_pass", "bias_pole", "product"))
    assert abs(high_pass * pole - product) < 2e-4
    assert abs(product - replica.response(0)) < 2e-4
    assert factors["product"] == replica.response(0)

    # the pole at 1 GHz turns the product by more than the printed rounding
    assert abs(degrees_of(pole)) > 2.5 and abs(degrees_of(product) - degrees_of(high_pass)) > 2.5

    # each phase code adds its lag on top of the product
    lags = [float(word) for word in found["lags"].split(", ")]
    assert lags[0] == 0.0 and len(lags) == 4
    for phase in (1, 3):
        turn = -degrees_of(replica.response(phase) / replica.response(0))
        assert turn == pytest.approx(lags[phase], abs=0.06)


@pytest.mark.parametrize("droop_hz, magnitude, degrees", [(100e6, 0.7845, 11.31), (300e6, 1.2649, -18.43)])
def test_droop_log_gives_the_known_high_pass(capsys, droop_hz, magnitude, degrees):
    # A first-order high-pass with its corner at 150 MHz is 0.7071 at +45 deg there, 0.5547 at +56.31
    # at 100 MHz and 0.8944 at +26.57 at 300 MHz; the log gives each over the 150 MHz one.
    values = with_phase3(linear(degrees=(5.0, 17.0), low=0.3, high=2.9), bias_ghz=1.0)
    replica = calibration.Replica(values, known_corner_filter()).at_droop(droop_hz)
    found, _ = droop_line(replica, "known", capsys)
    high_pass = printed(found["high_pass"])
    assert abs(high_pass) == pytest.approx(magnitude, abs=2e-4)
    assert degrees_of(high_pass) == pytest.approx(degrees, abs=0.011)

    # a single pole at 1 GHz, over its value at 150 MHz
    pole = printed(found["bias_pole"])
    ratio = droop_hz / 1e9
    assert abs(pole) == pytest.approx(math.sqrt((1 + 0.15 ** 2) / (1 + ratio ** 2)), abs=2e-4)
    assert degrees_of(pole) == pytest.approx(math.degrees(math.atan(0.15) - math.atan(ratio)), abs=0.011)


def test_droop_log_needs_the_filter():
    replica = calibration.Replica(with_phase3(linear()))
    with pytest.raises(ModelError):
        replica.droop_factors()


def test_phase_check_gives_the_distance_from_the_transistor_run():
    values = linear(degrees=(0.0, 17.0), low=0.2, high=2.9)
    computed = calibration.Replica(with_phase3(values), held()).ring("4p0", 15, 3)
    for scale, turn, magnitude, degrees in ((1.0, 0.0, 0.0, 0.0), (1.1, 0.0, -100 / 11, 0.0),
                                            (1.0, -3.0, 0.0, 3.0), (0.8, 4.0, 25.0, -4.0)):
        figures = with_phase3(values, scale * abs(computed), degrees_of(computed) + turn)
        found = calibration.phase_check(calibration.Replica(figures, held()))
        print(f"transistor run {scale:.1f} times, {turn:+.1f} deg: distance {found[0]:+.3f}%, {found[1]:+.3f} deg")
        assert found == pytest.approx((magnitude, degrees), abs=1e-6)


# the travel model

def best_lead(spine_ps, spine_sensitivity, droop_hz, step=2):
    """The lead of S(15) (deg) that gives the highest fmax, S(15) as large as the path's sensitivity"""
    found = []
    for degrees in range(-20, 62, step):
        values = with_phase3(linear(1.7, spine_ps=spine_ps, degrees=(0.0, degrees), low=1.7, high=1.7))
        for suffix, supply in (("v095", 0.95), ("v100", 1.00), ("v105", 1.05)):
            values[f"spine_delay_ps_{suffix}"] = spine_ps * (1 - spine_sensitivity * (supply - 1))
        replica = calibration.Replica(values, flat()).at_droop(droop_hz)
        found.append((calibration.fmax(replica, replica.core_path(200.0), "4p0", 15), degrees))
    return max(found)[1]


def test_quiet_clock_path_needs_a_lead_of_its_transit():
    # A clock path of 1 ns with no supply noise at 80 MHz: the period must lead the supply by the
    # path's transit, 0.16 pi by hand and 0.17 pi in the numerical model (Circuit Modeling and Design
    # Techniques for Efficient Power Delivery under Resonant Supply Noise, section 6.2, Table 4, clock tree 4).
    lead = best_lead(1000.0, 0.0, 80e6)
    print(f"best lead {lead} deg against {math.degrees(0.16 * math.pi):.1f} deg")
    assert abs(lead - 28.8) <= 3


@pytest.mark.parametrize("droop_hz", [40e6, 120e6, 300e6])
def test_clock_path_as_sensitive_as_the_data_needs_no_lead(droop_hz):
    # Clock trees 5 to 7 of the same table: no phase shift at 40, 120 and 300 MHz.
    lead = best_lead(1000.0, 1.7, droop_hz)
    print(f"{droop_hz / 1e6:.0f} MHz: best lead {lead} deg")
    assert abs(lead) <= 2


# a plant whose best pair is known

def known_plant():
    """S(0) is zero and S(15) leads by the spine's 75 ps transit plus phase code 2's lag, so the
    pair (2, 10) matches the path's 1.7 %/% in magnitude and phase"""
    local = calibration.PhaseFilter.from_netlist(CASE, 1.0, 1.0)
    lag = local.lag(150e6, 2)
    top = local.lag(150e6, 3)
    transit = math.degrees(2 * math.pi * 150e6 * 75e-12)
    magnitude = 1.7 * 15 / 10 / abs(lag)
    lead = transit - degrees_of(lag)
    values = linear(1.7, spine_ps=75.0, degrees=(0.0, lead), low=0.0, high=magnitude)
    return with_phase3(values, magnitude * abs(top), lead + degrees_of(top)), local


def test_sweep_finds_the_known_pair():
    values, local = known_plant()
    replica = calibration.Replica(values, local)
    swept = calibration.pair_sweep(replica, 4.0e9, "4p0")
    found = swept["fmax_hz"]
    print("fmax at code 10 by phase code (GHz):", np.round(found[:, 10] / 1e9, 4).tolist())
    assert swept["best"] == (2, 10)
    assert found.shape == (4, 16) and found[0, 0] == pytest.approx(4.0e9, rel=1e-5)
    assert found[2, 10] > max(found[1, 10], found[3, 10], found[2, 9], found[2, 11])
    assert found[2, 10] > found[0].max()


def test_ideal_gain_has_the_known_value():
    replica = calibration.Replica(linear(1.7))
    path = replica.core_path(200.0)

    # every delay falls 1.7 %/% with the supply, so the worst is at 0.95 of it
    assert replica.ideal_gain(path) == pytest.approx(1.7 * 0.05, rel=1e-9)
    assert replica.ideal_gain(path, noise=0.1) == pytest.approx(1.7 * 0.1, rel=1e-9)


def test_window_pairs_favour_the_known_pair():
    values, local = known_plant()
    replica = calibration.Replica(values, local)
    table = calibration.pair_table(replica, 4.0e9, calibration.first_tap(replica, 4.0e9, "4p0"), "4p0")
    assert table.shape == (4, 16, 64)
    edges = np.where(table.any(axis=2), np.argmax(table, axis=2), 64)
    print("first erring trim at code 10 by phase code:", edges[:, 10].tolist())
    assert edges[2, 10] > max(edges[1, 10], edges[3, 10], edges[0, 10])


# the phase resistors' noise

def resistor_plant(temp_c=105.0):
    values = passives(CASE, 1.2, 1.2)
    return Plant(Exponential(4e9, 0.35, 3.9), 16, 37.5e-6, 37.5e-6, **values, temp_c=temp_c)


def test_resistor_noise_density_at_one_offset():
    plant = resistor_plant()
    hz = 30e6
    band = (hz, hz * (1 + 1e-6))
    omega = 2 * math.pi * hz
    resistance, cf = 480.0, 2.4e-12
    kelvin = 105 + 273.15

    # 4kT Rp in series, through Rp and Cf + Cu, as a current through Cu
    corner = omega * resistance * (cf + plant.cu_f)
    current = 4 * BOLTZMANN * kelvin * resistance * (omega * plant.cu_f) ** 2 / (1 + corner ** 2)
    expected = math.sqrt(15 * current * noise.transfers(plant, [hz])["pump"][0] * hz * 1e-6) / (2 * math.pi * 4e9)
    found = noise.phase_resistors(plant, resistance, cf, 15, band)
    print(f"{found:.4g} s against {expected:.4g} s")
    assert found == pytest.approx(expected, rel=1e-4)


def test_resistor_noise_scales_with_units_and_vanishes_when_bypassed():
    plant = resistor_plant()
    whole = noise.phase_resistors(plant, 480.0, 2.4e-12, 15)
    print(f"15 units at 480 ohm: {whole * 1e12:.3f} ps")
    assert 0.05e-12 < whole < 0.5e-12
    assert noise.phase_resistors(plant, 480.0, 2.4e-12, 5) == pytest.approx(whole / math.sqrt(3), rel=1e-9)
    assert noise.phase_resistors(plant, 0.0, 2.4e-12, 15) == 0
    assert noise.phase_resistors(plant, 480.0, 2.4e-12, 0) == 0
    cold = noise.phase_resistors(resistor_plant(-273.15 + 189.075), 480.0, 2.4e-12, 15)
    assert cold == pytest.approx(whole / math.sqrt(2), rel=1e-9)
    for resistance, cf, units in ((-1.0, 2.4e-12, 15), (480.0, 0.0, 15), (480.0, 2.4e-12, 16), ("x", 2.4e-12, 15)):
        with pytest.raises(ModelError):
            noise.phase_resistors(plant, resistance, cf, units)


# the phase mode in Verilator

@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sens_cal_phase")
    return sens_cal.build(folder), folder


def test_calibrate_ends_on_the_known_pair(harness, tmp_path, capsys):
    executable, _ = harness
    values, local = known_plant()
    result = calibration.calibrate(values, tmp_path, executable, phase_filter=local)
    log = capsys.readouterr().out
    print(log[-3000:])
    print(result)
    assert result["best_phase_4p0"] == 2 and result["best_code_pair_4p0"] == 10
    assert result["calibrated_phase_4p0"] == 2 and result["calibrated_code_pair_4p0"] == 10
    assert result["phase_code_error"] == 0
    assert result["fmax_gain_phase_pct"] > result["fmax_gain_pct"]

    # The calibrated pair follows the path in magnitude and phase. Its share passes 100% by about
    # 1 / sqrt(1 - 0.085^2), because the loop holds the mean frequency of a modulated period.
    assert 100 < result["tracking_share_pct"] < 106
    assert result["phase3_model_distance_pct"] == pytest.approx(0, abs=1e-6)
    assert log.count("phase 3: ") == 5
    for name in NAMES:
        assert f"# {name}: tap " in log
    assert log.count("best pair (phase 2, code 10), calibrated pair (phase 2, code 10), done 1") == 3
    assert "4p0_droop100: tap " in log and "4p0_droop300: tap " in log
    assert [found["label"] for found in DROOP_LINE.finditer(log)] == ["4p0_droop100", "4p0_droop300"]

    # the plot of the 64 pairs still reads the spine bench's log, at 4.0 GHz and under each droop
    from plot_phase_pairs import read_pairs
    for point in ("4p0", "4p0_droop100", "4p0_droop300"):
        fmax, pairs = read_pairs(log, point)
        assert fmax.shape == (4, 16) and pairs["best"] == pairs["calibrated"]
    assert read_pairs(log, "4p0")[1]["calibrated"] == (2, 10)

    # every lock point settles on the same pair, so the warm restart walks no code and calibration keeps it
    # in one round
    assert log.count("ended on (phase 2, code 10), done 1, fail 0, bound 0, moved 0, 0 codes from the stored pair") == 2
    assert "MISSED" not in log and "acquisition is left out" in log
    assert 700 < result["warm_calibration_us"] < 760


# the spine bench's use

def spine_figures():
    return {"band_4p0": 2, "vctrl_lock_4p0": 0.352, "k_per_v_4p0": 4.41}


def test_spine_bench_reads_the_phase_filter_and_prices_each_pair(ctx):
    from pllbench import spine

    ctx.netlist.write_text(CASE.read_text())
    local = spine.phase_filter(ctx)
    assert local.resistance(3) == pytest.approx(400.0)
    found = spine.resistor_jitter(ctx, spine_figures(), local, {"calibrated": (0, 9), "code15_phase3": (3, 15),
                                                                 "code5_phase3": (3, 5)})
    print(found)
    assert found["phase_resistor_jitter_ps_calibrated"] == 0
    assert found["phase_resistor_jitter_ps_code5_phase3"] == pytest.approx(
        found["phase_resistor_jitter_ps_code15_phase3"] / math.sqrt(3), rel=1e-9)
    assert 0.02 < found["phase_resistor_jitter_ps_code15_phase3"] < 0.3


def test_spine_bench_stops_without_the_phase_devices_or_lock_figures(ctx):
    from pllbench import spine

    ctx.netlist.write_text(CASE.read_text().replace("Rphase0 ", "Rspare0 "))
    with pytest.raises(ModelError):
        spine.phase_filter(ctx)
    ctx.netlist.write_text(CASE.read_text())
    local = spine.phase_filter(ctx)
    for missing in spine_figures():
        figures = spine_figures()
        del figures[missing]
        with pytest.raises(ModelError):
            spine.resistor_jitter(ctx, figures, local, {"code15_phase3": (3, 15)})
