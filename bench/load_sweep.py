# ==============================================================================
# load_sweep.py   Bench load trim and start-up over 20 combinations
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "bench/load_sweep.toml"
OUT    = "build/load-sweep"
LOADS  = (5e-6, 20e-6, 50e-6, 60e-6)

# largest error of the trimmed current, and of each start against it
ERROR_PCT = 1.0
START_PCT = 1.0

FIGURES = ("iddq_ua", "lload_um", "err_pct", "drift_pct", "step_pct", "ramp_pct", "zero_pct")


def corners():
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        return tomllib.load(handle)["corner"]


def read_run(folder):
    # figures, trim passes and the trim's reason for a miss
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        return {}, 0, "no run log"
    text = open(log, errors="replace").read()
    figures = {}
    for name in FIGURES:
        match = re.search(r"^%s\s*=\s*(\S+)" % name, text, re.M)
        if match:
            figures[name] = float(match.group(1))
    passes = len(re.findall(r"^trim pass ", text, re.M))
    missed = re.search(r"^trim missed (.*)$", text, re.M)
    if missed:
        return figures, passes, missed.group(1).strip()
    if re.search(r"[Tt]imestep too small|^Error", text, re.M):
        return figures, passes, "simulation stopped, see " + os.path.relpath(log, ROOT)
    return figures, passes, ""


def judge(figures, reason):
    if reason:
        return reason
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        return "no " + ", ".join(missing)
    faults = []
    if abs(figures["err_pct"]) > ERROR_PCT:
        faults.append("trim error")
    if abs(figures["ramp_pct"]) > START_PCT:
        faults.append("1 ms ramp")
    if abs(figures["zero_pct"]) > START_PCT:
        faults.append("zero-current start")
    return ", ".join(faults)


def cell(figures, name, form):
    return form % figures[name] if name in figures else "-"


def main():
    os.chdir(ROOT)
    table = corners()
    command = ["signoff", "sim", CONFIG, "load",
               "--corner", ",".join(corner["name"] for corner in table),
               "--at", "iload=" + ",".join("%g" % load for load in LOADS),
               "-j", os.environ.get("JOBS", "2"), "--out", OUT]
    runs = os.path.join(OUT, "spec", "load")

    # no result of an earlier sweep may stand in for a run that failed
    shutil.rmtree(runs, ignore_errors=True)
    print(" ".join(command), flush=True)
    status = subprocess.run(command).returncode

    folders = {}
    if os.path.isdir(runs):
        for name in os.listdir(runs):
            match = re.match(r"^(.+)_iload_(\S+)$", name)
            if match:
                folders[(match.group(1), float(match.group(2)))] = os.path.join(runs, name)

    lines = ["| Process | VDD (V) | Temp (C) | iload (uA) | Reached (uA) | lload (um) "
             "| Error (%) | Passes | Step (%) | 1 ms ramp (%) | Zero start (%) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = 0
    for corner in table:
        for load in LOADS:
            folder = folders.get((corner["name"], load))
            if folder is None:
                figures, passes, reason = {}, 0, "no run folder"
            else:
                figures, passes, reason = read_run(folder)
            fault = judge(figures, reason)
            misses += bool(fault)
            lines.append("| %s | %.2f | %d | %g | %s | %s | %s | %d | %s | %s | %s | %s |" % (
                corner["process"], corner["vdd"], corner["temp"], 1e6 * load,
                cell(figures, "iddq_ua", "%.3f"), cell(figures, "lload_um", "%.2f"),
                cell(figures, "err_pct", "%+.3f"), passes, cell(figures, "step_pct", "%.1f"),
                cell(figures, "ramp_pct", "%+.3f"), cell(figures, "zero_pct", "%+.3f"),
                "missed: " + fault if fault else "met"))

    text = "\n".join(lines) + "\n"
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "table.md"), "w") as handle:
        handle.write(text)
    print(text)
    print("%d of %d cases missed" % (misses, len(table) * len(LOADS)))
    if status != 0:
        print("signoff sim exited with %d" % status)
    return 1 if misses or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
