"""Tests of the tuning plot's grid and record"""

import numpy as np
import pytest

import plot_tuning
from pllbench.common import SimulationError


def record(**changes):
    grid = [0.2, 0.3, 0.4]
    base = {"corner": "tt", "grid_v": grid, "window_v": [0.2, 0.4],
            "bands_ghz": {str(band): [2.0 + band, 2.5 + band, 3.0 + band] for band in range(8)}}
    return base | changes


def test_grid_spans_the_window_and_a_little_outside():
    print("window 0.145 to 0.620 V: 11 points inside at most 50 mV apart, plus 0.115 and 0.650 V")
    grid = plot_tuning.control_grid(0.145, 0.62, 0.7)
    assert grid[0] == pytest.approx(0.115) and grid[-1] == pytest.approx(0.65)
    assert 0.145 in grid and 0.62 in grid
    assert len(grid) == 13
    assert max(np.diff(grid)) <= plot_tuning.STEP_V + 1e-9


def test_grid_stays_inside_the_supply():
    print("a window up to 0.69 V at 0.7 V leaves out the point above the supply")
    grid = plot_tuning.control_grid(0.2, 0.69, 0.7)
    assert grid[-1] == pytest.approx(0.69)


def test_empty_or_inverted_window_raises():
    print("a window of zero width, inverted or beyond the supply must raise")
    for low, high in ((0.35, 0.35), (0.5, 0.2), (0.2, 0.8)):
        with pytest.raises(SimulationError):
            plot_tuning.control_grid(low, high, 0.7)


def test_record_with_a_bad_curve_raises():
    print("a curve that is short, holds a zero, or a band that is absent must raise")
    plot_tuning.check(record())
    bands = record()["bands_ghz"]
    for broken in ({**bands, "3": [2.0, 3.0]}, {**bands, "3": [2.0, 0.0, 3.0]},
                   {key: value for key, value in bands.items() if key != "7"}):
        with pytest.raises(SimulationError):
            plot_tuning.check(record(bands_ghz=broken))
