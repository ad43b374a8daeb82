# ==============================================================================
# mismatch.py   Plain and chopped copy error in mismatch samples
# ==============================================================================
# Writes doc/mismatch.rst and doc/plot_mismatch.png, which are generated and
# committed with this script.

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from porci.mismatch import collect, summarise  # noqa: E402
from porci.rst import banner, table_head, table_row  # noqa: E402

CONFIG  = "signoff/porci.toml"
OUT     = os.path.join("build", "mismatch")
OUTPUT  = os.path.join(ROOT, "doc", "mismatch.rst")
PLOT    = os.path.join(ROOT, "doc", "plot_mismatch.png")
CORNER  = "tt"
LOADS   = [5e-6, 20e-6, 50e-6]
BENCHES = ["copy", "chop"]

# mode, bench, relative figure, signed figure
MODES = [
    ("plain",         "copy", "err_rel",    "err_pct"),
    ("chopped",       "chop", "err_rel",    "err_pct"),
    ("state 0 at DC", "chop", "dc_err_rel", "dc_err_pct"),
]


def simulate(bench, samples, jobs):
    """One bench at every load in the given samples, logged beside its folder."""
    out = os.path.join(OUT, bench)
    loads = ",".join("%g" % load for load in LOADS)
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--at", "iload=" + loads,
               "--samples", str(samples), "-j", str(jobs), "--out", out]
    log = os.path.join(ROOT, out + ".log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    print(" ".join(command), flush=True)
    with open(log, "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return os.path.join(ROOT, out, "spec")


def limit_pct(load):
    """Copy limit in % of the load."""
    return 100.0 * (0.01 * load + 0.25e-6) / load


def cell(sample, rel, pct):
    if sample is None:
        return "no figure"
    text = "%.3f" % sample[pct]
    return text + (" (outside)" if sample[rel] > 1.0 else "")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def write(results, samples, jobs):
    title = "Porci copy error in mismatch"
    lines = banner("mismatch.rst", "Plain and chopped copy error in mismatch",
                   "bench/mismatch.py", "mismatch") + [
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1. Runs",
        "=======",
        "",
        "``make mismatch`` ran the copy bench and the chop bench in %d mismatch" % samples,
        "samples at the typical corner (tt, 1.2 V, 27 C) at 5, 20 and 50 uA, with",
        "the header and OTA extracted and the bias and oscillator from the",
        "schematic. Each bench ran as",
        "",
        "``signoff sim %s BENCH --corner %s --at iload=%s --samples %d -j %d``."
        % (CONFIG, CORNER, ",".join("%g" % load for load in LOADS), samples, jobs),
        "",
        "The plain error is the copy bench's figure, the worst of its two held",
        "ramps and the running oscillator with CHOP low. The chopped error is the",
        "chop bench's, the mean copy over one 64-cycle window of a 10 MHz clock",
        "with CHOP high for the middle half, against IDDQ over the same window.",
        "The chop bench also gives the error in state 0 at DC just before the",
        "window. A sample is outside the copy limit when its error exceeds 1% of",
        "IDDQ plus 0.25 uA. A run that printed no figure counts as outside and",
        "stays out of the sigma and mean.",
        "",
        "2. Summary",
        "==========",
        "",
        "The table gives the sigma and mean of the signed error in % of IDDQ, and",
        "the samples outside the copy limit, at each load and in each mode.",
        "",
    ] + table_head(["Load (uA)", "Mode", "Sigma (%)", "Mean (%)", "Outside the copy limit",
                    "No figure"])
    for load in LOADS:
        for mode, bench, rel, pct in MODES:
            summary = summarise(results[bench, load], rel=rel, pct=pct)
            sigma = "none" if summary.sigma is None else "%.3f" % summary.sigma
            mean = "none" if summary.mean is None else "%.3f" % summary.mean
            lines += table_row(["%g" % (1e6 * load), mode, sigma, mean,
                                "%d of %d" % (summary.beyond, summary.count), summary.missed])
    limits = ["%.2f%% at %g uA" % (limit_pct(load), 1e6 * load) for load in LOADS]
    lines += [
        "",
        "3. Samples",
        "==========",
        "",
        "The table gives each sample's signed error in % of IDDQ, plain and",
        "chopped, at each load. The copy limit is",
        "%s and %s." % (", ".join(limits[:-1]), limits[-1]),
        "",
    ]
    columns = ["Sample"]
    for load in LOADS:
        columns += ["%g uA plain" % (1e6 * load), "%g uA chopped" % (1e6 * load)]
    lines += table_head(columns)
    for index in range(samples):
        row = [index + 1]
        for load in LOADS:
            for _, bench, rel, pct in MODES[:2]:
                row.append(cell(results[bench, load][index], rel, pct))
        lines += table_row(row)
    lines += [
        "",
        "4. Plot",
        "=======",
        "",
        "The plot shows each sample's error in both modes, with the copy limit",
        "dashed.",
        "",
        ".. image:: plot_mismatch.png",
        "",
    ]
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines))


def plot(results, samples):
    fig, axes = plt.subplots(1, len(LOADS), figsize=(7.5, 2.8), dpi=100, sharey=False)
    for axis, load in zip(axes, LOADS):
        # open circles around the chopped dots, so both show where they agree
        for (mode, bench, _, pct), style in zip(MODES[:2], [
                dict(marker="o", markersize=6, fillstyle="none", zorder=3),
                dict(marker="o", markersize=2.5, zorder=4)]):
            points = [(index + 1, sample[pct]) for index, sample in enumerate(results[bench, load])
                      if sample is not None]
            if points:
                numbers, errors = zip(*points)
                axis.plot(numbers, errors, linestyle="none", label=mode, **style)
        for sign in (-1, 1):
            axis.axhline(sign * limit_pct(load), color="k", linestyle="--", linewidth=0.8)
        axis.axhline(0.0, color="k", linewidth=0.4)
        axis.set_title("%g uA" % (1e6 * load), fontsize=9)
        axis.set_xlabel("sample", fontsize=8)
        axis.set_xlim(0, samples + 1)
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("copy error (% of IDDQ)", fontsize=8)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(PLOT)
    plt.close(fig)


def main():
    samples = int(os.environ.get("SAMPLES", "30"))
    jobs = int(os.environ.get("JOBS", "2"))
    if samples < 2:
        raise SystemExit("mismatch: SAMPLES must be at least 2 for a sigma")

    results = {}
    for bench in BENCHES:
        spec = simulate(bench, samples, jobs)
        for load in LOADS:
            names = sorted({name for _, mode_bench, rel, pct in MODES if mode_bench == bench
                            for name in (rel, pct)})
            results[bench, load] = collect(spec, bench, CORNER, load, samples, names)

    write(results, samples, jobs)
    plot(results, samples)

    missed = 0
    for load in LOADS:
        for mode, bench, rel, pct in MODES:
            summary = summarise(results[bench, load], rel=rel, pct=pct)
            missed += summary.missed
            sigma = "none" if summary.sigma is None else "%.3f %%" % summary.sigma
            print("%5g uA  %-13s  sigma %-9s  outside %d of %d, %d without a figure"
                  % (1e6 * load, mode, sigma, summary.beyond, summary.count, summary.missed))
    print("mismatch: tables in %s, plot in %s" % (os.path.relpath(OUTPUT, ROOT),
                                                  os.path.relpath(PLOT, ROOT)))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
