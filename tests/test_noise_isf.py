"""Impulse sensitivity extraction and the phase-noise sum"""

import math

import numpy as np
import pytest

from pllbench import noise

PERIOD = 250e-12
LEVEL = 0.35


def ring_waves(kicks, steps, stop=None, points_per_cycle=400):
    """A reference sine and a copy whose phase jumps by steps[k] (rad) at kicks[k]"""
    stop = stop or kicks[-1] + 4 * PERIOD
    time = np.arange(0, stop, PERIOD / points_per_cycle)
    excess = np.zeros_like(time)
    for kick, step in zip(kicks, steps):
        excess += np.where(time > kick, step, 0.0)
    reference = LEVEL + LEVEL * np.sin(2 * math.pi * time / PERIOD)
    kicked = LEVEL + LEVEL * np.sin(2 * math.pi * time / PERIOD + excess)
    return time, reference, kicked


def test_phase_shift_of_each_kick():
    print("checking unequal phase steps of both signs, each read against the reference")
    kicks = 1e-9 + 3.6 * PERIOD * np.arange(5)
    steps = np.array([0.02, -0.05, 0.01, 0.0, -0.003])
    time, reference, kicked = ring_waves(kicks, steps)
    found = noise.phase_shifts(time, reference, kicked, kicks, LEVEL, PERIOD)
    assert found == pytest.approx(steps, abs=2e-4)


def test_phase_shift_sign_is_advance():
    print("a kicked ring that runs ahead gives a positive shift")
    kicks = np.array([1e-9, 2e-9])
    time, reference, kicked = ring_waves(kicks, [0.1, 0.1])
    found = noise.phase_shifts(time, reference, kicked, kicks, LEVEL, PERIOD)
    assert np.all(found > 0.099) and np.all(found < 0.101)


def test_kick_too_large_raises():
    print("a kick that moves the edges by more than a quarter cycle must raise")
    kicks = np.array([1e-9, 2e-9])
    time, reference, kicked = ring_waves(kicks, [2.0, 0.0])
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(time, reference, kicked, kicks, LEVEL, PERIOD)


def test_kick_phase_in_cycle():
    print("kick phases against the reference's rising edges")
    # the sine rises through LEVEL at whole periods
    kicks = np.array([10.25, 14.5, 17.9]) * PERIOD - noise.KICK_WIDTH / 2
    time, reference, _ = ring_waves(kicks, [0, 0, 0])
    assert noise.kick_phases(time, reference, kicks, LEVEL) == pytest.approx([0.25, 0.5, 0.9], abs=1e-3)


def test_circular_weights():
    print("weights of phases on a circle, given out of order")
    weights = noise.circular_weights([0.5, 0.0, 0.25, 0.75])
    assert weights == pytest.approx([0.25] * 4)
    weights = noise.circular_weights([0.9, 0.1, 0.5])
    assert weights == pytest.approx([0.3, 0.3, 0.4])
    assert weights.sum() == pytest.approx(1.0)


def test_phase_noise_white():
    print("white level from a constant sensitivity and one white source")
    phases = np.linspace(0, 1, 8, endpoint=False)
    level, corner = noise.phase_noise(phases, np.full(8, 2e13), np.full((8, 1), 1e-22), np.zeros((8, 1)))
    assert level == pytest.approx(noise.STAGES * (2e13) ** 2 * 1e-22 / (2 * math.pi) ** 2)
    assert corner == 0


def test_phase_noise_flicker_sees_the_cycle_average():
    print("flicker sees the average sensitivity: none when it averages to zero, all when constant")
    phases = np.linspace(0, 1, 8, endpoint=False)
    white = np.full((8, 1), 1e-22)
    flicker = np.full((8, 1), 1e-22 * 1e6)
    alternating = np.tile([3e13, -3e13], 4)
    _, corner = noise.phase_noise(phases, alternating, white, flicker)
    assert corner == pytest.approx(0, abs=1)
    _, corner = noise.phase_noise(phases, np.full(8, 3e13), white, flicker)
    assert corner == pytest.approx(1e6)


def test_phase_noise_devices_do_not_cancel():
    print("two devices whose flicker acts on opposite halves of the cycle both count")
    phases = np.linspace(0, 1, 8, endpoint=False)
    sensitivity = np.tile([3e13, -3e13], 4)
    white = np.full((8, 2), 1e-22)
    flicker = np.zeros((8, 2))
    flicker[0::2, 0] = 4e-16
    flicker[1::2, 1] = 4e-16
    level, corner = noise.phase_noise(phases, sensitivity, white, flicker)
    one = noise.STAGES / (2 * math.pi) ** 2 * (0.5 * 3e13 * 2e-8) ** 2
    assert corner * level == pytest.approx(2 * one)


def test_phase_noise_mismatched_points_raise():
    print("sensitivities and noise at different numbers of points must raise")
    with pytest.raises(noise.NoiseError):
        noise.phase_noise([0, 0.5], [1e13, 1e13], np.ones((3, 1)), np.zeros((3, 1)))
