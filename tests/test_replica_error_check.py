"""Replica error flop check's judgement"""

import math
import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches")]

import replica_error_check as check  # noqa: E402
from pllbench.common import SimulationError  # noqa: E402

VDD = 0.7
GOOD = {"err_slow": 0.0, "err_fast": VDD, "err_held": VDD, "err_cleared": 0.0}


def test_expected_rails_pass():
    assert check.judge(GOOD, VDD) == []


@pytest.mark.parametrize("name", list(GOOD))
def test_each_sample_at_the_wrong_rail_is_named(name):
    found = dict(GOOD, **{name: VDD - GOOD[name]})
    assert check.judge(found, VDD) == [name]


def test_half_swing_is_neither_rail():
    found = dict(GOOD, err_fast=VDD / 2, err_cleared=VDD / 2)
    assert check.judge(found, VDD) == ["err_fast", "err_cleared"]


def test_missing_or_garbled_sample_fails():
    with pytest.raises(SimulationError):
        check.judge({key: value for key, value in GOOD.items() if key != "err_held"}, VDD)
    with pytest.raises(ValueError):
        check.judge(dict(GOOD, err_slow="garbled"), VDD)
    assert check.judge(dict(GOOD, err_fast=math.nan), VDD) == ["err_fast"]
