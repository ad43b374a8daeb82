# ==============================================================================
# blocks.py   Block runs and the real-number model fit
# ==============================================================================

import os

import numpy as np

# ngspice puts the project root on the path
from ngspice import BENCH, simulate

from porci.fit import (
    ModelFit,
    chopped_copy_lines,
    copy_line,
    copy_time_constant,
    level_at_edges,
    oscillator_transfer,
    periods,
    window_average,
)
from porci.post import PostError, environment
from porci.raw import read_raw

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
THRESHOLD    = 0.6
RAMP_CURRENT = (10e-6, 40e-6)
FIRST_RISE   = 2            # the first OSC pulse comes with the enable
PERIODS      = 3
SPREAD_MAX   = 1e-3         # period spread of a settled oscillator
KICK_MAX     = 0.01         # VTH off its source at a decision, V

LOADS        = (10e-6, 40e-6)
COPY_CHECK   = 0.03
T_SETTLED    = 6e-6         # end of the averaging window, and the step
T_AVERAGE    = 0.5e-6
T_STEP_END   = 11e-6
STEP_RANGE   = (0.1, 0.4)

OSC_SAVED    = "v(osc) v(vdd) v(vramp) v(xosc.gate) v(vth)"
COPY_SAVED   = "i(vmeter) i(vload) i(voff) v(vdd) v(vmon) v(chop)"


# Bench load lengths for LOADS at the locked corners, interpolated on log
# scales between the lengths that the convert bench's trim search found for
# 5, 20 and 50 uA (header and OTA extracted). The fit needs no exact current,
# so the block runs skip the search.
LOAD_LENGTHS = {
    "tt":   (30.2e-6, 9.70e-6),
    "slow": (28.1e-6, 7.98e-6),
    "fast": (25.4e-6, 11.8e-6),
}


def load_lengths(corner):
    """Lengths for LOADS, or else the trim search's own first guess."""
    if corner in LOAD_LENGTHS:
        return LOAD_LENGTHS[corner]
    return tuple(50e-6 * (5e-6 / current) ** 0.8 for current in LOADS)


def period_estimate(current):
    return 16.5e-12 * THRESHOLD / current + 5e-9


# ------------------------------------------------------------------------------
# Oscillator at two ramp currents
# ------------------------------------------------------------------------------
def oscillator_runs(folder):
    lines = [".include %s/fit_osc.inc" % BENCH, ".param vthres = %g" % THRESHOLD,
             ".control", "set num_threads=1", "set filetype=binary"]
    for index, current in enumerate(RAMP_CURRENT):
        # one period to spare after the last rise counted, for a slower corner
        t_stop = 50e-9 + (FIRST_RISE + PERIODS) * period_estimate(current)
        lines += ["alterparam iramp = %.6e" % current, "reset", "save %s" % OSC_SAVED,
                  "tran 1n %.6e" % t_stop, "write fit_osc_%d.raw" % index]
    lines += [".endc", ""]
    simulate(folder, "fit_osc", "model fit, oscillator", "\n".join(lines))

    measured = []
    for index, current in enumerate(RAMP_CURRENT):
        plot = read_raw(os.path.join(folder, "fit_osc_%d.raw" % index))
        t = plot["time"]
        level = 0.5 * plot["v(vdd)"][-1]
        span = periods(t, plot["v(osc)"], level, FIRST_RISE, PERIODS)
        spread = (span.max() - span.min()) / span.mean()
        if spread > SPREAD_MAX:
            raise PostError("OSC periods at %g A spread by %.3g%%" % (current, 100 * spread))

        # residue where the switch opens, threshold where it closes
        gate = plot["v(xosc.gate)"]
        residue = level_at_edges(t, plot["v(vramp)"], gate, level, "fall", FIRST_RISE, PERIODS)
        decision = level_at_edges(t, plot["v(vth)"], gate, level, "rise", FIRST_RISE, PERIODS)
        kick = np.max(np.abs(decision - THRESHOLD))
        if kick > KICK_MAX:
            raise PostError("VTH is %.1f mV off at the decisions at %g A" % (1e3 * kick, current))
        measured.append((span.mean(), residue.mean()))

    charge, dead_time = oscillator_transfer(RAMP_CURRENT, [period for period, _ in measured])
    residue = float(np.mean([value for _, value in measured]))
    return charge, dead_time, residue


# ------------------------------------------------------------------------------
# Copy path at two loads in each CHOP state, with a step at the first
# ------------------------------------------------------------------------------
# CHOP state, load index, and whether the run steps the load
COPY_RUNS = [(0, 0, True), (0, 1, False), (1, 0, False), (1, 1, False)]


def copy_runs(folder):
    lengths = load_lengths(environment("SIGNOFF_CORNER"))
    lines = [".param lload = %.6e" % lengths[0],
             ".include %s/fit_copy.inc" % BENCH,
             ".control", "set num_threads=1", "set filetype=binary"]
    for index, (state, load, stepped) in enumerate(COPY_RUNS):
        # a run without a step has it after its end
        t_step, t_stop = (T_SETTLED, T_STEP_END) if stepped else (1.0, T_SETTLED)
        lines += ["alterparam lload = %.6e" % lengths[load],
                  "alterparam tstep = %.6e" % t_step,
                  "alterparam chopstate = %d" % state, "reset", "save %s" % COPY_SAVED,
                  "tran 20n %.6e" % t_stop, "write fit_copy_%d.raw" % index]
    lines += [".endc", ""]
    simulate(folder, "fit_copy", "model fit, copy path", "\n".join(lines))

    iddq = {0: [], 1: []}
    icopy = {0: [], 1: []}
    leakage = []
    for index, (state, load, stepped) in enumerate(COPY_RUNS):
        plot = read_raw(os.path.join(folder, "fit_copy_%d.raw" % index))
        t = plot["time"]
        high = plot["v(chop)"][-1] > 0.5 * plot["v(vdd)"][-1]
        if high != bool(state):
            raise PostError("CHOP is %s in the state %d run" % ("high" if high else "low", state))
        window = (T_SETTLED - T_AVERAGE, T_SETTLED)
        current = window_average(t, plot["i(vload)"], *window)
        copy = window_average(t, plot["i(vmeter)"], *window)
        if current <= 0 or abs(copy / current - 1) > COPY_CHECK:
            raise PostError("the copy reads %.4g A against a load of %.4g A in CHOP state %d"
                            % (copy, current, state))
        iddq[state].append(current)
        icopy[state].append(copy)
        if state == 0:
            leakage.append(window_average(t, plot["i(voff)"], *window))

        if stepped:
            step = plot["i(vload)"][-1] / current - 1
            if not STEP_RANGE[0] <= step <= STEP_RANGE[1]:
                raise PostError("the load stepped by %.1f%%" % (100 * step))
            tau = copy_time_constant(t, plot["i(vmeter)"], plot["i(vload)"], T_SETTLED)

    # MB's off current at the larger drop, where it is largest
    gain, offset, offset_chop = chopped_copy_lines(
        [copy_line(iddq[state], icopy[state], leakage[1]) for state in (0, 1)])
    return gain, offset, offset_chop, leakage[1], tau, iddq[0]


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def fit_model(folder):
    """Model parameters at the run's corner, and the fit loads' currents."""
    charge, dead_time, residue = oscillator_runs(folder)
    gain, offset, offset_chop, leakage, tau, iddq = copy_runs(folder)
    # The single porci has one channel, and no bench runs a second one yet, so
    # the second channel's gain and offset equal the first's.
    fit = ModelFit(charge=charge, dead_time=dead_time, threshold=THRESHOLD, residue=residue,
                   gain=gain, offset=offset, gain_2=gain, offset_2=offset,
                   offset_chop=offset_chop, leakage=leakage, tau=tau)
    loads = {"fit_low_ua": 1e6 * iddq[0], "fit_high_ua": 1e6 * iddq[1]}
    return fit, loads
