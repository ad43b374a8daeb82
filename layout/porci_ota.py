# ==============================================================================
# porci_ota.py   OTA layout from the kit's PCells
# ==============================================================================

import sys

from draw import TRACK_PITCH, VIA_PAD, Drawing, Row

# ------------------------------------------------------------------------------
# Device rows, bottom to top
# ------------------------------------------------------------------------------
# Each unit is (w, l, left strip, gate, right strip). The input pair (A on G1,
# B on G2) fills two rows that mirror each other, so both halves share one
# centroid. The mirror's four half units sit the same way in two rows between
# the second-stage units, and the fold cascodes interleave ABBAAB. Both switch
# sets are drawn mirror-symmetric about their row's centre, so the switches
# that one chopper state closes are the mirror images of the other state's.

PAIR    = ("6u", "15u")
MIRROR  = ("1u", "25u")
BIAS    = ("1u", "4u")
CASC    = ("8u", "2u")
LOAD    = ("8u", "2u")
PSTACK  = ("0.3u", "1u")
NSTACK  = ("0.3u", "0.13u")
MSWITCH = ("1u", "0.3u")
ISWITCH = ("2u", "0.13u")
GATE    = ("0.5u", "0.13u")
DELAY   = ("0.3u", "0.13u")


def pair(side):
    return PAIR + (("F1", "G1", "TAIL") if side == "A" else ("F2", "G2", "TAIL"))


def cascode(side):
    return CASC + (("D1", "PC", "F1") if side == "A" else ("D2", "PC", "F2"))


def mirror(side):
    return MIRROR + (("D2", "Y", "VSS") if side == "A" else ("D1", "Y", "VSS"))


STAGE = MIRROR + ("OUT", "X", "S7")

ROWS = [
    ("nmos", [pair(side) for side in "ABBAABBAAB"]),
    ("nmos", [pair(side) for side in "BAABBAABBA"]),
    ("nmos", [STAGE] * 2 + [mirror(side) for side in "AB"] + [STAGE] * 2),
    ("nmos", [STAGE] * 2 + [mirror(side) for side in "BA"] + [STAGE] * 2),

    # mirror switches, X at both ends, Y inside them, the gap switch between
    ("nmos", [
        MSWITCH + ("D1", "P0", "X"),
        MSWITCH + ("D1", "P1", "Y"),
        MSWITCH + ("D1", "EQ", "D2"),
        MSWITCH + ("Y", "P0", "D2"),
        MSWITCH + ("X", "P1", "D2"),
    ]),
    ("nmos", [
        BIAS + ("IBIAS", "IBIAS", "VSS"),
        BIAS + ("TAIL", "IBIAS", "VSS"),
        BIAS + ("TAIL", "IBIAS", "VSS"),
        BIAS + ("TAIL", "IBIAS", "VSS"),
        BIAS + ("PC", "IBIAS", "VSS"),
        BIAS + ("PL", "IBIAS", "VSS"),
        BIAS + ("TAIL", "IBIAS", "VSS"),
        BIAS + ("TAIL", "IBIAS", "VSS"),
        BIAS + ("TAIL", "IBIAS", "VSS"),
        BIAS + ("IBIAS", "IBIAS", "VSS"),
        ("0.5u", "0.5u", "IBIAS", "ENB", "VSS"),
        ("2u", "0.13u", "S7", "EN", "VSS"),
        NSTACK + ("X", "VSS", "NDX"),
        NSTACK + ("NDX", "VSS", "NDX2"),
        NSTACK + ("NDX2", "VSS", "VSS"),
        NSTACK + ("Y", "ENB", "NOY"),
        NSTACK + ("NOY", "ENB", "NOY2"),
        NSTACK + ("NOY2", "ENB", "VSS"),
    ]),

    # chopper phases, NMOS halves
    ("nmos", [
        GATE + ("NG", "CHOP", "NCH"),
        GATE + ("NCH", "EN", "VSS"),
        GATE + ("CG", "NG", "VSS"),
        GATE + ("P1", "NG", "VSS"),
        GATE + ("P1", "P0D", "VSS"),
        GATE + ("P0", "CG", "VSS"),
        GATE + ("P0", "P1D", "VSS"),
        DELAY + ("P0B", "P0", "VSS"),
        DELAY + ("P0D", "P0B", "VSS"),
        DELAY + ("P1B", "P1", "VSS"),
        DELAY + ("P1D", "P1B", "VSS"),
        DELAY + ("EQ", "P0", "VSS"),
        DELAY + ("EQ", "P1", "VSS"),
    ]),
    ("pmos", [cascode(side) for side in "ABBAAB"] + [CASC + ("SR", "PC", "PC")] * 4),
    ("pmos", [
        LOAD + ("PL", "PL", "VDD"),
        LOAD + ("OUT", "PL", "VDD"),
        LOAD + ("OUT", "PL", "VDD"),
        LOAD + ("OUT", "PL", "VDD"),
        ("0.5u", "0.5u", "PC", "EN", "VDD"),
        ("0.5u", "0.5u", "PL", "EN", "VDD"),
        ("1u", "0.13u", "OUT", "EN", "VDD"),
        PSTACK + ("X", "EN", "NOX"),
        PSTACK + ("NOX", "EN", "VDD"),
        PSTACK + ("Y", "VDD", "NDY"),
        PSTACK + ("NDY", "VDD", "VDD"),
    ]),

    # input switches, INP at both ends, INN inside them
    ("pmos", [
        ISWITCH + ("INP", "P1", "G1"),
        ISWITCH + ("INN", "P0", "G1"),
        ISWITCH + ("G2", "P1", "INN"),
        ISWITCH + ("G2", "P0", "INP"),
    ]),

    # chopper phases, PMOS halves
    ("pmos", [
        GATE + ("NG", "CHOP", "VDD"),
        GATE + ("NG", "EN", "VDD"),
        ("1u", "0.13u", "CG", "NG", "VDD"),
        ("2u", "0.13u", "NQ1", "P0D", "VDD"),
        ("2u", "0.13u", "P1", "NG", "NQ1"),
        ("2u", "0.13u", "NQ0", "P1D", "VDD"),
        ("2u", "0.13u", "P0", "CG", "NQ0"),
        ("0.6u", "0.13u", "P0B", "P0", "VDD"),
        ("0.6u", "0.13u", "P0D", "P0B", "VDD"),
        ("0.6u", "0.13u", "P1B", "P1", "VDD"),
        ("0.6u", "0.13u", "P1D", "P1B", "VDD"),
        ("1u", "0.13u", "NQE", "P0", "VDD"),
        ("1u", "0.13u", "EQ", "P1", "NQE"),
    ]),
]

# ------------------------------------------------------------------------------
# Resistors and capacitor
# ------------------------------------------------------------------------------
# Straight rppd segments in series, joined in Metal2 at alternate ends. Each
# chain is (name, width, segment length, segments, first net, last net), and
# the chains of one group interleave segment by segment. The segment lengths
# add up to the schematic's resistor.
RESISTOR_GROUPS = [
    [("RF1", 2.0, 40.6, 5, "VDD", "F1"), ("RF2", 2.0, 40.6, 5, "VDD", "F2")],
    [("RR", 1.0, 38.5, 10, "VDD", "SR")],
    [("RZ", 1.0, 42.0, 11, "X", "CZ")],
]
SALICIDE_SPACE = 0.5     # between the PCells' SalBlock, above the 0.42 um rule
GROUP_SPACE    = 2.0
HEAD           = 0.28    # head contact centre beyond the body

CAP_SIZE = 40.0

ROW_SPACE = 1.2
COLUMN_X0 = -1.0
PORTS     = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "EN", "ENB", "CHOP"]


def resistors(d, x, y):
    """The resistor block; returns a Row holding its terminal tracks."""
    result = Row(d)
    top = y + max(chain[2] for group in RESISTOR_GROUPS for chain in group)
    levels = {"bottom": 0, "top": 0}

    def new_track(side):
        levels[side] += 1
        if side == "bottom":
            return y - HEAD - TRACK_PITCH * levels[side]
        return top + HEAD + TRACK_PITCH * levels[side]

    def stub(centre, head, track_y):
        d.box("metal1", centre - 0.08, min(head, track_y), centre + 0.08, max(head, track_y))
        d.via1(centre, track_y)

    cursor = x
    for group in RESISTOR_GROUPS:
        width = group[0][1]
        pitch = width + 0.4 + SALICIDE_SPACE
        centres = {chain[0]: [] for chain in group}
        for i in range(max(chain[3] for chain in group) * len(group)):
            chain = group[i % len(group)]
            if len(centres[chain[0]]) == chain[3]:
                continue
            cell = d.layout.create_cell("rppd", "SG13_dev",
                                        {"w": "%gu" % chain[1], "l": "%gu" % chain[2], "b": "0"})
            d.top.insert(d.instance(cell, cursor, y))
            centres[chain[0]].append(cursor + chain[1] / 2)
            cursor += pitch
        cursor += GROUP_SPACE

        for name, width, length, count, first, last in group:
            spots = centres[name]
            heads = {"bottom": y - HEAD, "top": y + length + HEAD}

            # joints alternate top and bottom, on one track per side
            joints = {}
            for i in range(count - 1):
                side = "top" if i % 2 == 0 else "bottom"
                if side not in joints:
                    joints[side] = new_track(side)
                for centre in spots[i:i + 2]:
                    stub(centre, heads[side], joints[side])
                d.box("metal2", spots[i] - VIA_PAD / 2, joints[side] - 0.15,
                      spots[i + 1] + VIA_PAD / 2, joints[side] + 0.15)

            # terminals on tracks that the columns join
            ends = [(spots[0], "bottom", first), (spots[-1], "top" if count % 2 else "bottom", last)]
            for centre, side, net in ends:
                track = next((t for t in result.tracks if t.net == net and t.side == side), None)
                if track is None:
                    track = result.add(net, new_track(side), side)
                stub(centre, heads[side], track.y)
                track.reach(centre)
    result.right = cursor
    return result


def capacitor(d, x, y, top_net, bottom_net):
    """MIM capacitor with both plates brought down to Metal2 tracks on its left.

    The top plate leaves through a TopMetal1 tab and TopVia1 to a Metal5
    island, the bottom plate through a Metal5 tab.
    """
    cell = d.layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % CAP_SIZE, "l": "%gu" % CAP_SIZE})
    d.top.insert(d.instance(cell, x, y))
    result = Row(d)

    # bottom plate
    tab = y + 2.0
    d.box("metal5", x - 2.6, tab - 0.5, x, tab + 0.5)
    d.via_stack(x - 2.0, tab, 5)
    result.add(bottom_net, tab).reach(x - 2.0)

    # top plate
    tab = y + 6.0
    d.box("topmetal1", x - 3.8, tab - 1.0, x + 1.0, tab + 1.0)
    d.box("topvia1", x - 3.21, tab - 0.21, x - 2.79, tab + 0.21)
    d.box("metal5", x - 3.5, tab - 0.5, x - 2.5, tab + 0.5)
    d.via_stack(x - 3.0, tab, 5)
    result.add(top_net, tab).reach(x - 3.0)
    return result


def draw(gds, png):
    d = Drawing("porci_ota")

    rows = []
    y = 0.0
    for kind, units in ROWS:
        row = d.row(kind, 0.0, y, units, well="VDD")
        rows.append(row)
        y = row.box.top + ROW_SPACE

    block = resistors(d, 0.0, y + 6.0)
    rows.append(block)
    rows.append(capacitor(d, block.right + 6.0, y + 6.0, "CZ", "OUT"))

    # a Metal3 column for every net with more than one track, and every port
    nets = []
    for row in rows:
        nets += [track.net for track in row.tracks if track.net not in nets]
    x = COLUMN_X0
    for net in nets:
        count = sum(1 for row in rows for track in row.tracks if track.net == net)
        if count < 2 and net not in PORTS:
            continue
        low, high = d.column(x, net, rows)
        if net in PORTS:
            d.pin("metal3", net, x - 0.15, high - 1.0, x + 0.15, high)
        x -= TRACK_PITCH

    for row in rows:
        row.finish()
    d.write(gds, png)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
