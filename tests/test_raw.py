# ==============================================================================
# test_raw.py   Tests of the ngspice raw file reader
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from porci.raw import RawFileError, read_raw, read_raw_plots

SMALL = Path(__file__).parent / "cases" / "small.raw"

# Circuit of make_raw.spice
RESISTANCE  = 1e3
CAPACITANCE = 10e-12


def plot_bytes():
    """small.raw split at its plot headers: binary real, binary complex, ascii real, ascii complex."""
    data = SMALL.read_bytes()
    starts = []
    position = data.find(b"Title:")
    while position >= 0:
        starts.append(position)
        position = data.find(b"Title:", position + 1)
    assert len(starts) == 4
    return [data[a:b] for a, b in zip(starts, starts[1:] + [len(data)])]


def write(tmp_path, data, name="case.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def header_end(data, marker):
    return data.index(marker) + len(marker)


# ------------------------------------------------------------------------------
# Valid file
# ------------------------------------------------------------------------------
def test_reads_all_four_plots():
    plots = read_raw_plots(SMALL)
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"] * 2
    assert [p.is_complex for p in plots] == [False, True, False, True]
    assert sorted(plots[0]) == ["i(vin)", "time", "v(in)", "v(out)"]
    assert len(plots[0]["time"]) == 92
    assert len(plots[2]["time"]) == 65


def test_binary_transient_values():
    plot = read_raw(SMALL, plot=0)
    time = plot["time"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(100e-9)
    assert np.all(np.diff(time) > 0)

    # Input pulse high from 11 to 30 ns, low after 32 ns
    assert np.interp(20e-9, time, plot["v(in)"]) == pytest.approx(1.0)
    assert np.interp(45e-9, time, plot["v(in)"]) == pytest.approx(0.0)

    # Source current from the resistor drop
    expected = -(plot["v(in)"] - plot["v(out)"]) / RESISTANCE
    assert np.allclose(plot["i(vin)"], expected, rtol=1e-6, atol=1e-12)


@pytest.mark.parametrize("index", [1, 3])
def test_complex_plots_follow_rc_response(index):
    plot = read_raw(SMALL, plot=index)
    freq = plot["frequency"]
    assert freq.dtype == float
    assert freq[0] == pytest.approx(1e6)
    expected = 1 / (1 + 2j * np.pi * freq * RESISTANCE * CAPACITANCE)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-6)


def test_ascii_transient_matches_circuit():
    plot = read_raw(SMALL, plot=2)
    time = plot["time"]
    assert time[-1] == pytest.approx(20e-9)

    # Input at 1 V from 11 ns on
    high = time >= 11e-9
    assert high.sum() > 10
    expected = -(1.0 - plot["v(out)"][high]) / RESISTANCE
    assert np.allclose(plot["i(vin)"][high], expected, rtol=1e-6, atol=1e-12)


def test_selection_and_names():
    assert read_raw(SMALL) is not None
    assert len(read_raw(SMALL)["frequency"]) == 2
    assert len(read_raw(SMALL, plot="ac")["frequency"]) == 5
    plot = read_raw(SMALL, plot="transient")
    assert plot["V(OUT)"] is plot["v(out)"]
    assert plot["out"] is plot["v(out)"]
    assert plot["vin#branch"] is plot["i(vin)"]
    with pytest.raises(RawFileError):
        read_raw(SMALL, plot="noise")
    with pytest.raises(RawFileError):
        read_raw(SMALL, plot=4)


# ------------------------------------------------------------------------------
# Missing, empty and truncated files
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")


def test_error_is_a_value_error(tmp_path):
    with pytest.raises(ValueError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("data", [b"", b"\n\n  \n"])
def test_empty_file(tmp_path, data):
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, data))


@pytest.mark.parametrize("index, cut", [
    (0, 8 * 4),        # one transient point short
    (0, 5),            # partial last point
    (1, 16 * 3),       # one complex point short
    (1, 8),            # half a complex value
])
def test_truncated_binary(tmp_path, index, cut):
    data = plot_bytes()[index]
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, data[:-cut]))


def test_truncated_inside_later_plot(tmp_path):
    data = SMALL.read_bytes()
    with pytest.raises(RawFileError):
        read_raw_plots(write(tmp_path, data[:len(data) * 2 // 3]))


@pytest.mark.parametrize("index", [2, 3])
def test_truncated_ascii(tmp_path, index):
    data = plot_bytes()[index].rstrip()
    lines = data.split(b"\n")
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, b"\n".join(lines[:-1]) + b"\n"))


def test_header_only(tmp_path):
    data = plot_bytes()[0]
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, data[:header_end(data, b"Binary:\n")]))


def test_cut_inside_header(tmp_path):
    data = plot_bytes()[0]
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, data[:data.index(b"Variables:")]))


# ------------------------------------------------------------------------------
# Garbled headers
# ------------------------------------------------------------------------------
def replace_line(data, start, new):
    """Replace the header line beginning with start (None deletes it)."""
    lines = data.split(b"\n")
    for number, line in enumerate(lines):
        if line.startswith(start):
            if new is None:
                del lines[number]
            else:
                lines[number] = new
            return b"\n".join(lines)
    raise AssertionError("no line %r" % start)


@pytest.mark.parametrize("index", [0, 2])
@pytest.mark.parametrize("start, new", [
    (b"No. Points:", None),
    (b"No. Points:", b"No. Points: many"),
    (b"No. Points:", b"No. Points: 200"),
    (b"No. Variables:", None),
    (b"No. Variables:", b"No. Variables: 4x"),
    (b"No. Variables:", b"No. Variables: 9"),
    (b"Flags:", b"Flags: real fancy"),
    (b"Flags:", b"Flags: real complex"),
    (b"Flags:", b"Flags:"),
    (b"\t1\t", None),
    (b"Plotname:", b"Plotname Transient Analysis"),
])
def test_garbled_header(tmp_path, index, start, new):
    data = replace_line(plot_bytes()[index], start, new)
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, data))


def test_garbled_ascii_value(tmp_path):
    data = plot_bytes()[2]
    values = header_end(data, b"Values:\n")
    body = data[values:].replace(b"e-", b"q-", 1)
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, data[:values] + body))


def test_points_renumbered_in_ascii(tmp_path):
    data = plot_bytes()[2]
    values = header_end(data, b"Values:\n")
    body = data[values:].replace(b"\n 3\t", b"\n 4\t", 1)
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, data[:values] + body))


def test_trailing_garbage(tmp_path):
    data = plot_bytes()[0] + b"\x00garbage"
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, data))
