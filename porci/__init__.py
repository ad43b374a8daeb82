# ==============================================================================
# __init__.py   Porci measurement package
# ==============================================================================

from .measure import (
    count_edges,
    crossings,
    endpoint_nonlinearity_pct,
    fit_transfer,
    frequency,
    ready_time,
    settling_time,
    settling_two_steps,
)
from .raw import RawFileError, RawPlot, read_raw, read_raw_plots

__all__ = [
    "RawFileError",
    "RawPlot",
    "count_edges",
    "crossings",
    "endpoint_nonlinearity_pct",
    "fit_transfer",
    "frequency",
    "read_raw",
    "read_raw_plots",
    "ready_time",
    "settling_time",
    "settling_two_steps",
]
