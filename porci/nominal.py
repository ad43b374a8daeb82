# ==============================================================================
# nominal.py   Nominal oscillator transfer and corner extremes
# ==============================================================================

# ------------------------------------------------------------------------------
# Oscillator transfer f = I / (Q + I td)
# ------------------------------------------------------------------------------
# Q and td of the osc bench (porci_osc schematic) in the whole run of
# signoff/porci.toml in which the header and OTA were first simulated
# extracted. The typical pair is the datasheet's nominal transfer, which
# function_tt compares with. The fast pair has the smallest Q and gives the
# highest frequency, for the logic bench's clock-range cases.
NOMINAL_CHARGE    = 9.694e-12
NOMINAL_DEAD_TIME = 3.301e-9
FAST_CHARGE       = 8.606e-12
FAST_DEAD_TIME    = 4.183e-9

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
