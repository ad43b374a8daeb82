# ==============================================================================
# test_noise.py   Tests of the repeatability estimate
# ==============================================================================

import numpy as np
import pytest

from porci.noise import NoiseError, band_variance, code_sigma, spectrum, window_variance
from porci.raw import RawFileError

FREQUENCY = np.logspace(0, 9, 9001)


# ------------------------------------------------------------------------------
# Integrals with known answers
# ------------------------------------------------------------------------------
def test_white_noise_averaged_over_a_window():
    # One-sided density S averaged over T has variance S^2 / (2 T)
    density = np.full(FREQUENCY.size, 1e-11)
    window = 8e-6
    variance = window_variance(FREQUENCY, density, window)
    assert variance == pytest.approx(1e-22 / (2 * window), rel=0.01)


def test_longer_window_averages_more():
    density = np.full(FREQUENCY.size, 1e-11)
    short = window_variance(FREQUENCY, density, 8e-6)
    long = window_variance(FREQUENCY, density, 128e-6)
    assert long == pytest.approx(short / 16, rel=0.02)


def test_band_of_white_noise():
    density = np.full(FREQUENCY.size, 2e-8)
    assert band_variance(FREQUENCY, density, 1e3, 1e6) == pytest.approx(4e-16 * (1e6 - 1e3), rel=1e-3)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(NoiseError):
        band_variance(FREQUENCY[:100], np.ones(100), 1e6, 1e9)


# ------------------------------------------------------------------------------
# Code spread
# ------------------------------------------------------------------------------
def test_copy_noise_scales_with_code():
    # Without dead time a copy error of 0.1% moves a code of 262 by 0.262
    _, copy, threshold = code_sigma(20e-6, 128e-6, 20e-9, 0.0, charge=9.768e-12, dead_time=0.0)
    assert copy == pytest.approx(0.262, rel=1e-3)
    assert threshold == 0.0


def test_threshold_noise_adds_over_periods():
    # 1 mV on 0.6 V is 1/600 of a period, and 256 periods add to 16 times that
    charge, current = 9.6e-12, 20e-6
    window = 256 * charge / current
    _, copy, threshold = code_sigma(current, window, 0.0, 1e-3, charge=charge, dead_time=0.0)
    assert copy == 0.0
    assert threshold == pytest.approx(16 / 600, rel=1e-6)


def test_zero_current_fails():
    with pytest.raises(NoiseError):
        code_sigma(0.0, 128e-6, 1e-9, 1e-3)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def test_missing_vector_fails():
    # a transient raw file of the project's own cases holds no noise spectrum
    with pytest.raises(NoiseError):
        spectrum("tests/cases/small.raw", "onoise_spectrum")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        spectrum(str(tmp_path / "none.raw"), "onoise_spectrum")


def test_truncated_file_fails(tmp_path):
    data = open("tests/cases/small.raw", "rb").read()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError):
        spectrum(str(path), "onoise_spectrum")
