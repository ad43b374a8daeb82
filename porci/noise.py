# ==============================================================================
# noise.py   Code repeatability estimated from .noise spectra
# ==============================================================================

import os
import sys

import numpy as np

from .nominal import NOMINAL_CHARGE, NOMINAL_DEAD_TIME, WINDOW_LONG, WINDOW_SHORT
from .raw import read_raw

BOLTZMANN   = 1.380649e-23
CLOCK       = 8e6
THRESHOLD   = 0.6
PAIR_LIMITS = (1e3, 1e9)


class NoiseError(RuntimeError):
    """A spectrum could not be read or integrated."""


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
def spectrum(path, name):
    """Frequency and density of one noise vector in a raw file."""
    plot = read_raw(path)
    frequency = plot.get("frequency")
    density = next((value for key, value in plot.items() if key == name), None)
    if frequency is None or density is None:
        raise NoiseError("%s holds no %s against frequency" % (path, name))
    frequency = np.real(np.asarray(frequency, dtype=complex))
    density = np.real(np.asarray(density, dtype=complex))
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise NoiseError("%s has no usable %s spectrum" % (path, name))
    return frequency, density


def window_variance(frequency, density, window_s):
    """Variance of a window average of a noise of one-sided density.

    The window average has the transfer sin(pi f T) / (pi f T), so its variance
    is the integral of density squared times that transfer squared. The
    integral runs from the first frequency of the spectrum, which sets how much
    of the flicker noise counts.
    """
    weight = np.sinc(frequency * window_s) ** 2
    return float(np.trapezoid(density ** 2 * weight, frequency))


def band_variance(frequency, density, low, high):
    """Variance of a noise between two frequencies."""
    span = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(span) < 2:
        raise NoiseError("the spectrum does not cover %g to %g Hz" % (low, high))
    return float(np.trapezoid(density[span] ** 2, frequency[span]))


# ------------------------------------------------------------------------------
# Code spread
# ------------------------------------------------------------------------------
def code_sigma(current, window_s, copy_sigma, threshold_sigma,
               charge=NOMINAL_CHARGE, dead_time=NOMINAL_DEAD_TIME):
    """Spread of the code from the copy noise and the threshold noise, in LSB.

    The code is window I / (Q + I td), so a copy error dI moves it by
    window Q / (Q + I td)^2 dI. A threshold error dV at one crossing moves that
    period by dV Cramp / I, and the periods of a window add, so N periods move
    the window's end by sqrt(N) of that.
    """
    if current <= 0 or window_s <= 0:
        raise NoiseError("current and window must be positive")
    period = charge / current + dead_time
    periods = window_s / period
    copy = window_s * charge / (charge + current * dead_time) ** 2 * copy_sigma
    ramp_capacitance = charge / THRESHOLD
    jitter = threshold_sigma * ramp_capacitance / current
    threshold = np.sqrt(periods) * jitter / period
    return float(np.hypot(copy, threshold)), float(copy), float(threshold)


def repeatability(folder, current, temperature):
    """Figures of one noise run at one load."""
    copy_f, copy_density = spectrum(os.path.join(folder, "noise_copy.raw"), "onoise_spectrum")
    pair_f, pair_density = spectrum(os.path.join(folder, "noise_comp.raw"), "inoise_pair")

    # threshold noise of the pair, and the reset's kT/C on the ramp
    pair = band_variance(pair_f, pair_density, *PAIR_LIMITS)
    reset = BOLTZMANN * (temperature + 273.15) / (NOMINAL_CHARGE / THRESHOLD)
    threshold_sigma = np.sqrt(pair + reset)

    figures = {"vth_noise_uv": 1e6 * threshold_sigma}
    for name, cycles in (("long", WINDOW_LONG), ("short", WINDOW_SHORT)):
        window_s = cycles / CLOCK
        copy_sigma = np.sqrt(window_variance(copy_f, copy_density, window_s))
        total, _, _ = code_sigma(current, window_s, copy_sigma, threshold_sigma)
        figures["icopy_noise_%s_na" % name] = 1e9 * copy_sigma
        figures["code_sigma_%s_lsb" % name] = total
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        current = float(os.environ["SIGNOFF_ILOAD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        figures = repeatability(folder, current, temperature)
    except (KeyError, ValueError, OSError, NoiseError) as error:
        print("noise: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
