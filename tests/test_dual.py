# ==============================================================================
# test_dual.py   Tests of the porci_dual conversion checks
# ==============================================================================

import numpy as np
import pytest

from porci.dual import LIMIT, Conversion, Transfer, conversion_checks, oscillator_fit
from porci.nominal import nominal_code
from porci.post import PostError
from porci.vcd import Signal

VDD      = 1.2
PERIOD   = 100e-9
STEP     = 1e-9
TRANSFER = Transfer(charge=9.8e-12, dead_time=4.4e-9)
PULSE    = 5e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def square(t, rises, width):
    """1 for width after each rise, else 0."""
    high = np.zeros_like(t)
    for rise in rises:
        high[(t >= rise) & (t < rise + width)] = 1.0
    return high


def synthetic_run(selections, copies=None, loads=None, settle=64, other_high=False,
                  code_slip=0, drop_done=False):
    """A run of conversions, one for each (domain, iload) in selections.

    Each conversion's select changes settle cycles before its window opens, and
    its code is the count of OSC edges in the window plus code_slip.
    """
    copies = copies or [iload for _, iload in selections]
    loads = loads or [iload for _, iload in selections]
    first_edge = 20.5                     # the 50 ns offset of the clk's rising edges
    t_end = (first_edge + len(selections) * (settle + 78) + 10) * PERIOD
    t = np.arange(0.0, t_end, STEP)
    plot = {"time": t, "v(vdd)": np.full_like(t, VDD)}
    for name in ("v(chop)", "v(test1)", "v(test2)"):
        plot[name] = np.zeros_like(t)
    changes = {name: [(0.0, 0.0)] for name in ["ddone", "dflag"] + ["dc%d" % bit for bit in range(10)]}
    for name in ("i(vload1)", "i(vload2)", "i(vmeter1)", "i(vmeter2)"):
        plot[name] = np.zeros_like(t)
    plot["v(vdd2)"] = np.full_like(t, VDD)
    osc_rises = []

    edge = first_edge
    for index, (domain, _) in enumerate(selections):
        t_change = edge * PERIOD
        t_open = t_change + settle * PERIOD
        t_close = t_open + 64 * PERIOD
        t_done = t_close + 2 * PERIOD
        t_next = t_done + 10 * PERIOD
        segment = (t >= t_change) & (t < t_next)

        # selection, copy and load
        selected, other = "v(test%d)" % domain, "v(test%d)" % (3 - domain)
        plot[selected][segment] = VDD
        if other_high:
            plot[other][segment] = VDD
        plot["i(vload%d)" % domain][segment] = loads[index]
        plot["i(vmeter%d)" % domain][segment] = copies[index]
        plot["i(vload%d)" % (3 - domain)][segment] = 1e-6
        plot["i(vmeter%d)" % (3 - domain)][segment] = 1e-9

        # oscillator at the transfer's frequency
        frequency = TRANSFER.code(1.0, copies[index])
        rises = np.arange(t_change + 0.37 / frequency, t_next, 1.0 / frequency)
        osc_rises.extend(rises)
        edges = int(np.count_nonzero((rises > t_open) & (rises <= t_close)))

        # chop in the window, then code, flag and done
        plot["v(chop)"][(t >= t_open + 16 * PERIOD) & (t < t_open + 48 * PERIOD)] = VDD
        code = edges + code_slip
        if not (drop_done and index == len(selections) - 1):
            changes["ddone"] += [(t_done, 1.0), (t_next, 0.0)]
            changes["dflag"] += [(t_done, float(code > LIMIT)), (t_next, 0.0)]
            for bit in range(10):
                changes["dc%d" % bit] += [(t_done, float((code >> bit) & 1)), (t_next, 0.0)]
        edge += settle + 78

    plot["v(osc)"] = VDD * square(t, osc_rises, PULSE)
    events = {name: Signal(*map(np.array, zip(*pairs))) for name, pairs in changes.items()}
    clock = np.arange(0.0, t_end, PERIOD / 2)
    events["dclk"] = Signal(clock, (np.arange(clock.size) % 2).astype(float))
    return plot, events


FUNCTION = [(1, 5e-6), (2, 50e-6), (1, 5e-6)]


def run(selections=FUNCTION, **options):
    plot, events = synthetic_run(selections, **options)
    conversions = [Conversion(domain, iload) for domain, iload in selections]
    return conversion_checks(plot, events, conversions, TRANSFER)


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------
def test_good_run_passes_with_the_expected_codes():
    reasons, figures = run()
    assert reasons == []
    # 64 cycles at 10 MHz, 5 and 50 uA against 9.8 pC and 4.4 ns
    assert figures["expected_1"] == pytest.approx(3.258, abs=1e-3)
    assert figures["expected_2"] == pytest.approx(31.94, abs=1e-2)
    assert abs(figures["code_2"] - figures["expected_2"]) <= 1
    assert figures["settle_2_cycles"] == pytest.approx(64, abs=0.05)
    assert figures["flag_1"] == 0 and figures["flag_2"] == 1


def test_limit_sits_between_the_loads_at_10_mhz():
    window = 64 * PERIOD
    assert nominal_code(window, 5e-6) + 2 < LIMIT < nominal_code(window, 50e-6) - 2


def test_code_slip_fails_every_conversion():
    reasons, _ = run(code_slip=3)
    assert len([reason for reason in reasons if "OSC edges" in reason]) == 3
    assert len([reason for reason in reasons if "metered copy" in reason]) == 3


def test_wrong_gain_fails_against_the_transfer():
    # the copy reads 2% high, and the oscillator runs 15% fast
    selections = [(2, 50e-6)]
    plot, events = synthetic_run(selections, copies=[1.15 * 50e-6])
    plot["i(vmeter2)"] *= 1.02 / 1.15
    reasons, _ = conversion_checks(plot, events, [Conversion(2, 50e-6)], TRANSFER)
    assert len(reasons) == 1 and "metered copy" in reasons[0]


def test_both_domains_selected_fails():
    reasons, _ = run(other_high=True)
    assert len(reasons) == 3 and all("high in the window" in reason for reason in reasons)


def test_short_settle_fails_and_long_one_passes():
    reasons, _ = run(settle=40)
    assert len(reasons) == 3 and all("cycles after TEST" in reason for reason in reasons)
    reasons, figures = run(settle=90)
    assert reasons == [] and figures["settle_1_cycles"] == pytest.approx(90, abs=0.05)


def test_missing_done_counts_as_a_failure():
    reasons, figures = run(drop_done=True)
    assert "conversion 3 never ended" in reasons
    assert "code_3" not in figures


def test_copy_off_the_load_gives_no_figure():
    with pytest.raises(PostError, match="copied current"):
        run(selections=[(1, 5e-6)], copies=[5.2e-6])


def test_load_off_its_request_gives_no_figure():
    with pytest.raises(PostError, match="load draws"):
        run(selections=[(2, 50e-6)], loads=[45e-6], copies=[45e-6])


def test_unknown_domain_is_refused():
    plot, events = synthetic_run([(1, 5e-6)])
    with pytest.raises(ValueError):
        conversion_checks(plot, events, [Conversion(3, 5e-6)], TRANSFER)


def test_unknown_code_bit_fails_the_conversion():
    plot, events = synthetic_run([(1, 5e-6)])
    bit = events["dc0"]
    events["dc0"] = Signal(bit.times, np.where(bit.times > 0, np.nan, bit.values))
    reasons, figures = conversion_checks(plot, events, [Conversion(1, 5e-6)], TRANSFER)
    assert reasons == ["conversion 1, domain 1: code or flag unknown after done"]
    assert figures == {}


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------
def oscillator_waveforms(charge, dead_time, currents, spans, metered=2e-9):
    """OSC and VRAMP of an oscillator with T = Q / I + td, with a sample at each edge."""
    rises = []
    for current, (t_from, t_to) in zip(currents, spans):
        period = charge / (current + metered) + dead_time
        rises.extend(np.arange(t_from - 0.3 * period, t_to, period))
    rises = np.array(rises)
    grid = np.arange(0.0, spans[-1][1] + 0.2e-6, 1e-9)
    t = np.union1d(grid, np.concatenate((rises - 1e-12, rises)))
    osc = VDD * square(t, rises, PULSE)
    last = rises[np.maximum(np.searchsorted(rises, t, side="right") - 1, 0)]
    vramp = np.clip(0.6 * (t - last) / 0.2e-6, 0.0, 0.6)
    return t, osc, vramp, np.full_like(t, metered)


SPANS = ((2e-6, 7e-6), (7.5e-6, 9e-6))


def test_fit_recovers_charge_and_dead_time():
    t, osc, vramp, metered = oscillator_waveforms(9.8e-12, 4.4e-9, (10e-6, 40e-6), SPANS)
    transfer, totals = oscillator_fit(t, osc, vramp, metered, VDD / 2, (10e-6, 40e-6), SPANS)
    assert totals == pytest.approx([10.002e-6, 40.002e-6], rel=1e-9)
    assert transfer.charge == pytest.approx(9.8e-12, rel=1e-6)
    assert transfer.dead_time == pytest.approx(4.4e-9, rel=1e-4)


def test_fit_needs_enough_periods():
    t, osc, vramp, metered = oscillator_waveforms(9.8e-12, 4.4e-9, (10e-6, 40e-6), SPANS)
    with pytest.raises(PostError, match="OSC edges"):
        oscillator_fit(t, osc, vramp, metered, VDD / 2, (10e-6, 40e-6), ((2e-6, 4e-6), SPANS[1]))


def test_fit_refuses_drifting_periods():
    t, osc, vramp, metered = oscillator_waveforms(9.8e-12, 4.4e-9, (10e-6, 40e-6), SPANS)
    # one edge moved by 10 ns makes the periods spread
    rises = np.nonzero(np.diff(osc) > 0)[0]
    late = rises[3]
    osc[late:late + 20] = 0.0
    with pytest.raises(PostError, match="spread"):
        oscillator_fit(t, osc, vramp, metered, VDD / 2, (10e-6, 40e-6), SPANS)


def test_fit_refuses_a_ramp_off_its_threshold():
    t, osc, vramp, metered = oscillator_waveforms(9.8e-12, 4.4e-9, (10e-6, 40e-6), SPANS)
    with pytest.raises(PostError, match="VRAMP peaks"):
        oscillator_fit(t, osc, 0.8 * vramp, metered, VDD / 2, (10e-6, 40e-6), SPANS)


def test_transfer_gives_no_code_without_current():
    assert TRANSFER.code(6.4e-6, 0.0) == 0.0
    assert TRANSFER.code(6.4e-6, -1e-9) == 0.0
