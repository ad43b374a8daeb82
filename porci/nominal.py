# ==============================================================================
# nominal.py   Nominal oscillator transfer and corner extremes
# ==============================================================================

# ------------------------------------------------------------------------------
# Oscillator transfer f = I / (Q + I td)
# ------------------------------------------------------------------------------
# Q and td that the model bench fitted at tt and at fast in the runs of
# 'make transfer' (the four analog blocks extracted, the ramp with the analog
# top's wire load). The typical pair is
# the datasheet's nominal transfer, which function_tt compares with. The fast
# pair has the smallest Q and gives the highest frequency, for the logic
# bench's clock-range cases.
NOMINAL_CHARGE    = 9.799e-12
NOMINAL_DEAD_TIME = 4.378e-9
FAST_CHARGE       = 8.709e-12
FAST_DEAD_TIME    = 4.313e-9

# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
WINDOW_LONG  = 1024
WINDOW_SHORT = 64
CODE_MAX     = 1023


def nominal_code(window_s, current):
    """Oscillator periods in a window of window_s seconds at the nominal transfer."""
    return window_s * current / (NOMINAL_CHARGE + current * NOMINAL_DEAD_TIME)


def nominal_frequency(current):
    """OSC frequency in Hz at the nominal transfer."""
    return nominal_code(1.0, current)
