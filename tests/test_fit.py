# ==============================================================================
# test_fit.py   Tests of the model fit
# ==============================================================================

import numpy as np
import pytest

from porci.fit import (
    ModelFit,
    chopped_copy_lines,
    copy_line,
    copy_time_constant,
    level_at_edges,
    oscillator_transfer,
    periods,
    read_figures,
    window_average,
)

CHARGE    = 10e-12
DEAD_TIME = 4e-9
CURRENTS  = np.array([10e-6, 40e-6])


def fit(**changes):
    values = dict(charge=CHARGE, dead_time=DEAD_TIME, threshold=0.6, residue=-4e-3,
                  gain=0.999, offset=5e-9, gain_2=0.98, offset_2=-30e-9, offset_chop=40e-9,
                  leakage=20e-9, tau=300e-9)
    values.update(changes)
    return ModelFit(**values)


# ------------------------------------------------------------------------------
# Oscillator transfer
# ------------------------------------------------------------------------------
def test_charge_and_dead_time_through_two_points():
    charge, dead_time = oscillator_transfer(CURRENTS, CHARGE / CURRENTS + DEAD_TIME)
    assert charge == pytest.approx(CHARGE, rel=1e-12)
    assert dead_time == pytest.approx(DEAD_TIME, rel=1e-9)


def test_order_of_the_two_points_does_not_matter():
    forward = oscillator_transfer(CURRENTS, CHARGE / CURRENTS + DEAD_TIME)
    backward = oscillator_transfer(CURRENTS[::-1], (CHARGE / CURRENTS + DEAD_TIME)[::-1])
    assert backward == pytest.approx(forward, rel=1e-12)


@pytest.mark.parametrize("currents, periods_s", [
    ([10e-6, 10e-6], [1e-6, 1e-6]),                  # one current twice
    ([10e-6, 40e-6, 50e-6], [1e-6, 0.25e-6, 0.2e-6]), # three points
    ([10e-6], [1e-6]),                               # one point
    ([10e-6, 40e-6], [1e-6, float("nan")]),          # garbled
    ([0.0, 40e-6], [1e-6, 0.25e-6]),                 # no current
    ([10e-6, 40e-6], [0.25e-6, 1e-6]),               # periods swapped, Q negative
    ([10e-6, 40e-6], [1e-6, 0.2e-6]),                # td negative
])
def test_bad_transfer_points_fail(currents, periods_s):
    with pytest.raises(ValueError):
        oscillator_transfer(currents, periods_s)


# ------------------------------------------------------------------------------
# Periods and edge levels
# ------------------------------------------------------------------------------
PERIOD = 250e-9
WIDTH  = 4e-9
EDGE   = 0.5e-9
HIGH   = 1.2


def pulse_train(pulses=8, delay=50e-9):
    """Short high pulses, one a period, on an uneven time grid."""
    t, v = [0.0], [0.0]
    for k in range(pulses):
        start = delay + k * PERIOD
        t += [start, start + EDGE, start + EDGE + WIDTH, start + 2 * EDGE + WIDTH]
        v += [0.0, HIGH, HIGH, 0.0]
    t.append(delay + pulses * PERIOD)
    v.append(0.0)
    return np.array(t), np.array(v)


def test_periods_of_a_pulse_train():
    t, v = pulse_train()
    span = periods(t, v, HIGH / 2, 2, 3)
    assert span.size == 3
    assert span == pytest.approx(PERIOD, rel=1e-9)


def test_too_few_pulses_fail():
    t, v = pulse_train(pulses=4)
    with pytest.raises(ValueError):
        periods(t, v, HIGH / 2, 2, 3)


def test_level_at_rising_and_falling_edges():
    # y is the time itself, so it reads back the crossing times
    t, v = pulse_train()
    rises = level_at_edges(t, t, v, HIGH / 2, "rise", 2, 3)
    falls = level_at_edges(t, t, v, HIGH / 2, "fall", 2, 3)
    first = 50e-9 + PERIOD + EDGE / 2
    assert rises == pytest.approx(first + PERIOD * np.arange(3), rel=1e-9)
    assert falls - rises == pytest.approx(np.full(3, WIDTH + EDGE), rel=1e-6)


def test_garbled_edge_signal_fails():
    t, v = pulse_train()
    v[5] = np.nan
    with pytest.raises(ValueError):
        level_at_edges(t, t, v, HIGH / 2, "rise", 1, 2)


# ------------------------------------------------------------------------------
# Window average
# ------------------------------------------------------------------------------
def test_window_average_of_a_ramp():
    t = np.linspace(0.0, 10e-6, 11)
    assert window_average(t, 1e6 * t, 2.5e-6, 6.5e-6) == pytest.approx(4.5)


def test_window_outside_the_waveform_fails():
    t = np.linspace(0.0, 10e-6, 11)
    with pytest.raises(ValueError):
        window_average(t, t, 8e-6, 12e-6)


# ------------------------------------------------------------------------------
# Copy line
# ------------------------------------------------------------------------------
def test_gain_and_offset_through_two_loads():
    iddq = np.array([10.5e-6, 41.2e-6])
    icopy = 0.998 * (iddq - 20e-9) + 7e-9
    gain, offset = copy_line(iddq, icopy, 20e-9)
    assert gain == pytest.approx(0.998, rel=1e-9)
    assert offset == pytest.approx(7e-9, rel=1e-6)
    assert copy_line(iddq[::-1], icopy[::-1], 20e-9) == pytest.approx((gain, offset), rel=1e-9)


def test_leakage_moves_the_offset_not_the_gain():
    iddq = np.array([10e-6, 40e-6])
    icopy = iddq - 30e-9
    assert copy_line(iddq, icopy, 0.0) == pytest.approx((1.0, -30e-9), rel=1e-9)
    assert copy_line(iddq, icopy, 30e-9) == pytest.approx((1.0, 0.0), abs=1e-15)


@pytest.mark.parametrize("iddq, icopy", [
    ([10e-6, 15e-6], [10e-6, 15e-6]),                # less than two times apart
    ([0.0, 40e-6], [0.0, 40e-6]),                    # load stuck at zero
    ([10e-6], [10e-6]),                              # one load
    ([10e-6, 40e-6], [10e-6, float("nan")]),         # garbled
])
def test_bad_loads_fail(iddq, icopy):
    with pytest.raises(ValueError):
        copy_line(iddq, icopy, 0.0)


# ------------------------------------------------------------------------------
# Copy time constant
# ------------------------------------------------------------------------------
T_STEP = 2e-6
TAU    = 300e-9


def step_response(low, high, tau, t_end=8e-6):
    t = np.linspace(0.0, t_end, 8001)
    after = t >= T_STEP
    y = np.full(t.size, low)
    y[after] = high + (low - high) * np.exp(-(t[after] - T_STEP) / tau)
    return t, y


@pytest.mark.parametrize("low, high", [(10e-6, 12e-6), (12e-6, 10e-6)])
def test_first_order_copy_in_both_directions(low, high):
    t, icopy = step_response(low, high, TAU)
    iddq = np.where(t >= T_STEP, high, low)
    assert copy_time_constant(t, icopy, iddq, T_STEP) == pytest.approx(TAU, rel=0.01)


def test_load_lag_is_not_counted():
    # a load with its own 100 ns lag, copied through 300 ns: the moments add
    t, iddq = step_response(10e-6, 12e-6, 100e-9)
    _, both = step_response(0.0, 1.0, TAU)
    _, load = step_response(0.0, 1.0, 100e-9)
    cascade = (TAU * both - 100e-9 * load) / (TAU - 100e-9)
    icopy = 10e-6 + 2e-6 * cascade
    assert copy_time_constant(t, icopy, iddq, T_STEP) == pytest.approx(TAU, rel=0.01)


def test_copy_without_a_step_fails():
    t, iddq = step_response(10e-6, 12e-6, 10e-9)
    with pytest.raises(ValueError):
        copy_time_constant(t, np.full(t.size, 10e-6), iddq, T_STEP)


def test_copy_stepping_against_the_load_fails():
    t, icopy = step_response(12e-6, 10e-6, TAU)
    _, iddq = step_response(10e-6, 12e-6, 10e-9)
    with pytest.raises(ValueError):
        copy_time_constant(t, icopy, iddq, T_STEP)


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
def test_model_frequency_and_code():
    model = fit(gain=1.0, offset=0.0, offset_chop=0.0, leakage=0.0)
    assert model.frequency(40e-6) == pytest.approx(40e-6 / (CHARGE + 40e-6 * DEAD_TIME))
    assert model.code(8e-6, 20e-6) == pytest.approx(8e-6 * 20e-6 / (CHARGE + 20e-6 * DEAD_TIME))


def test_model_copy_follows_gain_offset_and_leakage():
    model = fit()
    assert model.copy(20e-6) == pytest.approx(0.999 * (20e-6 - 20e-9) + 5e-9 + 40e-9)
    assert model.copy(0.0, 1) == 0.0
    assert model.frequency(0.0, 1) == 0.0


def test_chopped_offset_adds_in_state_0_and_subtracts_in_state_1():
    model = fit()
    assert model.copy(20e-6, 0) - model.copy(20e-6, 1) == pytest.approx(80e-9)
    assert model.copy(20e-6) == model.copy(20e-6, 0)
    with pytest.raises(ValueError):
        model.copy(20e-6, 2)


def test_each_channel_has_its_own_gain_and_offset():
    model = fit()
    assert model.copy(20e-6, 0, 0) == pytest.approx(0.999 * (20e-6 - 20e-9) + 5e-9 + 40e-9)
    assert model.copy(20e-6, 1, 1) == pytest.approx(0.98 * (20e-6 - 20e-9) - 30e-9 - 40e-9)
    assert model.copy(20e-6) == model.copy(20e-6, 0, 0)
    assert model.frequency(20e-6, 0, 1) < model.frequency(20e-6, 0, 0)
    assert model.code(8e-6, 20e-6, channel=1) == pytest.approx(8e-6 * model.frequency(20e-6, 0, 1))
    with pytest.raises(ValueError):
        model.copy(20e-6, 0, 2)


def test_second_channel_leaves_the_first_alone():
    first = fit(gain_2=0.5, offset_2=1e-6)
    assert first.code(8e-6, 20e-6, chopped=True) == fit().code(8e-6, 20e-6, chopped=True)
    assert first.code(8e-6, 20e-6, chopped=True, channel=1) < first.code(8e-6, 20e-6, chopped=True)


def test_chopped_code_is_the_mean_of_both_states():
    model = fit(offset_chop=2e-6)
    plain = model.code(8e-6, 20e-6)
    chopped = model.code(8e-6, 20e-6, chopped=True)
    both = 4e-6 * (model.frequency(20e-6, 0) + model.frequency(20e-6, 1))
    assert chopped == pytest.approx(both, rel=1e-12)
    assert plain > chopped
    assert chopped == pytest.approx(fit(offset_chop=0.0).code(8e-6, 20e-6), rel=1e-3)


def test_chopped_lines_split_the_offset():
    gain, offset, chopped = chopped_copy_lines([(1.002, 310e-9), (0.998, -290e-9)])
    assert gain == pytest.approx(1.0)
    assert offset == pytest.approx(10e-9)
    assert chopped == pytest.approx(300e-9)


@pytest.mark.parametrize("lines", [
    [(1.0, 0.0)],
    [(1.0, 0.0), (1.0, 0.0), (1.0, 0.0)],
    [(1.0, 0.0), (float("nan"), 0.0)],
])
def test_chopped_lines_need_two_finite_lines(lines):
    with pytest.raises(ValueError):
        chopped_copy_lines(lines)


def test_figures_round_trip_through_printed_lines():
    model = fit()
    text = "\n".join(arg.lstrip("+").replace("=", " = ") for arg in model.plusargs())
    figures = read_figures(text, list(model.figures()))
    assert figures["q_pc"] == pytest.approx(10.0)
    assert figures["tau_ns"] == pytest.approx(300.0)
    back = ModelFit.from_figures(figures)
    for name, value in model.figures().items():
        assert back.figures()[name] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"charge": -1e-12}, {"dead_time": 0.0}, {"tau": float("nan")}, {"residue": 0.7},
])
def test_impossible_parameters_fail(changes):
    with pytest.raises(ValueError):
        fit(**changes)


@pytest.mark.parametrize("name", ["leak_na", "offset_chop_na", "gain_2", "offset_2_na"])
def test_missing_figure_fails(name):
    figures = fit().figures()
    del figures[name]
    with pytest.raises(ValueError):
        ModelFit.from_figures(figures)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
def test_read_figures_picks_named_lines():
    text = "trim pass 0\nq_pc = 9.7\nnoise = 3\n  td_ns=3.1  \n"
    assert read_figures(text, ["q_pc", "td_ns"]) == {"q_pc": 9.7, "td_ns": 3.1}


@pytest.mark.parametrize("text", [
    "q_pc = 9.7\n",                      # td_ns missing
    "q_pc = 9.7\ntd_ns = fast\n",        # not a number
    "q_pc = 9.7\ntd_ns = nan\n",         # not finite
    "q_pc = 9.7\ntd_ns = 3\ntd_ns = 4\n",  # printed twice
    "",                                  # empty
])
def test_bad_figure_text_fails(text):
    with pytest.raises(ValueError):
        read_figures(text, ["q_pc", "td_ns"])
