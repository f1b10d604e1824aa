"""Linear phase-domain loop"""

import math

import control
import numpy as np
from scipy.optimize import brentq

from .plant import ModelError

PADE_ORDER = 4
GRID = np.logspace(3, 10, 1401)


def pfd_pump(icp_a):
    """Average pump current per radian of phase error"""
    return control.tf([icp_a / (2 * math.pi)], [1])


def filter_impedance(r_ohm, c1_f, cp_f):
    """R in series with C1, in parallel with the shunt capacitance Cp"""
    total = c1_f + cp_f
    return control.tf([r_ohm * c1_f, 1], [r_ohm * c1_f * cp_f, total, 0])


def oscillator(gain_per_v, f_out_hz):
    """Output phase per volt: d ln f / d v times f, integrated"""
    return control.tf([2 * math.pi * gain_per_v * f_out_hz], [1, 0])


def divider(ratio):
    return control.tf([1], [ratio])


def sampling_delay(ref_hz, order=PADE_ORDER):
    """The PFD's sampling delay of half a reference period, as a Pade approximant"""
    numerator, denominator = control.pade(0.5 / ref_hz, order)
    return control.tf(numerator, denominator)


def forward(plant):
    """Reference phase error to output phase"""
    return (pfd_pump(plant.icp_a) * filter_impedance(plant.r_ohm, plant.c1_f, plant.cp_f)
            * oscillator(plant.gain_per_v, plant.f_out_hz))


def open_loop(plant):
    return forward(plant) * divider(plant.ratio) * sampling_delay(plant.ref_hz)


def closed_loop(plant):
    """Reference phase to output phase"""
    return control.feedback(forward(plant), divider(plant.ratio) * sampling_delay(plant.ref_hz))


def error_response(plant):
    """Phase error after a reference phase step, as a share of the step"""
    return control.feedback(control.tf([1], [1]), open_loop(plant))


def rescaled(system, unit):
    """The same transfer function with time counted in units of unit seconds"""
    numerator, denominator = (np.asarray(values, dtype=float) for values in (system.num[0][0], system.den[0][0]))
    powers_num = unit ** -np.arange(len(numerator) - 1, -1, -1.0)
    powers_den = unit ** -np.arange(len(denominator) - 1, -1, -1.0)
    numerator, denominator = numerator * powers_num, denominator * powers_den
    return control.tf(numerator / denominator[0], denominator / denominator[0])


def error_trajectory(plant, times):
    """Phase error at times (s) after a unit reference phase step at t = 0.

    The response is taken in nanoseconds, because in seconds the Pade delay's coefficients
    span 60 decades and the state-space solution overflows.
    """
    times = np.asarray(times, dtype=float)
    if np.any(times < 0) or not np.all(np.isfinite(times)):
        raise ModelError("times after a step must be finite and not negative")
    grid = np.linspace(0.0, float(times.max()) * 1e9 + 1.0, 4001)
    _, values = control.step_response(rescaled(error_response(plant), 1e-9), grid)
    return np.interp(times * 1e9, grid, np.asarray(values, dtype=float))


def response(plant, hz):
    """Open-loop gain at hz, with the sampling delay exact"""
    hz = np.asarray(hz, dtype=float)
    s = 2j * math.pi * hz
    icp, r, c1, cp = plant.icp_a, plant.r_ohm, plant.c1_f, plant.cp_f
    impedance = (1 + s * r * c1) / (s * (c1 + cp) * (1 + s * r * c1 * cp / (c1 + cp)))
    return icp * impedance * plant.gain_per_v * plant.ref_hz / s * np.exp(-s * 0.5 / plant.ref_hz)


def margins(plant):
    """Crossover (Hz) and phase margin (deg) of the open loop"""
    _, phase_margin, _, _, crossover, _ = control.stability_margins(open_loop(plant))
    if not (np.isfinite(phase_margin) and np.isfinite(crossover) and crossover > 0):
        raise ModelError("the open loop has no unity-gain crossover")
    return crossover / (2 * math.pi), float(phase_margin)


def bandwidth(plant):
    """Closed-loop -3 dB bandwidth in Hz: the first frequency above the peak where |L/(1+L)| falls below 1/sqrt 2"""
    def excess(hz):
        loop = response(plant, hz)
        return np.abs(loop / (1 + loop)) - 1 / math.sqrt(2)

    values = excess(GRID)
    below = np.nonzero(values < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the closed loop has no -3 dB point on the grid")
    index = below[0]
    return brentq(lambda hz: float(excess(hz)), GRID[index - 1], GRID[index], xtol=1.0)


def figures(plant):
    crossover, phase_margin = margins(plant)
    return {"crossover_hz": crossover, "phase_margin_deg": phase_margin, "bandwidth_hz": bandwidth(plant)}
