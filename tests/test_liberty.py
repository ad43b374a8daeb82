# ==============================================================================
# test_liberty.py   Tests of the Liberty copy for power
# ==============================================================================

import itertools
import os
import re

import pytest

from porci.liberty import LibertyError, bound_default_power, main, parse_groups, walk

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow", "liberty_power.lib")


def case_text():
    with open(CASE) as case:
        return case.read()


def pin_powers(text, cell_name, pin_name):
    """(when, rise value) of each internal_power group of one pin."""
    cell = next(c for c in walk(parse_groups(text), "cell") if c.argument == cell_name)
    pin = next(p for p in cell.children if p.name == "pin" and p.argument == pin_name)
    found = []
    for power in pin.children:
        if power.name != "internal_power":
            continue
        rise = next(g for g in power.children if g.name == "rise_power")
        value = re.search(r'values \("([^"]+)"\)', text[rise.body_start:rise.body_end]).group(1)
        found.append((power.attributes(text).get("when"), float(value)))
    return found


def holds(expression, **levels):
    """Value of a Liberty boolean expression at the given pin levels."""
    python = expression.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    return eval(python, {}, levels)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_clock_default_holds_only_where_no_condition_does():
    text, changed = bound_default_power(case_text())
    assert changed == 2

    powers = pin_powers(text, "dff", "CLK")
    assert [value for _, value in powers] == [0.010, 0.011, 0.010]
    default = powers[2][0]
    assert default == "!((D * Q) + (!D * !Q))"
    for d, q in itertools.product([False, True], repeat=2):
        named = holds(powers[0][0], D=d, Q=q) or holds(powers[1][0], D=d, Q=q)
        assert holds(default, D=d, Q=q) == (not named)


def test_mux_select_default_keeps_the_switching_states():
    text, _ = bound_default_power(case_text())
    default = pin_powers(text, "mux", "S")[1][0]
    assert default == "!((A0 * A1))"
    assert holds(default, A0=True, A1=False)
    assert not holds(default, A0=True, A1=True)


def test_lone_default_and_output_pins_untouched():
    text, _ = bound_default_power(case_text())
    assert pin_powers(text, "dff", "D") == [(None, 0.004)]
    assert pin_powers(text, "dff", "Q") == [("D", 0.030), (None, 0.030)]


def test_nothing_else_changes():
    original = case_text()
    text, _ = bound_default_power(original)
    added = [line for line in text.splitlines() if line not in original.splitlines()]
    assert len(added) == 2 and all(line.strip().startswith("when :") for line in added)


# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cut", [
    lambda text: text[:text.rindex("}")],
    lambda text: text + "}\n",
    lambda text: text.replace('"(D * Q)"', '"(D * Q)'),
    lambda text: text.replace("library (tiny)", "cells (tiny)"),
    lambda text: text.replace("pin (CLK) {", "pin CLK {"),
    lambda text: "",
])
def test_garbled_liberty_fails(cut):
    with pytest.raises(LibertyError):
        bound_default_power(cut(case_text()))


def test_missing_file_fails(tmp_path):
    assert main(["liberty", str(tmp_path / "absent.lib"), str(tmp_path / "copy.lib")]) == 1
    assert not (tmp_path / "copy.lib").exists()


def test_library_without_defaults_fails(tmp_path):
    source = tmp_path / "plain.lib"
    source.write_text('library (plain) { cell (inv) { pin (A) { direction : "input"; } } }\n')
    assert main(["liberty", str(source), str(tmp_path / "copy.lib")]) == 1
