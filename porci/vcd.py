# ==============================================================================
# vcd.py   Reader of the event nodes that ngspice dumps with eprvcd
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

__all__ = ["VcdError", "Signal", "read_vcd", "parse_vcd"]

SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
LEVELS = {"0": 0.0, "1": 1.0, "x": math.nan, "z": math.nan, "u": math.nan}


class VcdError(ValueError):
    """A dump that is missing, truncated or not understood."""


@dataclass(frozen=True)
class Signal:
    """Value changes of one scalar node, unknown states as NaN."""

    times:  np.ndarray
    values: np.ndarray

    def at(self, moment):
        """Value held at moment, NaN before the first change."""
        index = int(np.searchsorted(self.times, moment, side="right")) - 1
        return float(self.values[index]) if index >= 0 else math.nan

    def edges(self, edge="rise"):
        """Times of changes from 0 to 1 (rise) or from 1 to 0 (fall)."""
        if edge not in ("rise", "fall"):
            raise ValueError("edge must be 'rise' or 'fall', got %r" % (edge,))
        before, after = (0.0, 1.0) if edge == "rise" else (1.0, 0.0)
        index = np.nonzero((self.values[:-1] == before) & (self.values[1:] == after))[0] + 1
        return self.times[index]


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------
def _timescale(words):
    text = "".join(words)
    number = text.rstrip("abcdefghijklmnopqrstuvwxyz")
    unit = text[len(number):]
    if unit not in SCALES or number not in ("1", "10", "100"):
        raise VcdError("timescale %r is not understood" % " ".join(words))
    return int(number) * SCALES[unit]


def parse_vcd(text):
    """Signals by name from the text of a value change dump."""
    words = text.split()
    position = 0
    scale = None
    codes = {}

    # declarations
    while True:
        if position >= len(words):
            raise VcdError("the dump ends inside its declarations")
        word = words[position]
        if not word.startswith("$"):
            raise VcdError("%r found among the declarations" % word)
        try:
            end = words.index("$end", position + 1)
        except ValueError:
            raise VcdError("%s has no $end" % word) from None
        body = words[position + 1:end]
        position = end + 1
        if word == "$timescale":
            scale = _timescale(body)
        elif word == "$var":
            if len(body) < 4 or body[1] != "1":
                raise VcdError("only scalar variables are read: %s" % " ".join(body))
            codes[body[2]] = body[3]
        elif word == "$enddefinitions":
            break
    if scale is None:
        raise VcdError("the dump has no timescale")
    if not codes:
        raise VcdError("the dump declares no variables")

    # value changes
    changes = {code: ([], []) for code in codes}
    now = None
    for word in words[position:]:
        if word in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            continue
        if word.startswith("#"):
            try:
                moment = int(word[1:])
            except ValueError:
                raise VcdError("time %r is not an integer" % word) from None
            if now is not None and moment < now:
                raise VcdError("time goes back from %d to %d" % (now, moment))
            now = moment
            continue
        level, code = word[:1].lower(), word[1:]
        if level not in LEVELS or code not in codes:
            raise VcdError("value change %r is not understood" % word)
        times, values = changes[code]
        times.append(scale * (now or 0))
        values.append(LEVELS[level])
    if now is None:
        raise VcdError("the dump holds no time")

    signals = {}
    for code, name in codes.items():
        times, values = changes[code]
        if not times:
            raise VcdError("%s has no value" % name)
        signals[name] = Signal(np.array(times), np.array(values))
    return signals


def read_vcd(path):
    with open(path) as handle:
        return parse_vcd(handle.read())
