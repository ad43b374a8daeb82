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
from .raw import read_raw

# ------------------------------------------------------------------------------
# Nominal oscillator transfer
# ------------------------------------------------------------------------------
# Q and td of the osc bench at each locked corner (schematic). The tt pair is
# the datasheet's nominal transfer f = I / (Q + I td).
OSC_BENCH = {
    "tt":   (10.19e-12, 7.02e-9),
    "slow": (11.00e-12, 13.45e-9),
    "fast": (9.27e-12,  6.56e-9),
}

WINDOW_CYCLES = 64
SYNC_CYCLES   = 2
LIMIT         = 30
COPY_CHECK    = 0.03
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


def expected_code(corner, window, current):
    """Periods in the window from that corner's osc bench transfer."""
    charge, dead_time = OSC_BENCH[corner]
    return window * current / (charge + current * dead_time)


def expected_flag(window, iload):
    """Flag that the requested load should give at the nominal transfer."""
    return int(expected_code("tt", window, iload) > LIMIT)


def judge(code, flag, edges, expected, flag_wanted):
    """Reasons a conversion failed: count, flag or conversion gain."""
    reasons = []
    if abs(code - edges) > 1:
        reasons.append("code %d against %d OSC edges" % (code, edges))
    if flag != flag_wanted:
        reasons.append("flag %d, expected %d" % (flag, flag_wanted))
    if abs(code - expected) > 2:
        reasons.append("code %d against %.2f expected at this corner" % (code, expected))
    return reasons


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


def startup():
    plot = waveform("startup.raw")
    t, icopy = plot["time"], plot["i(vhold)"]
    supply = plot["v(vdd)"][-1]

    # power-up, judged from VDD at 90%
    t_supply = crossings(t, plot["v(vdd)"], 0.9 * supply, "rise")[0]
    power_up = ready_time(t, icopy, t_supply, 0.01, t_end=30e-6)

    # entering test mode at 50 us
    rises = crossings(t, plot["v(test)"], 0.5 * supply, "rise")
    t_test = rises[rises > 40e-6]
    if t_test.size == 0:
        raise PostError("TEST never rises after 40 us")
    test_mode = ready_time(t, icopy, t_test[0], 0.01)

    emit("t_power_up_us", 1e6 * power_up)
    emit("t_test_mode_us", 1e6 * test_mode)
    emit("t_ready_us", 1e6 * max(power_up, test_mode))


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


def convert():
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

    window = WINDOW_CYCLES * period
    iload = float(environment("SIGNOFF_ILOAD"))
    corner = environment("SIGNOFF_CORNER")
    if corner not in OSC_BENCH:
        raise PostError("no osc bench figures for corner %r" % corner)
    expected = expected_code(corner, window, iddq)
    for reason in judge(code, flag, edges, expected, expected_flag(window, iload)):
        print("convert: %s" % reason)
        failures += 1

    emit("icopy_ua", 1e6 * icopy)
    emit("code", code)
    emit("edges", edges)
    emit("flag", flag)
    emit("expected_code", expected)
    emit("failures", failures)
    if corner == "tt":
        emit("code_err_lsb", abs(code - expected_code("tt", window, iddq)))


BENCHES = {
    "settle":  settle,
    "startup": startup,
    "osc":     osc,
    "convert": convert,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python -m porci.post {%s}" % "|".join(BENCHES), file=sys.stderr)
        return 2
    BENCHES[argv[0]]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
