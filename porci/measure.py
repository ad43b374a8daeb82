# ==============================================================================
# measure.py   Waveform measurements for the Porci benches
# ==============================================================================

import numpy as np

__all__ = [
    "crossings",
    "frequency",
    "count_edges",
    "settling_time",
    "settling_two_steps",
    "ready_time",
    "endpoint_nonlinearity_pct",
    "fit_transfer",
]

EDGES = ("rise", "fall")


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _vectors(x, y, minimum=1, names=("x", "y")):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError("%s and %s must be one-dimensional" % names)
    if x.size != y.size:
        raise ValueError("%s has %d points, %s has %d" % (names[0], x.size, names[1], y.size))
    if x.size < minimum:
        raise ValueError("at least %d points are needed, got %d" % (minimum, x.size))
    if np.isnan(x).any() or np.isnan(y).any():
        raise ValueError("NaN in %s or %s" % names)
    return x, y


def _waveform(t, v, minimum=2):
    t, v = _vectors(t, v, minimum, ("t", "v"))
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError("%s must be finite" % name)
    return value


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------
def crossings(t, v, level, edge="rise"):
    """Times where v crosses level in the given direction, interpolated linearly.

    A sample exactly at the level counts once, on the interval that reaches it.
    """
    if edge not in EDGES:
        raise ValueError("edge must be 'rise' or 'fall', got %r" % (edge,))
    t, v = _waveform(t, v)
    level = _finite(level, "level")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]

    v0, v1 = before[index], after[index]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def _in_span(times, t_start, t_stop):
    if t_start is not None:
        times = times[times >= t_start]
    if t_stop is not None:
        times = times[times <= t_stop]
    return times


def frequency(t, v, level, edge="rise", t_start=None, t_stop=None):
    """Mean frequency of the full periods between the first and last crossing in the span."""
    times = _in_span(crossings(t, v, level, edge), t_start, t_stop)
    if times.size < 2:
        raise ValueError("%d %s crossings of %g in the span, two are needed"
                         % (times.size, edge, level))
    return (times.size - 1) / (times[-1] - times[0])


def count_edges(t, v, level, t_start, t_stop, edge="rise"):
    """Crossings in the half-open span t_start < t <= t_stop."""
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError("t_stop must be after t_start")
    times = crossings(t, v, level, edge)
    return int(np.count_nonzero((times > t_start) & (times <= t_stop)))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def _segment(t, y, t_from, tolerance, t_end):
    """Checked waveform, start, end and tolerance of one settling segment."""
    t, y = _waveform(t, y)
    t_from = _finite(t_from, "start time")
    tolerance = _finite(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    t_end = t[-1] if t_end is None else _finite(t_end, "t_end")
    if not t[0] <= t_from < t_end <= t[-1]:
        raise ValueError("the start and t_end must lie inside the waveform, in that order")
    return t, y, t_from, tolerance, t_end


def _last_exit(t, y, t_from, t_end, band):
    """Time after t_from at which y last leaves the band around y(t_end)."""
    final = np.interp(t_end, t, y)
    inside = (t > t_from) & (t < t_end)
    times = np.concatenate(([t_from], t[inside], [t_end]))
    error = np.abs(np.concatenate(([np.interp(t_from, t, y)], y[inside], [final])) - final)

    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    leave = times[last] + fraction * (times[last + 1] - times[last])
    return float(leave - t_from)


def settling_time(t, y, t_step, tolerance, t_end=None):
    """Time after t_step until y last leaves the band around its final value.

    The final value is y at the end of the segment (t_end, or the last sample),
    the initial value is y at t_step, and the band is plus or minus tolerance
    times the step between them.
    """
    t, y, t_step, tolerance, t_end = _segment(t, y, t_step, tolerance, t_end)
    step = np.interp(t_end, t, y) - np.interp(t_step, t, y)
    if step == 0:
        raise ValueError("no step between t_step and t_end")
    return _last_exit(t, y, t_step, t_end, tolerance * abs(step))


def settling_two_steps(t, y, t_first, t_second, tolerance):
    """Settling of a waveform with two opposite steps, up then down or down then up.

    The first step settles towards y at t_second and the second towards y at the
    last sample. Returns (first, second, worst).
    """
    t, y = _waveform(t, y)
    t_first = _finite(t_first, "t_first")
    t_second = _finite(t_second, "t_second")
    if not t_first < t_second:
        raise ValueError("t_second must be after t_first")

    start, middle, end = np.interp([t_first, t_second, t[-1]], t, y)
    if (middle - start) * (end - middle) >= 0:
        raise ValueError("the two steps must go in opposite directions")

    first = settling_time(t, y, t_first, tolerance, t_end=t_second)
    second = settling_time(t, y, t_second, tolerance)
    return first, second, max(first, second)


def ready_time(t, y, t_event, tolerance, t_end=None):
    """Time after t_event until y last leaves plus or minus tolerance of its final value.

    Unlike settling_time the band scales with the final value, not with a step,
    so a quantity that starts from zero after a power-up can be judged.
    """
    t, y, t_event, tolerance, t_end = _segment(t, y, t_event, tolerance, t_end)
    final = np.interp(t_end, t, y)
    if final == 0:
        raise ValueError("final value is zero")
    return _last_exit(t, y, t_event, t_end, tolerance * abs(final))


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------
def endpoint_nonlinearity_pct(x, y):
    """Largest distance from the end-point line, in % of y at the largest x."""
    x, y = _vectors(x, y, minimum=2)
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if x[-1] == x[0]:
        raise ValueError("x must span a range")
    if y[-1] == 0:
        raise ValueError("y at the largest x is zero")

    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return float(100.0 * np.max(np.abs(y - line)) / abs(y[-1]))


def fit_transfer(current, frequency):
    """Least-squares fit of 1/f = q/I + td; returns (q, td)."""
    current, frequency = _vectors(current, frequency, minimum=2, names=("current", "frequency"))
    if np.any(current <= 0) or np.any(frequency <= 0):
        raise ValueError("current and frequency must be positive")
    if np.unique(current).size < 2:
        raise ValueError("at least two different currents are needed")

    design = np.column_stack((1.0 / current, np.ones_like(current)))
    (charge, dead_time), *_ = np.linalg.lstsq(design, 1.0 / frequency, rcond=None)
    return float(charge), float(dead_time)
