# ==============================================================================
# flow_report.py   Figures of the porci_conv flow from its reports
# ==============================================================================

import math
import os
import re
import sys

__all__ = [
    "FlowReportError",
    "route_violations",
    "corner_slacks",
    "worst_slacks",
    "total_power_uw",
    "flow_figures",
]

CORNERS = ("slow", "fast")
STAGES  = os.path.join("ihp-sg13g2", "porci_conv", "base")


class FlowReportError(ValueError):
    """A flow report that is missing, incomplete or garbled."""


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------
def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError("%s is not a number: %r" % (what, text)) from None
    if not math.isfinite(value):
        raise FlowReportError("%s is not finite: %r" % (what, text))
    return value


def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowReportError("%s found %d times, expected once" % (what, len(found)))
    return found[0]


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
DRC_COUNT    = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
DRC_MARKER   = re.compile(r"^\s*violation type:", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", re.M)


def route_violations(route_log, drc_report):
    """DRC markers left by the detailed router plus nets that break the antenna rule.

    The count is the router's last, after any antenna repair, and its marker
    file must hold the same number of violations.
    """
    counts = DRC_COUNT.findall(route_log)
    if not counts:
        raise FlowReportError("route log holds no violation count of the detailed router")
    drc = int(_number(counts[-1], "detailed router violation count"))

    markers = len(DRC_MARKER.findall(drc_report))
    if markers != drc:
        raise FlowReportError("route log counts %d violations, its DRC report holds %d"
                              % (drc, markers))

    tail = route_log[route_log.rfind("Number of violations"):]
    antenna = ANTENNA_NETS.findall(tail)
    if not antenna:
        raise FlowReportError("route log holds no antenna check after detailed routing")
    return drc + int(_number(antenna[-1], "antenna net violations"))


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
SETUP       = re.compile(r"^worst slack max (\S+)$", re.M)
HOLD        = re.compile(r"^worst slack min (\S+)$", re.M)
PULSE       = re.compile(r"^Check: sequential_clock_pulse_width$.*?^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)$",
                         re.M | re.S)
SETUP_CHECK = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.M)


def corner_slacks(sta_report):
    """Setup, hold and pulse-width slack in ns of one corner's timing report."""
    warnings = SETUP_CHECK.findall(sta_report)
    if warnings:
        raise FlowReportError("constraints incomplete: %s" % warnings[0])
    setup = _number(_one(SETUP, sta_report, "worst setup slack"), "worst setup slack")
    hold  = _number(_one(HOLD, sta_report, "worst hold slack"), "worst hold slack")
    pulse = PULSE.findall(sta_report)
    if len(pulse) != 1:
        raise FlowReportError("pulse width check found %d times, expected once" % len(pulse))
    return setup, hold, _number(pulse[0], "pulse width slack")


def worst_slacks(reports):
    """Worst setup, hold and pulse-width slack over corner reports {corner: text}."""
    if not reports:
        raise FlowReportError("no corner timing reports")
    slacks = [corner_slacks(text) for text in reports.values()]
    return tuple(min(values) for values in zip(*slacks))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
TOTAL_POWER = re.compile(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", re.M)
ANNOTATED   = re.compile(r"^counter bits annotated = (\d+)$", re.M)


def total_power_uw(power_report):
    """Total power in uW of an OpenSTA power report that annotated the counters."""
    _one(ANNOTATED, power_report, "counter activity line")
    watts = _number(_one(TOTAL_POWER, power_report, "total power"), "total power")
    if watts <= 0:
        raise FlowReportError("total power is not positive: %g W" % watts)
    return watts * 1e6


# ------------------------------------------------------------------------------
# Flow directory
# ------------------------------------------------------------------------------
def _read(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise FlowReportError("cannot read %s: %s" % (path, error.strerror)) from None


def flow_figures(directory):
    """Figures of a finished run of flow/run.sh in directory."""
    logs    = os.path.join(directory, "orfs", "logs", STAGES)
    reports = os.path.join(directory, "orfs", "reports", STAGES)

    violations = route_violations(_read(os.path.join(logs, "5_2_route.log")),
                                  _read(os.path.join(reports, "5_route_drc.rpt")))
    setup, hold, pulse = worst_slacks({corner: _read(os.path.join(directory, "sta_%s.rpt" % corner))
                                       for corner in CORNERS})
    return {
        "violations":      violations,
        "setup_slack_ns":  setup,
        "hold_slack_ns":   hold,
        "pulse_slack_ns":  pulse,
        "power_uw":        total_power_uw(_read(os.path.join(directory, "power.rpt"))),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python -m porci.flow_report FLOW_DIR", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[1])
    except FlowReportError as error:
        print("flow_report: %s" % error, file=sys.stderr)
        return 1
    print("violations = %d" % figures["violations"])
    for name in ("setup_slack_ns", "hold_slack_ns", "pulse_slack_ns"):
        print("%s = %.4f" % (name, figures[name]))
    print("power_uw = %.3f" % figures["power_uw"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
