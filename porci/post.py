# ==============================================================================
# post.py   Figures from bench waveforms for signoff post scripts
# ==============================================================================

import os
import sys

import numpy as np

from .measure import (
    count_edges,
    crossings,
    endpoint_nonlinearity_pct,
    fit_transfer,
    frequency,
    ready_time,
    settling_two_steps,
)
from .nominal import nominal_code
from .raw import read_raw

WINDOW_CYCLES = 64
SYNC_CYCLES   = 2
LIMIT         = 30
COPY_CHECK    = 0.03
CHOP_SLIP     = 0.1      # CHOP toggle off its clk edge, in cycles
CODE_BITS     = ["v(c%d)" % bit for bit in range(10)]


class PostError(RuntimeError):
    """A figure could not be measured."""


def emit(name, value):
    print("%s = %.6g" % (name, value))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PostError("%s is not set" % name)
    return value


def waveform(name):
    return read_raw(os.path.join(environment("SIGNOFF_DIR"), name))


# ------------------------------------------------------------------------------
# Conversion checks
# ------------------------------------------------------------------------------
def window_mean(t, y):
    """Time average of y over the samples given."""
    if t.size < 2 or t[-1] <= t[0]:
        raise PostError("the conversion window holds no samples")
    return float(np.trapezoid(y, t) / (t[-1] - t[0]))


def expected_flag(window, iload):
    """Flag that the requested load should give at the nominal transfer."""
    return int(nominal_code(window, iload) > LIMIT)


def judge(code, flag, edges, expected, flag_wanted, source="this corner's model fit"):
    """Reasons a conversion failed: count, flag or conversion gain.

    source names where the expected code came from.
    """
    reasons = []
    if abs(code - edges) > 1:
        reasons.append("code %d against %d OSC edges" % (code, edges))
    if flag != flag_wanted:
        reasons.append("flag %d, expected %d" % (flag, flag_wanted))
    if abs(code - expected) > 2:
        reasons.append("code %d against %.2f from %s" % (code, expected, source))
    return reasons


def chop_toggles(t, chop, level, t_start, period, cycles):
    """CHOP's rise and fall in clk cycles after the window opened, and the reasons it failed.

    A chopped window holds one rise a quarter of the way in and one fall three
    quarters of the way in, with CHOP low where the window opens and closes.
    """
    t_stop = t_start + cycles * period
    rises = crossings(t, chop, level, "rise")
    falls = crossings(t, chop, level, "fall")
    rises = rises[(rises > t_start) & (rises < t_stop)]
    falls = falls[(falls > t_start) & (falls < t_stop)]
    reasons = []
    for name, moment in (("opens", t_start), ("closes", t_stop)):
        if np.interp(moment, t, chop) > level:
            reasons.append("CHOP high where the window %s" % name)
    if rises.size != 1 or falls.size != 1:
        reasons.append("CHOP rose %d and fell %d times in the window, once each expected"
                       % (rises.size, falls.size))
        return None, None, reasons

    rise = (rises[0] - t_start) / period
    fall = (falls[0] - t_start) / period
    for name, value, wanted in (("rose", rise, cycles / 4), ("fell", fall, 3 * cycles / 4)):
        if abs(value - wanted) > CHOP_SLIP:
            reasons.append("CHOP %s %.2f cycles into the window, %g expected" % (name, value, wanted))
    return rise, fall, reasons


# ------------------------------------------------------------------------------
# Oscillator transfer
# ------------------------------------------------------------------------------
def transfer_figures(currents, freqs):
    """Charge, dead time, zero-current intercept and nonlinearity of the transfer.

    For f = I / (Q + I td) the end-point line through the lowest and highest
    currents meets zero frequency at exactly -I1 I2 td / Q, so the intercept shows
    the dead time. A current I_L lost from VRAMP adds I_L to it but also lowers the
    fitted td, so the transfer alone cannot separate the two, and leak_na is the
    leakage figure.
    """
    currents = np.asarray(currents, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    charge, dead_time = fit_transfer(currents, freqs)
    order = np.argsort(currents, kind="stable")
    low, high = order[0], order[-1]
    slope = (freqs[high] - freqs[low]) / (currents[high] - currents[low])
    return {
        "q_pc": 1e12 * charge,
        "td_ns": 1e9 * dead_time,
        "i0_na": 1e9 * (currents[low] - freqs[low] / slope),
        "nl_pct": endpoint_nonlinearity_pct(currents, freqs),
    }


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def settle():
    plot = waveform("settle.raw")
    t, icopy = plot["time"], plot["i(vhold)"]
    up, down, worst = settling_two_steps(t, icopy, 20e-6, 40e-6, 0.01)
    emit("t_up_us", 1e6 * up)
    emit("t_down_us", 1e6 * down)
    emit("t_us", 1e6 * worst)


def ready_after(plot, t_event, t_end=None, agreement=0.02, tracking=False):
    """Ready time of the copied current after t_event, once the copy is shown to work.

    The copy must end within agreement of the load current, so a loop or bias
    that never started, whose copy also settles, gives no figure. With
    tracking, the ratio of copy to load is judged instead of the copy alone,
    for a load that still follows a slowly rising supply.
    """
    t, icopy, iload = plot["time"], plot["i(vhold)"], plot["i(vload)"]
    t_end = t[-1] if t_end is None else t_end
    copy_end = np.interp(t_end, t, icopy)
    load_end = np.interp(t_end, t, iload)
    if load_end <= 0 or abs(copy_end / load_end - 1) > agreement:
        raise PostError("the copy ends at %.4g A against a load of %.4g A" % (copy_end, load_end))
    if not tracking:
        return ready_time(t, icopy, t_event, 0.01, t_end=t_end)

    # from the last sample before the event, where the load is already flowing
    first = max(int(np.searchsorted(t, t_event)) - 1, 0)
    span = slice(first, None)
    if np.any(iload[span] <= 0):
        raise PostError("no load current after the supply reached 90%")
    return ready_time(t[span], icopy[span] / iload[span], t_event, 0.01, t_end=t_end)


def supply_time(plot, fraction=0.9):
    """Time at which VDD first reaches fraction of its final value."""
    vdd = plot["v(vdd)"]
    rises = crossings(plot["time"], vdd, fraction * vdd[-1], "rise")
    if rises.size == 0:
        raise PostError("VDD never reaches %g of its final value" % fraction)
    return rises[0]


def startup_figures(short, long):
    """Ready times after each power-up and after entering test mode, in seconds."""
    figures = {}

    # power-up in 1 us, judged from VDD at 90% up to TEST falling at 30 us
    figures["power_up"] = ready_after(short, supply_time(short), t_end=30e-6)

    # entering test mode at 50 us
    level = 0.5 * short["v(vdd)"][-1]
    rises = crossings(short["time"], short["v(test)"], level, "rise")
    rises = rises[rises > 40e-6]
    if rises.size == 0:
        raise PostError("TEST never rises after 40 us")
    figures["test_mode"] = ready_after(short, rises[0])

    # power-up in 1 ms, judged from VDD at 90%. The bench load still rises by
    # about 2% with the supply after that, so the copy is judged against it.
    figures["long_ramp"] = ready_after(long, supply_time(long), tracking=True)

    figures["ready"] = max(figures.values())
    return figures


def startup():
    figures = startup_figures(waveform("startup.raw"), waveform("startup_ramp.raw"))
    for name in ("power_up", "test_mode", "long_ramp", "ready"):
        emit("t_%s_us" % name, 1e6 * figures[name])


def osc():
    currents = np.array([5e-6, 16.25e-6, 27.5e-6, 38.75e-6, 50e-6])
    freqs = []
    for index in range(currents.size):
        plot = waveform("osc_%d.raw" % index)
        t, v = plot["time"], plot["v(osc)"]
        level = 0.5 * plot["v(vdd)"][-1]

        # periods from rising edges 3 to 8, after start-up
        rises = crossings(t, v, level, "rise")
        if rises.size < 8:
            raise PostError("%d OSC edges at %g A, eight are needed" % (rises.size, currents[index]))
        freqs.append(frequency(t, v, level, "rise", rises[2], rises[7]))

    for current, value in zip(currents, freqs):
        emit("f%d_mhz" % int(current * 1e6), value / 1e6)
    for name, value in transfer_figures(currents, freqs).items():
        emit(name, value)


def convert(fit):
    """Conversion checks against the model fitted at the run's own corner."""
    plot = waveform("convert.raw")
    t = plot["time"]
    level = 0.5 * np.max(plot["v(clk)"])
    period = 1.0 / frequency(t, plot["v(clk)"], level)
    failures = 0

    # end of the conversion
    done = crossings(t, plot["v(done)"], level, "rise")
    if done.size == 0:
        print("convert: done never rose")
        failures += 1
        t_read = t[-1]
        t_done = t[-1]
    else:
        t_done = done[0]
        t_read = min(t_done + 50e-9, t[-1])

    def bit(name):
        return int(np.interp(t_read, t, plot[name]) > level)

    code = sum(bit(name) << index for index, name in enumerate(CODE_BITS))
    flag = bit("v(flag)")

    # edges in the window, which the two-flop sampling delays by two cycles
    t_stop = t_done - SYNC_CYCLES * period
    t_start = t_stop - WINDOW_CYCLES * period
    edges = count_edges(t, plot["v(osc)"], level, t_start, t_stop)
    span = (t >= t_start) & (t <= t_stop)
    iddq = window_mean(t[span], plot["i(vload)"][span])
    icopy = window_mean(t[span], plot["i(vmeter)"][span])
    if abs(icopy / iddq - 1) > COPY_CHECK:
        raise PostError("copied current %.4g A is more than %.0f%% from IDDQ %.4g A"
                        % (icopy, 100 * COPY_CHECK, iddq))

    # the conversion runs chopped
    rise, fall, reasons = chop_toggles(t, plot["v(chop)"], level, t_start, period, WINDOW_CYCLES)

    window = WINDOW_CYCLES * period
    iload = float(environment("SIGNOFF_ILOAD"))
    corner = environment("SIGNOFF_CORNER")
    expected = fit.code(window, iddq, chopped=True)
    reasons += judge(code, flag, edges, expected, expected_flag(window, iload))
    for reason in reasons:
        print("convert: %s" % reason)
        failures += 1

    if rise is not None:
        emit("chop_rise_cycles", rise)
        emit("chop_fall_cycles", fall)
    emit("icopy_ua", 1e6 * icopy)
    emit("code", code)
    emit("edges", edges)
    emit("flag", flag)
    emit("expected_code", expected)
    emit("failures", failures)
    if corner == "tt":
        emit("code_err_lsb", abs(code - nominal_code(window, iddq)))


BENCHES = {
    "settle":  settle,
    "startup": startup,
    "osc":     osc,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python -m porci.post {%s}" % "|".join(BENCHES), file=sys.stderr)
        return 2
    BENCHES[argv[0]]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
