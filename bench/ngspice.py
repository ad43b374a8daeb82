# ==============================================================================
# ngspice.py   ngspice runs of the command benches
# ==============================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from porci.post import PostError, environment  # noqa: E402

BENCH = os.path.join(ROOT, "bench")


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
    """Runs body after the corner's header and netlist, and returns the log."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write("* Porci %s\n" % title)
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
