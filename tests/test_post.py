# ==============================================================================
# test_post.py   Tests of the convert bench's conversion checks
# ==============================================================================

import pytest

import numpy as np

from porci.post import LIMIT, PostError, expected_code, expected_flag, judge, window_mean

WINDOW = 64 * 125e-9


# ------------------------------------------------------------------------------
# Expected codes
# ------------------------------------------------------------------------------
def test_expected_code_follows_the_corner():
    # Slow has the largest Q and td, so it reads lowest
    codes = [expected_code(corner, WINDOW, 50e-6) for corner in ("slow", "tt", "fast")]
    assert codes == sorted(codes)
    assert codes[1] == pytest.approx(37.9, abs=0.2)


def test_expected_flag_sits_between_20_and_50_ua():
    assert expected_flag(WINDOW, 5e-6) == 0
    assert expected_flag(WINDOW, 20e-6) == 0
    assert expected_flag(WINDOW, 50e-6) == 1
    assert expected_code("tt", WINDOW, 20e-6) < LIMIT < expected_code("tt", WINDOW, 50e-6)


# ------------------------------------------------------------------------------
# Failing conversions
# ------------------------------------------------------------------------------
def test_good_conversion_passes():
    expected = expected_code("slow", WINDOW, 5e-6)
    assert judge(round(expected), 0, round(expected), expected, 0) == []


def test_dead_oscillator_fails_at_slow():
    # No edges, code 0 and flag 0 agree with each other, but not with 5 uA
    expected = expected_code("slow", WINDOW, 5e-6)
    reasons = judge(0, 0, 0, expected, expected_flag(WINDOW, 5e-6))
    assert len(reasons) == 1 and "expected" in reasons[0]


def test_double_pulse_oscillator_fails_at_fast():
    expected = expected_code("fast", WINDOW, 5e-6)
    doubled = 2 * round(expected)
    assert judge(doubled, 0, doubled, expected, 0)


def test_count_slip_and_wrong_flag_are_both_reported():
    expected = expected_code("tt", WINDOW, 50e-6)
    reasons = judge(round(expected), 0, round(expected) + 3, expected, 1)
    assert len(reasons) == 2


# ------------------------------------------------------------------------------
# Window mean
# ------------------------------------------------------------------------------
def test_window_mean_of_a_ramp_is_its_midpoint():
    t = np.linspace(1e-6, 3e-6, 201)
    assert window_mean(t, 2e-6 + 1e-6 * (t - 1e-6) / 2e-6) == pytest.approx(2.5e-6)


def test_window_mean_weights_by_time_not_by_samples():
    # A thousand samples at 0 over the first microsecond, two at 1 over the second
    t = np.concatenate((np.linspace(0, 1e-6, 1000), [1e-6 + 1e-12, 2e-6]))
    y = np.concatenate((np.zeros(1000), [1.0, 1.0]))
    assert window_mean(t, y) == pytest.approx(0.5, abs=1e-3)


def test_empty_window_fails():
    with pytest.raises(PostError):
        window_mean(np.array([1e-6]), np.array([5e-6]))
