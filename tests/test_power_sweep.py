"""Tests of the power sweep's measurement"""

import math

import numpy as np
import pytest

import power_sweep
from pllbench.common import SimulationError

SUPPLY = 0.7


def square(frequency, time):
    return np.where((time * frequency) % 1.0 < 0.5, SUPPLY, 0.0)


def test_running_ring_gives_frequency_and_power():
    print("5 GHz with 1 mA and 2 mA drawn: 5 GHz, 0.7 mW and 1.4 mW")
    time = np.linspace(0, 4e-9, 8001)
    found = power_sweep.point_power(time, square(5e9, time), np.full_like(time, -1e-3), np.full_like(time, -2e-3), SUPPLY)
    assert found["frequency"] == pytest.approx(5e9, rel=1e-3)
    assert found["ring"] == pytest.approx(0.7e-3, rel=1e-6)
    assert found["bias"] == pytest.approx(1.4e-3, rel=1e-6)


def test_stopped_ring_averages_the_second_half():
    print("no edges: nan frequency, power over 2 to 4 ns only (3 mA there, 1 mA before)")
    time = np.linspace(0, 4e-9, 4001)
    current = np.where(time < 2e-9, -1e-3, -3e-3)
    found = power_sweep.point_power(time, np.zeros_like(time), current, current, SUPPLY)
    assert math.isnan(found["frequency"])
    assert found["ring"] == pytest.approx(2.1e-3, rel=1e-3)


def test_absurd_supply_current_raises():
    print("an amp-scale supply current means a false operating point and must raise")
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(SimulationError):
        power_sweep.point_power(time, np.zeros_like(time), np.full_like(time, -0.2), np.zeros_like(time), SUPPLY)


def test_largest_in_both_orders():
    print("3 mW and 5 mW in either order: the 5 mW point is picked")
    low, high = {"total": 3e-3, "vctrl": 0.1}, {"total": 5e-3, "vctrl": 0.7}
    assert power_sweep.largest([low, high], "total") is high
    assert power_sweep.largest([high, low], "total") is high


def test_largest_of_garbled_points_raises():
    print("a nan, a missing value or no points at all must raise")
    for records in ([{"total": math.nan}, {"total": 1.0}], [{"vctrl": 0.1}], []):
        with pytest.raises(SimulationError):
            power_sweep.largest(records, "total")
