"""Readers of the logic bench's logs"""

from pathlib import Path

import pytest

from logic.results import LogicBenchError, bench_results, reset_table, reset_unknowns, synthesis_faults

CASES = Path(__file__).resolve().parent / "cases"

BENCH = """plant: ref 250 MHz
case cold_start_n12: running
case cold_start_n12: pass (6 checks) (lock after 3.30 us)
case reference_lost_in_count: running
  check failed in reference_lost_in_count: loss not declared
  check failed in reference_lost_in_count: output not parked
case reference_lost_in_count: FAIL (2 of 8 checks)
case bad_register_writes: running
case bad_register_writes: pass (30 checks)
summary: cases = 3, checks = 44, failures = 2
"""

RESET = """reset asserted at 4000 ps
unknown output lock_o at 5000 ps
unknown output band_o at 5100 ps
reset test: 2 outputs unknown after reset (sequencer state 4)
table test: 3 of 936 table reads not zero after reset
"""

CLEAN_STATISTICS = """12. Printing statistics.

=== pll_ctrl ===
      256   97.044   DFFASRHQNx1_ASAP7_75t_R
      315   13.778   INVx1_ASAP7_75t_R

   Chip area for module '\\pll_ctrl': 229.678740
"""


def test_bench_known_answer():
    print("reading a bench log with one failed case of two checks")
    found = bench_results(BENCH)
    assert found == {"cases": 3, "checks": 44, "failures": 2, "failed": ["reference_lost_in_count"], "misses": [],
                     "mended": []}


def test_bench_listed_miss():
    print("the failed case listed as a miss: its 2 failures are set apart")
    found = bench_results(BENCH, {"reference_lost_in_count": "known"})
    assert found["failures"] == 0 and found["failed"] == [] and found["misses"] == ["reference_lost_in_count"]


def test_bench_listed_miss_among_failures():
    print("one listed miss of 2 failures and one unlisted case of 3")
    text = BENCH.replace("pass (30 checks)", "FAIL (3 of 30 checks)").replace("failures = 2", "failures = 5")
    found = bench_results(text, {"reference_lost_in_count": "known"})
    assert found["failures"] == 3 and found["failed"] == ["bad_register_writes"]
    found = bench_results(text, {"bad_register_writes": "known"})
    assert found["failures"] == 2 and found["failed"] == ["reference_lost_in_count"]


def test_bench_listed_miss_that_passes_fails():
    print("a listed case that passes counts as one failure")
    found = bench_results(BENCH, {"cold_start_n12": "known"})
    assert found["failures"] == 3 and found["failed"] == ["reference_lost_in_count", "cold_start_n12"]
    assert found["mended"] == ["cold_start_n12"]


def test_bench_listed_miss_that_never_ran():
    with pytest.raises(LogicBenchError):
        bench_results(BENCH, {"calibration_uneven_peak": "known"})


def test_bench_passing_log():
    text = BENCH.replace("FAIL (2 of 8 checks)", "pass (8 checks)").replace("failures = 2", "failures = 0")
    assert bench_results(text)["failures"] == 0


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("summary: cases = 3, checks = 44, failures = 2\n", ""),
    lambda text: text.replace("failures = 2", "failures = 1"),
    lambda text: text.replace("cases = 3", "cases = 4"),
    lambda text: text.replace("case bad_register_writes: pass (30 checks)\n", ""),
    lambda text: text.replace("FAIL (2 of 8 checks)", "FAIL"),
    lambda text: text.replace("case cold_start_n12: pass", "case cold start: pass"),
    lambda text: text + "summary: cases = 3, checks = 44, failures = 2\n",
    lambda text: "",
])
def test_bench_garbled(garble):
    with pytest.raises(LogicBenchError):
        bench_results(garble(BENCH))


def test_bench_without_checks():
    with pytest.raises(LogicBenchError):
        bench_results("summary: cases = 0, checks = 0, failures = 0\n")


def test_reset_known_answer():
    assert reset_unknowns(RESET) == 2
    clean = "reset test: 0 outputs unknown after reset (sequencer state 4)\n"
    assert reset_unknowns(clean) == 0


@pytest.mark.parametrize("text", [
    RESET.replace("reset test: 2", "reset test: 1"),
    RESET.splitlines()[0],
    "",
    None,
])
def test_reset_garbled(text):
    with pytest.raises(LogicBenchError):
        reset_unknowns(text)


def test_reset_table_known_answer():
    print("reading 3 table reads of 936 that were not zero after reset")
    assert reset_table(RESET) == 3
    assert reset_table(RESET.replace("3 of 936", "0 of 936")) == 0


@pytest.mark.parametrize("text", [
    RESET.replace("table test: 3 of 936 table reads not zero after reset\n", ""),
    RESET.replace("3 of 936", "0 of 0"),
    RESET.replace("3 of 936", "937 of 936"),
    RESET + "table test: 0 of 936 table reads not zero after reset\n",
    RESET.replace("3 of 936", "three of 936"),
    "",
    None,
])
def test_reset_table_garbled(text):
    with pytest.raises(LogicBenchError):
        reset_table(text)


def test_synthesis_latch_and_drivers():
    print("reading a Yosys log of a module with one latch and two multiply driven nets")
    found = synthesis_faults((CASES / "logic_yosys_latch.log").read_text())
    assert found == {"latches": 1, "multiple_drivers": 2}


def test_synthesis_clean():
    assert synthesis_faults(CLEAN_STATISTICS) == {"latches": 0, "multiple_drivers": 0}


def test_synthesis_counts_every_latch():
    text = CLEAN_STATISTICS.replace("      315   13.778   INVx1", "        3    0.657   DLLx1_ASAP7_75t_R\n"
                                    "      315   13.778   INVx1")
    assert synthesis_faults(text)["latches"] == 3


@pytest.mark.parametrize("text", [
    "",
    "read_slang failed\n",
    CLEAN_STATISTICS.replace("_ASAP7_75t_R", ""),
])
def test_synthesis_garbled(text):
    with pytest.raises(LogicBenchError):
        synthesis_faults(text)
