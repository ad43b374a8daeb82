# ==============================================================================
# test_osc.py   Tests of the oscillator transfer figures
# ==============================================================================

import numpy as np
import pytest

from porci.post import transfer_figures

CURRENTS  = np.array([5e-6, 16.25e-6, 27.5e-6, 38.75e-6, 50e-6])
CHARGE    = 10e-12
DEAD_TIME = 4e-9


def transfer(currents, charge=CHARGE, dead_time=DEAD_TIME, lost=0.0):
    net = currents - lost
    return net / (charge + net * dead_time)


# ------------------------------------------------------------------------------
# Known transfer
# ------------------------------------------------------------------------------
def test_charge_and_dead_time_are_recovered():
    figures = transfer_figures(CURRENTS, transfer(CURRENTS))
    assert figures["q_pc"] == pytest.approx(10.0, rel=1e-9)
    assert figures["td_ns"] == pytest.approx(4.0, rel=1e-9)


def test_intercept_is_the_dead_time_curvature():
    # -I1 I2 td / Q = -5 uA * 50 uA * 4 ns / 10 pC
    figures = transfer_figures(CURRENTS, transfer(CURRENTS))
    assert figures["i0_na"] == pytest.approx(-100.0, rel=1e-9)


def test_intercept_doubles_with_the_dead_time():
    short = transfer_figures(CURRENTS, transfer(CURRENTS, dead_time=2e-9))
    long = transfer_figures(CURRENTS, transfer(CURRENTS, dead_time=4e-9))
    assert long["i0_na"] == pytest.approx(2 * short["i0_na"], rel=1e-9)
    assert long["nl_pct"] > short["nl_pct"]


def test_lost_current_raises_the_intercept_and_lowers_the_fitted_dead_time():
    lost = 30e-9
    figures = transfer_figures(CURRENTS, transfer(CURRENTS, lost=lost))
    expected = lost - (CURRENTS[0] - lost) * (CURRENTS[-1] - lost) * DEAD_TIME / CHARGE
    assert figures["i0_na"] == pytest.approx(1e9 * expected, rel=1e-9)
    assert figures["td_ns"] < 4.0


def test_order_of_the_points_does_not_matter():
    forward = transfer_figures(CURRENTS, transfer(CURRENTS))
    backward = transfer_figures(CURRENTS[::-1], transfer(CURRENTS)[::-1])
    for name in forward:
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_stopped_oscillator_fails():
    freqs = transfer(CURRENTS)
    freqs[0] = 0.0
    with pytest.raises(ValueError):
        transfer_figures(CURRENTS, freqs)


def test_missing_point_fails():
    with pytest.raises(ValueError):
        transfer_figures(CURRENTS, transfer(CURRENTS)[:-1])
