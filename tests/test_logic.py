# ==============================================================================
# test_logic.py   Tests of the logic bench's summary counts
# ==============================================================================

import os

import pytest

from porci.logic import LogicError, bench_counts, report_lines, reset_counts

# Hand-written in the format that the two benches print
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


BENCH = case_text("logic_bench.log")
RESET = case_text("logic_reset.log")


def clean_bench():
    """The bench output with its misses gone and every case passed."""
    lines = [line for line in BENCH.splitlines() if not line.startswith("miss ")]
    text = "\n".join(lines).replace(" miss\n", " pass\n")
    return text.replace("failures = 3", "failures = 0")


# ------------------------------------------------------------------------------
# Known output
# ------------------------------------------------------------------------------
def test_known_bench_output_gives_its_counts():
    assert bench_counts(BENCH) == {"cases": 4, "failures": 3}


def test_clean_bench_output_gives_no_failure():
    assert bench_counts(clean_bench()) == {"cases": 4, "failures": 0}


def test_report_lines_keep_the_order_printed():
    lines = report_lines(BENCH)
    assert len(lines) == 7
    assert lines[1].startswith("miss reset_mid_window: code 3")
    assert lines[-1].split() == ["case", "flag_code_at_limit", "miss"]


def test_known_reset_output_gives_its_counts():
    assert reset_counts(RESET) == {
        "edges_checked": 29490,
        "conversions_short": 10,
        "conversions_long": 4,
        "conversions_chopped": 6,
        "conversions_settled": 5,
        "select_changes": 23,
        "unknown_outputs": 71,
    }


def test_short_and_long_conversions_are_not_swapped():
    text = RESET.replace("conversions_short = 10", "conversions_short = 3")
    found = reset_counts(text)
    assert (found["conversions_short"], found["conversions_long"]) == (3, 4)


# ------------------------------------------------------------------------------
# Crashes and missing lines
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("returncode", [1, -11])
def test_vvp_crash_fails_even_with_a_summary(returncode):
    with pytest.raises(LogicError):
        bench_counts(BENCH, returncode)
    with pytest.raises(LogicError):
        reset_counts(RESET, returncode)


def test_fatal_stop_fails():
    text = "FATAL: porci_model.sv:34: porci_model: plusarg +q_pc is missing\n" + RESET
    with pytest.raises(LogicError, match="stopped"):
        reset_counts(text)


@pytest.mark.parametrize("name", ["cases", "failures"])
def test_missing_bench_summary_line_fails(name):
    text = "\n".join(line for line in BENCH.splitlines() if not line.startswith(name + " ="))
    with pytest.raises(LogicError, match=name):
        bench_counts(text)


def test_missing_unknown_outputs_line_fails():
    text = RESET.replace("unknown_outputs = 71\n", "")
    with pytest.raises(LogicError, match="unknown_outputs"):
        reset_counts(text)


def test_output_cut_before_the_summary_fails():
    text = BENCH[:BENCH.index("case stopped_test_low")]
    with pytest.raises(LogicError):
        bench_counts(text)


def test_empty_output_fails():
    with pytest.raises(LogicError):
        bench_counts("")
    with pytest.raises(LogicError):
        reset_counts("")


# ------------------------------------------------------------------------------
# Garbled counts
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "3 3"])
def test_garbled_count_fails(value):
    text = BENCH.replace("failures = 3", "failures = " + value)
    with pytest.raises(LogicError):
        bench_counts(text)


def test_count_printed_twice_fails():
    with pytest.raises(LogicError, match="2 times"):
        reset_counts(RESET + "unknown_outputs = 0\n")


def test_failures_must_match_the_misses_printed():
    with pytest.raises(LogicError, match="misses"):
        bench_counts(BENCH.replace("failures = 3", "failures = 2"))
    with pytest.raises(LogicError, match="misses"):
        bench_counts(clean_bench().replace("failures = 0", "failures = 1"))


def test_cases_must_match_the_verdicts_printed():
    with pytest.raises(LogicError, match="verdicts"):
        bench_counts(BENCH.replace("cases = 4", "cases = 5"))


def test_miss_verdict_without_a_failure_fails():
    text = clean_bench().replace("case stopped_test_low                 pass",
                                 "case stopped_test_low                 miss")
    with pytest.raises(LogicError, match="verdicts"):
        bench_counts(text)


@pytest.mark.parametrize("window, line", [("short", "conversions_short = 10"),
                                          ("long", "conversions_long = 4")])
def test_reset_run_without_a_conversion_on_a_window_fails(window, line):
    text = RESET.replace(line, "conversions_%s = 0" % window)
    with pytest.raises(LogicError, match=window):
        reset_counts(text)


@pytest.mark.parametrize("chopped, mode", [("0", "chopped"), ("14", "plain")])
def test_reset_run_without_a_conversion_in_a_mode_fails(chopped, mode):
    text = RESET.replace("conversions_chopped = 6", "conversions_chopped = " + chopped)
    with pytest.raises(LogicError, match=mode):
        reset_counts(text)


def test_reset_run_without_a_settled_conversion_fails():
    with pytest.raises(LogicError, match="settle"):
        reset_counts(RESET.replace("conversions_settled = 5", "conversions_settled = 0"))


def test_more_settled_conversions_than_conversions_fail():
    with pytest.raises(LogicError, match="15 settled"):
        reset_counts(RESET.replace("conversions_settled = 5", "conversions_settled = 15"))


def test_reset_run_that_never_moved_test_out_fails():
    with pytest.raises(LogicError, match="test_out"):
        reset_counts(RESET.replace("select_changes = 23", "select_changes = 0"))


def test_missing_settled_count_fails():
    with pytest.raises(LogicError, match="conversions_settled"):
        reset_counts(RESET.replace("conversions_settled = 5\n", ""))


def test_more_chopped_conversions_than_conversions_fail():
    with pytest.raises(LogicError, match="15 chopped"):
        reset_counts(RESET.replace("conversions_chopped = 6", "conversions_chopped = 15"))


def test_reset_run_with_no_edge_checked_fails():
    with pytest.raises(LogicError, match="edge"):
        reset_counts(RESET.replace("edges_checked = 29490", "edges_checked = 0"))
