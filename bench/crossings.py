# ==============================================================================
# crossings.py   Shortest block benches at the corner crossings
# ==============================================================================
# Writes doc/crossings.rst, which is generated and committed with this script.

import csv
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from porci.rst import banner, table_head, table_row  # noqa: E402

CONFIG  = "bench/crossings.toml"
LIMITS  = os.path.join(ROOT, "signoff", "porci.limits.toml")
OUTPUT  = os.path.join(ROOT, "doc", "crossings.rst")
CORNERS = ["slow", "fast_low", "slow_bcs", "fast_wcs"]

# ------------------------------------------------------------------------------
# Blocks and their shortest benches
# ------------------------------------------------------------------------------
BENCHES = [
    ("porci_header",         "mode"),
    ("porci_ota",            "loop"),
    ("porci_bias",           "startup"),
    ("porci_osc",            "osc"),
    ("header, OTA and osc",  "copy"),
]

CORNER_TEXT = {
    "slow":     "ss, 1.08 V, -40 C, wcs res and cap",
    "fast_low": "ff, 1.08 V, 125 C, bcs res and cap",
    "slow_bcs": "ss, 1.08 V, -40 C, bcs res and cap",
    "fast_wcs": "ff, 1.32 V, 125 C, wcs res and cap",
}


def limits():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    # mismatch and stretch rows are left to the whole run
    return {row["name"]: row for row in rows
            if not row.get("stretch") and "samples" not in row}


def simulate(bench, corner, jobs):
    """Rows printed by one bench at one corner, as signoff's values table."""
    out = os.path.join("build", "crossings", bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", str(jobs), "--out", out]
    log = os.path.join(ROOT, out + ".log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    with open(log, "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    values = os.path.join(ROOT, out, "spec", "values.csv")
    if not os.path.isfile(values):
        return []
    with open(values) as handle:
        return list(csv.DictReader(handle))


# ------------------------------------------------------------------------------
# Worst value of each row at each corner
# ------------------------------------------------------------------------------
def worst(rows, spec):
    table = {}
    for row in rows:
        name = row["row"]
        if name not in spec:
            continue
        corner = row["where"].split()[0]
        value = float(row["value"])
        best_is_high = "min" in spec[name]
        held = table.get((name, corner))
        if held is None or (value < held if best_is_high else value > held):
            table[(name, corner)] = value
    return table


def verdict(spec, value):
    if value is None:
        return False
    if "max" in spec and value > spec["max"]:
        return False
    if "min" in spec and value < spec["min"]:
        return False
    return True


def limit_text(spec):
    if "max" in spec:
        return "at most %g %s" % (spec["max"], spec["unit"])
    return "at least %g %s" % (spec["min"], spec["unit"])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def write(results):
    lines = banner("crossings.rst", "Block benches at the corner crossings",
                   "bench/crossings.py", "crossings") + [
        "=" * 24,
        "Porci corner crossings",
        "=" * 24,
        "",
        "1. Crossings",
        "============",
        "",
        "Each block's shortest bench was run once by ``make crossings``, with the",
        "four analog blocks extracted and joined by estimated wire loads, at the",
        "slow corner and at three crossings that the specification's ranges",
        "allow. The crossings are these.",
        "",
    ] + table_head(["Corner", "Process, supply, temperature, passives"])
    for corner in CORNERS:
        lines += table_row([corner, CORNER_TEXT[corner]])
    lines += [
        "",
        "2. Results",
        "==========",
        "",
        "The table gives the worst figure of each row at each corner, over the",
        "loads and temperatures that the row names. A missing figure means",
        "that the run printed none, which counts as a miss.",
        "",
    ] + table_head(["Block", "Bench", "Row", "Limit"] + CORNERS)
    misses = 0
    for block, bench, name, spec, values in results:
        lines += ["   * - %s" % block, "     - %s" % bench, "     - %s" % name,
                  "     - %s" % limit_text(spec)]
        for corner in CORNERS:
            value = values.get(corner)
            good = verdict(spec, value)
            misses += not good
            text = "no figure" if value is None else "%.4g" % value
            lines.append("     - %s%s" % (text, "" if good else " (missed)"))
    lines += ["", "Rows missed at a crossing: %d." % misses, ""]
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines))
    return misses


def main():
    # the corners run side by side, each on its share of the cores
    jobs = max(1, int(os.environ.get("JOBS", "8")) // len(CORNERS))
    spec = limits()
    results = []
    for block, bench in BENCHES:
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            found = pool.map(lambda corner: simulate(bench, corner, jobs), CORNERS)
        rows = [row for rows in found for row in rows]
        table = worst(rows, spec)
        names = [name for name, row in spec.items() if row["figure"].startswith(bench + ".")]
        for name in names:
            values = {corner: table.get((name, corner)) for corner in CORNERS}
            results.append((block, bench, name, spec[name], values))
            print("%-8s %-18s %s" % (bench, name, "  ".join(
                "%s=%s" % (corner, "none" if values[corner] is None else "%.4g" % values[corner])
                for corner in CORNERS)))
    misses = write(results)
    print("crossings: %d rows missed, table in %s" % (misses, os.path.relpath(OUTPUT, ROOT)))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
