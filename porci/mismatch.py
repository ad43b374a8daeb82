# ==============================================================================
# mismatch.py   Copy error figures of mismatch samples
# ==============================================================================

import math
import os

import numpy as np

from .fit import FIGURE_LINE, read_figures

__all__ = [
    "FIGURES",
    "run_folder",
    "read_sample",
    "collect",
    "Summary",
    "summarise",
]

FIGURES = ("err_rel", "err_pct")


# ------------------------------------------------------------------------------
# Sample runs
# ------------------------------------------------------------------------------
def run_folder(spec_dir, bench, corner, load, sample):
    """Folder of one run as signoff sim names it, sample 0 being the nominal run."""
    if sample < 0:
        raise ValueError("a sample is numbered from 1, or 0 for the nominal run")
    name = "%s_iload_%g" % (corner, load)
    if sample:
        name += "_sample_%d" % sample
    return os.path.join(spec_dir, bench, name)


def read_sample(text, names=FIGURES):
    """Figures of one run's log, or None when the run printed none of them.

    A run that left its operating point prints no figure, which is a miss.
    Figures printed in part, twice, or not as finite numbers are garbled.
    """
    printed = set()
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            printed.add(match.group(1))
    if not printed:
        return None
    return read_figures(text, list(names))


def collect(spec_dir, bench, corner, load, samples, names=FIGURES):
    """Figures of samples 1 to samples, with None for each run that gave none."""
    if samples < 1:
        raise ValueError("at least one sample is needed")
    found = []
    for sample in range(1, samples + 1):
        log = os.path.join(run_folder(spec_dir, bench, corner, load, sample), "run.log")
        if not os.path.isfile(log):
            found.append(None)
            continue
        with open(log) as handle:
            text = handle.read()
        try:
            found.append(read_sample(text, names))
        except ValueError as error:
            raise ValueError("%s: %s" % (log, error)) from None
    return found


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
class Summary:
    """Sigma and mean of err_pct, and the samples outside the limit or missed."""

    def __init__(self, count, missed, outside, sigma, mean):
        self.count = count
        self.missed = missed
        self.outside = outside
        self.sigma = sigma
        self.mean = mean

    @property
    def beyond(self):
        """Samples that count against the limit, misses included."""
        return self.outside + self.missed


def summarise(samples, limit=1.0, rel="err_rel", pct="err_pct"):
    """Summary of one bench at one load.

    A missed sample counts against the limit and stays out of the sigma and
    mean, which take the sample standard deviation as signoff does.
    """
    if not samples:
        raise ValueError("no samples")
    found = [sample for sample in samples if sample is not None]
    missed = len(samples) - len(found)
    for sample in found:
        for name in (rel, pct):
            if name not in sample or not math.isfinite(sample[name]):
                raise ValueError("a sample lacks a finite %s" % name)
    outside = sum(1 for sample in found if sample[rel] > limit)
    if len(found) < 2:
        return Summary(len(samples), missed, outside, None, None)
    values = np.array([sample[pct] for sample in found])
    return Summary(len(samples), missed, outside,
                   float(np.std(values, ddof=1)), float(np.mean(values)))
