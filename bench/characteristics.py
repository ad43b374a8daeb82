# ==============================================================================
# characteristics.py   Datasheet table of every row at each corner
# ==============================================================================
# Reads build/signoff/porci/spec/values.csv and the mode bench's logs, which
# the last whole run 'signoff run signoff/porci.toml' leaves, the
# specification's limits and the project's own rows, and writes doc/characteristics.rst and
# doc/mode_change.rst, which are generated and committed with this script.

import csv
import os
import sys
import tomllib

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from porci.fit import read_figures  # noqa: E402
from porci.rst import banner, table_head as list_head  # noqa: E402

RUN     = os.path.join(ROOT, "build", "signoff", "porci", "spec")
VALUES  = os.path.join(RUN, "values.csv")
LIMITS  = os.path.join(ROOT, "signoff", "porci.limits.toml")
CONFIG  = os.path.join(ROOT, "signoff", "porci.toml")
OUTPUT  = os.path.join(ROOT, "doc", "characteristics.rst")
MODE    = os.path.join(ROOT, "doc", "mode_change.rst")
LOADS   = [5e-6, 20e-6, 50e-6]
CORNERS = ["tt", "slow", "fast"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append("at least %g" % row["min"])
    if "max" in row:
        parts.append("at most %g" % row["max"])
    if not parts:
        parts.append("none")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def worst(row, values):
    """Worst value at each corner, highest for a max row and lowest for a min row."""
    found = {}
    for value in values:
        corner = value["where"].split()[0]
        number = float(value["value"])
        held = found.get(corner)
        if held is None or (number < held if "min" in row and "max" not in row else number > held):
            found[corner] = number
    return found


def table_head(name, description, columns):
    """Banner of a generated file and the head of its one table."""
    return banner(name, description, "bench/characteristics.py", "plots") + list_head(columns)


def mode_table():
    """Current change and VMON difference between the modes, each corner and load."""
    lines = table_head("mode_change.rst", "Monitored current and VMON in both modes",
                       ["Corner", "IDDQ (uA)", "Current change (%)", "VMON difference (mV)",
                        "Header drop (mV)"])
    missing = 0
    for corner in CORNERS:
        for load in LOADS:
            log = os.path.join(RUN, "mode", "%s_iload_%g" % (corner, load), "run.log")
            names = ["delta_pct", "vmon_delta_mv", "drop_mv"]
            try:
                figures = read_figures(open(log).read(), names)
            except (OSError, ValueError):
                figures = {}
            lines += ["   * - %s" % corner, "     - %g" % (1e6 * load)]
            for value in (figures.get(name) for name in names):
                missing += value is None
                lines.append("     - %s" % ("no figure" if value is None else "%.2g" % value))
    lines.append("")
    with open(MODE, "w") as handle:
        handle.write("\n".join(lines))
    return missing


def row_lines(rows, values):
    """Table body of the rows, worst value at each corner, and the figures missing."""
    lines, missing = [], 0
    for row in rows:
        found = worst(row, [value for value in values if value["row"] == row["name"]])
        lines += ["   * - %s" % row["name"], "     - %s" % row["about"].replace("|", "\\|"),
                  "     - %s" % limit_text(row), "     - %s" % row["unit"]]
        for corner in CORNERS:
            # a mismatch row runs at the typical corner alone
            judged = corner in row.get("corners", ["tt"] if "samples" in row else CORNERS)
            if corner in found:
                lines.append("     - %.4g" % found[corner])
            elif judged:
                lines.append("     - no figure")
                missing += 1
            else:
                lines.append("     - not run")
    return lines, missing


def main():
    if not os.path.isfile(VALUES):
        print("characteristics: %s is missing, run the whole sign-off first" % VALUES, file=sys.stderr)
        return 1
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    with open(CONFIG, "rb") as handle:
        own = tomllib.load(handle).get("spec", [])
    with open(VALUES) as handle:
        values = list(csv.DictReader(handle))

    columns = ["Row", "Figure", "Limit", "Unit"] + CORNERS
    lines = table_head("characteristics.rst", "Every row of the specification at each corner", columns)
    body, missing = row_lines(rows, values)
    lines += body + [
        "",
        "The project holds its own rows to limits of its own choosing, which",
        "the table below gives from the same run.",
        "",
    ] + list_head(columns)
    body, missing_own = row_lines(own, values)
    lines += body + [""]
    missing += missing_own
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines))
    missing += mode_table()
    print("characteristics: %d rows, %d figures missing, tables in %s and %s"
          % (len(rows) + len(own), missing, os.path.relpath(OUTPUT, ROOT), os.path.relpath(MODE, ROOT)))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
