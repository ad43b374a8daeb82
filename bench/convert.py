# ==============================================================================
# convert.py   Convert bench, load trim then conversion in d_cosim
# ==============================================================================
# Icarus can run only once in an ngspice process, so the trim search and the
# conversion run are two ngspice runs of the same circuit.

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from porci.post import PostError, convert, environment  # noqa: E402

BENCH = os.path.join(ROOT, "bench")
VVP   = os.path.join(ROOT, "build", "cosim", "porci_conv_cosim.vvp")


def spiceinit(folder, header):
    # OSDI models of the kit that the header's corner libraries come from
    match = re.search(r"^\.lib\s+(\S+)/libs\.tech/ngspice/models/", open(header).read(), re.M)
    if not match:
        raise PostError("no kit path in %s" % header)
    osdi = os.path.join(match.group(1), "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += ["osdi %s" % os.path.join(osdi, name)
              for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(folder, name, title, body):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write("* Porci convert bench, %s\n" % title)
        handle.write(".include %s\n" % environment("SIGNOFF_HEADER"))
        handle.write(".include %s\n" % environment("SIGNOFF_NETLIST"))
        handle.write(body)
        handle.write(".end\n")
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log).read()
    failed = re.search(r"^(Error|.*aborted|.*[Tt]imestep too small)", text, re.M)
    if result.returncode != 0 or failed:
        raise PostError("%s run failed, see %s" % (name, log))
    return text


def main():
    folder = environment("SIGNOFF_DIR")
    spiceinit(folder, environment("SIGNOFF_HEADER"))
    if not os.path.isfile(VVP):
        raise PostError("%s is missing, run 'make cosim'" % VVP)
    link = os.path.join(folder, "porci_conv_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(VVP, link)

    # load trim
    text = simulate(folder, "trim", "load trim",
                    ".param lload = 50u\n"
                    ".include %s/convert_analog.inc\n"
                    ".include %s/porci_trim.inc\n"
                    ".control\nprint lbest\n.endc\n" % (BENCH, BENCH))
    match = re.search(r"^lbest\s*=\s*(\S+)", text, re.M)
    if not match:
        raise PostError("the trim printed no length")
    length = float(match.group(1))
    print("lload_um = %.6g" % (1e6 * length))

    # conversion
    text = simulate(folder, "convert", "conversion",
                    ".param lload = %.6e\n"
                    ".include %s/convert_analog.inc\n"
                    ".include %s/convert_logic.inc\n"
                    ".include %s/convert_run.inc\n" % (length, BENCH, BENCH, BENCH))
    match = re.search(r"^iddq_ua\s*=\s*(\S+)", text, re.M)
    if match:
        print("iddq_ua = %s" % match.group(1))
    convert()


if __name__ == "__main__":
    try:
        main()
    except (PostError, OSError, ValueError) as error:
        print("convert bench: %s" % error, file=sys.stderr)
        sys.exit(1)
