# ==============================================================================
# logic.py   Logic bench, porci_conv driven by the model in Icarus
# ==============================================================================
# The RTL is compiled from the tree that the command starts in, so that a
# planted fault in a copy of the project is what runs.

import os
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from porci.logic import LogicError, bench_counts, report_lines, reset_counts  # noqa: E402
from porci.nominal import (  # noqa: E402
    FAST_CHARGE,
    FAST_DEAD_TIME,
    NOMINAL_CHARGE,
    NOMINAL_DEAD_TIME,
)

SOURCES = ["model/porci_plusargs.sv", "rtl/porci_conv.sv", "rtl/porci_clock_gate.sv",
           "model/porci_model.sv"]
BENCH   = os.path.join("bench", "logic")

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
# VTH sets only the model's ramp capacitance, since Q is given. The copy
# settles in 300 ns and has no error but for the chopped offset of 1 uA in
# the offset and select suites, near the chopper's 3-sigma toggle step,
# which makes the CHOP states of each conversion show in its code. The
# second channel copies 20% low with 0.5 uA of offset, so the select suite
# shows in each code which channel it converted. The other suites convert
# the first channel alone, as the single porci does.
THRESHOLD_V   = 0.6
TAU_NS        = 300
CHOPPED_NA    = 1000
SECOND_GAIN   = 0.8
SECOND_OFFSET = 500

# Suite, Q, td and chopped offset in nA. Each suite runs with chop_en low and high.
SUITES = [
    ("nominal", NOMINAL_CHARGE, NOMINAL_DEAD_TIME, 0),
    ("fast",    FAST_CHARGE,    FAST_DEAD_TIME,    0),
    ("offset",  NOMINAL_CHARGE, NOMINAL_DEAD_TIME, CHOPPED_NA),
    ("select",  NOMINAL_CHARGE, NOMINAL_DEAD_TIME, CHOPPED_NA),
]
MODES = (0, 1)


def model_plusargs(charge, dead_time, chopped_na=0):
    return [
        "+q_pc=%.6g" % (1e12 * charge),
        "+td_ns=%.6g" % (1e9 * dead_time),
        "+vth_v=%g" % THRESHOLD_V,
        "+residue_mv=0",
        "+gain=1",
        "+offset_na=0",
        "+gain_2=%g" % SECOND_GAIN,
        "+offset_2_na=%g" % SECOND_OFFSET,
        "+offset_chop_na=%g" % chopped_na,
        "+leak_na=0",
        "+tau_ns=%g" % TAU_NS,
    ]


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def compile_bench(folder, top):
    image = os.path.join(folder, top + ".vvp")
    if os.path.exists(image):
        os.remove(image)
    # the plusarg package comes first, since the model and the bench import it
    files = [os.path.join(ROOT, name) for name in SOURCES] + [os.path.join(ROOT, BENCH, top + ".sv")]
    for path in files:
        if not os.path.isfile(path):
            raise LogicError("%s is missing" % path)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + files,
                            capture_output=True, text=True)
    log = os.path.join(folder, top + ".compile.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        print("logic: iverilog: %s" % line)
    if result.returncode != 0 or not os.path.isfile(image):
        raise LogicError("%s did not compile, see %s" % (top, log))
    return image


def simulate(folder, image, name, plusargs):
    result = subprocess.run(["vvp", "-n", image] + plusargs, cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(text)
    return text, result.returncode


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise LogicError("SIGNOFF_DIR is not set to a folder")

    conversion = compile_bench(folder, "porci_conv_tb")
    reset = compile_bench(folder, "porci_conv_reset_tb")

    # conversion cases in both modes
    cases = failures = 0
    for suite, charge, dead_time, chopped_na in SUITES:
        for mode in MODES:
            name = "%s_chop_en_%d" % (suite, mode)
            text, code = simulate(folder, conversion, "logic_" + name,
                                  model_plusargs(charge, dead_time, chopped_na)
                                  + ["+suite=" + suite, "+chop_en=%d" % mode])
            found = bench_counts(text, code)
            for line in report_lines(text):
                print("logic: %s %s" % (name, line))
            cases += found["cases"]
            failures += found["failures"]

    # reset test
    text, code = simulate(folder, reset, "logic_reset",
                          model_plusargs(NOMINAL_CHARGE, NOMINAL_DEAD_TIME))
    found = reset_counts(text, code)

    print("cases = %d" % cases)
    print("failures = %d" % failures)
    print("reset_edges = %d" % found["edges_checked"])
    print("reset_conversions_short = %d" % found["conversions_short"])
    print("reset_conversions_long = %d" % found["conversions_long"])
    print("reset_conversions_chopped = %d" % found["conversions_chopped"])
    print("reset_conversions_settled = %d" % found["conversions_settled"])
    print("reset_select_changes = %d" % found["select_changes"])
    print("unknown_outputs = %d" % found["unknown_outputs"])


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print("logic bench: %s" % error, file=sys.stderr)
        sys.exit(1)
