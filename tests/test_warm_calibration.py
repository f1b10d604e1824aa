"""Warm restart in the calibration model"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from nowdroop import calibration, sens_cal  # noqa: E402
from nowdroop.controller import constants  # noqa: E402
from nowdroop.plant import ModelError  # noqa: E402
from test_calibration import pair_table, peak_edges  # noqa: E402

STORED = (1, 7)


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sens_cal_warm")
    return sens_cal.build(folder), folder


def crossing():
    return constants()["SlewCycles"] + 1


def round_cycles():
    """One round of the walk that keeps its centre: seven edge searches of six windows each, and seven
    plate crossings (one and two along the code, one back along the phase code, one and two along the ridge)"""
    package = constants()
    return 7 * package["TrimBits"] * (package["CalWindowCycles"] + 5) + 7 * crossing()


# relock

def test_relock_is_the_sequence_without_acquisition():
    package = constants()
    relock = calibration.relock_cycles()
    microseconds = relock / package["RefMhz"]
    print(f"relock {relock} cycles, {microseconds:.3f} us")
    assert relock > package["PrechargeCycles"] + package["LockWindows"] * package["LockWindowCycles"]
    assert 2.2 < microseconds < 2.6


# harness

@pytest.mark.parametrize("earlier", [(1, 5), (2, 9)])
def test_warm_times_have_the_known_values(harness, earlier):
    print(f"stored pair {STORED} two codes from {earlier} and best: two crossings after the relock, then one round")
    executable, folder = harness
    relock = calibration.relock_cycles()
    table = pair_table(peak_edges(STORED[1], STORED[0]))
    result = sens_cal.warm(executable, table, folder, f"known_{earlier[0]}_{earlier[1]}", earlier, STORED, relock)
    print(result)
    assert (result["phase"], result["code"]) == STORED
    assert result["done"] == 1 and result["fail"] == 0 and result["bound"] == 0 and result["moved"] == 0
    restore = result["restored"] - relock - 2 * crossing()
    walk = result["cycles"] - result["restored"] - round_cycles()
    print(f"restore {restore:+d} cycles and walk {walk:+d} cycles from the known values")
    assert 0 <= restore <= 4
    assert 0 <= walk <= 40


def test_warm_restore_waits_for_the_relock(harness):
    print("the same restart with a relock of 100 and of 3100 cycles: the stored pair 3000 cycles later")
    executable, folder = harness
    table = pair_table(peak_edges(STORED[1], STORED[0]))
    short, long = (sens_cal.warm(executable, table, folder, f"relock_{relock}", (1, 5), STORED, relock)
                   for relock in (100, 3100))
    print(short, long)
    assert long["restored"] - short["restored"] == 3000
    assert long["cycles"] - short["cycles"] == 3000


def test_cold_run_is_kept(harness):
    executable, folder = harness
    result = sens_cal.run(executable, pair_table(peak_edges(9, 2)), folder, "cold", phase_mode=True)
    print(result)
    assert (result["phase"], result["code"]) == (2, 9) and "restored" not in result


def test_warm_harness_refuses_bad_arguments(harness, tmp_path):
    executable, folder = harness
    table = pair_table(peak_edges(STORED[1], STORED[0]))
    for earlier, stored, relock in (((4, 5), STORED, 603), ((1, 16), STORED, 603), ((1, 5), (1, -1), 603),
                                    ((1.0, 5), STORED, 603), ((1, 5, 0), STORED, 603), ((1, 5), STORED, -1),
                                    ((1, 5), STORED, 603.0), ((1, 5), STORED, True)):
        print(f"earlier {earlier}, stored {stored}, relock {relock}")
        with pytest.raises(sens_cal.HarnessError):
            sens_cal.warm(executable, table, folder, "refused", earlier, stored, relock)
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.warm(executable, table[0], folder, "flat", (1, 5), STORED, 603)

    path = sens_cal.write_table(table, tmp_path, "direct", True)
    command = [str(executable), str(path), str(sens_cal.write_constants(tmp_path)), "1000000", "1"]
    for arguments in (["1", "5", "1", "7"], ["1", "5", "1", "7", "x"], ["1", "5", "4", "7", "603"],
                      ["1", "5", "1", "7", "2000000"], ["1", "", "1", "7", "603"]):
        print(f"harness arguments {arguments}")
        with pytest.raises(sens_cal.HarnessError):
            sens_cal.run_tool(command + arguments, tmp_path, "direct.log")


def test_warm_output_must_be_whole():
    text = ("code = 7\nphase = 1\ndone = 1\nfail = 0\nbound = 0\nmoved = 0\ncycles = 184124\ncrossings = 10\n"
            "placed = 2503\nrestored = 3106\n")
    assert sens_cal.parse(text, sens_cal.WARM_KEYS)["restored"] == 3106
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.parse(text)
    for key in ("restored", "placed", "cycles"):
        with pytest.raises(sens_cal.HarnessError):
            sens_cal.parse("\n".join(line for line in text.splitlines() if not line.startswith(key)),
                           sens_cal.WARM_KEYS)
    with pytest.raises(sens_cal.HarnessError):
        sens_cal.parse(text.replace("restored = 3106", "restored = 3106 cycles"), sens_cal.WARM_KEYS)


# the figure

@pytest.mark.parametrize("times, label", [({"3p0": 731.5, "4p5": 748.0}, "4p5"), ({"3p0": 748.0, "4p5": 731.5}, "3p0")])
def test_longest_picks_the_worse_case(times, label):
    assert calibration.longest(times) == (label, 748.0)


def test_longest_needs_a_case():
    with pytest.raises(ModelError):
        calibration.longest({})


def fake_run(pair=STORED, settled=True):
    fmax = np.full((4, 16), 4.0e9)
    fmax[STORED] = 4.2e9
    return {"pair": pair, "best": STORED, "settled": settled, "table": np.zeros((4, 16, 64), dtype=bool),
            "fmax_hz": fmax}


def answers(by_earlier):
    """A stand-in harness whose result depends on the earlier pair"""
    def warm(executable, table, folder, name, earlier, stored, relock, limit):
        result = {"code": stored[1], "phase": stored[0], "done": 1, "fail": 0, "bound": 0, "moved": 0,
                  "crossings": 0, "placed": 0, "restored": relock + 2 * crossing()}
        return result | by_earlier[tuple(earlier)]
    return warm


CASES = {"3p0": (1, 5), "4p5": (2, 9)}


@pytest.mark.parametrize("cycles, worst", [((180000, 190000), "4p5"), ((190000, 180000), "3p0")])
def test_warm_figure_is_the_longer_case(monkeypatch, capsys, cycles, worst):
    by_earlier = {CASES["3p0"]: {"cycles": cycles[0]}, CASES["4p5"]: {"cycles": cycles[1]}}
    monkeypatch.setattr(sens_cal, "warm", answers(by_earlier))
    runs = {"4p0": fake_run()} | {name: fake_run(pair) for name, pair in CASES.items()}
    found = calibration.warm_calibration(runs, None, None)
    log = capsys.readouterr().out
    print(log)
    assert found == pytest.approx(190000 / constants()["RefMhz"])
    assert f"4p0 after {worst}, calibration model" in log
    assert "acquisition is left out and is in the block bench's warm_start_us" in log
    assert log.count("0 codes from the stored pair and 0 from the sweep's best pair (phase 1, code 7)") == 2


@pytest.mark.parametrize("answer, reason", [({"code": 9}, "ended 2 codes from the stored pair"),
                                            ({"done": 0, "fail": 1}, "did not end done"),
                                            ({"bound": 1}, "did not end done"),
                                            ({"restored": -1}, "never reached the stored pair")])
def test_warm_case_that_misses_counts_at_the_limit(monkeypatch, capsys, answer, reason):
    by_earlier = {CASES["3p0"]: {"cycles": 180000} | answer, CASES["4p5"]: {"cycles": 185000}}
    monkeypatch.setattr(sens_cal, "warm", answers(by_earlier))
    runs = {"4p0": fake_run()} | {name: fake_run(pair) for name, pair in CASES.items()}
    found = calibration.warm_calibration(runs, None, None)
    log = capsys.readouterr().out
    print(log)
    limit = (calibration.relock_cycles() + sens_cal.CYCLE_LIMIT) / constants()["RefMhz"]
    assert found == pytest.approx(limit)
    assert f"# 4p0 after 3p0: the warm calibration {reason}, MISSED" in log


def test_warm_case_without_a_stored_pair_counts_at_the_limit(monkeypatch, capsys):
    def refuse(*arguments, **options):
        raise AssertionError("the harness ran without a stored pair")
    monkeypatch.setattr(sens_cal, "warm", refuse)
    runs = {"4p0": fake_run(settled=False)} | {name: fake_run(pair) for name, pair in CASES.items()}
    found = calibration.warm_calibration(runs, None, None)
    log = capsys.readouterr().out
    print(log)
    assert found == pytest.approx((calibration.relock_cycles() + sens_cal.CYCLE_LIMIT) / constants()["RefMhz"])
    assert log.count("there is no stored pair to restart from") == 2


def test_warm_calibration_on_the_harness(harness, capsys):
    print("4.0 GHz best at (1, 7), calibrated at (1, 5) and (2, 9) before: both end done on (1, 7)")
    executable, folder = harness
    run = fake_run() | {"table": pair_table(peak_edges(STORED[1], STORED[0]))}
    runs = {"4p0": run} | {name: fake_run(pair) for name, pair in CASES.items()}
    found = calibration.warm_calibration(runs, executable, folder)
    log = capsys.readouterr().out
    print(log)
    expected = (calibration.relock_cycles() + 2 * crossing() + round_cycles()) / constants()["RefMhz"]
    assert expected <= found < expected + 0.2
    assert "MISSED" not in log and log.count("ended on (phase 1, code 7), done 1, fail 0, bound 0, moved 0") == 2
