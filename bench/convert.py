# ==============================================================================
# convert.py   Convert bench, load trim, model fit, then d_cosim
# ==============================================================================
# Icarus can run only once in an ngspice process, so the trim search, the
# block runs of the model fit and the conversion run are separate ngspice
# runs.

import os
import re
import sys

# ngspice puts the project root on the path
from ngspice import BENCH, ROOT, simulate, spiceinit

from blocks import fit_model
from porci.post import PostError, convert, emit, environment

VVP = os.path.join(ROOT, "build", "cosim", "porci_conv_cosim.vvp")


def main():
    folder = environment("SIGNOFF_DIR")
    spiceinit(folder, environment("SIGNOFF_HEADER"))
    if not os.path.isfile(VVP):
        raise PostError("%s is missing, run 'make cosim'" % VVP)
    link = os.path.join(folder, "porci_conv_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(VVP, link)

    # model fit at this corner, which sets the expected code
    fit, loads = fit_model(folder)
    for name, value in {**fit.figures(), **loads}.items():
        emit(name, value)

    # load trim, with CHOP held low as before a window
    text = simulate(folder, "trim", "convert bench, load trim",
                    ".param lload = 50u\n"
                    ".include %s/convert_analog.inc\n"
                    ".include %s/porci_trim.inc\n"
                    "VCHOPS CHOPS 0 0\n"
                    "RCHOP  CHOPS CHOP 100\n"
                    ".control\nprint lbest\n.endc\n" % (BENCH, BENCH))
    match = re.search(r"^lbest\s*=\s*(\S+)", text, re.M)
    if not match:
        raise PostError("the trim printed no length")
    length = float(match.group(1))
    print("lload_um = %.6g" % (1e6 * length))

    # conversion
    text = simulate(folder, "convert", "convert bench, conversion",
                    ".param lload = %.6e\n"
                    ".include %s/convert_analog.inc\n"
                    ".include %s/convert_logic.inc\n"
                    ".include %s/convert_run.inc\n" % (length, BENCH, BENCH, BENCH))
    match = re.search(r"^iddq_ua\s*=\s*(\S+)", text, re.M)
    if match:
        print("iddq_ua = %s" % match.group(1))
    convert(fit)


if __name__ == "__main__":
    try:
        main()
    except (PostError, OSError, ValueError) as error:
        print("convert bench: %s" % error, file=sys.stderr)
        sys.exit(1)
