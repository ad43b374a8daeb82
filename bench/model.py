# ==============================================================================
# model.py   Model bench, block fit against the whole chain
# ==============================================================================

import os
import subprocess
import sys

import numpy as np

# ngspice puts the project root on the path
from ngspice import BENCH, ROOT, simulate, spiceinit

from blocks import THRESHOLD, fit_model
from porci.fit import read_figures, window_average
from porci.measure import crossings
from porci.post import PostError, emit, environment
from porci.raw import read_raw

MODEL = [os.path.join(ROOT, "model", name)
         for name in ("porci_plusargs.sv", "porci_model_tb.sv", "porci_model.sv")]

# ------------------------------------------------------------------------------
# Chain runs
# ------------------------------------------------------------------------------
# Load, start of the counted periods and their number. The copy settles more
# slowly at low current, so the 5 uA run counts later.
CHAIN = [
    (5e-6,  9e-6, 2),
    (20e-6, 5e-6, 4),
    (50e-6, 4e-6, 8),
]
LOAD_CHECK   = 0.03
COPY_CHECK   = 0.03
SPREAD_MAX   = 2e-3
SWING_CHECK  = 0.05
CHAIN_SAVED  = "v(osc) v(vdd) v(vramp) i(vload) i(vmeter)"


def chain_run(folder, index, target, t_start, count, fit):
    """IDDQ and OSC frequency of the whole chain once settled."""
    # the fit's period, with room for the chain's larger ramp capacitance
    period = 1.05 / fit.frequency(target)
    t_stop = t_start + (count + 1) * period
    body = "\n".join([
        ".param iload = %.6e" % target,
        ".param lload = 50u",
        ".include %s/model_chain.inc" % BENCH,
        ".include %s/porci_trim.inc" % BENCH,
        ".control",
        "set num_threads=1",
        "save %s" % CHAIN_SAVED,
        "tran 1n %.6e 0 1n" % t_stop,
        "set filetype=binary",
        "write chain_%d.raw" % index,
        ".endc",
        "",
    ])
    simulate(folder, "chain_%d" % index, "model bench, chain at %g A" % target, body)

    plot = read_raw(os.path.join(folder, "chain_%d.raw" % index))
    t = plot["time"]
    level = 0.5 * plot["v(vdd)"][-1]
    rises = crossings(t, plot["v(osc)"], level, "rise")
    rises = rises[rises > t_start]
    if rises.size < count + 1:
        raise PostError("%d OSC edges after %g s at %g A, %d are needed"
                        % (rises.size, t_start, target, count + 1))
    span = np.diff(rises[:count + 1])
    spread = (span.max() - span.min()) / span.mean()
    if spread > SPREAD_MAX:
        raise PostError("OSC periods at %g A spread by %.3g%%, not settled" % (target, 100 * spread))

    # whole periods only
    window = (rises[0], rises[count])
    iddq = window_average(t, plot["i(vload)"], *window)
    icopy = window_average(t, plot["i(vmeter)"], *window)
    if abs(iddq / target - 1) > LOAD_CHECK:
        raise PostError("the load draws %.4g A against %g A" % (iddq, target))
    if abs(icopy / iddq - 1) > COPY_CHECK:
        raise PostError("the copy reads %.4g A against %.4g A of IDDQ" % (icopy, iddq))
    inside = (t >= window[0]) & (t <= window[1])
    peak = plot["v(vramp)"][inside].max()
    if abs(peak - THRESHOLD) > SWING_CHECK:
        raise PostError("VRAMP peaks at %.3f V against a %g V threshold" % (peak, THRESHOLD))
    return iddq, 1.0 / span.mean()


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def compile_model(folder):
    image = os.path.join(folder, "porci_model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] + MODEL,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PostError("the model did not compile:\n%s" % result.stderr)
    return image


def model_frequency(folder, image, fit, iddq):
    command = ["vvp", "-n", image, "+iddq_ua=%.10g" % (1e6 * iddq)] + fit.plusargs()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "a") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise PostError("the model run failed, see model.log")
    return 1e6 * read_figures(result.stdout, ["f_mhz"])["f_mhz"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    folder = environment("SIGNOFF_DIR")
    spiceinit(folder, environment("SIGNOFF_HEADER"))
    image = compile_model(folder)

    fit, loads = fit_model(folder)
    chain = [chain_run(folder, index, target, t_start, count, fit)
             for index, (target, t_start, count) in enumerate(CHAIN)]
    model = [model_frequency(folder, image, fit, iddq) for iddq, _ in chain]

    # every run reached its operating point, so the figures are printed
    for name, value in fit.figures().items():
        emit(name, value)
    for name, value in loads.items():
        emit(name, value)
    errors = []
    for (target, _, _), (iddq, f_chain), f_model in zip(CHAIN, chain, model):
        label = int(round(1e6 * target))
        errors.append(100 * (f_model / f_chain - 1))
        emit("iddq_%d_ua" % label, 1e6 * iddq)
        emit("f_%d_mhz" % label, 1e-6 * f_chain)
        emit("f_model_%d_mhz" % label, 1e-6 * f_model)
        emit("err_%d_pct" % label, errors[-1])
    emit("f_err_pct", max(abs(error) for error in errors))


if __name__ == "__main__":
    try:
        main()
    except (PostError, OSError, ValueError) as error:
        print("model bench: %s" % error, file=sys.stderr)
        sys.exit(1)
