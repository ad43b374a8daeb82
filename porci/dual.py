# ==============================================================================
# dual.py   Conversion checks of porci_dual
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .fit import oscillator_transfer, window_average
from .measure import count_edges, crossings
from .nominal import nominal_code
from .post import COPY_CHECK, SYNC_CYCLES, WINDOW_CYCLES, PostError, chop_toggles, judge

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# The flag threshold sits between the nominal codes of 5 uA (3.3) and 50 uA
# (31.9) in a 64-cycle window at 10 MHz. The single porci's limit of 30 lies
# within 2 LSB of the 50 uA code at this clock.
LIMIT        = 16
LOAD_CHECK   = 0.03
SETTLE       = 64
SETTLE_SLIP  = 0.5        # cycles
READ_DELAY   = 50e-9
FIT_PERIODS  = 3
SPREAD_MAX   = 1e-3
SWING_CHECK  = 0.05       # VRAMP peak off VTH, V
THRESHOLD    = 0.6
CODE_NODES   = ["dc%d" % bit for bit in range(10)]


@dataclass(frozen=True)
class Transfer:
    """Oscillator transfer f = I / (Q + I td) of one corner's porci_dual."""

    charge:    float
    dead_time: float

    def code(self, window_s, current):
        """Periods in a window of window_s seconds at a ramp current."""
        if current <= 0:
            return 0.0
        return window_s * current / (self.charge + current * self.dead_time)


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------
def oscillator_fit(t, osc, vramp, metered, level, currents, spans):
    """Transfer through two ramp currents, each measured over whole periods in its span.

    metered is the current that the select cells add to the source, which
    counts towards the ramp current.
    """
    if len(currents) != 2 or len(spans) != 2:
        raise ValueError("the fit needs two currents, each with its span")
    rises = crossings(t, osc, level, "rise")
    totals, mean_periods = [], []
    for current, (t_from, t_to) in zip(currents, spans):
        inside = rises[(rises >= t_from) & (rises <= t_to)]
        if inside.size < FIT_PERIODS + 1:
            raise PostError("%d OSC edges at %g A between %g and %g s, %d are needed"
                            % (inside.size, current, t_from, t_to, FIT_PERIODS + 1))
        span = np.diff(inside)
        spread = (span.max() - span.min()) / span.mean()
        if spread > SPREAD_MAX:
            raise PostError("OSC periods at %g A spread by %.3g%%" % (current, 100 * spread))
        whole = (t >= inside[0]) & (t <= inside[-1])
        peak = vramp[whole].max()
        if abs(peak - THRESHOLD) > SWING_CHECK:
            raise PostError("VRAMP peaks at %.3f V at %g A, against %g V" % (peak, current, THRESHOLD))
        totals.append(current + window_average(t, metered, inside[0], inside[-1]))
        mean_periods.append(span.mean())
    charge, dead_time = oscillator_transfer(totals, mean_periods)
    return Transfer(charge, dead_time), totals


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Conversion:
    """One conversion of a run: the selected domain and its requested load."""

    domain: int
    iload:  float


def read_code(events, moment):
    """Code and flag held at moment, or None for a bit that is unknown there."""
    bits = [events[name].at(moment) for name in CODE_NODES + ["dflag"]]
    if any(np.isnan(bit) for bit in bits):
        return None, None
    code = sum(int(bit) << index for index, bit in enumerate(bits[:10]))
    return code, int(bits[10])


def last_rise_before(t, v, level, moment):
    rises = crossings(t, v, level, "rise")
    rises = rises[rises <= moment]
    return rises[-1] if rises.size else None


def conversion_checks(plot, events, conversions, transfer, limit=LIMIT):
    """Reasons that each conversion failed, and the figures of each.

    A conversion fails on its code against the OSC edges counted in its
    window (within 1), its flag against the nominal transfer at the requested
    load, and its code against the transfer at the selected channel's copy
    metered over the window (within 2). The selected channel's TEST must be
    high through the window and for a settle phase before it, and the other
    channel's low. The copy must lie within 3% of the load and the load within
    3% of its request, or no figure is given.

    plot holds the analog waveforms, and events the logic's clk, done, flag
    and code (dclk, ddone, dflag, dc0 to dc9). The deselected channel's
    figure is its mean current into VRAMP over the window, which holds the
    charge of its capacitance over part of a ramp as well as its leakage.
    """
    t = plot["time"]
    level = 0.5 * plot["v(vdd)"][-1]
    clock = events["dclk"].edges("rise")
    if clock.size < 2:
        raise PostError("clk has %d rising edges" % clock.size)
    period = float(np.mean(np.diff(clock)))
    window = WINDOW_CYCLES * period
    done = events["ddone"].edges("rise")
    reasons = []
    figures = {}

    if done.size < len(conversions):
        reasons += ["done rose %d times, %d conversions expected" % (done.size, len(conversions))]
        for number in range(done.size + 1, len(conversions) + 1):
            reasons.append("conversion %d never ended" % number)
    if done.size > len(conversions):
        reasons.append("done rose %d times, %d conversions expected" % (done.size, len(conversions)))

    for number, (conversion, t_done) in enumerate(zip(conversions, done), start=1):
        if conversion.domain not in (1, 2):
            raise ValueError("domain %r is neither 1 nor 2" % (conversion.domain,))
        other = 3 - conversion.domain
        label = "conversion %d, domain %d" % (number, conversion.domain)
        found = []

        # window, which the two-flop sampling delays by two cycles
        code, flag = read_code(events, t_done + READ_DELAY)
        if code is None:
            reasons.append("%s: code or flag unknown after done" % label)
            continue
        t_stop = t_done - SYNC_CYCLES * period
        t_start = t_stop - window
        if t_start <= t[0]:
            raise PostError("%s: the window opens before the run starts" % label)
        edges = count_edges(t, plot["v(osc)"], level, t_start, t_stop)

        # operating point
        iddq = window_average(t, plot["i(vload%d)" % conversion.domain], t_start, t_stop)
        icopy = window_average(t, plot["i(vmeter%d)" % conversion.domain], t_start, t_stop)
        ideselected = window_average(t, plot["i(vmeter%d)" % other], t_start, t_stop)
        if abs(iddq / conversion.iload - 1) > LOAD_CHECK:
            raise PostError("%s: the load draws %.4g A against %g A" % (label, iddq, conversion.iload))
        if abs(icopy / iddq - 1) > COPY_CHECK:
            raise PostError("%s: copied current %.4g A is more than %.0f%% from IDDQ %.4g A"
                            % (label, icopy, 100 * COPY_CHECK, iddq))

        # selection and settle phase
        inside = (t >= t_start) & (t <= t_stop)
        selected = plot["v(test%d)" % conversion.domain]
        if selected[inside].min() < level:
            found.append("TEST%d low in the window" % conversion.domain)
        if plot["v(test%d)" % other][inside].max() > level:
            found.append("TEST%d high in the window" % other)
        rise = last_rise_before(t, selected, level, t_start)
        settle = -1.0 if rise is None else (t_start - rise) / period
        if rise is None:
            found.append("TEST%d never rose before the window" % conversion.domain)
        elif settle < SETTLE - SETTLE_SLIP:
            found.append("window opened %.2f cycles after TEST%d rose, %d expected"
                         % (settle, conversion.domain, SETTLE))

        # chopped window
        _, _, chop_reasons = chop_toggles(t, plot["v(chop)"], level, t_start, period, WINDOW_CYCLES)
        found += chop_reasons

        expected = transfer.code(window, icopy)
        flag_wanted = int(nominal_code(window, conversion.iload) > limit)
        found += judge(code, flag, edges, expected, flag_wanted,
                       source="the transfer at the metered copy")
        reasons += ["%s: %s" % (label, reason) for reason in found]

        figures.update({
            "code_%d" % number:          code,
            "edges_%d" % number:         edges,
            "flag_%d" % number:          flag,
            "expected_%d" % number:      expected,
            "iddq_%d_ua" % number:       1e6 * iddq,
            "icopy_%d_ua" % number:      1e6 * icopy,
            "deselected_%d_na" % number: 1e9 * ideselected,
            "settle_%d_cycles" % number: settle,
            "vdd2_open_%d_v" % number:   float(np.interp(t_start, t, plot["v(vdd2)"])),
            "vdd2_close_%d_v" % number:  float(np.interp(t_stop, t, plot["v(vdd2)"])),
        })
    return reasons, figures
