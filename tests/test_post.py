# ==============================================================================
# test_post.py   Tests of the conversion and start-up checks
# ==============================================================================

import numpy as np
import pytest

from porci.fit import ModelFit
from porci.nominal import NOMINAL_CHARGE, NOMINAL_DEAD_TIME, nominal_code
from porci.post import (
    LIMIT,
    PostError,
    chop_toggles,
    expected_flag,
    judge,
    startup_figures,
    window_mean,
)

WINDOW = 64 * 125e-9


def corner_fit(charge, dead_time):
    return ModelFit(charge=charge, dead_time=dead_time, threshold=0.6, residue=-4e-3,
                    gain=1.0, offset=0.0, gain_2=1.0, offset_2=0.0, offset_chop=0.0,
                    leakage=0.0, tau=480e-9)


# Charge and dead time of a slow, a typical and a fast oscillator
SLOW = corner_fit(10.73e-12, 4.51e-9)
TT   = corner_fit(NOMINAL_CHARGE, NOMINAL_DEAD_TIME)
FAST = corner_fit(8.61e-12, 4.18e-9)


# ------------------------------------------------------------------------------
# Expected codes
# ------------------------------------------------------------------------------
def test_expected_code_follows_the_fit():
    # Slow has the largest Q and td, so it reads lowest
    codes = [fit.code(WINDOW, 50e-6) for fit in (SLOW, TT, FAST)]
    assert codes == sorted(codes)
    # 64 cycles at 8 MHz, 50 uA against 9.799 pC and 4.378 ns
    assert codes[1] == pytest.approx(39.93, abs=0.01)
    assert nominal_code(WINDOW, 50e-6) == pytest.approx(codes[1], rel=1e-12)


def test_expected_flag_sits_between_20_and_50_ua():
    assert expected_flag(WINDOW, 5e-6) == 0
    assert expected_flag(WINDOW, 20e-6) == 0
    assert expected_flag(WINDOW, 50e-6) == 1
    assert nominal_code(WINDOW, 20e-6) < LIMIT < nominal_code(WINDOW, 50e-6)


# ------------------------------------------------------------------------------
# Failing conversions
# ------------------------------------------------------------------------------
def test_good_conversion_passes():
    expected = SLOW.code(WINDOW, 5e-6)
    assert judge(round(expected), 0, round(expected), expected, 0) == []


def test_dead_oscillator_fails_at_slow():
    # No edges, code 0 and flag 0 agree with each other, but not with 5 uA
    expected = SLOW.code(WINDOW, 5e-6)
    reasons = judge(0, 0, 0, expected, expected_flag(WINDOW, 5e-6))
    assert len(reasons) == 1 and "model fit" in reasons[0]


def test_double_pulse_oscillator_fails_at_fast():
    expected = FAST.code(WINDOW, 5e-6)
    doubled = 2 * round(expected)
    assert judge(doubled, 0, doubled, expected, 0)


def test_count_slip_and_wrong_flag_are_both_reported():
    expected = TT.code(WINDOW, 50e-6)
    reasons = judge(round(expected), 0, round(expected) + 3, expected, 1)
    assert len(reasons) == 2


def test_code_off_the_fit_fails_by_more_than_two():
    # a ramp one unit in eight short reads 14% high, which the fit must catch
    expected = TT.code(WINDOW, 50e-6)
    assert judge(int(expected) + 2, 1, int(expected) + 2, expected, 1) == []
    assert judge(round(1.14 * expected), 1, round(1.14 * expected), expected, 1)


# ------------------------------------------------------------------------------
# CHOP toggles
# ------------------------------------------------------------------------------
PERIOD  = 125e-9
OPENS   = 6.5e-6
HIGH    = 1.2


def chop_wave(rises, falls, edge=1e-9, lag=0.5e-9):
    """CHOP with 1 ns edges at the clk edges given in cycles after the window opened."""
    t = np.arange(5e-6, 16e-6, 0.25e-9)
    chop = np.zeros(t.size)
    for rise, fall in zip(rises, falls):
        start = OPENS + rise * PERIOD + lag
        stop = OPENS + fall * PERIOD + lag
        chop = np.maximum(chop, np.clip((t - start) / edge, 0, 1) * np.clip((stop + edge - t) / edge, 0, 1))
    return t, HIGH * chop


def test_chop_toggles_at_a_quarter_and_three_quarters():
    t, chop = chop_wave([16], [48])
    rise, fall, reasons = chop_toggles(t, chop, HIGH / 2, OPENS, PERIOD, 64)
    assert reasons == []
    assert rise == pytest.approx(16.008, abs=1e-3)
    assert fall == pytest.approx(48.008, abs=1e-3)


@pytest.mark.parametrize("rises, falls, words", [
    ([17], [49], "rose 17.0"),            # a cycle late, half the window still high
    ([16], [47], "fell 47.0"),            # a cycle short
    ([], [], "rose 0 and fell 0"),        # never chopped
    ([16, 40], [32, 48], "rose 2"),       # toggled twice
    ([-4], [48], "opens"),                # high when the window opened
    ([16], [70], "closes"),               # still high when it closed
])
def test_wrong_chop_pattern_fails(rises, falls, words):
    t, chop = chop_wave(rises, falls)
    _, _, reasons = chop_toggles(t, chop, HIGH / 2, OPENS, PERIOD, 64)
    assert reasons and any(words in reason for reason in reasons)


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


# Start-up
# ------------------------------------------------------------------------------
LOAD = 20e-6


def step_copy(t, t_from, t_settled, high):
    """Copy that reads high from t_from until t_settled, then the load."""
    return np.where((t >= t_from) & (t < t_settled), high, LOAD)


def short_plot(power_up, test_mode, supply=1.2):
    """1 us ramp, TEST low from 30 to 50 us, copy settling after each event."""
    t = np.arange(0.0, 70e-6, 5e-9)
    vdd = supply * np.clip(t / 1e-6, 0.0, 1.0)
    test = np.where((t > 30e-6) & (t < 50e-6), 0.0, vdd)
    copy = step_copy(t, 0.0, 0.9e-6 + power_up, 2 * LOAD)
    copy = np.where(t >= 50e-6, step_copy(t, 50e-6, 50e-6 + test_mode, 3 * LOAD), copy)
    return {"time": t, "v(vdd)": vdd, "v(test)": test, "i(vhold)": copy, "i(vload)": np.full(t.size, LOAD)}


def long_plot(ready, supply=1.2):
    """1 ms ramp with a load that keeps rising by 2% after VDD reaches 90%."""
    t = np.arange(0.0, 1.03e-3, 0.1e-6)
    vdd = supply * np.clip(t / 1e-3, 0.0, 1.0)
    load = LOAD * (0.8 + 0.2 * vdd / supply)
    ratio = np.where(t < 0.9e-3 + ready, 1.5, 1.002)
    return {"time": t, "v(vdd)": vdd, "v(test)": vdd, "i(vhold)": ratio * load, "i(vload)": load}


def test_startup_times_each_event():
    figures = startup_figures(short_plot(1.5e-6, 2.5e-6), long_plot(3e-6))
    assert figures["power_up"] == pytest.approx(1.5e-6, abs=20e-9)
    assert figures["test_mode"] == pytest.approx(2.5e-6, abs=20e-9)
    assert figures["long_ramp"] == pytest.approx(3e-6, abs=0.2e-6)
    assert figures["ready"] == pytest.approx(3e-6, abs=0.2e-6)


@pytest.mark.parametrize("power_up, test_mode", [(4e-6, 1e-6), (1e-6, 4e-6)])
def test_startup_reports_the_slower_event(power_up, test_mode):
    figures = startup_figures(short_plot(power_up, test_mode), long_plot(0.5e-6))
    assert figures["ready"] == pytest.approx(4e-6, abs=20e-9)


def test_long_ramp_is_judged_against_the_rising_load():
    # The copy itself moves by about 2% after VDD reaches 90%, but tracks the load
    figures = startup_figures(short_plot(1e-6, 1e-6), long_plot(0.5e-6))
    assert figures["long_ramp"] < 1e-6


def test_copy_that_never_starts_fails():
    plot = short_plot(1e-6, 1e-6)
    plot["i(vhold)"] = np.where(plot["time"] > 1e-6, 0.3 * LOAD, 0.0)
    with pytest.raises(PostError):
        startup_figures(plot, long_plot(1e-6))


def test_test_mode_that_is_never_entered_fails():
    plot = short_plot(1e-6, 1e-6)
    plot["v(test)"] = plot["v(vdd)"].copy()
    with pytest.raises(PostError):
        startup_figures(plot, long_plot(1e-6))


def test_garbled_copy_fails():
    plot = short_plot(1e-6, 1e-6)
    plot["i(vhold)"][100] = np.nan
    with pytest.raises(ValueError):
        startup_figures(plot, long_plot(1e-6))
