#!/usr/bin/env bash
# ==============================================================================
# run.sh   porci_conv through the stock OpenROAD flow, timing and power
# ==============================================================================
set -euo pipefail

root=$PWD
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
    echo "usage: flow/run.sh OUT_DIR (or SIGNOFF_DIR set)" >&2
    exit 2
fi
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
mkdir -p "$out"
out=$(cd "$out" && pwd)

python=${PYTHON:-$root/build/venv/bin/python}
platform=$FLOW_HOME/platforms/ihp-sg13g2
work=$out/orfs
results=$work/results/ihp-sg13g2/porci_conv/base

for tool in make openroad yosys klayout "$python"; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# One OpenSTA session, its output kept as a report
openroad_report() {
    local script=$1 report=$2
    if ! openroad -threads 2 -exit -no_init "$root/flow/$script" >"$report" 2>&1; then
        tail -n 20 "$report" >&2
        echo "flow: $script failed, see $report" >&2
        exit 1
    fi
}

# ------------------------------------------------------------------------------
# Stock flow, synthesis to finish
# ------------------------------------------------------------------------------
# The flow runs in its own folder, because some steps write to the current one.
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) >"$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "flow: the stock flow failed, see $out/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Sign-off timing, one corner a session
# ------------------------------------------------------------------------------
export FLOW_RESULTS=$results
export FLOW_SDC=$root/flow/porci_conv.sdc

FLOW_LIBERTY=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib openroad_report sta.tcl "$out/sta_slow.rpt"
FLOW_LIBERTY=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib openroad_report sta.tcl "$out/sta_fast.rpt"

# ------------------------------------------------------------------------------
# Power at typical, clk 8 MHz and OSC at 50 uA
# ------------------------------------------------------------------------------
# OpenSTA's stock reading of the typical Liberty gives the flow's figure.
typical=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib

osc_period=$("$python" -c \
    "from porci.nominal import nominal_frequency; print(1e9 / nominal_frequency(50e-6))")
export FLOW_CLK_PERIOD=125.0
export FLOW_OSC_PERIOD=$osc_period

FLOW_LIBERTY=$typical openroad_report power.tcl "$out/power.rpt"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
"$python" -m porci.flow_report "$out"
