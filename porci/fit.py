# ==============================================================================
# fit.py   Real-number model parameters from the block runs
# ==============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np

from .measure import crossings

__all__ = [
    "ModelFit",
    "oscillator_transfer",
    "copy_line",
    "chopped_copy_lines",
    "copy_time_constant",
    "periods",
    "level_at_edges",
    "window_average",
    "read_figures",
]


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _values(values, name, count=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError("%s must be one-dimensional" % name)
    if count is not None and values.size != count:
        raise ValueError("%s needs %d values, got %d" % (name, count, values.size))
    if not np.all(np.isfinite(values)):
        raise ValueError("%s holds a value that is not finite" % name)
    return values


def _waveform(t, y, name):
    t = _values(t, "time")
    y = _values(y, name)
    if t.size != y.size:
        raise ValueError("time has %d points, %s has %d" % (t.size, name, y.size))
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("%s needs at least two points in time order" % name)
    return t, y


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------
def oscillator_transfer(currents, periods_s):
    """Q and td of T = Q / I + td, solved exactly through two points."""
    currents = _values(currents, "currents", 2)
    periods_s = _values(periods_s, "periods", 2)
    if np.any(currents <= 0) or np.any(periods_s <= 0):
        raise ValueError("currents and periods must be positive")
    if currents[0] == currents[1]:
        raise ValueError("the two currents must differ")

    charge = (periods_s[0] - periods_s[1]) / (1.0 / currents[0] - 1.0 / currents[1])
    dead_time = periods_s[0] - charge / currents[0]
    if charge <= 0 or dead_time <= 0:
        raise ValueError("no oscillator transfer: Q = %.4g C, td = %.4g s" % (charge, dead_time))
    return float(charge), float(dead_time)


def periods(t, v, level, first, count):
    """Periods between rising crossings first to first + count (numbered from 1)."""
    if first < 1 or count < 1:
        raise ValueError("first and count must be at least 1")
    t, v = _waveform(t, v, "v")
    rises = crossings(t, v, level, "rise")
    if rises.size < first + count:
        raise ValueError("%d rising crossings, %d are needed" % (rises.size, first + count))
    return np.diff(rises[first - 1:first + count])


def level_at_edges(t, y, edge_signal, level, edge, first, count):
    """y at the crossings first to first + count - 1 of edge_signal (numbered from 1)."""
    if first < 1 or count < 1:
        raise ValueError("first and count must be at least 1")
    t, y = _waveform(t, y, "y")
    _, edge_signal = _waveform(t, edge_signal, "edge signal")
    times = crossings(t, edge_signal, level, edge)
    if times.size < first + count - 1:
        raise ValueError("%d %s crossings, %d are needed" % (times.size, edge, first + count - 1))
    return np.interp(times[first - 1:first - 1 + count], t, y)


# ------------------------------------------------------------------------------
# Copy path
# ------------------------------------------------------------------------------
def window_average(t, y, t_from, t_to):
    """Time average of y from t_from to t_to, interpolated at both ends."""
    t, y = _waveform(t, y, "y")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError("the window must lie inside the waveform, in time order")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
    return float(np.trapezoid(values, times) / (t_to - t_from))


def copy_line(iddq, icopy, leakage):
    """Gain and offset of Icopy = gain (IDDQ - leakage) + offset through two loads.

    The loads must be at least two times apart, which also rejects a load
    stuck at zero current.
    """
    iddq = _values(iddq, "iddq", 2)
    icopy = _values(icopy, "icopy", 2)
    leakage = float(leakage)
    if not math.isfinite(leakage):
        raise ValueError("leakage must be finite")
    if np.any(iddq <= 0):
        raise ValueError("both loads must draw current")
    if iddq.max() < 2 * iddq.min():
        raise ValueError("loads of %.4g and %.4g A are less than two times apart" % tuple(iddq))

    net = iddq - leakage
    gain = (icopy[1] - icopy[0]) / (net[1] - net[0])
    offset = icopy[0] - gain * net[0]
    return float(gain), float(offset)


def chopped_copy_lines(lines):
    """Gain, fixed offset and chopped offset from the copy lines of both CHOP states.

    lines holds (gain, offset) of state 0 and of state 1. The model takes the
    mean gain, the mean offset as the fixed part, and half the difference of
    the offsets as the part that adds in state 0 and subtracts in state 1.
    """
    if len(lines) != 2:
        raise ValueError("two CHOP states need two copy lines, got %d" % len(lines))
    (gain_0, offset_0), (gain_1, offset_1) = lines
    values = [gain_0, offset_0, gain_1, offset_1]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a copy line is not finite")
    return 0.5 * (gain_0 + gain_1), 0.5 * (offset_0 + offset_1), 0.5 * (offset_0 - offset_1)


def copy_time_constant(t, icopy, iddq, t_step):
    """Time constant of a first-order response with the copy's lag behind the load.

    The area between each waveform and its final value, over the step, is the
    first moment of its response and equals tau for a first-order one. The
    load's own area is subtracted, so the load's edge and overshoot do not count.
    Each starts from its last sample before t_step and ends at its last sample.
    """
    t, icopy = _waveform(t, icopy, "icopy")
    _, iddq = _waveform(t, iddq, "iddq")
    if not t[0] < t_step < t[-1]:
        raise ValueError("the step must lie inside the waveform")
    first = int(np.searchsorted(t, t_step)) - 1

    def area(y):
        before, after = y[first], y[-1]
        if abs(after - before) < 0.05 * abs(after):
            raise ValueError("no step in the waveform at %.4g s" % t_step)
        error = (after - y[first:]) / (after - before)
        return float(np.trapezoid(error, t[first:])), (after - before) / before

    copy_area, copy_step = area(icopy)
    load_area, load_step = area(iddq)
    if copy_step * load_step <= 0:
        raise ValueError("the copy steps against the load")
    tau = copy_area - load_area
    if tau <= 0:
        raise ValueError("the copy leads the load by %.4g s" % -tau)
    return tau


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
# Printed name, attribute and scale to the printed unit
FIGURES = [
    ("q_pc",           "charge",      1e12),
    ("td_ns",          "dead_time",   1e9),
    ("vth_v",          "threshold",   1.0),
    ("residue_mv",     "residue",     1e3),
    ("gain",           "gain",        1.0),
    ("offset_na",      "offset",      1e9),
    ("gain_2",         "gain_2",      1.0),
    ("offset_2_na",    "offset_2",    1e9),
    ("offset_chop_na", "offset_chop", 1e9),
    ("leak_na",        "leakage",     1e9),
    ("tau_ns",         "tau",         1e9),
]


@dataclass(frozen=True)
class ModelFit:
    """Parameters of model/porci_model.sv in SI units.

    gain and offset belong to the first channel, channel 0, which the single
    porci has, and gain_2 and offset_2 to the second, channel 1.
    """

    charge:      float
    dead_time:   float
    threshold:   float
    residue:     float
    gain:        float
    offset:      float
    gain_2:      float
    offset_2:    float
    offset_chop: float
    leakage:     float
    tau:         float

    def __post_init__(self):
        for _, attribute, _ in FIGURES:
            if not math.isfinite(getattr(self, attribute)):
                raise ValueError("%s is not finite" % attribute)
        if self.charge <= 0 or self.dead_time <= 0 or self.tau <= 0:
            raise ValueError("Q, td and tau must be positive")
        if self.threshold <= self.residue:
            raise ValueError("the threshold must lie above the residue")

    def copy(self, iddq, state=0, channel=0):
        """Settled copied current in CHOP state 0 or 1 through channel 0 or 1.

        The chopped offset adds in state 0 and subtracts in state 1, and the
        PMOS cascode keeps the copy from going negative.
        """
        if state not in (0, 1):
            raise ValueError("CHOP state %r is neither 0 nor 1" % (state,))
        if channel not in (0, 1):
            raise ValueError("channel %r is neither 0 nor 1" % (channel,))
        gain, offset = (self.gain, self.offset) if channel == 0 else (self.gain_2, self.offset_2)
        chopped = self.offset_chop if state == 0 else -self.offset_chop
        return max(gain * (iddq - self.leakage) + offset + chopped, 0.0)

    def frequency(self, iddq, state=0, channel=0):
        current = self.copy(iddq, state, channel)
        return current / (self.charge + current * self.dead_time)

    def code(self, window_s, iddq, chopped=False, channel=0):
        """Periods in a window of window_s seconds, before the code saturates.

        A chopped window spends half its time in each CHOP state.
        """
        if chopped:
            return 0.5 * window_s * (self.frequency(iddq, 0, channel)
                                     + self.frequency(iddq, 1, channel))
        return window_s * self.frequency(iddq, 0, channel)

    def figures(self):
        return {name: scale * getattr(self, attribute) for name, attribute, scale in FIGURES}

    def plusargs(self):
        return ["+%s=%.10g" % (name, value) for name, value in self.figures().items()]

    @classmethod
    def from_figures(cls, figures):
        missing = [name for name, _, _ in FIGURES if name not in figures]
        if missing:
            raise ValueError("model figures missing: %s" % ", ".join(missing))
        return cls(**{attribute: figures[name] / scale for name, attribute, scale in FIGURES})


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """The 'name = value' lines for names; each must appear exactly once as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError("%s is printed twice" % name)
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError("%s is not a number: %r" % (name, value)) from None
        if not math.isfinite(found[name]):
            raise ValueError("%s is not finite: %r" % (name, value))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("not printed: %s" % ", ".join(missing))
    return found
