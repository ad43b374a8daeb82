# ==============================================================================
# test_flow_report.py   Tests of the flow figures from their reports
# ==============================================================================

import os
import shutil

import pytest

from porci.flow_report import (
    STAGES,
    FlowReportError,
    corner_slacks,
    flow_figures,
    main,
    route_violations,
    total_power_uw,
    worst_slacks,
)

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


def flow_directory(root):
    """A finished flow folder made of the typed reports."""
    logs    = root / "orfs" / "logs" / STAGES
    reports = root / "orfs" / "reports" / STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "route.log"), logs / "5_2_route.log")
    shutil.copy(os.path.join(CASES, "route_drc.rpt"), reports / "5_route_drc.rpt")
    for name in ("sta_slow.rpt", "sta_fast.rpt", "power.rpt"):
        shutil.copy(os.path.join(CASES, name), root / name)
    return root


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_violations_are_last_drc_count_and_last_antenna_check():
    assert route_violations(case("route.log"), case("route_drc.rpt")) == 3 + 1


def test_clean_route():
    log = case("route.log").replace("= 3.", "= 0.").replace("Found 1 net", "Found 0 net")
    assert route_violations(log, "") == 0


def test_drc_report_must_agree_with_log():
    with pytest.raises(FlowReportError):
        route_violations(case("route.log"), "")


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0199]   Number of violations = 3.\n",
    "[INFO DRT-0199]   Number of violations = three.\n[INFO ANT-0002] Found 0 net violations.\n",
])
def test_incomplete_route_log_fails(log):
    with pytest.raises(FlowReportError):
        route_violations(log, case("route_drc.rpt"))


def test_only_the_antenna_check_after_the_last_routing_counts():
    log = case("route.log")
    early = log.replace("[INFO DRT-0198]", "[INFO ANT-0002] Found 5 net violations.\n[INFO DRT-0198]")
    assert route_violations(early, case("route_drc.rpt")) == 4
    stale = log.split("[INFO DRT-0198]")[0].replace(
        "[INFO DRT-0195] Start 1st", "[INFO ANT-0002] Found 5 net violations.\n[INFO DRT-0195] Start 1st")
    with pytest.raises(FlowReportError):
        route_violations(stale, case("route_drc.rpt"))


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def test_corner_slacks_known_answer():
    assert corner_slacks(case("sta_slow.rpt")) == (15.7143, 0.2249, 0.7870)
    assert corner_slacks(case("sta_fast.rpt")) == (18.2040, 0.0973, 0.9143)


def test_worst_slack_from_either_corner_in_both_orders():
    slow, fast = case("sta_slow.rpt"), case("sta_fast.rpt")
    expected = (15.7143, 0.0973, 0.7870)
    assert worst_slacks({"slow": slow, "fast": fast}) == expected
    assert worst_slacks({"fast": fast, "slow": slow}) == expected


def test_negative_slack_is_worst():
    fast = case("sta_fast.rpt").replace("worst slack min 0.0973", "worst slack min -0.2905")
    assert worst_slacks({"slow": case("sta_slow.rpt"), "fast": fast})[1] == -0.2905


@pytest.mark.parametrize("change", [
    ("worst slack max 15.7143", "worst slack max INF"),
    ("worst slack max 15.7143", "worst slack max 15.7.143"),
    ("worst slack min 0.2249\n", ""),
    ("Check: sequential_clock_pulse_width", "Check: none"),
    ("[INFO ORD-0030] Using 2 thread(s).", "Warning: There are 24 unconstrained endpoints."),
    ("[INFO ORD-0030] Using 2 thread(s).", "worst slack max 1.0"),
])
def test_garbled_timing_report_fails(change):
    with pytest.raises(FlowReportError):
        corner_slacks(case("sta_slow.rpt").replace(*change))


def test_no_corner_fails():
    with pytest.raises(FlowReportError):
        worst_slacks({})


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_total_power_in_microwatt():
    assert total_power_uw(case("power.rpt")) == pytest.approx(31.23349)


@pytest.mark.parametrize("change", [
    ("counter bits annotated = 68\n", ""),
    ("3.123349e-05 100.0%", "nan 100.0%"),
    ("3.123349e-05 100.0%", "-3.1e-05 100.0%"),
    ("Total ", "Sum "),
])
def test_garbled_power_report_fails(change):
    with pytest.raises(FlowReportError):
        total_power_uw(case("power.rpt").replace(*change))


# ------------------------------------------------------------------------------
# Flow folder
# ------------------------------------------------------------------------------
def test_flow_figures(tmp_path):
    figures = flow_figures(str(flow_directory(tmp_path)))
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == 15.7143
    assert figures["hold_slack_ns"] == 0.0973
    assert figures["power_uw"] == pytest.approx(31.23349)


def test_missing_report_fails(tmp_path, capsys):
    root = flow_directory(tmp_path)
    os.remove(root / "sta_fast.rpt")
    assert main(["flow_report", str(root)]) == 1
    assert capsys.readouterr().out == ""


def test_printed_figures(tmp_path, capsys):
    assert main(["flow_report", str(flow_directory(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["violations = 4", "setup_slack_ns = 15.7143", "hold_slack_ns = 0.0973"]
    assert "power_uw = 31.233" in lines
