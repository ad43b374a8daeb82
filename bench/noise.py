# ==============================================================================
# noise.py   Code repeatability estimate at three loads and corners
# ==============================================================================
# Writes doc/noise.rst, which is generated and committed with this script.

import os
import re
import subprocess
import sys

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from porci.rst import banner, table_head  # noqa: E402

CONFIG   = "bench/noise.toml"
OUT      = os.path.join("build", "noise")
OUTPUT   = os.path.join(ROOT, "doc", "noise.rst")
CORNERS  = ["tt", "slow", "fast"]
LOADS    = [5e-6, 20e-6, 50e-6]
FIGURES  = ["icopy_noise_short_na", "icopy_noise_long_na", "vth_noise_uv",
            "code_sigma_short_lsb", "code_sigma_long_lsb"]


def simulate(corner, jobs):
    out = os.path.join(OUT, corner)
    loads = ",".join("%g" % load for load in LOADS)
    command = ["signoff", "sim", CONFIG, "noise", "--corner", corner, "--at", "iload=" + loads,
               "--samples", "0", "-j", str(jobs), "--out", out]
    with open(os.path.join(ROOT, out + ".log"), "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return out


def figures(out, corner, load):
    """Figures of one run's post script, or None where it printed none."""
    log = os.path.join(ROOT, out, "spec", "noise", "%s_iload_%g" % (corner, load), "post.log")
    if not os.path.isfile(log):
        return None
    text = open(log).read()
    found = {}
    for name in FIGURES:
        match = re.search(r"^%s = (\S+)$" % name, text, re.M)
        if not match:
            return None
        found[name] = float(match.group(1))
    return found


def write(results):
    lines = banner("noise.rst", "Code repeatability estimate", "bench/noise.py", "noise") + [
        "The table gives the noise of the window-averaged copy, the threshold",
        "noise of one crossing (comparator pair and the reset's kT/C), and the",
        "code spread that both give together, for both windows at 8 MHz. It is",
        "an estimate from two .noise runs at each corner, with the header and",
        "OTA extracted and the bias and oscillator from the schematic",
        "(``make noise``), because ngspice's devices are silent in a transient.",
        "The copy noise is integrated from 10 Hz with the window's sinc",
        "response, and the pair's noise from 1 kHz to 1 GHz. The code spread",
        "takes the nominal transfer at every corner.",
        "",
    ] + table_head(["Corner", "IDDQ (uA)", "Copy noise, 64 cycles (nA)",
                    "Copy noise, 1024 cycles (nA)", "Threshold noise (uV)",
                    "Code sigma, 64 cycles (LSB)", "Code sigma, 1024 cycles (LSB)"])
    misses = 0
    for corner, load, found in results:
        lines += ["   * - %s" % corner, "     - %g" % (1e6 * load)]
        if found is None:
            misses += 1
            lines += ["     - no figure"] * len(FIGURES)
            continue
        lines += ["     - %.3g" % found[name] for name in FIGURES]
    lines += ["", "Runs that printed no figure: %d." % misses, ""]
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines))
    return misses


def main():
    jobs = int(os.environ.get("JOBS", "2"))
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    results = []
    for corner in CORNERS:
        out = simulate(corner, jobs)
        for load in LOADS:
            found = figures(out, corner, load)
            results.append((corner, load, found))
            print("%-5s %5.1f uA  %s" % (corner, 1e6 * load, "no figure" if found is None else
                  "  ".join("%s=%.4g" % item for item in found.items())))
    misses = write(results)
    print("noise: %d runs printed no figure, table in %s" % (misses, os.path.relpath(OUTPUT, ROOT)))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
