# ==============================================================================
# logic.py   Counts from the logic benches' simulation output
# ==============================================================================

import re

BENCH_COUNTS = ("cases", "failures")
RESET_COUNTS = ("edges_checked", "conversions_short", "conversions_long", "conversions_chopped",
                "conversions_settled", "select_changes", "unknown_outputs")


class LogicError(RuntimeError):
    """A logic simulation that gave no count to trust."""


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------
def counts(text, names, returncode=0):
    """{name: count} of the lines 'name = N' that a bench prints once, at its end."""
    if returncode != 0:
        raise LogicError("vvp exited with %d" % returncode)
    stop = re.search(r"^(FATAL|ERROR|VVP error).*", text, re.M)
    if stop:
        raise LogicError("the simulation stopped: %s" % stop.group(0).strip())
    found = {}
    for name in names:
        values = re.findall(r"^%s = (.*)$" % re.escape(name), text, re.M)
        if len(values) != 1:
            raise LogicError("'%s = N' was printed %d times, once expected" % (name, len(values)))
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise LogicError("'%s = %s' is not a count" % (name, values[0].strip()))
        found[name] = int(values[0])
    return found


def report_lines(text):
    """The bench's case verdicts and misses, in the order printed."""
    return re.findall(r"^(?:case|miss) .*$", text, re.M)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def bench_counts(text, returncode=0):
    """Cases and failed checks of porci_conv_tb, each miss printed once."""
    found = counts(text, BENCH_COUNTS, returncode)
    verdicts = re.findall(r"^case \S+ +(pass|miss)$", text, re.M)
    misses = re.findall(r"^miss \S+: ", text, re.M)
    if found["cases"] == 0 or len(verdicts) != found["cases"]:
        raise LogicError("%d case verdicts against cases = %d" % (len(verdicts), found["cases"]))
    if len(misses) != found["failures"]:
        raise LogicError("%d misses printed against failures = %d" % (len(misses), found["failures"]))
    if (found["failures"] == 0) != ("miss" not in verdicts):
        raise LogicError("the case verdicts disagree with failures = %d" % found["failures"])
    return found


def reset_counts(text, returncode=0):
    """Unknown output bits of porci_conv_reset_tb.

    The run must reach a conversion on each window, in each mode and after a
    settle phase, and move test_out.
    """
    found = counts(text, RESET_COUNTS, returncode)
    if found["edges_checked"] == 0:
        raise LogicError("no clk edge was checked")
    for window in ("short", "long"):
        if found["conversions_" + window] == 0:
            raise LogicError("no conversion on the %s window finished after reset" % window)
    total = found["conversions_short"] + found["conversions_long"]
    if found["conversions_chopped"] > total:
        raise LogicError("%d chopped conversions of %d" % (found["conversions_chopped"], total))
    for mode, count in (("chopped", found["conversions_chopped"]),
                        ("plain", total - found["conversions_chopped"])):
        if count == 0:
            raise LogicError("no %s conversion finished after reset" % mode)
    if found["conversions_settled"] > total:
        raise LogicError("%d settled conversions of %d" % (found["conversions_settled"], total))
    if found["conversions_settled"] == 0:
        raise LogicError("no conversion after a settle phase finished after reset")
    if found["select_changes"] == 0:
        raise LogicError("test_out never changed after reset")
    return found
