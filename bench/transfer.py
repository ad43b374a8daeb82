# ==============================================================================
# transfer.py   Model transfer sweeps at each corner's fit
# ==============================================================================
# Writes doc/transfer.rst, which is generated and committed with this script,
# and build/transfer/transfer.csv for plotting.

import csv
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from porci.rst import banner, table_head  # noqa: E402
from porci.fit import FIGURES, ModelFit, read_figures  # noqa: E402
from porci.transfer import MISS_LSB, code_error, read_conversions, worst_error  # noqa: E402

OUT     = os.path.join(ROOT, "build", "transfer")
OUTPUT  = os.path.join(ROOT, "doc", "transfer.rst")
SOURCES = ["model/porci_plusargs.sv", "model/porci_transfer_tb.sv", "model/porci_model.sv",
           "rtl/porci_conv.sv", "rtl/porci_clock_gate.sv"]
CORNERS = ["tt", "slow", "fast"]

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
# Window in clk cycles and clock in MHz
CASES = [
    (1024, 6.0),
    (1024, 8.0),
    (1024, 10.0),
    (64,   1.0),
    (64,   8.0),
]
FROM_UA = 0.0
TO_UA   = 60.0
STEP_UA = 0.5


# ------------------------------------------------------------------------------
# Fit at each corner from the model bench
# ------------------------------------------------------------------------------
def corner_fits(jobs):
    """Fit and model agreement printed by the model bench at each corner, or the reason for none."""
    folder = os.path.join(OUT, "signoff")
    command = ["signoff", "sim", "signoff/porci.toml", "model", "--corner", ",".join(CORNERS),
               "-j", str(jobs), "--out", os.path.relpath(folder, ROOT)]
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "signoff.log"), "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)

    fits = {}
    names = [name for name, _, _ in FIGURES]
    for corner in CORNERS:
        log = os.path.join(folder, "spec", "model", corner, "command.log")
        try:
            with open(log) as handle:
                text = handle.read()
            figures = read_figures(text, names + ["f_err_pct"])
            fits[corner] = (ModelFit.from_figures(figures), figures["f_err_pct"], None)
        except (OSError, ValueError) as error:
            fits[corner] = (None, None, "the model bench printed no fit (%s)" % error)
    return fits


def sweep(image, fit, window, clock_mhz):
    command = ["vvp", "-n", image, "+window=%d" % window, "+clock_mhz=%g" % clock_mhz,
               "+from_ua=%g" % FROM_UA, "+to_ua=%g" % TO_UA, "+step_ua=%g" % STEP_UA]
    result = subprocess.run(command + fit.plusargs(), capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError("the sweep failed: %s" % result.stderr.strip())
    cycles, clock_s, pairs = read_conversions(result.stdout)
    if cycles != window:
        raise ValueError("the sweep ran a %d-cycle window" % cycles)
    rows = []
    for current, code in pairs:
        expected = fit.code(window * clock_s, current, chopped=True)
        error = code_error(code, expected)
        rows.append({"current_ua": 1e6 * current, "code": code, "expected": expected,
                     "error_lsb": error, "miss": abs(error) >= MISS_LSB})
    return rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def title():
    return banner("transfer.rst", "Model transfer at each corner's fit",
                  "bench/transfer.py", "transfer") + [
        "=" * 22,
        "Porci model transfer",
        "=" * 22,
        "",
    ]


def write(fits, results, failures):
    lines = title() + [
        "1. Model parameters",
        "===================",
        "",
        "The model bench (``signoff sim signoff/porci.toml model``) fitted the",
        "real-number model at each corner from its block runs, with the four",
        "analog blocks extracted and joined by estimated wire loads. The",
        "table gives the parameters it printed, and the model's worst OSC",
        "frequency error against the whole transistor chain at 5, 20 and 50 uA",
        "in the same run.",
        "",
    ]
    names = [name for name, _, _ in FIGURES]
    lines += table_head(["Corner"] + names + ["f_err_pct"])
    for corner in CORNERS:
        fit, agreement, reason = fits[corner]
        lines.append("   * - %s" % corner)
        if fit is None:
            lines += ["     - no fit"] * (len(names) + 1)
            continue
        figures = fit.figures()
        lines += ["     - %.5g" % figures[name] for name in names]
        lines.append("     - %.3g" % agreement)

    lines += [
        "",
        "2. Conversions",
        "==============",
        "",
        "The model drove rtl/porci_conv.sv in Icarus from %g to %g uA of IDDQ in"
        % (FROM_UA, TO_UA),
        "%g uA steps, one chopped conversion at each current after 20 us of"
        % STEP_UA,
        "settling. Each code is compared with the periods of f = Icopy / (Q +",
        "Icopy td) over half the window in each CHOP state, where Icopy is",
        "gain (IDDQ - leak) + offset, plus offset_chop in state 0 and less it in",
        "state 1, and with 1023 where that count is higher. A code %g LSB or"
        % MISS_LSB,
        "more from it is a miss, because a count of whole periods in a fixed",
        "window lies within 1 LSB. The table gives the worst error of each",
        "corner, window and clock, the current where it occurred and the",
        "number of misses among %d conversions."
        % len(next(iter(results.values()), [])),
        "",
    ] + table_head(["Corner", "Window, cycles", "Clock, MHz", "Worst error, LSB", "At, uA",
                    "Code there", "Misses"])
    for corner in CORNERS:
        for window, clock in CASES:
            rows = results.get((corner, window, clock))
            lines += ["   * - %s" % corner, "     - %d" % window, "     - %g" % clock]
            if not rows:
                lines += ["     - no sweep", "     - ", "     - ", "     - "]
                continue
            index, misses = worst_error([row["error_lsb"] for row in rows])
            worst = rows[index]
            lines += ["     - %+.3f" % worst["error_lsb"], "     - %g" % worst["current_ua"],
                      "     - %d" % worst["code"], "     - %d" % misses]

    lines += ["", "3. Failures", "===========", ""]
    misses = [(key, row) for key, rows in sorted(results.items()) for row in rows if row["miss"]]
    if not failures and not misses:
        lines += ["No sweep failed and no conversion missed.", ""]
    for text in failures:
        lines += ["- %s" % text]
    for (corner, window, clock), row in misses:
        lines += ["- %s, %d cycles at %g MHz, %g uA: code %d against %.3f"
                  % (corner, window, clock, row["current_ua"], row["code"], row["expected"])]
    if failures or misses:
        lines.append("")
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines))
    return len(failures) + len(misses)


def write_csv(results):
    path = os.path.join(OUT, "transfer.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "window", "clock_mhz", "iddq_ua", "code", "expected", "error_lsb"])
        for (corner, window, clock), rows in sorted(results.items()):
            for row in rows:
                writer.writerow([corner, window, clock, "%g" % row["current_ua"], row["code"],
                                 "%.4f" % row["expected"], "%.4f" % row["error_lsb"]])
    return path


def main():
    jobs = int(os.environ.get("JOBS", "2"))
    fits = corner_fits(jobs)

    image = os.path.join(OUT, "porci_transfer_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image]
                   + [os.path.join(ROOT, source) for source in SOURCES], check=True)

    results = {}
    failures = []
    for corner in CORNERS:
        fit, _, reason = fits[corner]
        if fit is None:
            failures.append("%s: %s" % (corner, reason))
            continue
        for window, clock in CASES:
            try:
                results[(corner, window, clock)] = sweep(image, fit, window, clock)
            except ValueError as error:
                failures.append("%s, %d cycles at %g MHz: %s" % (corner, window, clock, error))
            rows = results.get((corner, window, clock), [])
            print("%-4s %4d cycles %4g MHz  misses %d" % (
                corner, window, clock, sum(row["miss"] for row in rows)))

    path = write_csv(results)
    count = write(fits, results, failures)
    print("transfer: %d failures, table in %s, data in %s"
          % (count, os.path.relpath(OUTPUT, ROOT), os.path.relpath(path, ROOT)))
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
