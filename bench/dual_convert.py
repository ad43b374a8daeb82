# ==============================================================================
# dual_convert.py   porci_dual conversions with the domain select
# ==============================================================================
# Icarus can run only once in an ngspice process, so the load trims, the
# oscillator fit and each case's conversion run are separate ngspice runs.
# Both cases share the trims and the fit. Naming cases on the command line
# runs those alone.

import os
import re
import resource
import sys
import time

# ngspice puts the project root on the path
from ngspice import BENCH, ROOT, simulate, spiceinit

from porci.dual import Conversion, conversion_checks, oscillator_fit
from porci.post import PostError, emit, environment
from porci.raw import read_raw
from porci.vcd import VcdError, read_vcd

VVP = os.path.join(ROOT, "build", "cosim", "porci_conv_cosim.vvp")

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Load of each domain, and each case's file and conversions in order
LOADS = {1: 5e-6, 2: 50e-6}
CASES = {
    "function": ("dual_convert_function.inc",
                 [Conversion(1, LOADS[1]), Conversion(2, LOADS[2]), Conversion(1, LOADS[1])]),
    "ramp":     ("dual_convert_ramp.inc",
                 [Conversion(1, LOADS[1]), Conversion(1, LOADS[1])]),
}

# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------
# The source starts at 1.8 us and steps from the low to the high current at
# the end of the first span. Each span holds at least three whole periods at
# the slow corner. The step limit is the conversion runs' own.
FIT_CURRENTS = (10e-6, 40e-6)
FIT_START    = 1.8e-6
FIT_SPANS    = ((3.0e-6, 7.5e-6), (7.8e-6, 9.2e-6))
FIT_STOP     = 9.2e-6
FIT_SAVED    = "v(osc) v(vdd) v(vramp) i(vmeter1) i(vmeter2)"


def second_load(folder):
    """A copy of the bench load whose resistor length is lload_second."""
    text = open(os.path.join(BENCH, "porci_load.spice")).read()
    if text.count("{lload}") != 1 or text.count(".subckt porci_load ") != 1:
        raise PostError("porci_load.spice no longer has one subcircuit with one {lload}")
    text = text.replace("{lload}", "{lload_second}")
    text = text.replace(".subckt porci_load ", ".subckt porci_load_second ")
    text = text.replace(".ends porci_load", ".ends porci_load_second")
    path = os.path.join(folder, "porci_load_second.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def trim(folder, domain, target):
    """Bench load length that draws target from a domain at the corner's supply."""
    text = simulate(folder, "trim_%d" % domain, "dual convert bench, load trim of domain %d" % domain,
                    ".param iload = %.6e\n"
                    ".param lload = 50u\n"
                    ".include %s/dual_convert_trim.inc\n"
                    ".include %s/porci_trim.inc\n"
                    ".control\nprint lbest\n.endc\n" % (target, BENCH, BENCH))
    match = re.search(r"^lbest\s*=\s*(\S+)", text, re.M)
    if not match:
        raise PostError("the trim of domain %d printed no length" % domain)
    return float(match.group(1))


def fit(folder):
    lines = [".param ilow = %.6e" % FIT_CURRENTS[0],
             ".param ihigh = %.6e" % FIT_CURRENTS[1],
             ".param tstart = %.6e" % FIT_START,
             ".param tswap = %.6e" % FIT_SPANS[0][1],
             ".include %s/dual_convert_fit.inc" % BENCH,
             ".control", "set num_threads=1", "save %s" % FIT_SAVED,
             "tran 1n %.6e 0 3n" % FIT_STOP,
             "set filetype=binary", "write dual_fit.raw", ".endc", ""]
    simulate(folder, "fit", "dual convert bench, oscillator fit", "\n".join(lines))
    plot = read_raw(os.path.join(folder, "dual_fit.raw"))
    level = 0.5 * plot["v(vdd)"][-1]
    metered = plot["i(vmeter1)"] + plot["i(vmeter2)"]
    return oscillator_fit(plot["time"], plot["v(osc)"], plot["v(vramp)"], metered, level,
                          FIT_CURRENTS, FIT_SPANS)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def timed(folder, name, action, *arguments):
    """Runs action and adds its ngspice CPU and wall seconds to the run folder's times."""
    def cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    cpu_start, wall_start = cpu(), time.time()
    result = action(*arguments)
    seconds = cpu() - cpu_start
    with open(os.path.join(folder, "times"), "a") as handle:
        handle.write("%-10s %8.1f s CPU %8.1f s wall\n" % (name, seconds, time.time() - wall_start))
    emit("cpu_%s_s" % name, seconds)
    return result


def convert(folder, case, lengths, load_second, transfer):
    """Runs one case's conversions and prints their figures, prefixed with the case."""
    deck, conversions = CASES[case]
    raw, dump = "%s.raw" % case, "%s.vcd" % case
    timed(folder, case, simulate, folder, case, "dual convert bench, %s conversions" % case,
          ".param lload = %.6e\n"
          ".param lload_second = %.6e\n"
          ".include %s/dual_convert_analog.inc\n"
          ".include %s\n"
          ".include %s/dual_convert_logic.inc\n"
          ".include %s/%s\n"
          ".control\n"
          "set filetype=binary\n"
          "write %s\n"
          "eprvcd dclk ddone dflag dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 > %s\n"
          ".endc\n" % (lengths[1], lengths[2], BENCH, load_second, BENCH, BENCH, deck, raw, dump))
    reasons, figures = conversion_checks(read_raw(os.path.join(folder, raw)),
                                         read_vcd(os.path.join(folder, dump)),
                                         conversions, transfer)
    for reason in reasons:
        print("dual convert, %s: %s" % (case, reason))
    for name, value in figures.items():
        emit("%s_%s" % (case, name), value)
    emit("%s_failures" % case, len(reasons))


def main(argv):
    cases = argv or list(CASES)
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        raise PostError("no case %s, only %s" % (", ".join(unknown), ", ".join(CASES)))

    folder = environment("SIGNOFF_DIR")
    spiceinit(folder, environment("SIGNOFF_HEADER"))
    if not os.path.isfile(VVP):
        raise PostError("%s is missing, run 'make cosim'" % VVP)
    link = os.path.join(folder, "porci_conv_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(VVP, link)
    load_second = second_load(folder)
    if os.path.exists(os.path.join(folder, "times")):
        os.remove(os.path.join(folder, "times"))

    # loads, each trimmed on a channel in off mode
    lengths = {domain: timed(folder, "trim_%d" % domain, trim, folder, domain, target)
               for domain, target in LOADS.items()}
    for domain, length in lengths.items():
        emit("lload_%d_um" % domain, 1e6 * length)

    # oscillator transfer at this corner
    transfer, totals = timed(folder, "fit", fit, folder)
    emit("q_pc", 1e12 * transfer.charge)
    emit("td_ns", 1e9 * transfer.dead_time)
    for index, total in enumerate(totals):
        emit("fit_%d_ua" % index, 1e6 * total)

    for case in cases:
        convert(folder, case, lengths, load_second, transfer)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PostError, VcdError, OSError, ValueError) as error:
        print("dual convert bench: %s" % error, file=sys.stderr)
        sys.exit(1)
