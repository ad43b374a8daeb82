# ==============================================================================
# porci_ota.py   OTA layout from the kit's PCells
# ==============================================================================

import sys

from draw import TRACK_PITCH, VIA_PAD, Drawing, Row

# ------------------------------------------------------------------------------
# Device rows, bottom to top
# ------------------------------------------------------------------------------
# Each unit is (w, l, left strip, gate, right strip). The input pair (A on
# INP, B on INN) and the fold cascodes interleave in common centroid, and the
# mirror sits between the second-stage units.

PAIR   = ("7.5u", "12u")
MIRROR = ("2.5u", "20u")
BIAS   = ("1u", "4u")
CASC   = ("8u", "1u")
LOAD   = ("4u", "2u")


def pair(side):
    return PAIR + (("F1", "INP", "TAIL") if side == "A" else ("F2", "INN", "TAIL"))


def cascode(side):
    return CASC + (("X", "PC", "F1") if side == "A" else ("Y", "PC", "F2"))


ROWS = [
    ("nmos", "input pair", [pair(side) for side in "ABBABAAB"]),
    ("nmos", "mirror and second stage", [
        MIRROR + ("OUT", "X", "VSS"),
        MIRROR + ("OUT", "X", "VSS"),
        MIRROR + ("Y", "Y", "VSS"),
        MIRROR + ("X", "Y", "VSS"),
        MIRROR + ("OUT", "X", "VSS"),
        MIRROR + ("OUT", "X", "VSS"),
    ]),
    ("nmos", "bias and power-down", [
        BIAS + ("IBIAS", "IBIAS", "VSS"),
        BIAS + ("TAIL", "IBIAS", "VSS"),
        BIAS + ("PC", "IBIAS", "VSS"),
        BIAS + ("PL", "IBIAS", "VSS"),
        BIAS + ("TAIL", "IBIAS", "VSS"),
        BIAS + ("IBIAS", "IBIAS", "VSS"),
        ("0.5u", "0.5u", "IBIAS", "ENB", "VSS"),
        ("0.3u", "0.13u", "X", "ENB", "NOX"),
        ("0.3u", "0.13u", "NOX", "ENB", "VSS"),
        ("0.3u", "0.13u", "Y", "ENB", "NOY"),
        ("0.3u", "0.13u", "NOY", "ENB", "VSS"),
    ]),
    ("pmos", "fold cascodes and replica", [cascode(side) for side in "ABBAAB"] + [
        CASC + ("SR", "PC", "PC"),
        CASC + ("SR", "PC", "PC"),
        CASC + ("SR", "PC", "PC"),
        CASC + ("SR", "PC", "PC"),
    ]),
    ("pmos", "loads and power-down", [
        LOAD + ("PL", "PL", "VDD"),
        LOAD + ("OUT", "PL", "VDD"),
        LOAD + ("OUT", "PL", "VDD"),
        LOAD + ("OUT", "PL", "VDD"),
        ("0.5u", "0.5u", "PC", "EN", "VDD"),
        ("0.5u", "0.5u", "PL", "EN", "VDD"),
        ("1u", "0.13u", "OUT", "EN", "VDD"),
    ]),
]

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# Straight rppd segments in series, joined in Metal2 at alternate ends. The
# fold resistors interleave between dummies. Each entry is (name, width,
# segment length, segments, first net, last net).
SEGMENT_LENGTH = 44.0
RESISTORS = [
    ("RF", "1u",   "44u",   5, "VDD", ("F1", "F2")),
    ("RR", "0.5u", "38.5u", 5, "VDD", "SR"),
    ("RZ", "1u",   "44u",   7, "X",   "CZ"),
]
RES_PITCH = 1.9

ROW_SPACE = 1.2
COLUMN_X0 = -1.0
NETS  = ["VSS", "VDD", "INP", "INN", "OUT", "IBIAS", "EN", "ENB",
         "TAIL", "F1", "F2", "X", "Y", "PC", "PL", "SR", "CZ"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "EN", "ENB"]


def draw_resistors(d, x, y):
    """Interleaved fold resistors, replica and nulling resistor.

    Returns a Row that holds the joining tracks below and above.
    """
    result = Row(d)
    chains = {}
    cursor = x

    def segment(width, length):
        nonlocal cursor
        cell = d.layout.create_cell("rppd", "SG13_dev", {"w": width, "l": length, "b": "0"})
        d.top.insert(d.instance(cell, cursor, y))
        centre = cursor + float(width.rstrip("u")) / 2
        cursor += RES_PITCH
        return centre

    # fold resistors, A and B alternate
    name, width, length, count, first, (last_a, last_b) = RESISTORS[0]
    chains["RF1"] = []
    chains["RF2"] = []
    for i in range(2 * count):
        chains["RF1" if i % 2 == 0 else "RF2"].append(segment(width, length))
    ends = {"RF1": (first, last_a), "RF2": (first, last_b)}
    cursor += RES_PITCH
    for name, width, length, count, first, last in RESISTORS[1:]:
        chains[name] = [segment(width, length) for i in range(count)]
        ends[name] = (first, last)
        cursor += RES_PITCH

    lengths = {"RF1": 44.0, "RF2": 44.0, "RR": 38.5, "RZ": 44.0}
    low_heads = y - 0.28
    below = {}
    above = {}
    level_below = 0
    level_above = 0
    for name, centres in chains.items():
        high_heads = y + lengths[name] + 0.28
        first, last = ends[name]
        terminals = []

        # joints alternate top and bottom, each on a track of its own
        for i in range(len(centres) - 1):
            top = i % 2 == 0
            if top:
                key = (name, "top")
                if key not in above:
                    level_above += 1
                    above[key] = y + 44.0 + 0.28 + TRACK_PITCH * level_above
                track_y = above[key]
                head = high_heads
            else:
                key = (name, "bottom")
                if key not in below:
                    level_below += 1
                    below[key] = low_heads - TRACK_PITCH * level_below
                track_y = below[key]
                head = low_heads
            for centre in centres[i:i + 2]:
                d.box("metal1", centre - 0.08, min(head, track_y), centre + 0.08, max(head, track_y))
                d.via1(centre, track_y)
            d.box("metal2", centres[i] - VIA_PAD / 2, track_y - 0.15, centres[i + 1] + VIA_PAD / 2, track_y + 0.15)

        # terminals on the nets' tracks
        terminals.append((centres[0], low_heads, first, "bottom"))
        end_top = (len(centres) - 1) % 2 == 0
        terminals.append((centres[-1], high_heads if end_top else low_heads, last,
                          "top" if end_top else "bottom"))
        for centre, head, net, side in terminals:
            key = (net, side)
            if side == "top":
                if key not in above:
                    level_above += 1
                    above[key] = y + 44.0 + 0.28 + TRACK_PITCH * level_above
                track_y = above[key]
            else:
                if key not in below:
                    level_below += 1
                    below[key] = low_heads - TRACK_PITCH * level_below
                track_y = below[key]
            d.box("metal1", centre - 0.08, min(head, track_y), centre + 0.08, max(head, track_y))
            d.via1(centre, track_y)
            track = next((t for t in result.tracks if t.net == net and t.y == track_y), None)
            if track is None:
                track = result.add(net, track_y)
            track.reach(centre)
    return result


def draw_capacitor(d, x, y, size, top_net, bottom_net):
    """MIM capacitor, both plates brought down to Metal2 tracks on its left.

    The top plate leaves through a TopMetal1 tab and TopVia1 to a Metal5
    island, the bottom plate through a Metal5 tab. Returns a Row.
    """
    cell = d.layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % size, "l": "%gu" % size})
    d.top.insert(d.instance(cell, x, y))
    result = Row(d)

    # bottom plate
    tab_y = y + 2.0
    d.box("metal5", x - 2.6, tab_y - 0.5, x, tab_y + 0.5)
    d.via_stack(x - 2.0, tab_y, 5)
    result.add(bottom_net, tab_y).reach(x - 2.0)

    # top plate
    tab_y = y + 6.0
    d.box("topmetal1", x - 3.8, tab_y - 1.0, x + 1.0, tab_y + 1.0)
    d.box("topvia1", x - 3.0 - 0.21, tab_y - 0.21, x - 3.0 + 0.21, tab_y + 0.21)
    d.box("metal5", x - 3.5, tab_y - 0.5, x - 2.5, tab_y + 0.5)
    d.via_stack(x - 3.0, tab_y, 5)
    result.add(top_net, tab_y).reach(x - 3.0)
    return result


def draw(gds, png):
    d = Drawing("porci_ota")

    rows = []
    y = 0.0
    for kind, label, units in ROWS:
        row = d.row(kind, 0.0, y, units, well="VDD")
        rows.append(row)
        y = row.box.top + ROW_SPACE

    resistors = draw_resistors(d, 0.0, y + 10.0)
    rows.append(resistors)
    rows.append(draw_capacitor(d, 52.0, y + 10.0, 28.3, "CZ", "OUT"))

    for i, net in enumerate(NETS):
        x = COLUMN_X0 - TRACK_PITCH * i
        low, high = d.column(x, net, rows)
        if net in PORTS:
            d.pin("metal3", net, x - 0.15, high - 1.0, x + 0.15, high)
    for row in rows:
        row.finish()

    d.write(gds, png)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
