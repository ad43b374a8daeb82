# ==============================================================================
# test_measure.py   Tests of the waveform measurements
# ==============================================================================

import math

import numpy as np
import pytest

from porci.measure import (
    count_edges,
    crossings,
    endpoint_nonlinearity_pct,
    fit_transfer,
    frequency,
    settling_time,
    ready_time,
    settling_two_steps,
)

# ------------------------------------------------------------------------------
# Synthetic oscillator
# ------------------------------------------------------------------------------
PERIOD = 190e-9
DELAY  = 50e-9
WIDTH  = 4e-9
EDGE   = 0.5e-9
HIGH   = 1.2
LEVEL  = 0.6
PULSES = 40


def pulse_train():
    """Short high pulses on an uneven time grid, like a reset pulse per period."""
    corners_t = []
    corners_v = []
    for k in range(PULSES):
        start = DELAY + k * PERIOD
        corners_t += [start, start + EDGE, start + EDGE + WIDTH, start + 2 * EDGE + WIDTH]
        corners_v += [0.0, HIGH, HIGH, 0.0]
    corners_t = [0.0] + corners_t + [DELAY + PULSES * PERIOD]
    corners_v = [0.0] + corners_v + [0.0]

    rng = np.random.default_rng(7)
    steps = rng.uniform(0.02e-9, 0.17e-9, size=90000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= corners_t[-1]]
    return t, np.interp(t, corners_t, corners_v)


def test_first_crossings_are_mid_edge():
    t, v = pulse_train()
    rise = crossings(t, v, LEVEL, "rise")
    fall = crossings(t, v, LEVEL, "fall")
    assert rise[0] == pytest.approx(DELAY + EDGE / 2, abs=1e-12)
    assert fall[0] == pytest.approx(DELAY + 1.5 * EDGE + WIDTH, abs=1e-12)
    assert rise.size == fall.size == PULSES


def test_frequency_of_pulse_train():
    t, v = pulse_train()
    assert frequency(t, v, LEVEL) == pytest.approx(1 / PERIOD, rel=1e-3)
    assert frequency(t, v, LEVEL, edge="fall") == pytest.approx(1 / PERIOD, rel=1e-3)


def test_frequency_in_span():
    t, v = pulse_train()
    t_start = DELAY + 10 * PERIOD
    t_stop = DELAY + 20 * PERIOD + 2e-9
    assert frequency(t, v, LEVEL, t_start=t_start, t_stop=t_stop) == pytest.approx(1 / PERIOD, rel=1e-3)


def test_count_edges_window_inside_a_pulse():
    # The window ends between the rise and the fall of pulse 10
    t, v = pulse_train()
    t_stop = DELAY + 10 * PERIOD + 2e-9
    assert count_edges(t, v, LEVEL, 0.0, t_stop, edge="rise") == 11
    assert count_edges(t, v, LEVEL, 0.0, t_stop, edge="fall") == 10


def test_count_edges_is_half_open():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert count_edges(t, v, 1.0, 1.0, 3.0) == 1
    assert count_edges(t, v, 1.0, 0.5, 3.0) == 2


def test_frequency_needs_two_crossings():
    t = np.linspace(0.0, 1.0, 11)
    v = np.where(t > 0.5, 1.0, 0.0)
    with pytest.raises(ValueError):
        frequency(t, v, 0.5)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, float("nan"), 2.0], [0.0, 1.0, 0.0]),
])
def test_crossings_rejects_bad_input(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="both")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
TOLERANCE = 0.01


def two_steps(first_up, tau_first, tau_second, base=1.0, step=0.2):
    """First-order steps at 1 us and 11 us, opposite directions."""
    t = np.arange(0.0, 21e-6, 1e-9)
    sign = 1.0 if first_up else -1.0
    y = np.full_like(t, base)
    after_first = t >= 1e-6
    y[after_first] += sign * step * (1 - np.exp(-(t[after_first] - 1e-6) / tau_first))
    level = y[np.searchsorted(t, 11e-6) - 1]
    after_second = t >= 11e-6
    y[after_second] = level - sign * step * (1 - np.exp(-(t[after_second] - 11e-6) / tau_second))
    return t, y


def test_settling_up_then_down_worst_is_first():
    t, y = two_steps(True, 200e-9, 100e-9)
    first, second, worst = settling_two_steps(t, y, 1e-6, 11e-6, TOLERANCE)
    assert first == pytest.approx(200e-9 * math.log(100), rel=5e-3)
    assert second == pytest.approx(100e-9 * math.log(100), rel=5e-3)
    assert worst == first


def test_settling_down_then_up_worst_is_second():
    t, y = two_steps(False, 100e-9, 300e-9)
    first, second, worst = settling_two_steps(t, y, 1e-6, 11e-6, TOLERANCE)
    assert first == pytest.approx(100e-9 * math.log(100), rel=5e-3)
    assert second == pytest.approx(300e-9 * math.log(100), rel=5e-3)
    assert worst == second


def test_settling_band_is_relative_to_step():
    # A band taken from the final value (1.2) would be six times wider
    t, y = two_steps(True, 200e-9, 100e-9, base=1.0, step=0.2)
    assert settling_time(t, y, 1e-6, TOLERANCE, t_end=11e-6) == pytest.approx(
        200e-9 * math.log(100), rel=5e-3)


def test_settling_counts_the_last_excursion():
    # Reaches 1 at 2 us, then a bump to 1.05 between 3 and 4 us leaves the 2% band
    t = np.linspace(0.0, 10e-6, 10001)
    y = np.interp(t, [0.0, 1e-6, 2e-6, 3e-6, 3.5e-6, 4e-6, 10e-6],
                     [0.0, 0.0, 1.0, 1.0, 1.05, 1.0, 1.0])
    assert settling_time(t, y, 1e-6, 0.02) == pytest.approx(2.8e-6, rel=1e-3)


def test_settling_rejects_same_direction_steps():
    t = np.linspace(0.0, 3.0, 301)
    y = np.interp(t, [0.0, 1.0, 1.1, 2.0, 2.1, 3.0], [0.0, 0.0, 1.0, 1.0, 2.0, 2.0])
    with pytest.raises(ValueError):
        settling_two_steps(t, y, 1.0, 2.0, TOLERANCE)


@pytest.mark.parametrize("t, y", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_settling_rejects_bad_input(t, y):
    with pytest.raises(ValueError):
        settling_time(t, y, 0.5, TOLERANCE)


def test_settling_rejects_flat_waveform():
    with pytest.raises(ValueError):
        settling_time([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, TOLERANCE)


def test_ready_time_band_is_relative_to_final_value():
    # Rise from 0 with 0.5 us time constant after an event at 1 us
    t = np.linspace(0.0, 20e-6, 20001)
    y = np.where(t > 1e-6, 20e-6 * (1 - np.exp(-(t - 1e-6) / 0.5e-6)), 0.0)
    assert ready_time(t, y, 1e-6, 0.01) == pytest.approx(0.5e-6 * math.log(100), rel=5e-3)


def test_ready_time_from_a_later_event():
    # Event after the start, with a partly risen value at the event
    t = np.linspace(0.0, 20e-6, 20001)
    y = np.where(t > 1e-6, 5.0 * (1 - np.exp(-(t - 1e-6) / 1e-6)), 0.0)
    assert ready_time(t, y, 2e-6, 0.01) == pytest.approx(1e-6 * math.log(100) - 1e-6, rel=5e-3)


def test_ready_time_rejects_zero_final_value():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        ready_time(t, np.zeros_like(t), 0.1, 0.01)


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------
def test_endpoint_nonlinearity():
    current = [50.0, 5.0, 20.0, 10.0]
    code = [50.0, 5.0, 20.1, 10.2]
    assert endpoint_nonlinearity_pct(current, code) == pytest.approx(0.4, rel=1e-9)


def test_endpoint_nonlinearity_uses_y_at_largest_x():
    # Against max |y| (100) the answer would be 15%
    assert endpoint_nonlinearity_pct([1.0, 2.0, 3.0], [100.0, 60.0, 50.0]) == pytest.approx(30.0)


@pytest.mark.parametrize("x, y", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0, float("nan"), 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0], [1.0, 0.0]),
])
def test_endpoint_nonlinearity_rejects_bad_input(x, y):
    with pytest.raises(ValueError):
        endpoint_nonlinearity_pct(x, y)


def test_fit_transfer_recovers_charge_and_dead_time():
    charge, dead_time = 9.8e-12, 4.0e-9
    current = np.array([5e-6, 10e-6, 20e-6, 40e-6, 50e-6])
    freq = current / (charge + current * dead_time)
    q, td = fit_transfer(current, freq)
    assert q == pytest.approx(charge, rel=1e-9)
    assert td == pytest.approx(dead_time, rel=1e-6)


@pytest.mark.parametrize("current, freq", [
    ([], []),
    ([5e-6, 10e-6], [1e6]),
    ([5e-6, float("nan")], [1e6, 2e6]),
    ([5e-6, 5e-6], [1e6, 1e6]),
    ([-5e-6, 10e-6], [1e6, 2e6]),
])
def test_fit_transfer_rejects_bad_input(current, freq):
    with pytest.raises(ValueError):
        fit_transfer(current, freq)
