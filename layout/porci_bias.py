# ==============================================================================
# porci_bias.py   Bias reference layout from the kit's PCells
# ==============================================================================

import sys

from draw import (CONT, CONT_ENC, CONT_SPACE, ROW_GAP, STACK_PAD, TIE_ENC, TIE_REACH, TRACK_PITCH,
                  TRACK_W, VIA_PAD, Drawing)

# ------------------------------------------------------------------------------
# Device rows, bottom to top
# ------------------------------------------------------------------------------
# Each unit is (w, l, left strip, gate, right strip). The core is a five by
# five array: the diode XM1 (B) at the centre, the eight units XM2a-h (A)
# round it, and a ring of dummies. The PMOS mirror row puts both output pairs
# symmetric about the mirror's diode and output, with a dummy at each end.
# Each channel's OTA output pair has a gate line of its own, whose select
# switches stand in the two rows above the core.

CORE = ("2u", "2u")

NMOS_DUMMY = CORE + ("VSS", "VSS", "VSS")
PMOS_DUMMY = CORE + ("VDD", "VDD", "VDD")
UNIT  = CORE + ("ND", "NG", "NR")
DIODE = CORE + ("NG", "NG", "VSS")

MIRROR_DIODE  = CORE + ("ND", "ND", "VDD")
MIRROR_OUTPUT = CORE + ("NG", "ND", "VDD")
OTA1_OUTPUT   = CORE + ("IOTA1", "G1", "VDD")
OTA2_OUTPUT   = CORE + ("IOTA2", "G2", "VDD")
OSC_OUTPUT    = CORE + ("IOSC", "ND", "VDD")

ROWS = [
    ("nmos", [NMOS_DUMMY] * 5),
    ("nmos", [NMOS_DUMMY, UNIT, UNIT, UNIT, NMOS_DUMMY]),
    ("nmos", [NMOS_DUMMY, UNIT, DIODE, UNIT, NMOS_DUMMY]),
    ("nmos", [NMOS_DUMMY, UNIT, UNIT, UNIT, NMOS_DUMMY]),
    ("nmos", [NMOS_DUMMY] * 5),

    # start-up pull-down and injector, enable switches, select inverters and
    # the NMOS halves of the transmission gates
    ("nmos", [
        ("8u", "2u", "SU", "NG", "VSS"),
        ("1u", "1u", "ND", "SU", "NG"),
        ("1u", "0.13u", "NG", "ENB", "VSS"),
        ("1u", "0.13u", "SU", "ENB", "VSS"),
        ("0.3u", "0.13u", "SELB1", "SEL1", "VSS"),
        ("0.5u", "0.13u", "G1", "SEL1", "ND"),
        ("0.3u", "0.13u", "SELB2", "SEL2", "VSS"),
        ("0.5u", "0.13u", "G2", "SEL2", "ND"),
    ]),

    ("pmos", [PMOS_DUMMY, OTA2_OUTPUT, OTA1_OUTPUT, OSC_OUTPUT, MIRROR_DIODE,
              MIRROR_OUTPUT, OSC_OUTPUT, OTA1_OUTPUT, OTA2_OUTPUT, PMOS_DUMMY]),

    # enable pull-up, the start-up's weak pull-up, select inverters, the PMOS
    # halves of the transmission gates and the gate lines' pull-ups
    ("pmos", [
        ("1u", "0.13u", "ND", "EN", "VDD"),
        ("0.5u", "40u", "SU", "ENB", "VDD"),
        ("0.5u", "0.13u", "SELB1", "SEL1", "VDD"),
        ("0.5u", "1u", "G1", "SELB1", "ND"),
        ("0.5u", "1u", "G1", "SEL1", "VDD"),
        ("0.5u", "0.13u", "SELB2", "SEL2", "VDD"),
        ("0.5u", "1u", "G2", "SELB2", "ND"),
        ("0.5u", "1u", "G2", "SEL2", "VDD"),
    ]),
]

# ------------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------------
# XR1 as straight rppd segments in series, joined in Metal2 at alternate ends.
# The segment lengths add up to the schematic's 170 um. The resistor stands
# beside the core array, so its two terminals reach their columns in Metal4
# over the array's tracks.
RESISTOR = ("XR1", 0.5, 17.0, 10, "NR", "VSS")
SALICIDE_SPACE = 0.5     # between the PCells' SalBlock, above the 0.42 um rule
HEAD           = 0.28    # head contact centre beyond the body
RESISTOR_SPACE = 2.0     # core array to the first segment
RESISTOR_Y     = 3.0     # lowest segment bottom

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
CORE_ROWS = 5
ROW_SPACE = 1.2
COLUMN_X0 = -1.0
PORTS     = ["VDD", "VSS", "EN", "ENB", "SEL1", "SEL2", "IOTA1", "IOTA2", "IOSC"]

# The weak pull-up is 40 um long, so its middle lies beyond the latch-up
# reach of the row's end ties. A third tie runs under it, between the
# device and its tracks, inside a well grown down to enclose it.
LONG_TIE_W   = 4.0
LONG_TIE_GAP = 0.6     # device Activ to tie Activ, clears the device's pSD
LONG_TIE_H   = 0.32


def resistor(d, x, y):
    """The folded resistor; returns its terminals as (net, x, y) on Metal4."""
    name, width, length, count, first, last = RESISTOR
    terminals = []
    levels = {"bottom": 0, "top": 0}
    edges = {"bottom": y - HEAD, "top": y + length + HEAD}

    def new_track(side):
        levels[side] += 1
        step = TRACK_PITCH * levels[side]
        return edges[side] - step if side == "bottom" else edges[side] + step

    def stub(centre, side, track_y):
        head = edges[side]
        d.box("metal1", centre - 0.08, min(head, track_y), centre + 0.08, max(head, track_y))
        d.via1(centre, track_y)

    # segments
    pitch = width + 0.4 + SALICIDE_SPACE
    spots = []
    for i in range(count):
        cell = d.layout.create_cell("rppd", "SG13_dev",
                                    {"w": "%gu" % width, "l": "%gu" % length, "b": "0"})
        d.top.insert(d.instance(cell, x + i * pitch, y))
        spots.append(x + i * pitch + width / 2)

    # joints alternate top and bottom, on one track per side
    joints = {}
    for i in range(count - 1):
        side = "top" if i % 2 == 0 else "bottom"
        if side not in joints:
            joints[side] = new_track(side)
        for centre in spots[i:i + 2]:
            stub(centre, side, joints[side])
        d.box("metal2", spots[i] - VIA_PAD / 2, joints[side] - 0.15,
              spots[i + 1] + VIA_PAD / 2, joints[side] + 0.15)

    # terminals lifted to Metal4
    ends = [(spots[0], "bottom", first), (spots[-1], "top" if count % 2 else "bottom", last)]
    for centre, side, net in ends:
        track_y = new_track(side)
        stub(centre, side, track_y)
        d.via(2, centre, track_y, STACK_PAD)
        d.via(3, centre, track_y, STACK_PAD)
        terminals.append((net, centre, track_y))
    return terminals


def long_tie(d, row, units, y):
    """n+ well tie under the middle of the row's longest device."""
    strip_nets = ["VDD"]
    for w, l, left, gate, right in units:
        strip_nets += [net for net in (left, right) if net not in strip_nets]
    bottom = y + TRACK_PITCH * len(strip_nets) + ROW_GAP

    longest = None
    for inst in d.top.each_inst():
        box = inst.dbbox()
        if abs(box.bottom - bottom) < 0.5 and (longest is None or box.width() > longest.width()):
            longest = box
    centre = longest.center().x

    x1, x2 = centre - LONG_TIE_W / 2, centre + LONG_TIE_W / 2
    top = bottom - LONG_TIE_GAP
    low = top - LONG_TIE_H
    d.box("activ", x1, low, x2, top)
    d.box("nwell", x1 - TIE_ENC, low - TIE_ENC, x2 + TIE_ENC, bottom)

    # contacts along the tie, and its Metal1 strip down to the VDD track
    pitch = CONT + CONT_SPACE
    count = int((LONG_TIE_W - 2 * CONT_ENC + CONT_SPACE) // pitch)
    start = centre - (count * pitch - CONT_SPACE) / 2
    middle = (low + top) / 2
    for i in range(count):
        cx = start + i * pitch
        d.box("cont", cx, middle - CONT / 2, cx + CONT, middle + CONT / 2)
    d.box("metal1", x1 + 0.02, middle - 0.13, x2 - 0.02, middle + 0.13)
    track = next(track for track in row.tracks if track.net == "VDD" and track.y < bottom)
    d.box("metal1", centre - 0.08, track.y, centre + 0.08, middle)
    d.via1(centre, track.y)
    track.reach(centre)


def draw(gds, png):
    d = Drawing("porci_bias")

    rows = []
    y = 0.0
    for kind, units in ROWS:
        row = d.row(kind, 0.0, y, units, well="VDD")
        rows.append(row)
        if any(float(unit[1].rstrip("u")) > 2 * TIE_REACH for unit in units):
            long_tie(d, row, units, y)
        y = row.box.top + ROW_SPACE

    core_right = max(row.box.right for row in rows[:CORE_ROWS])
    terminals = resistor(d, core_right + RESISTOR_SPACE, RESISTOR_Y)

    # a Metal3 column for every net with more than one track, and every port
    nets = []
    for row in rows:
        nets += [track.net for track in row.tracks if track.net not in nets]
    x = COLUMN_X0
    for net in nets:
        count = sum(1 for row in rows for track in row.tracks if track.net == net)
        ends = [(end_x, end_y) for name, end_x, end_y in terminals if name == net]
        if count + len(ends) < 2 and net not in PORTS:
            continue
        low, high = d.column(x, net, rows, extra=[end_y for end_x, end_y in ends])
        for end_x, end_y in ends:
            d.via(3, x, end_y)
            d.box("metal4", x, end_y - TRACK_W / 2, end_x, end_y + TRACK_W / 2)
        if net in PORTS:
            d.pin("metal3", net, x - 0.15, high - 1.0, x + 0.15, high)
        x -= TRACK_PITCH

    for row in rows:
        row.finish()
    d.write(gds, png)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
