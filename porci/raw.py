# ==============================================================================
# raw.py   ngspice raw file reader
# ==============================================================================

import os
import re

import numpy as np

__all__ = ["RawFileError", "RawPlot", "read_raw", "read_raw_plots"]


class RawFileError(ValueError):
    """A raw file that is missing, empty, truncated or garbled."""


class RawPlot(dict):
    """One analysis of a raw file: lower-case vector name -> numpy array.

    Node voltages are stored as "v(node)" and branch currents as "i(source)",
    whichever form ngspice wrote, and either form finds them.
    """

    def __init__(self, title, plotname, flags, vectors):
        super().__init__(vectors)
        self.title = title
        self.plotname = plotname
        self.flags = flags

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        return super().__getitem__(canonical_name(name))

    def __contains__(self, name):
        return super().__contains__(canonical_name(name))

    def get(self, name, default=None):
        return super().get(canonical_name(name), default)


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------
SCALE_NAMES = {"time", "frequency", "v-sweep", "i-sweep", "temp-sweep", "res-sweep"}
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}


def canonical_name(name, kind=None):
    """Lower-case name with the voltage or current wrapper ngspice may omit."""
    name = str(name).strip().lower()
    if name.endswith("#branch"):
        return "i(%s)" % name[: -len("#branch")]
    if "(" in name or name in SCALE_NAMES:
        return name
    if kind is None or kind == "voltage":
        return "v(%s)" % name
    return name


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
def _parse_header(data, start, path):
    """Return (header dict, variable list, data kind, offset of the data)."""
    fields = {}
    variables = []
    position = start
    in_table = False

    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError("%s: header ends before its data section" % path)
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError("%s: non-text byte in the header" % path) from None
        position = end + 1

        keyword = line.strip().lower()
        if keyword in ("binary:", "values:"):
            return fields, variables, keyword[:-1], position

        if in_table and line[:1] in ("\t", " ") and line.strip():
            variables.append(line.split())
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError("%s: unexpected header line %r" % (path, line))
        key = key.strip().lower()
        in_table = key == "variables"
        if not in_table:
            fields[key] = value.strip()


def _header_count(fields, key, path):
    if key not in fields:
        raise RawFileError("%s: header has no '%s'" % (path, key))
    text = fields[key]
    if not re.fullmatch(r"\d+", text):
        raise RawFileError("%s: '%s' is not a count: %r" % (path, key, text))
    return int(text)


def _check_header(fields, variables, path):
    variable_count = _header_count(fields, "no. variables", path)
    point_count = _header_count(fields, "no. points", path)
    if variable_count < 1:
        raise RawFileError("%s: no variables" % path)
    if point_count < 1:
        raise RawFileError("%s: no points" % path)

    flags = fields.get("flags", "").lower().split()
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown or (("real" in flags) == ("complex" in flags)):
        raise RawFileError("%s: unknown flags %r" % (path, fields.get("flags")))

    if len(variables) != variable_count:
        raise RawFileError("%s: %d variables declared, %d listed"
                           % (path, variable_count, len(variables)))
    names = []
    for index, entry in enumerate(variables):
        if len(entry) < 3 or entry[0] != str(index):
            raise RawFileError("%s: bad variable entry %r" % (path, " ".join(entry)))
        names.append(canonical_name(entry[1], entry[2].lower()))
    if len(set(names)) != len(names):
        raise RawFileError("%s: repeated variable names" % path)
    return names, point_count, "complex" in flags


# ------------------------------------------------------------------------------
# Data sections
# ------------------------------------------------------------------------------
def _read_binary(data, offset, names, points, is_complex, path):
    width = 16 if is_complex else 8
    size = points * len(names) * width
    if len(data) - offset < size:
        raise RawFileError("%s: binary data holds %d of %d bytes"
                           % (path, len(data) - offset, size))
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(points, len(names))
    return {name: table[:, column].copy() for column, name in enumerate(names)}, offset + size


def _parse_value(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError("%s: bad value %r" % (path, text)) from None


def _read_ascii(data, offset, names, points, is_complex, path):
    next_plot = data.find(b"Title:", offset)
    end = len(data) if next_plot < 0 else next_plot
    try:
        tokens = data[offset:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError("%s: non-text byte in the values" % path) from None

    stride = len(names) + 1
    if len(tokens) != points * stride:
        raise RawFileError("%s: %d values where %d points need %d"
                           % (path, len(tokens), points, points * stride))
    table = np.empty((points, len(names)), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * stride:(point + 1) * stride]
        if row[0] != str(point):
            raise RawFileError("%s: point %d is numbered %r" % (path, point, row[0]))
        table[point] = [_parse_value(text, is_complex, path) for text in row[1:]]
    return {name: table[:, column].copy() for column, name in enumerate(names)}, end


# ------------------------------------------------------------------------------
# Public readers
# ------------------------------------------------------------------------------
def read_raw_plots(path):
    """Every plot in an ngspice raw file, binary or ascii, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError("%s: %s" % (path, error.strerror or error)) from None
    if not data.strip():
        raise RawFileError("%s: empty file" % path)

    plots = []
    offset = 0
    while offset < len(data):
        if not data[offset:].strip():
            break
        if not data.startswith(b"Title:", offset):
            raise RawFileError("%s: no plot header at byte %d" % (path, offset))
        fields, variables, kind, offset = _parse_header(data, offset, path)
        names, points, is_complex = _check_header(fields, variables, path)
        reader = _read_binary if kind == "binary" else _read_ascii
        vectors, offset = reader(data, offset, names, points, is_complex, path)

        # Complex plots carry their frequency scale with a zero imaginary part
        scale = vectors.get("frequency")
        if scale is not None and np.iscomplexobj(scale) and not scale.imag.any():
            vectors["frequency"] = scale.real
        plots.append(RawPlot(fields.get("title", ""), fields.get("plotname", ""),
                             fields.get("flags", "").lower(), vectors))
    return plots


def read_raw(path, plot=None):
    """One plot of an ngspice raw file.

    plot selects by index or by the start of its name ("transient", "ac");
    by default the last plot, the latest analysis, is returned.
    """
    plots = read_raw_plots(path)
    if plot is None:
        return plots[-1]
    if isinstance(plot, int):
        try:
            return plots[plot]
        except IndexError:
            raise RawFileError("%s: no plot %d of %d" % (path, plot, len(plots))) from None
    for candidate in plots:
        if candidate.plotname.lower().startswith(str(plot).lower()):
            return candidate
    raise RawFileError("%s: no plot named %r" % (path, plot))
