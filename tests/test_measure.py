"""Tests of the waveform measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nowdroop import measure  # noqa: E402
from nowdroop.measure import MeasurementError  # noqa: E402

NAN = float("nan")


def sine(frequency, stop, points=20001, phase=0.3, offset=0.35, amplitude=0.35):
    time = np.linspace(0, stop, points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def oscillator_edges(period, sensitivity, depth, modulation, stop):
    """Edges of a clock whose period moves by -sensitivity times the relative supply"""
    edges = [0.0]
    while edges[-1] < stop:
        middle = edges[-1] + period / 2
        relative_supply = depth * np.sin(2 * np.pi * modulation * middle)
        edges.append(edges[-1] + period * (1 - sensitivity * relative_supply))
    return np.array(edges)


def clock(rises, high):
    """A clock that rises through 0.5 at each given time and falls a high time later, with short ramps"""
    rises = np.asarray(rises, dtype=float)
    high = np.broadcast_to(np.asarray(high, dtype=float), rises.shape)
    ramp = 1e-3 * min(np.min(high), np.min(np.diff(rises), initial=1.0))
    time, signal = [rises[0] - 2 * ramp], [0.0]
    for rise, width in zip(rises, high):
        time += [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2, rise + width + ramp / 2]
        signal += [0.0, 1.0, 1.0, 0.0]
    return np.array(time), np.array(signal)


# crossings

def test_crossings_triangle_rise_and_fall():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert np.allclose(measure.crossings(time, signal, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, signal, 0.25, "fall"), [1.75, 3.75])


def test_crossings_level_out_of_reach_gives_none():
    assert len(measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 0.0], 0.8)) == 0


@pytest.mark.parametrize("time, signal, level, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "both"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, NAN, 0.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], NAN, "rise"),
    ([0.0], [0.0], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([[0.0, 1.0]], [[0.0, 1.0]], 0.5, "rise"),
])
def test_crossings_garbled_input_raises(time, signal, level, edge):
    with pytest.raises(MeasurementError):
        measure.crossings(time, signal, level, edge)


# periods

def test_periods_of_unequal_cycles_keep_their_order():
    ends, values = measure.periods(*clock([1.0, 2.0, 4.0, 7.0], 0.5), 0.5)
    assert np.allclose(ends, [2.0, 4.0, 7.0])
    assert np.allclose(values, [1.0, 2.0, 3.0])


def test_periods_on_falling_edges():
    ends, values = measure.periods(*clock([1.0, 2.0, 4.0], [0.2, 0.9, 0.2]), 0.5, "fall")
    assert np.allclose(ends, [2.9, 4.2])
    assert np.allclose(values, [1.7, 1.3])


def test_periods_need_two_edges():
    with pytest.raises(MeasurementError):
        measure.periods(*clock([1.0], 0.5), 0.5)


# frequency

def test_frequency_of_a_sine():
    time, signal = sine(4.0e9, 5e-9)
    assert measure.frequency(time, signal, 0.35) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_after_start_ignores_the_earlier_rate():
    slow = np.arange(10) * 1.0e-9
    fast = slow[-1] + np.arange(1, 41) * 0.25e-9
    time, signal = clock(np.concatenate([slow, fast]), 0.1e-9)
    assert measure.frequency(time, signal, 0.5, start=slow[-1] + 0.1e-9) == pytest.approx(4.0e9, rel=1e-9)
    assert measure.frequency(time, signal, 0.5) == pytest.approx(49 / 19e-9, rel=1e-9)


def test_frequency_needs_two_edges_after_start():
    time, signal = sine(1.0e9, 5e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(time, signal, 0.35, start=4.5e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.full_like(time, 0.2), 0.35)


# phase_errors

def test_phase_errors_sign_and_pairing():
    reference = np.array([0.0, 4.0, 8.0, 12.0])
    feedback = np.array([0.1, 4.1, 7.9, 12.2])
    assert np.allclose(measure.phase_errors(reference, feedback), [0.1, 0.1, -0.1, 0.2])
    assert np.allclose(measure.phase_errors(feedback, reference), [-0.1, -0.1, 0.1, -0.2])


def test_phase_errors_pick_the_nearest_edge_with_one_missing():
    reference = np.array([0.0, 4.0, 8.0, 12.0])
    feedback = np.array([-0.3, 8.5, 11.6])
    assert np.allclose(measure.phase_errors(reference, feedback), [-0.3, -4.3, 0.5, -0.4])
    assert np.allclose(measure.phase_errors(reference, [3.0]), [3.0, -1.0, -5.0, -9.0])


@pytest.mark.parametrize("reference, feedback", [
    ([], [1.0]),
    ([1.0], []),
    ([0.0, NAN], [0.0]),
    ([0.0, 4.0], [0.0, 4.0, 3.0]),
    ([4.0, 0.0], [0.0, 4.0]),
    ([[0.0, 4.0]], [[0.0, 4.0]]),
])
def test_phase_errors_garbled_input_raises(reference, feedback):
    with pytest.raises(MeasurementError):
        measure.phase_errors(reference, feedback)


# settled_error

def test_settled_error_uses_the_last_values_as_magnitudes():
    assert measure.settled_error([5.0, -3.0, 1.0, -2.0], 2) == pytest.approx(1.5)
    assert measure.settled_error([-2.0, 1.0, -3.0, 5.0], 2) == pytest.approx(4.0)
    assert measure.settled_error([-2.0], 1) == pytest.approx(2.0)


@pytest.mark.parametrize("errors, count", [([1.0, 2.0], 3), ([1.0, 2.0], 0), ([], 1), ([1.0, NAN], 2)])
def test_settled_error_garbled_input_raises(errors, count):
    with pytest.raises(MeasurementError):
        measure.settled_error(errors, count)


# band_overlap_pct

def test_band_overlap_worst_pair_in_both_orders():
    # Overlaps: 0.5 of a 1.0 span (50%), then 0.3 of a 0.8 span (37.5%)
    bands = [(2.0, 3.0), (2.5, 3.5), (3.2, 4.0)]
    assert measure.band_overlap_pct(bands) == pytest.approx(37.5)
    bands = [(2.0, 2.8), (2.5, 3.5), (3.0, 4.0)]
    assert measure.band_overlap_pct(bands) == pytest.approx(37.5)


def test_band_overlap_divides_by_the_narrower_band():
    assert measure.band_overlap_pct([(2.0, 4.0), (3.0, 3.5)]) == pytest.approx(100.0)
    assert measure.band_overlap_pct([(2.0, 3.0), (2.8, 4.8)]) == pytest.approx(20.0)
    assert measure.band_overlap_pct([(2.8, 4.8), (2.0, 3.0)]) == pytest.approx(20.0)


def test_band_gap_is_negative():
    assert measure.band_overlap_pct([(2.0, 3.0), (3.5, 4.5)]) == pytest.approx(-50.0)


@pytest.mark.parametrize("bands", [
    [(2.0, 3.0)],
    [],
    [(2.0, 3.0), (3.5, 3.5)],
    [(3.0, 2.0), (2.5, 3.5)],
    [(2.0, NAN), (2.5, 3.5)],
    [(2.0, 3.0, 4.0), (2.5, 3.5, 4.5)],
    [(2.0, "fast"), (2.5, 3.5)],
    [2.0, 3.0],
])
def test_band_overlap_garbled_input_raises(bands):
    with pytest.raises(MeasurementError):
        measure.band_overlap_pct(bands)


# sine_fit

def test_sine_fit_amplitude_and_phase_with_drift():
    time = np.linspace(0, 40e-9, 4001)
    values = 0.2 + 1e6 * time + 0.03 * np.cos(2 * np.pi * 150e6 * time + 0.7)
    amplitude = measure.sine_fit(time, values, 150e6)
    assert abs(amplitude) == pytest.approx(0.03, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-3)


def test_sine_fit_of_a_sine_lags_a_quarter_turn():
    time = np.linspace(0, 40e-9, 4001)
    amplitude = measure.sine_fit(time, 0.5 * np.sin(2 * np.pi * 150e6 * time), 150e6)
    assert amplitude.real == pytest.approx(0.0, abs=1e-4)
    assert amplitude.imag == pytest.approx(-0.5, rel=1e-3)


@pytest.mark.parametrize("frequency", [0.0, -150e6, NAN, 10e6])
def test_sine_fit_bad_frequency_raises(frequency):
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasurementError):
        measure.sine_fit(time, np.sin(2 * np.pi * 150e6 * time), frequency)


# period_sensitivity

@pytest.mark.parametrize("sensitivity", [2.0, 0.4, -0.5])
def test_period_sensitivity_known_answer(sensitivity):
    depth, modulation = 0.01, 150e6
    edges = oscillator_edges(0.25e-9, sensitivity, depth, modulation, 80e-9)
    supply_time = np.linspace(0, edges[-1], 80001)
    supply = 0.7 * (1 + depth * np.sin(2 * np.pi * modulation * supply_time))
    ends, values = edges[1:], np.diff(edges)
    found = measure.period_sensitivity(ends, values, supply_time, supply, modulation)
    assert found == pytest.approx(sensitivity, rel=0.02)



# period_phasor

def phased_periods(period, magnitude, phase_deg, depth, modulation, count):
    """Periods T0 (1 - |S| e sin(w t_n + phase)), each starting at its own edge t_n"""
    starts, values, time = [], [], 0.0
    for _ in range(count):
        value = period * (1 - magnitude * depth * np.sin(2 * np.pi * modulation * time + np.radians(phase_deg)))
        starts.append(time)
        values.append(value)
        time += value
    return np.array(starts), np.array(values)


@pytest.mark.parametrize("magnitude, phase_deg", [(2.5, 10.0), (0.3, -40.0), (1.0, 170.0)])
def test_period_phasor_known_magnitude_and_phase(magnitude, phase_deg):
    depth, modulation = 0.01, 150e6
    starts, values = phased_periods(0.25e-9, magnitude, phase_deg, depth, modulation, 320)
    supply_time = np.linspace(0, starts[-1], 40001)
    supply = 0.7 * (1 + depth * np.sin(2 * np.pi * modulation * supply_time))
    found = measure.period_phasor(starts, values, supply_time, supply, modulation)
    assert abs(found) == pytest.approx(magnitude, rel=0.01)
    assert np.degrees(np.angle(found)) == pytest.approx(phase_deg, abs=0.5)
    assert measure.period_sensitivity(starts, values, supply_time, supply, modulation) == pytest.approx(found.real)


def test_period_phasor_lead_and_lag_differ_in_sign():
    depth, modulation = 0.01, 150e6
    supply_time = np.linspace(0, 80e-9, 40001)
    supply = 0.7 * (1 + depth * np.sin(2 * np.pi * modulation * supply_time))
    lead = measure.period_phasor(*phased_periods(0.25e-9, 2.0, 20.0, depth, modulation, 300), supply_time, supply,
                                 modulation)
    lag = measure.period_phasor(*phased_periods(0.25e-9, 2.0, -20.0, depth, modulation, 300), supply_time, supply,
                                modulation)
    assert np.angle(lead) > 0 > np.angle(lag)

def test_period_sensitivity_still_supply_raises():
    edges = oscillator_edges(0.25e-9, 2.0, 0.01, 150e6, 80e-9)
    supply_time = np.linspace(0, edges[-1], 80001)
    with pytest.raises(MeasurementError):
        measure.period_sensitivity(edges[1:], np.diff(edges), supply_time, np.full_like(supply_time, 0.7), 150e6)


def test_period_sensitivity_short_or_mismatched_input_raises():
    supply_time = np.linspace(0, 80e-9, 8001)
    supply = 0.7 + 0.007 * np.sin(2 * np.pi * 150e6 * supply_time)
    with pytest.raises(MeasurementError):
        measure.period_sensitivity([1e-9, 2e-9, 3e-9], [1e-9] * 3, supply_time, supply, 150e6)
    with pytest.raises(MeasurementError):
        measure.period_sensitivity(np.arange(1, 100) * 0.25e-9, np.full(98, 0.25e-9), supply_time, supply, 150e6)
    with pytest.raises(MeasurementError):
        measure.period_sensitivity(np.arange(1, 100) * 0.25e-9, np.full(99, 0.25e-9), supply_time[:-1], supply,
                                   150e6)


# average_power

def test_average_power_of_a_ramp_between_samples():
    time = np.linspace(0, 10e-9, 11)
    current = -(1e-3 + 1e-3 * time / 1e-9)
    # Mean current over 2.5 to 4.5 ns is 4.5 mA
    assert measure.average_power(time, current, 0.7, 2.5e-9, 4.5e-9) == pytest.approx(0.7 * 4.5e-3, rel=1e-9)
    assert measure.average_power(time, -current, 0.7, 2.5e-9, 4.5e-9) == pytest.approx(-0.7 * 4.5e-3, rel=1e-9)


def test_average_power_of_a_square_current():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0, 3.0 + 1e-9, 4.0])
    current = np.array([-2.0, -2.0, 0.0, 0.0, -2.0, -2.0])
    assert measure.average_power(time, current, 0.5, 0.0, 4.0) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("start, stop, vdd", [(-1e-9, 2e-9, 0.7), (1e-9, 11e-9, 0.7), (3e-9, 2e-9, 0.7),
                                              (2e-9, 2e-9, 0.7), (1e-9, 2e-9, NAN)])
def test_average_power_bad_window_or_supply_raises(start, stop, vdd):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.average_power(time, -np.ones_like(time), vdd, start, stop)


def test_average_power_garbled_current_raises():
    time = np.linspace(0, 10e-9, 11)
    current = -np.ones_like(time)
    current[5] = NAN
    with pytest.raises(MeasurementError):
        measure.average_power(time, current, 0.7, 1e-9, 9e-9)


# worst

def test_worst_picks_in_both_orders():
    values = {"tt": 2.1, "ss": 1.9, "ff": 2.4}
    assert measure.worst(values, "lowest") == ("ss", 1.9)
    assert measure.worst(values, "highest") == ("ff", 2.4)
    reverse = dict(reversed(list(values.items())))
    assert measure.worst(reverse, "lowest") == ("ss", 1.9)
    assert measure.worst(reverse, "highest") == ("ff", 2.4)
    assert measure.worst([("a", -3.0), ("b", 1.0)], "lowest") == ("a", -3.0)
    assert measure.worst([("b", 1.0), ("a", -3.0)], "highest") == ("b", 1.0)


@pytest.mark.parametrize("values, pick", [
    ({}, "lowest"),
    ({"tt": 1.0}, "worst"),
    ({"tt": NAN, "ss": 1.0}, "lowest"),
    ({"tt": "fast"}, "highest"),
    ({"tt": None}, "highest"),
])
def test_worst_garbled_input_raises(values, pick):
    with pytest.raises(MeasurementError):
        measure.worst(values, pick)


# static phase offset and ripple

def test_static_phase_offset_keeps_the_sign():
    errors = [100e-12, 40e-12, 12e-12, -4e-12, 8e-12]
    assert measure.static_phase_offset(errors, 3) == pytest.approx(16e-12 / 3)
    assert measure.static_phase_offset([-value for value in errors], 3) == pytest.approx(-16e-12 / 3)
    assert measure.static_phase_offset(errors, 1) == pytest.approx(8e-12)


@pytest.mark.parametrize("errors, count", [([1e-12, 2e-12], 3), ([1e-12, NAN], 2), ([1e-12], 0)])
def test_static_phase_offset_rejects_short_or_bad_input(errors, count):
    with pytest.raises(MeasurementError):
        measure.static_phase_offset(errors, count)


def ripple_trace(spikes, period=4e-9, cycles=8, step=0.2, offset=0.35, fundamental=0.0):
    """A control voltage with one spike of the given height early in each cycle, a step after it, and a sine"""
    time = np.linspace(0, cycles * period, cycles * 2000 + 1)
    phase = (time % period) / period
    spike = np.interp(phase, [0, 0.02, 0.04, 0.06, 1], [0, 0, 1, 0, 0])
    heights = np.asarray(spikes)[np.minimum((time // period).astype(int), len(spikes) - 1)]
    signal = offset + heights * spike + step * 1e-3 * (time // period)
    signal = signal + fundamental * np.sin(2 * np.pi * time / period + 0.4)
    return time, signal, period * np.arange(cycles + 1)


def test_ripple_peak_to_peak_takes_the_worst_cycle():
    spikes = [5e-3, 5e-3, 5e-3, 5e-3, 0.6e-3, 0.9e-3, 0.7e-3, 0.8e-3]
    time, signal, edges = ripple_trace(spikes, step=0.0)
    assert measure.ripple_peak_to_peak(time, signal, edges, 4) == pytest.approx(0.9e-3, rel=1e-3)
    assert measure.ripple_peak_to_peak(time, signal, edges, 2) == pytest.approx(0.8e-3, rel=1e-3)
    time, signal, edges = ripple_trace(spikes[::-1], step=0.0)
    assert measure.ripple_peak_to_peak(time, signal, edges, 4) == pytest.approx(5e-3, rel=1e-3)


def test_ripple_peak_to_peak_includes_the_step_within_a_cycle():
    time, signal, edges = ripple_trace([0.0] * 8, step=0.0)
    signal = signal + 1e-3 * np.where((time % 4e-9) > 2e-9, 1.0, 0.0)
    assert measure.ripple_peak_to_peak(time, signal, edges, 4) == pytest.approx(1e-3, rel=1e-3)


def test_ripple_fundamental_from_a_sine_fit():
    time, signal, edges = ripple_trace([0.0] * 8, step=0.0, fundamental=0.25e-3)
    assert measure.ripple_fundamental(time, signal, edges, 4) == pytest.approx(0.25e-3, rel=1e-3)
    time, signal, edges = ripple_trace([0.0] * 8, step=0.0, fundamental=0.5e-3)
    assert measure.ripple_fundamental(time, signal, edges, 4) == pytest.approx(0.5e-3, rel=1e-3)


def test_ripple_fundamental_of_one_spike_a_cycle():
    # A triangle of height h and half-base a in each period T has a fundamental of 2 h (a/T) sinc^2(a/T).
    # The fit's drift term takes about 1% of it here.
    time, signal, edges = ripple_trace([1e-3] * 8, step=0.0)
    half = 0.02
    expected = 2 * 1e-3 * half * np.sinc(half) ** 2
    assert measure.ripple_fundamental(time, signal, edges, 4) == pytest.approx(expected, rel=3e-2)


def test_ripple_fundamental_samples_evenly_on_crowded_points():
    time, signal, edges = ripple_trace([0.0] * 8, step=0.0, fundamental=0.3e-3)
    crowded = np.union1d(time, np.linspace(0, 1e-10, 5000) + 4e-9 * np.arange(8)[:, None]).ravel()
    crowded = np.unique(crowded[crowded <= time[-1]])
    values = np.interp(crowded, time, signal)
    assert measure.ripple_fundamental(crowded, values, edges, 4) == pytest.approx(0.3e-3, rel=1e-3)


@pytest.mark.parametrize("garble", ["few_edges", "outside", "falling", "nan"])
def test_ripple_rejects_garbled_input(garble):
    time, signal, edges = ripple_trace([1e-3] * 8)
    count = 4
    if garble == "few_edges":
        edges = edges[:3]
    elif garble == "outside":
        edges = edges + 1e-9
    elif garble == "falling":
        edges = edges[::-1]
    else:
        signal[100] = NAN
    for function in (measure.ripple_peak_to_peak, measure.ripple_fundamental):
        with pytest.raises(MeasurementError):
            function(time, signal, edges, count)
