# ==============================================================================
# plots.py   Datasheet plots from the last whole run
# ==============================================================================
# Reads the run folders that 'signoff run signoff/porci.toml' leaves under
# build/signoff/porci/spec (osc, copy, settle and startup benches, with the
# four analog blocks extracted) and the table that 'make transfer' leaves in
# build/transfer/transfer.csv. Writes the PNG files named in PLOTS to doc/.

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from porci.fit import read_figures  # noqa: E402
from porci.nominal import nominal_code  # noqa: E402
from porci.raw import read_raw  # noqa: E402

RUN      = os.path.join(ROOT, "build", "signoff", "porci", "spec")
TRANSFER = os.path.join(ROOT, "build", "transfer", "transfer.csv")
DOC      = os.path.join(ROOT, "doc")
CORNERS  = ["slow", "tt", "fast"]
LOADS    = [5e-6, 20e-6, 50e-6]
OSC_RAMP = [5e-6, 16.25e-6, 27.5e-6, 38.75e-6, 50e-6]
SIZE     = (5.0, 3.4)


class PlotError(RuntimeError):
    """A run that a plot needs is missing or incomplete."""


def printed(path, names):
    """Figures that a bench or its post script printed as 'name = value'."""
    if not os.path.isfile(path):
        raise PlotError("%s is missing" % path)
    try:
        return read_figures(open(path).read(), names)
    except ValueError as error:
        raise PlotError("%s: %s" % (path, error)) from None


def figure():
    fig, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, name))
    plt.close(fig)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def oscillator():
    fig, axis = figure()
    for corner in CORNERS:
        log = os.path.join(RUN, "osc", corner, "post.log")
        names = ["f%d_mhz" % int(1e6 * current) for current in OSC_RAMP]
        found = printed(log, names)
        freqs = [found[name] for name in names]
        axis.plot(1e6 * np.array(OSC_RAMP), freqs, "o-", label=corner)
    axis.set_xlabel("Ramp current (uA)")
    axis.set_ylabel("OSC frequency (MHz)")
    axis.set_title("Oscillator transfer, extracted")
    axis.legend()
    save(fig, "plot_osc_transfer.png")


def copy_error():
    fig, axis = figure()
    loads = 1e6 * np.array(LOADS)
    limit = 0.01 * loads + 0.25
    axis.fill_between(loads, -limit, limit, color="0.9", label="limit")
    for corner in CORNERS:
        errors = []
        for load in LOADS:
            log = os.path.join(RUN, "copy", "%s_iload_%g" % (corner, load), "run.log")
            found = printed(log, ["err_pct", "iddq_ua"])
            errors.append(found["err_pct"] / 100 * found["iddq_ua"])
        axis.plot(loads, errors, "o-", label=corner)
    axis.set_xlabel("IDDQ (uA)")
    axis.set_ylabel("Icopy - IDDQ (uA)")
    axis.set_title("Copy error, four blocks extracted")
    axis.legend()
    save(fig, "plot_copy_error.png")


def settling():
    plot = read_raw(os.path.join(RUN, "settle", "slow", "settle.raw"))
    t = plot["time"]
    span = t > 15e-6
    fig, axis = figure()
    axis.plot(1e6 * t[span], 1e6 * plot["i(vhold)"][span], label="Icopy")
    axis.plot(1e6 * t[span], 1e6 * plot["i(vload)"][span], "--", label="IDDQ")
    axis.set_ylim(15, 30)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Current (uA)")
    axis.set_title("20% load step at slow, extracted")
    axis.legend()
    save(fig, "plot_settling.png")


def startup():
    plot = read_raw(os.path.join(RUN, "startup", "tt", "startup.raw"))
    t = plot["time"]
    span = (t > 49e-6) & (t < 56e-6)
    fig, axis = figure()
    axis.plot(1e6 * t[span], 1e6 * plot["i(vhold)"][span], label="Icopy")
    axis.plot(1e6 * t[span], 1e6 * plot["i(vload)"][span], "--", label="IDDQ")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Current (uA)")
    axis.set_ylim(-5, 200)
    twin = axis.twinx()
    twin.plot(1e6 * t[span], plot["v(test)"][span], color="0.6", lw=0.8, label="TEST")
    twin.set_ylabel("TEST (V)")
    axis.set_title("Entering test mode at tt, extracted")
    axis.legend(loc="lower right")
    save(fig, "plot_startup.png")


def transfer():
    if not os.path.isfile(TRANSFER):
        raise PlotError("%s is missing, run 'make transfer'" % TRANSFER)
    with open(TRANSFER) as handle:
        rows = [row for row in csv.DictReader(handle)
                if row["corner"] == "tt" and row["window"] == "1024" and float(row["clock_mhz"]) == 8]
    if not rows:
        raise PlotError("%s holds no tt rows for the 1024-cycle window at 8 MHz" % TRANSFER)
    current = np.array([float(row["iddq_ua"]) for row in rows])
    code = np.array([float(row["code"]) for row in rows])
    fig, axis = figure()
    axis.plot(current, code, ".", ms=3, label="model, tt fit")
    ideal = np.linspace(0, current.max(), 200)
    axis.plot(ideal, np.minimum(nominal_code(1024 / 8e6, 1e-6 * ideal), 1023), lw=0.8,
              label="nominal transfer")
    axis.set_xlabel("IDDQ (uA)")
    axis.set_ylabel("Code")
    axis.set_title("1024-cycle window at 8 MHz")
    axis.legend()
    save(fig, "plot_transfer.png")


PLOTS = [oscillator, copy_error, settling, startup, transfer]


def main():
    failed = 0
    for plot in PLOTS:
        try:
            plot()
            print("plots: %s written" % plot.__name__)
        except (PlotError, OSError, KeyError, ValueError) as error:
            print("plots: %s not written, %s" % (plot.__name__, error), file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
