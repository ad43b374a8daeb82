# ==============================================================================
# transfer.py   Model conversions against the fitted transfer
# ==============================================================================

import math
import re

from .fit import read_figures
from .nominal import CODE_MAX

__all__ = ["read_conversions", "code_error", "worst_error", "MISS_LSB"]

# The count of whole OSC periods in a fixed window is the floor or the ceiling
# of window times frequency, so it stays within 1 LSB. The model's delays are
# rounded to 1 ps, which adds 0.01 LSB at most over a 1024-cycle window.
MISS_LSB = 1.01

CONVERSION = re.compile(r"^conversion\s+(\S+)\s+(\S+)\s*$")


def read_conversions(text):
    """Window, clock period in seconds and (current in A, code) pairs of a sweep."""
    header = read_figures(text, ["window", "clock_ns", "points"])
    pairs = []
    for line in text.splitlines():
        if not line.startswith("conversion"):
            continue
        match = CONVERSION.match(line)
        if not match:
            raise ValueError("garbled conversion line %r" % line)
        try:
            current = 1e-6 * float(match.group(1))
            code = int(match.group(2))
        except ValueError:
            raise ValueError("garbled conversion line %r" % line) from None
        if not math.isfinite(current) or not 0 <= code <= CODE_MAX:
            raise ValueError("conversion out of range %r" % line)
        pairs.append((current, code))
    if len(pairs) != header["points"] or not pairs:
        raise ValueError("%d conversions where the sweep has %g" % (len(pairs), header["points"]))
    return int(header["window"]), 1e-9 * header["clock_ns"], pairs


def code_error(code, expected):
    """Code less the expected count, which saturates at the top code."""
    if not math.isfinite(expected) or expected < 0:
        raise ValueError("expected count %r" % expected)
    return code - min(expected, CODE_MAX)


def worst_error(errors):
    """Index of the error largest in magnitude, and the number of misses."""
    if not errors:
        raise ValueError("no conversions")
    magnitudes = [abs(error) for error in errors]
    if not all(math.isfinite(value) for value in magnitudes):
        raise ValueError("an error is not finite")
    worst = max(range(len(errors)), key=magnitudes.__getitem__)
    return worst, sum(value >= MISS_LSB for value in magnitudes)
