"""Calibration model and sens_cal in Verilator"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nowdroop import calibration, sens_cal
from nowdroop.plant import ModelError

CASES = Path(__file__).resolve().parent / "cases"
SUFFIXES = {"v095": 0.95, "v100": 1.00, "v105": 1.05}
NAMES = {"3p0": 3.0, "4p0": 4.0, "4p5": 4.5}


def development():
    with open(CASES / "calibration_figures.toml", "rb") as file:
        return tomllib.load(file)


def linear(sensitivity=1.7, stage_ps=8.5, spine_ps=0.0, degrees=(0.0, 0.0), low=0.25, high=2.5):
    """Figures whose delays fall linearly with the supply at sensitivity %/%, the spine's flat"""
    values = {}
    for suffix, supply in SUFFIXES.items():
        scale = 1 - sensitivity * (supply - 1)
        values[f"spine_delay_ps_{suffix}"] = spine_ps
        values[f"clk_q_ps_{suffix}"] = 18.0 * scale
        values[f"setup_ps_{suffix}"] = 6.0 * scale
        for tap in (0, 7, 15):
            for trim in (0, 32, 63):
                values[f"path_ps_tap{tap}_trim{trim}_{suffix}"] = (stage_ps * (12 + 2 * tap) + 0.8 * trim) * scale
    for name, ghz in NAMES.items():
        for code, magnitude, phase in ((0, low, degrees[0]), (15, high, degrees[1])):
            values[f"sensitivity_pct_{name}_code{code}"] = magnitude
            values[f"sensitivity_deg_{name}_code{code}"] = phase
            values[f"sensitivity_ghz_{name}_code{code}"] = ghz
    return values


def gain(swept):
    return swept["fmax_hz"][swept["best"]] / swept["fmax_hz"][0] - 1


@pytest.fixture(scope="session")
def harness(tmp_path_factory):
    """The sens_cal harness, built once; a missing verilator fails here"""
    folder = tmp_path_factory.mktemp("sens_cal")
    return sens_cal.build(folder), folder


# model

@pytest.mark.parametrize("code", [6, 12])
def test_best_code_is_the_one_matching_the_path(code):
    sensitivity = 0.25 + (2.5 - 0.25) * code / 15
    print(f"path sensitivity {sensitivity:.3f} %/%, S(k) equal at code {code}")
    replica = calibration.Replica(linear(sensitivity))
    swept = calibration.sweep(replica, 4.0e9)
    assert swept["best"] == code
    assert swept["fmax_hz"][0] == pytest.approx(4.0e9, rel=1e-5)
    assert swept["fmax_hz"][code] > swept["fmax_hz"][code - 1] and swept["fmax_hz"][code] > swept["fmax_hz"][code + 1]


def test_noise_loss_at_code_0_has_the_known_value_and_doubles():
    print("fmax at code 0 set by the lowest supply, at noise 0.05 and 0.10")
    replica = calibration.Replica(linear(1.7))
    path = replica.core_path(200.0)
    quiet = calibration.fmax(replica, path, "4p0", 0, noise=0.0)
    assert quiet == pytest.approx(1e12 / 224.0, rel=1e-6)
    losses = []
    for noise in (0.05, 0.10):
        a = 0.25 * noise

        # the long period at the supply's lowest point must cover the path there
        expected = quiet * math.sqrt((1 + a) / (1 - a)) / (1 + 1.7 * noise)
        found = calibration.fmax(replica, path, "4p0", 0, noise=noise)
        print(f"noise {noise:.2f}: fmax {found / 1e9:.4f} GHz against {expected / 1e9:.4f}")
        assert found == pytest.approx(expected, rel=1e-3)
        losses.append(1 - found / quiet)
    assert 1.7 < losses[1] / losses[0] < 2.0


def test_spine_lag_changes_the_gain_by_the_phase_of_s():
    print("spine of 75 ps: the lag costs gain with S in phase, and gains where S leads by the lag")
    lag = math.degrees(2 * math.pi * 150e6 * 75e-12)
    for degrees, smaller in ((0.0, True), (lag, False)):
        replica = calibration.Replica(linear(1.7, spine_ps=75.0, degrees=(degrees, degrees)))
        edge = gain(calibration.sweep(replica, 4.0e9))
        launch = gain(calibration.sweep(replica, 4.0e9, ring_at_launch=True))
        print(f"phase {degrees:.2f} deg: gain {100 * edge:.3f}% with the ring at its edge, {100 * launch:.3f}% at launch")
        assert (edge < launch - 1e-4) if smaller else (edge > launch + 1e-4)


def test_window_without_noise_errs_past_the_period():
    replica = calibration.Replica(linear(1.7))
    assert calibration.pattern(4.0e9) == (5, 3, 80)
    assert calibration.pattern(3.0e9) == (5, 3, 60)
    with pytest.raises(ModelError):
        calibration.pattern(4.1e9)
    table = calibration.window_table(replica, 4.0e9, 7, noise=0.0)

    # tap 7 is 221 ps, so 250 ps less 24 ps of flops leaves 5 ps, six trim steps
    assert table.shape == (16, 64)
    assert not table[:, :7].any() and table[:, 7:].all()
    assert not calibration.window_errs(replica, 4.0e9, 3, 7, 6, noise=0.0)
    assert calibration.window_errs(replica, 4.0e9, 3, 7, 7, noise=0.0)


def test_window_with_noise_favours_the_matching_code():
    replica = calibration.Replica(linear(1.7))
    table = calibration.window_table(replica, 4.0e9, 5)
    edges = np.argmax(table, axis=1)
    print("first erring trim by code:", edges.tolist())
    assert edges[0] < edges[5] < edges[10] and edges[15] < edges[10]


def hand_tables(forming, case):
    """Sixteen window tables, forming case at the taps listed and neither case elsewhere"""
    middle = np.zeros((16, 64), dtype=bool)
    middle[:, 40:] = True
    formed = np.full((16, 64), case == calibration.ALWAYS)
    return [formed if tap in forming else middle for tap in range(16)]


def test_forms_knows_both_cases():
    table = np.zeros((16, 64), dtype=bool)
    assert calibration.forms(table, calibration.NEVER) and not calibration.forms(table, calibration.ALWAYS)
    table[:, :] = True
    assert calibration.forms(table, calibration.ALWAYS) and not calibration.forms(table, calibration.NEVER)
    table[3, :40] = False
    assert not calibration.forms(table, calibration.ALWAYS) and not calibration.forms(table, calibration.NEVER)
    table = np.zeros((16, 64), dtype=bool)
    table[15, 63] = True
    assert not calibration.forms(table, calibration.NEVER)
    with pytest.raises(ModelError):
        calibration.forms(np.zeros(64, dtype=bool), calibration.NEVER)
    with pytest.raises(ModelError):
        calibration.forms(table, "sometimes errs")


@pytest.mark.parametrize("forming", [(4, 11), (11, 4)])
def test_case_table_takes_the_tap_nearest_the_range(forming):
    print(f"both cases formed at taps {forming}: the shortest that always errs, the longest that never errs")
    for case, expected in ((calibration.ALWAYS, 4), (calibration.NEVER, 11)):
        tap, table = calibration.case_table(None, 4.0e9, case, hand_tables(forming, case))
        assert tap == expected and calibration.forms(table, case)
    with pytest.raises(ModelError):
        calibration.case_table(None, 4.0e9, calibration.NEVER, hand_tables((4,), calibration.NEVER)[:15])


@pytest.mark.parametrize("stage, name, case, tap", [(5.0, "4p0", "always errs", 17), (14.0, "4p5", "never errs", -2)])
def test_case_table_goes_past_the_taps(stage, name, case, tap):
    print(f"stages of {stage} ps at {name}: the replica {case} only at tap {tap}")
    replica = calibration.Replica(linear(1.7, stage_ps=stage))
    hz = calibration.POINTS[name]
    tables = [calibration.window_table(replica, hz, index, name) for index in range(16)]
    assert not any(calibration.forms(table, case) for table in tables)
    found, table = calibration.case_table(replica, hz, case, tables, name)
    assert found == tap and calibration.forms(table, case)
    step = 1 if tap > 0 else -1
    assert not calibration.forms(calibration.window_table(replica, hz, tap - step, name), case)


def test_case_table_stops_where_none_forms():
    print("stages of 2 ps: even 6 taps past tap 15 never err at trim 0 at 3.0 GHz")
    replica = calibration.Replica(linear(1.7, stage_ps=2.0))
    tables = [calibration.window_table(replica, 3.0e9, index, "3p0") for index in range(16)]
    assert calibration.case_table(replica, 3.0e9, calibration.ALWAYS, tables, "3p0") == (None, None)


def test_tolerated_is_the_trim_before_the_first_error():
    print("rows erring from trim 31, at trim 0, nowhere, and at trim 10 then passing at 20: edges 30, -1, 63 and 9")
    table = np.zeros((4, 64), dtype=bool)
    table[0, 31:] = True
    table[1, :] = True
    table[3, 10:15] = True
    assert calibration.tolerated(table).tolist() == [30, -1, 63, 9]
    assert calibration.tolerated(np.stack([table, table[::-1]])).tolist() == [[30, -1, 63, 9], [9, 63, -1, 30]]
    for garbled in (np.zeros((4, 0), dtype=bool), np.array(True)):
        with pytest.raises(ModelError):
            calibration.tolerated(garbled)


def test_ranking_tells_a_tie_from_a_replica_ranking():
    tie = calibration.ranking("code 5", "code 6", 18, 18)
    assert tie == ("the replica tolerates 18 trim steps at the calibrated code 5 and 18 at the best code 6, "
                   "so the replica cannot tell them apart at its trim step")
    assert calibration.ranking("code 10", "code 9", 27, 26).endswith("so the replica ranks the calibrated one first")
    assert calibration.ranking("code 9", "code 10", 26, 27).endswith("so the walk did not end on the longer edge of the two")


def test_describe_names_the_stages():
    assert calibration.describe(7) == "tap 7"
    assert calibration.describe(-2) == "the path shortened 2 taps below tap 0 (8 stages)"
    assert calibration.describe(-1) == "the path shortened 1 tap below tap 0 (10 stages)"
    assert calibration.describe(16) == "the path lengthened 1 tap past tap 15 (44 stages)"
    assert calibration.describe(18) == "the path lengthened 3 taps past tap 15 (48 stages)"


def test_missing_and_garbled_figures_raise():
    figures = development()
    calibration.Replica(figures)
    for name, value in (("path_ps_tap7_trim32_v100", None), ("setup_ps_v095", "6 ps"),
                        ("sensitivity_deg_4p5_code15", float("nan")), ("clk_q_ps_v105", -1.0),
                        ("path_ps_tap0_trim0_v100", 0.0), ("sensitivity_ghz_3p0_code0", 0.0)):
        broken = dict(figures)
        if value is None:
            del broken[name]
        else:
            broken[name] = value
        with pytest.raises(ModelError):
            calibration.Replica(broken)
    with pytest.raises(ModelError):
        calibration.Replica(list(figures.items()))


# harness

def edge_table(best, top=40, slope=3):
    """Errors past a longest tolerated trim that falls by slope per code away from best"""
    trims = np.arange(64)
    return np.array([trims > top - slope * abs(code - best) for code in range(16)])


@pytest.mark.parametrize("best", [3, 11])
def test_harness_settles_on_the_known_edge(harness, best):
    executable, folder = harness
    result = sens_cal.run(executable, edge_table(best), folder, f"edge_{best}")
    print(result)
    assert result["code"] == best
    assert result["done"] == 1 and result["fail"] == 0 and result["moved"] == 0


@pytest.mark.parametrize("best, slope, code", [(0, 3, 0), (-3, 3, 0), (15, 2, 15), (18, 2, 15)])
def test_harness_keeps_an_end_code(harness, best, slope, code):
    print(f"edge falling {slope} trims a code from code {best}: sens_cal must end done at code {code}")
    executable, folder = harness
    result = sens_cal.run(executable, edge_table(best, slope=slope), folder, f"end_{best}")
    print(result)
    assert result["code"] == code
    assert result["done"] == 1 and result["fail"] == 0 and result["moved"] == 0


@pytest.mark.parametrize("erring, best, slope, code", [(15, 18, 2, 14), (0, 5, 3, 5)])
def test_harness_passes_over_a_code_that_errs_at_trim_0(harness, erring, best, slope, code):
    print(f"code {erring} errs at every trim, best {best}: sens_cal must end done at code {code}")
    executable, folder = harness
    table = edge_table(best, slope=slope)
    table[erring, :] = True
    result = sens_cal.run(executable, table, folder, f"erring_{erring}")
    print(result)
    assert result["code"] == code
    assert result["done"] == 1 and result["fail"] == 0


def test_harness_fails_where_both_codes_of_a_round_err_at_trim_0(harness):
    print("codes 0 and 1 err at every trim, codes above pass: the first round fails")
    executable, folder = harness
    table = edge_table(5)
    table[:2, :] = True
    result = sens_cal.run(executable, table, folder, "both_err")
    print(result)
    assert result["fail"] == 1 and result["done"] == 0


@pytest.mark.parametrize("name, errs", [("always", True), ("never", False)])
def test_harness_raises_cal_fail(harness, name, errs):
    executable, folder = harness
    result = sens_cal.run(executable, np.full((16, 64), errs), folder, name)
    print(result)
    assert result["fail"] == 1 and result["done"] == 0


def test_harness_rejects_bad_tables_and_output(harness, tmp_path):
    executable, folder = harness
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.run(executable, np.zeros((15, 64)), folder, "short")
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.run(tmp_path / "missing", np.zeros((16, 64)), tmp_path, "missing")
    table = tmp_path / "garbled.table"
    table.write_text("2" * 64 + "\n" + ("0" * 64 + "\n") * 15)
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.run_tool([str(executable), str(table), str(folder / "controller_constants.txt"), "1000", "0"],
                          tmp_path, "garbled.log")
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.parse("code = 3\ndone = 1\nfail = 0\nmoved = 0\ncycles = 10\n")
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.parse("code = 3\ndone = yes\nfail = 0\nmoved = 0\ncycles = 10\ncrossings = 2\n")


# harness in the phase mode

def pair_table(edges):
    """[phase][code][trim] errors past each pair's longest tolerated trim (-1: errs at every trim)"""
    trims = np.arange(64)
    return np.array([[trims > edge for edge in row] for row in edges])


def peak_edges(best_code, best_phase, top=40, code_slope=2, phase_slope=2):
    return [[top - code_slope * abs(code - best_code) - phase_slope * abs(phase - best_phase) for code in range(16)]
            for phase in range(4)]


def test_harness_phase_mode_refuses_a_table_of_the_other_shape(harness):
    executable, folder = harness
    print("a [code][trim] table in the phase mode and a [phase][code][trim] table without it must be refused")
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.run(executable, np.zeros((16, 64)), folder, "flat_in_phase_mode", phase_mode=True)
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.run(executable, np.zeros((4, 16, 64)), folder, "pairs_without_phase_mode")
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.run(executable, np.zeros((3, 16, 64)), folder, "three_phases", phase_mode=True)


def test_harness_refuses_a_bad_phase_mode_argument(harness, tmp_path):
    executable, folder = harness
    table = tmp_path / "flat.table"
    table.write_text(("0" * 64 + "\n") * 16)
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.run_tool([str(executable), str(table), str(folder / "controller_constants.txt"), "1000", "2"],
                          tmp_path, "bad_mode.log")
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.run_tool([str(executable), str(table), str(folder / "controller_constants.txt"), "1000"],
                          tmp_path, "no_mode.log")


@pytest.mark.parametrize("best_code, best_phase", [(5, 0), (5, 3), (0, 2), (15, 1), (9, 3)])
def test_harness_phase_mode_ends_on_the_best_pair(harness, best_code, best_phase):
    print(f"peak at code {best_code} and phase {best_phase}: the walk must end done there, inside its bound")
    executable, folder = harness
    table = pair_table(peak_edges(best_code, best_phase))
    result = sens_cal.run(executable, table, folder, f"pair_{best_code}_{best_phase}", phase_mode=True)
    print(result)
    assert (result["code"], result["phase"]) == (best_code, best_phase)
    assert result["done"] == 1 and result["fail"] == 0 and result["bound"] == 0 and result["moved"] == 0


def test_harness_phase_mode_off_stays_at_phase_0(harness):
    executable, folder = harness
    result = sens_cal.run(executable, edge_table(7), folder, "phase_off_7")
    print(result)
    assert result["phase"] == 0 and result["bound"] == 0 and result["code"] == 7


def uneven_peak():
    """Tolerated trims that fall faster below the best code 5 than above it"""
    edges = [40 - 3 * abs(code - 5) for code in range(16)]
    edges[3], edges[4], edges[6], edges[7] = 34, 37, 39, 36
    return edges


def test_harness_uneven_peak(harness):
    print("peak at code 5 with codes 4 and 6 at 37 and 39: the k walk steps to 6 and back, and both walks end on 5")
    executable, folder = harness
    edges = uneven_peak()
    alone = sens_cal.run(executable, pair_table([edges])[0], folder, "uneven_alone")
    print(alone)
    assert alone["code"] == 5 and alone["done"] == 1 and alone["fail"] == 0
    table = pair_table([edges] + [[edge - 5 for edge in edges]] * 3)
    walked = sens_cal.run(executable, table, folder, "uneven_walked", phase_mode=True)
    print(walked)
    assert (walked["code"], walked["phase"]) == (5, 0)
    assert walked["done"] == 1 and walked["fail"] == 0 and walked["bound"] == 0


# edges of the spine bench's calibration model from the CI figures: ss at 4.0 GHz, ff at 4.0 and 4.5 GHz
TIE_EVEN = [[15, 17, 19, 22, 24, 26, 28, 30, 31, 31, 30, 28, 26, 24, 21, 19],
            [15, 17, 19, 21, 23, 25, 26, 28, 30, 30, 30, 29, 28, 26, 24, 23],
            [15, 16, 18, 19, 20, 21, 22, 23, 24, 24, 25, 25, 25, 24, 24, 23],
            [15, 16, 17, 18, 18, 19, 20, 20, 21, 21, 22, 22, 22, 22, 22, 21]]
TIE_FASTER_ABOVE = [3, 6, 9, 11, 13, 14, 14, 11, 8, 5, 2, -1, -1, -1, -1, -1]
TIE_FASTER_BELOW = [7, 9, 12, 14, 16, 18, 18, 17, 15, 13, 10, 7, 4, 2, -1, -1]


@pytest.mark.parametrize("label, edges, code", [("even", TIE_EVEN[0], 8), ("falling faster above", TIE_FASTER_ABOVE, 5),
                                                ("falling faster below", TIE_FASTER_BELOW, 6)])
def test_harness_tie_at_the_trim_step(harness, label, edges, code):
    print(f"two codes tie at the top of a peak {label}: the k walk steps past the first, "
          f"and its reversal ends on {code}")
    executable, folder = harness
    result = sens_cal.run(executable, pair_table([edges])[0], folder, f"tie_{label.replace(' ', '_')}")
    print(result)
    assert result["code"] == code
    assert result["done"] == 1 and result["fail"] == 0 and result["moved"] == 0


def test_harness_phase_mode_keeps_a_tied_centre(harness):
    print("codes 8 and 9 tie at phase 0 and no other pair reaches them: the phase mode ends at (8, 0)")
    executable, folder = harness
    result = sens_cal.run(executable, pair_table(TIE_EVEN), folder, "tie_pairs", phase_mode=True)
    print(result)
    assert (result["code"], result["phase"]) == (8, 0)
    assert result["done"] == 1 and result["fail"] == 0 and result["bound"] == 0


def test_harness_phase_mode_does_not_alternate(harness):
    print("phase 3 with tolerated trims 15, 18, 20, 17 at codes 3 to 6: the walk must end at (5, 3) before its bound")
    executable, folder = harness
    edges = [[12 + phase - abs(code - 4) for code in range(16)] for phase in range(3)]
    edges.append([5] * 16)
    edges[3][3:7] = [15, 18, 20, 17]
    result = sens_cal.run(executable, pair_table(edges), folder, "alternating", phase_mode=True)
    print(result)
    assert (result["code"], result["phase"]) == (5, 3)
    assert result["done"] == 1 and result["bound"] == 0


def test_harness_phase_mode_ends_on_its_bound(harness):
    print("a path that lengthens with every code at phase 1: the walk ends done on its bound of 12 rounds at (11, 1)")
    executable, folder = harness
    edges = [[10 - 3 * code for code in range(16)], [11 + 2 * code for code in range(16)], [5] * 16, [5] * 16]
    result = sens_cal.run(executable, pair_table(edges), folder, "bound", phase_mode=True)
    print(result)
    assert (result["code"], result["phase"]) == (11, 1)
    assert result["done"] == 1 and result["fail"] == 0 and result["bound"] == 1


def ridge_edges():
    """A ridge whose best code rises with the phase code: (5, 1) tolerates 19 trim steps, its axis
    neighbours 16 to 18, and the diagonal neighbour (6, 2) 21, the shape of ff at 4.0 GHz"""
    peaks, codes = [17, 19, 21, 20], [5, 5, 6, 7]
    return [[peak - 3 * abs(code - best) for code in range(16)] for peak, best in zip(peaks, codes)]


def test_harness_phase_mode_follows_a_diagonal_ridge(harness):
    print("ridge with (5, 1) at 19 and (6, 2) at 21: the walk must pass (5, 1) along the ridge and end at (6, 2)")
    executable, folder = harness
    edges = ridge_edges()
    assert edges[1][5] == 19 and edges[2][6] == 21
    assert max(edges[1][4], edges[1][6], edges[0][5], edges[2][5]) == 18
    result = sens_cal.run(executable, pair_table(edges), folder, "ridge", phase_mode=True)
    print(result)
    assert (result["code"], result["phase"]) == (6, 2)
    assert result["done"] == 1 and result["fail"] == 0 and result["bound"] == 0 and result["moved"] == 0


@pytest.mark.parametrize("name, errs", [("always", True), ("never", False)])
def test_harness_phase_mode_raises_cal_fail(harness, name, errs):
    executable, folder = harness
    result = sens_cal.run(executable, np.full((4, 16, 64), errs), folder, f"phase_{name}", phase_mode=True)
    print(result)
    assert result["fail"] == 1 and result["done"] == 0 and result["bound"] == 0


def test_harness_parse_needs_phase_and_bound():
    text = "code = 3\nphase = 1\ndone = 1\nfail = 0\nbound = 0\nmoved = 0\ncycles = 10\ncrossings = 2\n"
    assert sens_cal.parse(text)["phase"] == 1
    for key in ("phase", "bound"):
        with pytest.raises(sens_cal.HarnessError):
            sens_cal.parse("\n".join(line for line in text.splitlines() if not line.startswith(key)))


# calibration run

def test_calibrate_on_the_development_figures(harness, tmp_path):
    executable, _ = harness
    result = calibration.calibrate(development(), tmp_path, executable)
    print(result)
    assert result["code_error"] <= 1
    assert result["cal_fail_missed"] == 0 and result["cal_fail_unformed"] == 0
    assert 5.0 < result["fmax_gain_pct"] < 9.0


@pytest.mark.parametrize("sensitivity, code", [(0.1, 0), (3.0, 15)])
def test_calibrate_settles_on_an_end_code(harness, tmp_path, sensitivity, code):
    print(f"path sensitivity {sensitivity} %/%, outside S(k) from 0.25 to 2.5: best code {code} everywhere")
    executable, _ = harness
    result = calibration.calibrate(linear(sensitivity), tmp_path, executable)
    print(result)
    for name in NAMES:
        assert result[f"best_code_{name}"] == code and result[f"calibrated_code_{name}"] == code
    assert result["code_error"] == 0 and result["cal_fail_missed"] == 0


def test_calibrate_forms_a_case_with_a_shortened_path(harness, tmp_path, capsys):
    print("stages of 12 ps: trim 63 errs at tap 0 at 4.5 GHz, so the never-errs case needs tap -1")
    executable, _ = harness
    result = calibration.calibrate(linear(1.7, stage_ps=12.0), tmp_path, executable)
    log = capsys.readouterr().out
    assert result["cal_fail_shortened"] == 1 and result["cal_fail_lengthened"] == 0
    assert result["cal_fail_missed"] == 0 and result["cal_fail_unformed"] == 0
    assert "4p5: replica never errs at the path shortened 1 tap below tap 0 (10 stages): fail 1" in log


def test_calibrate_counts_a_failed_normal_case_and_unformed_cases(harness, tmp_path, capsys):
    print("stages of 2 ps: no tap errs at trim 0 at every code, even 6 taps past tap 15, "
          "and the edge lies past trim 63")
    executable, _ = harness
    result = calibration.calibrate(linear(1.7, stage_ps=2.0), tmp_path, executable)
    log = capsys.readouterr().out
    assert result["code_error"] == 16
    assert result["cal_fail_unformed"] == 3 and result["cal_fail_missed"] == 3
    assert log.count("counted as a code error of 16") == 3
    assert log.count("so it is not run and counts as missed") == 3
