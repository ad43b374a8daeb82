# ==============================================================================
# test_rules.py   Tests of the latch-up and wide-line spacing measures
# ==============================================================================

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

from rules import (  # noqa: E402
    ACTIV, NWELL, PSD, WIDE_RULES, RuleError, check, check_file, tie_distance, wide_spacing,
)

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def layout_with(shapes):
    """A one-cell layout from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


def rule(name, width):
    return next(r for r in WIDE_RULES if r[0] == name and r[2] == width)


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def test_tie_distance_is_the_farthest_point():
    # the far edge of the N+ box lies 11 um from the tie's near edge
    layout, cell = layout_with(nplus(0, 0, 1, 1) + tie(11, 0, 12, 1))
    assert tie_distance(layout, cell) == pytest.approx(11.0, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_distance_takes_the_worst_area_in_either_order(order):
    near, far = nplus(14, 0, 15, 1), nplus(0, 0, 1, 1)
    areas = near + far if order == 0 else far + near
    layout, cell = layout_with(areas + tie(20, 0, 21, 1))
    assert tie_distance(layout, cell) == pytest.approx(20.0, abs=0.01)


def test_far_tie_violates_and_near_tie_passes():
    layout, cell = layout_with(nplus(0, 0, 1, 1) + tie(25, 0, 26, 1))
    lines, violations = check(layout, cell)
    assert violations == 1 and "VIOLATION" in lines[0]

    layout, cell = layout_with(nplus(0, 0, 1, 1) + tie(10, 0, 11, 1))
    lines, violations = check(layout, cell)
    assert violations == 0


def test_missing_tie_violates():
    layout, cell = layout_with(nplus(0, 0, 1, 1))
    lines, violations = check(layout, cell)
    assert violations == 1


def test_n_plus_inside_a_well_is_not_counted():
    layout, cell = layout_with(nplus(0, 0, 1, 1) + [(NWELL, -1, -1, 2, 2)])
    assert tie_distance(layout, cell) is None


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
def pair_count(shapes, which):
    layout, cell = layout_with(shapes)
    return wide_spacing(layout, cell, which).count()


@pytest.mark.parametrize("gap, expected", [(0.20, 1), (0.22, 0)])
def test_metal1_beside_a_wide_line(gap, expected):
    wide = (METAL1, 0, 0, 5, 0.5)
    neighbour = (METAL1, 0, 0.5 + gap, 5, 0.66 + gap)
    assert pair_count([wide, neighbour], rule("Metal1", 0.30)) == expected


def test_metal1_narrow_lines_keep_the_plain_rule():
    # two 0.3 um lines at 0.2 um are not wider than 0.3 um
    lines = [(METAL1, 0, 0, 5, 0.3), (METAL1, 0, 0.5, 5, 0.8)]
    assert pair_count(lines, rule("Metal1", 0.30)) == 0


def test_metal1_short_run_is_not_counted():
    lines = [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.7, 0.8, 0.86)]
    assert pair_count(lines, rule("Metal1", 0.30)) == 0


@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.24, 0)])
def test_metal2_beside_a_wide_line(gap, expected):
    lines = [(METAL2, 0, 0, 5, 0.4), (METAL2, 0, 0.4 + gap, 5, 0.6 + gap)]
    assert pair_count(lines, rule("Metal2", 0.39)) == expected


@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.6, 0)])
def test_metal3_beside_a_very_wide_line(gap, expected):
    lines = [(METAL3, 0, 0, 12, 12), (METAL3, 0, 12 + gap, 12, 12.2 + gap)]
    assert pair_count(lines, rule("Metal3", 10.0)) == expected


@pytest.mark.parametrize("gap, expected", [(4.5, 1), (5.0, 0)])
def test_topmetal2_beside_a_wide_line(gap, expected):
    lines = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 6 + gap, 60, 8 + gap)]
    assert pair_count(lines, rule("TopMetal2", 5.0)) == expected


def test_check_counts_a_wide_line_violation():
    layout, cell = layout_with([(METAL2, 0, 0, 5, 0.4), (METAL2, 0, 0.62, 5, 0.82)])
    lines, violations = check(layout, cell)
    assert violations == 1
    assert any("Metal2" in line and "1 below" in line for line in lines)


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError):
        check_file(str(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07not a gds stream at all")
    with pytest.raises(RuleError):
        check_file(str(path))


def test_truncated_file_fails(tmp_path):
    layout, cell = layout_with(nplus(0, 0, 1, 1) + tie(10, 0, 11, 1))
    whole = tmp_path / "whole.gds"
    layout.write(str(whole))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:-40])
    with pytest.raises(RuleError):
        check_file(str(cut))
