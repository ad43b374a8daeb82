# ==============================================================================
# test_vcd.py   Tests of the event dump reader
# ==============================================================================

import math

import pytest

from porci.vcd import VcdError, parse_vcd, read_vcd

# The layout that ngspice's eprvcd writes, with a clock and a done line
DUMP = """$date December 26, 2026 03:16:20 $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! dclk $end
$var wire 1 " ddone $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#50000
1!
#100000
0!
0"
#150000
1!
#200000
0!
1"
#250000
1!
"""


def test_clock_edges_and_levels():
    signals = parse_vcd(DUMP)
    clock = signals["dclk"]
    assert list(clock.edges("rise")) == pytest.approx([50e-9, 150e-9, 250e-9])
    assert list(clock.edges("fall")) == pytest.approx([100e-9, 200e-9])
    assert clock.at(120e-9) == 0.0
    assert clock.at(150e-9) == 1.0


def test_unknown_state_reads_nan_and_counts_no_edge():
    done = parse_vcd(DUMP)["ddone"]
    assert math.isnan(done.at(50e-9))
    assert done.at(230e-9) == 1.0
    assert list(done.edges("rise")) == pytest.approx([200e-9])
    assert math.isnan(done.at(-1e-9))


def test_timescale_in_nanoseconds():
    signals = parse_vcd(DUMP.replace("$timescale 1 ps $end", "$timescale 10 ns $end"))
    assert signals["dclk"].edges("rise")[0] == pytest.approx(50000 * 10e-9)


def test_truncated_dump_fails():
    cut = DUMP[:DUMP.index("$enddefinitions")]
    with pytest.raises(VcdError, match="declarations"):
        parse_vcd(cut)


def test_garbled_change_fails():
    with pytest.raises(VcdError, match="not understood"):
        parse_vcd(DUMP.replace("#150000\n1!", "#150000\n1?"))


def test_time_going_back_fails():
    with pytest.raises(VcdError, match="back"):
        parse_vcd(DUMP.replace("#200000", "#20000"))


def test_dump_without_times_fails():
    with pytest.raises(VcdError, match="no time"):
        parse_vcd(DUMP[:DUMP.index("#50000")])


def test_vector_variable_is_refused():
    with pytest.raises(VcdError, match="scalar"):
        parse_vcd(DUMP.replace("$var wire 1 ! dclk", "$var wire 4 ! dclk"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_vcd(str(tmp_path / "missing.vcd"))


def test_bad_edge_name_is_refused():
    with pytest.raises(ValueError):
        parse_vcd(DUMP)["dclk"].edges("both")
