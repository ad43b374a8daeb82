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
OWN     = os.path.join(ROOT, "signoff", "porci.toml")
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

# The selected domain of porci_dual at one end of its range against VDD at
# the other, each case at one crossing with dual_copy's 5 uA load
DUAL_CASES = [
    ("slow_hot",  {"iload": "5e-6", "vddk": "1.08"}),
    ("fast_cold", {"iload": "5e-6", "vddk": "1.32"}),
]

CORNER_TEXT = {
    "slow":      "ss, 1.08 V, -40 C, wcs res and cap",
    "fast_low":  "ff, 1.08 V, 125 C, bcs res and cap",
    "slow_bcs":  "ss, 1.08 V, -40 C, bcs res and cap",
    "fast_wcs":  "ff, 1.32 V, 125 C, wcs res and cap",
    "slow_hot":  "ss, 1.32 V, 125 C, wcs res and cap",
    "fast_cold": "ff, 1.08 V, -40 C, bcs res and cap",
}


def limits():
    rows = []
    for path in (LIMITS, OWN):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    # mismatch and stretch rows are left to the whole run
    return {row["name"]: row for row in rows
            if not row.get("stretch") and "samples" not in row}


def simulate(bench, corner, jobs, at=None):
    """Rows printed by one bench at one corner, as signoff's values table."""
    out = os.path.join("build", "crossings", bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", str(jobs), "--out", out]
    for name, value in sorted((at or {}).items()):
        command += ["--at", "%s=%s" % (name, value)]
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
def write(results, dual):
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
    lines += [
        "",
        "3. Domain supplies of porci_dual",
        "================================",
        "",
        "The dual_copy bench's 5 uA case was run with the selected domain at one",
        "end of its range and VDD at the other, at a crossing of process and",
        "temperature each. The other domain steps through 1.08 V, 1.32 V and",
        "0 V within the run, as in the row.",
        "",
    ] + table_head(["Row", "Limit", "Corner", "Selected domain", "Figure"])
    for name, spec, corner, at, value in dual:
        good = verdict(spec, value)
        misses += not good
        text = "no figure" if value is None else "%.4g" % value
        lines += table_row([name, limit_text(spec), "%s (%s)" % (corner, CORNER_TEXT[corner]),
                            "%s V" % at["vddk"], text + ("" if good else " (missed)")])
    lines += ["", "Rows missed at a crossing: %d." % misses, ""]
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines))
    return misses


def dual_crossings(spec):
    """dual_copy's rows at each supply crossing of porci_dual, one run each."""
    with ThreadPoolExecutor(len(DUAL_CASES)) as pool:
        found = list(pool.map(lambda case: simulate("dual_copy", case[0], 1, case[1]),
                              DUAL_CASES))
    names = [name for name, row in spec.items() if row["figure"].startswith("dual_copy.")]
    dual = []
    for (corner, at), rows in zip(DUAL_CASES, found):
        table = worst(rows, spec)
        for name in names:
            value = table.get((name, corner))
            dual.append((name, spec[name], corner, at, value))
            print("%-9s %-14s %-10s vddk=%s  %s" % ("dual_copy", name, corner, at["vddk"],
                                                    "none" if value is None else "%.4g" % value))
    return dual


def main():
    # The corners run side by side, each on its share of the cores. With
    # --dual only the supply crossings of porci_dual run, and the document,
    # which holds every bench, is left as it is.
    jobs = max(1, int(os.environ.get("JOBS", "8")) // len(CORNERS))
    spec = limits()
    if sys.argv[1:] == ["--dual"]:
        dual = dual_crossings(spec)
        misses = sum(not verdict(row, value) for _, row, _, _, value in dual)
        print("crossings: %d dual rows missed, doc/crossings.rst not written" % misses)
        return 1 if misses else 0
    if sys.argv[1:]:
        raise SystemExit("usage: crossings.py [--dual]")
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
    dual = dual_crossings(spec)
    misses = write(results, dual)
    print("crossings: %d rows missed, table in %s" % (misses, os.path.relpath(OUTPUT, ROOT)))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
