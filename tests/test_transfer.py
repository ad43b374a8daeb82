# ==============================================================================
# test_transfer.py   Tests of the model transfer checks
# ==============================================================================

import pytest

from porci.transfer import MISS_LSB, code_error, read_conversions, worst_error

SWEEP = """window = 64
clock_ns = 125.000000000
conversion 0.000000 0
conversion 20.000000 16
conversion 50.000000 41
points = 3
"""


# ------------------------------------------------------------------------------
# Sweep output
# ------------------------------------------------------------------------------
def test_sweep_output_is_read():
    window, clock_s, pairs = read_conversions(SWEEP)
    assert window == 64
    assert clock_s == pytest.approx(125e-9)
    assert pairs == [(0.0, 0), (pytest.approx(20e-6), 16), (pytest.approx(50e-6), 41)]


@pytest.mark.parametrize("text", [
    SWEEP.replace("conversion 50.000000 41\n", ""),          # a conversion missing
    SWEEP.replace("41", "forty-one"),                        # garbled code
    SWEEP.replace("conversion 20.000000 16", "conversion 20.0"),  # truncated line
    SWEEP.replace("16", "1024"),                             # beyond the code range
    SWEEP.replace("clock_ns = 125.000000000\n", ""),         # header line missing
    "",                                                      # empty
])
def test_bad_sweep_output_fails(text):
    with pytest.raises(ValueError):
        read_conversions(text)


# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------
def test_code_error_is_signed():
    assert code_error(41, 40.57) == pytest.approx(0.43)
    assert code_error(40, 40.57) == pytest.approx(-0.57)
    assert code_error(39, 40.57) < -MISS_LSB


def test_saturated_code_is_judged_against_1023():
    assert code_error(1023, 1035.6) == 0
    assert code_error(1022, 1035.6) == -1
    assert code_error(1023, 1022.4) == pytest.approx(0.6)


def test_impossible_expected_count_fails():
    with pytest.raises(ValueError):
        code_error(0, -1.0)
    with pytest.raises(ValueError):
        code_error(0, float("nan"))


# ------------------------------------------------------------------------------
# Worst error
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("errors, index", [
    ([0.2, -1.5, 0.9], 1),
    ([0.9, -1.5, 0.2], 1),
    ([-0.3, 0.8], 1),
    ([0.8, -0.3], 0),
])
def test_worst_error_in_either_order(errors, index):
    worst, misses = worst_error(errors)
    assert worst == index
    assert misses == sum(abs(error) >= MISS_LSB for error in errors)


def test_no_conversions_fail():
    with pytest.raises(ValueError):
        worst_error([])
    with pytest.raises(ValueError):
        worst_error([0.1, float("nan")])
