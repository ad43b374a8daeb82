# ==============================================================================
# porci_osc.py   Oscillator layout from the kit's PCells
# ==============================================================================

import sys

from draw import MIN_LENGTH, STACK_PAD, TRACK_PITCH, VIA_PAD, Drawing, pya, snap

# ------------------------------------------------------------------------------
# Device rows, bottom to top
# ------------------------------------------------------------------------------
# Each unit is (w, l, fingers, left strip, gate, right strip). The comparator
# stack stands on the left under the threshold capacitor, with the pair at
# its top next to VRAMP's bus. The pair's two fingers each are single units
# BAAB between dummies, so VRAMP's gate track is the row's top track, and the
# loads mirror each other about the row's centre. The logic stack stands on
# the right under the reset switch.
#
# The dead time rests on a few small nodes (X, SET, QB, Q, CLEAR), where
# 10 fF adds 0.2 to 0.6 ns. The second stage, set inverter, latch and its
# gates therefore share the two top logic rows, with tracks at the minimum
# pitch, the lower row's first nets next to the upper row, and neighbouring
# tracks that move the same way at the decision or hold still.
CORE_LOWER = {"pitch": TRACK_PITCH, "upward": True,
              "strip_order": ("NN", "SET", "Q", "GATE1", "N9", "X", "QB", "DRIVE", "N10", "CLEAR"),
              "gate_order": ("CLEAR", "QB", "X", "EN", "Q", "SET", "NN", "DELAY")}
CORE_UPPER = {"pitch": TRACK_PITCH,
              "strip_order": ("NN", "SET", "Q", "GATE1", "Q5", "X", "QB", "DRIVE", "Q6", "CLEAR"),
              "gate_order": ("X", "QB", "CLEAR", "XA", "XB", "EN", "Q", "SET", "DELAY")}

PAIR   = ("4u", "1u", 1)
LOAD   = ("1u", "0.13u", 1)
MIRROR = ("2u", "0.13u", 1)

COMPARATOR = [
    ("nmos", [
        ("2u", "1u", 1, "IBIAS", "IBIAS", "VSS"),
        ("0.5u", "0.13u", 1, "IBIAS", "ENB", "VSS"),
        ("16u", "1u", 8, "VSS", "IBIAS", "TAIL"),
    ]),
    ("pmos", [
        LOAD + ("VDD", "VDD", "VDD"),
        LOAD + ("XA", "XA", "VDD"),
        LOAD + ("VDD", "XB", "XB"),
        LOAD + ("VDD", "VDD", "VDD"),
    ]),
    ("nmos", [
        PAIR + ("VSS", "VSS", "VSS"),
        PAIR + ("XB", "VTH", "TAIL"),
        PAIR + ("TAIL", "VRAMP", "XA"),
        PAIR + ("XA", "VRAMP", "TAIL"),
        PAIR + ("TAIL", "VTH", "XB"),
        PAIR + ("VSS", "VSS", "VSS"),
    ]),
]

LOGIC = [
    # switch driver
    ("nmos", [("16u", "0.13u", 4, "VSS", "GATE2", "GATE")]),
    ("pmos", [("32u", "0.13u", 8, "VDD", "GATE2", "GATE")]),

    # taper, output gate, timer capacitor and MID's refill and clamp
    ("nmos", [
        ("3u", "0.13u", 1, "VSS", "GATE1", "GATE2"),
        ("0.6u", "0.13u", 1, "VSS", "GATE2", "OSC"),
        ("0.6u", "0.13u", 1, "OSC", "ENB", "VSS"),
        ("4u", "2u", 1, "VSS", "DELAY", "VSS"),
        ("0.3u", "1u", 1, "MID", "MID", "VSS"),
    ]),
    ("pmos", [
        ("6u", "0.13u", 1, "VDD", "GATE1", "GATE2"),
        ("2u", "0.13u", 1, "VDD", "GATE2", "O13"),
        ("2u", "0.13u", 1, "O13", "ENB", "OSC"),
        ("0.15u", "5u", 1, "VDD", "ENB", "MID"),
    ]),

    # comparator second stage, set inverter, one-shot latch and its gates,
    # whose nodes set the dead time
    ("nmos", [
        ("1u", "0.5u", 1, "NN", "NN", "VSS"),
        ("1u", "0.5u", 1, "VSS", "NN", "X"),
        ("0.2u", "0.2u", 1, "VSS", "X", "SET"),
        ("1.2u", "0.13u", 1, "VSS", "SET", "QB"),
        ("1.2u", "0.13u", 1, "QB", "Q", "VSS"),
        ("1u", "0.13u", 1, "VSS", "QB", "Q"),
        ("1u", "0.13u", 1, "Q", "CLEAR", "VSS"),
        ("1.2u", "0.13u", 1, "CLEAR", "DELAY", "N9"),
        ("1.2u", "0.13u", 1, "N9", "EN", "VSS"),
        ("1.5u", "0.13u", 1, "VSS", "EN", "N10"),
        ("1.5u", "0.13u", 1, "N10", "QB", "GATE1"),
        ("1u", "0.13u", 1, "VSS", "Q", "DRIVE"),
    ], CORE_LOWER),
    ("pmos", [
        MIRROR + ("NN", "XA", "VDD"),
        MIRROR + ("VDD", "XB", "X"),
        ("0.3u", "0.13u", 1, "X", "EN", "VDD"),
        ("2u", "0.2u", 1, "VDD", "X", "SET"),
        ("2u", "0.13u", 1, "VDD", "SET", "Q6"),
        ("2u", "0.13u", 1, "Q6", "Q", "QB"),
        ("2u", "0.13u", 1, "Q", "QB", "Q5"),
        ("2u", "0.13u", 1, "Q5", "CLEAR", "VDD"),
        ("1.2u", "0.13u", 1, "CLEAR", "DELAY", "VDD"),
        ("1.2u", "0.13u", 1, "VDD", "EN", "CLEAR"),
        ("1.5u", "0.13u", 1, "GATE1", "QB", "VDD"),
        ("1u", "0.13u", 1, "VDD", "EN", "GATE1"),
        ("1u", "0.13u", 1, "VDD", "Q", "DRIVE"),
    ], CORE_UPPER),
]

# ------------------------------------------------------------------------------
# Reset switch, timer resistor and capacitors
# ------------------------------------------------------------------------------
# XMS1 carries VRAMP on its eight inner strips, so the ramp sees the smaller
# drain, and MID on the nine outer ones. XMS2 has VSS on its outer strips.
SWITCH_UPPER = ("96u", "0.13u", 16, "MID", "VRAMP", "VRAMP")
SWITCH_LOWER = ("192u", "0.13u", 32, "VSS", "MID", "VSS")
TIE_W        = 0.5
TIE_GAP      = 0.8

TIMER = {"w": "0.5u", "l": "18u", "b": "0"}

RAMP_UNIT    = 36.5
RAMP_SPACE   = 3.0
RAMP_BRIDGE  = 8.0
RAMP_COLUMNS = 4
RAMP_ROWS    = 2
THRESHOLD    = 25.8
TAIL_CAP     = 11.5
CAP_SPACE    = 3.0

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
ROW_SPACE    = 1.2
ROW_PITCH    = 1.0      # tracks of the other rows, wider than the minimum for less coupling
STACK_GAP    = 3.0
SWITCH_RISE  = 1.8      # top logic row to the switch's Activ
TIMER_RISE   = 2.2      # row below to the timer, room for its two tracks
TIMER_HEIGHT = 1.6      # timer to the row above
BUS_GAP      = 1.2      # top of the device stacks to the VRAMP bus
BUS_HEIGHT   = 3.0
SHEET_GAP    = 1.0      # VRAMP bus to the capacitors' bottom plate
RISER_W      = 1.0
COLUMN_STEP  = 1.0
COLUMN_CLEAR = 0.6      # between the ends of two columns on one line
METAL3_HALF  = 0.15
METAL3_SPACE = 0.5

PORTS       = ["VDD", "VSS", "VTH", "OSC", "IBIAS", "EN", "ENB"]
LEFT_PORTS  = ("VSS", "VTH", "IBIAS")
SWITCH_NETS = ("GATE", "MID", "VSS", "DRIVE", "DELAY")
FAST_NETS   = ("SET", "X", "QB", "CLEAR", "Q", "NN")
PROBED      = ("XA", "XB")


def stack(d, x, y, rows):
    """Rows of the list drawn upwards from (x, y), each with its track options."""
    result = []
    for kind, units, *options in rows:
        settings = {"pitch": ROW_PITCH}
        settings.update(*options)
        row = d.finger_row(kind, x, y, units, well="VDD", **settings)
        result.append(row)
        y = row.box.top + ROW_SPACE
    return result


def column_nets(rows, wanted=()):
    """Nets that get a column: those on two tracks or more, ports and the wanted ones."""
    nets = []
    for row in rows:
        nets += [track.net for track in row.tracks if track.net not in nets]
    chosen = []
    for net in nets:
        count = sum(1 for row in rows for track in row.tracks if track.net == net)
        if count > 1 or net in PORTS or net in wanted:
            chosen.append(net)
    return chosen


def switch(d, x, y):
    """XMS1 and XMS2 side by side, with substrate ties between and right of them."""
    w, l, ng, even, odd, upper = SWITCH_UPPER
    bands_upper, bar_upper, activ_upper = d.strapped_device("nmos", x, y, w, l, ng, even, odd, upper)
    middle_tie = activ_upper.right + TIE_GAP
    w, l, ng, even, odd, upper = SWITCH_LOWER
    bands_lower, bar_lower, activ_lower = d.strapped_device(
        "nmos", middle_tie + TIE_W + TIE_GAP, y, w, l, ng, even, odd, upper)
    right_tie = activ_lower.right + TIE_GAP

    top = activ_upper.top
    ties = [middle_tie, right_tie]
    for tie in ties:
        d.substrate_tie(tie, y, tie + TIE_W, top)

    # VSS band over both ties, MID band across both devices
    vss = bands_lower["VSS"]
    vss = d.box("metal2", middle_tie + TIE_W / 2 - VIA_PAD / 2, vss.bottom,
                right_tie + TIE_W / 2 + VIA_PAD / 2, vss.top)
    for tie in ties:
        for k in range(3):
            d.via1(tie + TIE_W / 2, snap(vss.bottom + (k + 0.5) * vss.height() / 3))
    mid = bands_upper["MID"] + bands_lower["MID"]
    d.box("metal2", mid.left, mid.bottom, mid.right, mid.top)
    d.box("metal1", bar_upper.left, bar_upper.bottom, bar_lower.right, bar_upper.top)
    return {"VRAMP": bands_upper["VRAMP"], "VSS": vss, "MID": mid,
            "GATE": bar_upper + bar_lower, "right": right_tie + TIE_W, "top": top}


def timer(d, x, y):
    """XRT turned along x at height y, its heads on two Metal2 tracks below it.

    Returns the tracks as (net, y, head x) and the resistor's right end.
    """
    cell = d.layout.create_cell("rppd", "SG13_dev", TIMER)
    if cell is None:
        raise RuntimeError("the kit has no PCell rppd")
    body = d.extent(cell, "psd")
    trans = pya.DTrans(1, False, pya.DVector(x + body.top, y - body.left))
    d.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    heads = sorted((box.transformed(trans) for box in d._boxes(cell, "metal1")), key=lambda box: box.left)
    tracks = []
    for k, (net, head) in enumerate(zip(("DRIVE", "DELAY"), heads)):
        track_y = y - TRACK_PITCH * (k + 1)
        centre = head.center().x
        d.box("metal1", centre - 0.08, track_y, centre + 0.08, head.center().y)
        d.via1(centre, track_y)
        tracks.append((net, track_y, centre))
    return tracks, heads[-1].right


def plate_tap(d, plate, x, y):
    """Top plate brought out by a TopMetal1 tab to a Metal5 island at (x, y)."""
    d.box("topmetal1", x - 0.8, y - 1.0, plate.left + 1.0, y + 1.0)
    d.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    d.box("metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    d.via_stack(x, y, 5)


class Columns:
    """Metal3 columns placed near the tracks they join, clear of each other."""

    def __init__(self):
        self.taken = []

    def block(self, x1, y1, x2, y2):
        self.taken.append((x1, y1, x2, y2))

    def free(self, x, low, high):
        half = METAL3_HALF + METAL3_SPACE
        return all(x + half <= x1 or x - half >= x2 or high + COLUMN_CLEAR <= y1 or low - COLUMN_CLEAR >= y2
                   for x1, y1, x2, y2 in self.taken)

    def place(self, net, rows, target, extra=()):
        """x of a new column for the net's tracks, nearest the target."""
        ys = [track.y for row in rows for track in row.tracks if track.net == net] + list(extra)
        low, high = min(ys) - VIA_PAD / 2, max(ys) + VIA_PAD / 2
        for k in range(400):
            x = snap(target + COLUMN_STEP * ((k + 1) // 2) * (1 if k % 2 else -1))
            if self.free(x, low, high):
                self.block(x - METAL3_HALF, low, x + METAL3_HALF, high)
                return x
        raise RuntimeError("no room for the column of %s" % net)


def uses(rows, net):
    """x of every point where the net's tracks are used."""
    return [x for row in rows for track in row.tracks if track.net == net for x in track.xs]


def draw(gds, png):
    d = Drawing("porci_osc")

    # --------------------------------------------------------------------------
    # Logic stack, timer and switch
    # --------------------------------------------------------------------------
    scratch = stack(Drawing("scratch"), 0.0, 0.0, COMPARATOR)
    comparator_width = max(row.box.right for row in scratch)
    comparator_height = scratch[-1].box.top
    x_logic = comparator_width + STACK_GAP
    # the timer sits under the latch rows, whose DRIVE and DELAY it joins
    logic = stack(d, x_logic, 0.0, LOGIC[:-2])
    timer_y = logic[-1].box.top + TIMER_RISE
    timer_tracks, timer_right = timer(d, x_logic + 1.0, timer_y)
    logic += stack(d, x_logic, timer_y + TIMER_HEIGHT, LOGIC[-2:])
    reset = switch(d, x_logic, logic[-1].box.top + SWITCH_RISE)

    # --------------------------------------------------------------------------
    # Comparator stack, its top level with the switch's
    # --------------------------------------------------------------------------
    bus = reset["top"] + BUS_GAP
    comparator = stack(d, 0.0, bus - BUS_GAP - comparator_height, COMPARATOR)
    pair = comparator[-1]
    vramp_track = next(track for track in pair.tracks if track.net == "VRAMP")

    # --------------------------------------------------------------------------
    # Capacitors: threshold and tail caps on the left, ramp array on the right
    # --------------------------------------------------------------------------
    sheet_y = bus + BUS_HEIGHT + SHEET_GAP + 0.6
    threshold_plate, _ = d.mim(1.1, sheet_y, THRESHOLD)
    tail_plate, _ = d.mim(1.1, sheet_y + THRESHOLD + CAP_SPACE, TAIL_CAP)
    ramp_x = 1.1 + THRESHOLD + CAP_SPACE
    plates, sheet = d.mim_array(ramp_x, sheet_y, RAMP_UNIT, RAMP_COLUMNS, RAMP_ROWS, RAMP_SPACE)
    d.box("metal5", 0.5, sheet.bottom, sheet.left, sheet.top)

    # upper units join the lower ones, which the bus reaches
    for column in range(RAMP_COLUMNS):
        lower, upper = plates[column], plates[RAMP_COLUMNS + column]
        middle = lower.center().x
        d.box("topmetal1", middle - RAMP_BRIDGE / 2, lower.top - 1.0, middle + RAMP_BRIDGE / 2, upper.bottom + 1.0)

    # --------------------------------------------------------------------------
    # VRAMP bus under the array, the pair's gate and the switch's drains
    # --------------------------------------------------------------------------
    riser_x = snap(sum(vramp_track.xs) / len(vramp_track.xs))
    vramp_track.reach(riser_x)
    d.via2(riser_x, vramp_track.y)
    band = reset["VRAMP"]
    bus_right = max(band.right, ramp_x + 12.0)
    d.box("metal5", riser_x - RISER_W, bus, bus_right, bus + BUS_HEIGHT)
    d.box("topmetal1", ramp_x, bus, sheet.right - 0.6, sheet_y + 2.0)
    d.top_via_array(ramp_x + 0.42, bus + 0.52, bus_right - 0.52, bus + BUS_HEIGHT - 0.52)

    d.box("metal3", riser_x - RISER_W / 2, vramp_track.y, riser_x + RISER_W / 2, bus + BUS_HEIGHT)
    d.via_array(3, riser_x - RISER_W / 2, bus, riser_x + RISER_W / 2, bus + BUS_HEIGHT)
    d.via_array(4, riser_x - RISER_W / 2, bus, riser_x + RISER_W / 2, bus + BUS_HEIGHT)
    d.pin("metal3", "VRAMP", riser_x - RISER_W / 2, vramp_track.y + 0.3, riser_x + RISER_W / 2, bus)

    d.via_array(2, band.left, band.bottom, band.right, band.top)
    d.box("metal3", band.left, band.bottom, band.right, bus + BUS_HEIGHT)
    d.via_array(3, band.left, bus, band.right, bus + BUS_HEIGHT)
    d.via_array(4, band.left, bus, band.right, bus + BUS_HEIGHT)

    # --------------------------------------------------------------------------
    # Column plan
    # --------------------------------------------------------------------------
    # Each net's column stands where its tracks are used, so the fast nodes of
    # the comparator's second stage and the latch keep short wires. The
    # capacitors' nets run to columns left of the comparator, and a net of
    # both stacks joins its two columns in Metal4 under the comparator.
    columns = Columns()
    columns.block(riser_x - RISER_W / 2, vramp_track.y - 0.5, riser_x + RISER_W / 2, bus + BUS_HEIGHT)
    columns.block(band.left, band.bottom, band.right, bus + BUS_HEIGHT)
    threshold_y = threshold_plate.bottom + 4.0
    tail_y = tail_plate.bottom + 4.0
    sheet_tap = threshold_plate.bottom + 12.0
    left = {}
    for k, (net, top) in enumerate((("VSS", sheet_tap), ("VTH", threshold_y), ("IBIAS", tail_y))):
        left[net] = -1.0 - COLUMN_STEP * k
        ys = [track.y for row in comparator for track in row.tracks if track.net == net] + [top]
        columns.block(left[net] - METAL3_HALF, min(ys), left[net] + METAL3_HALF, max(ys))

    both = [track.net for row in comparator for track in row.tracks]
    both = [track.net for row in logic for track in row.tracks if track.net in both]
    comparator_nets = [net for net in column_nets(comparator, both) if net not in left and net != "VRAMP"]
    logic_nets = column_nets(logic, SWITCH_NETS + tuple(both))
    joined = [net for net in logic_nets if net in comparator_nets or net in left]
    joins = {net: comparator[0].box.bottom - 1.0 - COLUMN_STEP * k for k, net in enumerate(joined)}

    # switch nets under XMS2, the latch's first
    vss, mid, gate = reset["VSS"], reset["MID"], reset["GATE"]
    vss_y, mid_y, gate_y = vss.center().y, mid.center().y, gate.center().y
    reach = {"GATE": [gate_y], "MID": [mid_y], "VSS": [vss_y],
             "DRIVE": [timer_tracks[0][1]], "DELAY": [timer_tracks[1][1]]}
    target = {"GATE": vss.left + 1.0, "MID": vss.left + 2.0, "VSS": vss.left + 3.0}
    order = sorted(logic_nets, key=lambda net: (net not in SWITCH_NETS[:3], net not in FAST_NETS))
    right = {}
    for net in order:
        extra = reach.get(net, []) + ([joins[net]] if net in joins else [])
        xs = uses(logic, net)
        right[net] = columns.place(net, logic, target.get(net, sum(xs) / len(xs)), extra)
    middle = {}
    for net in comparator_nets:
        extra = [joins[net]] if net in joins else []
        xs = uses(comparator, net)
        middle[net] = columns.place(net, comparator, sum(xs) / len(xs), extra)

    # --------------------------------------------------------------------------
    # Taps on the columns
    # --------------------------------------------------------------------------
    for net, track_y, centre in timer_tracks:
        d.box("metal2", min(centre, right[net]) - VIA_PAD / 2, track_y - 0.15,
              max(centre, right[net]) + VIA_PAD / 2, track_y + 0.15)
        d.via2(right[net], track_y)
    d.via2(right["VSS"], vss_y)
    d.via2(right["MID"], mid_y)
    d.via1(right["GATE"], gate_y)
    d.via2(right["GATE"], gate_y)
    d.box("metal2", right["GATE"] - STACK_PAD / 2, gate_y - STACK_PAD / 2,
          right["GATE"] + STACK_PAD / 2, gate_y + STACK_PAD / 2)

    plate_tap(d, threshold_plate, left["VTH"], threshold_y)
    plate_tap(d, tail_plate, left["IBIAS"], tail_y)
    d.box("metal5", left["VSS"] - 0.5, sheet_tap - 0.5, 0.5, sheet_tap + 0.5)
    d.via_stack(left["VSS"], sheet_tap, 5)

    # --------------------------------------------------------------------------
    # Columns
    # --------------------------------------------------------------------------
    tops = {"VSS": [sheet_tap], "VTH": [threshold_y], "IBIAS": [tail_y]}
    for placed, rows, extras in ((left, comparator, tops), (middle, comparator, {}), (right, logic, reach)):
        for net, x in placed.items():
            extra = extras.get(net, []) + ([joins[net]] if net in joins else [])
            low, high = d.column(x, net, rows, extra)
            if net in PORTS and (placed is left) == (net in LEFT_PORTS):
                d.pin("metal3", net, x - 0.15, high - 1.0, x + 0.15, high)

    for net in joined:
        y = joins[net]
        x = left.get(net, middle.get(net))
        d.via(3, x, y)
        d.via(3, right[net], y)
        d.box("metal4", x, y - 0.15, right[net], y + 0.15)

    # Labels name the inner nets that the benches probe, which a layout that
    # fails LVS keeps only so
    d.top.shapes(d.index["metal2"]).insert(pya.DText("GATE", pya.DTrans(pya.DVector(right["GATE"], gate_y))))
    for net in PROBED:
        track = next(track for row in comparator for track in row.tracks if track.net == net and track.xs)
        d.top.shapes(d.index["metal2"]).insert(pya.DText(net, pya.DTrans(pya.DVector(track.xs[0], track.y))))

    # tracks as tall as the via pads on them, so two pads close on one track
    # leave no notch
    for row in comparator + logic:
        row.finish()
        for track in row.tracks:
            if track.xs:
                low = min(track.xs) - VIA_PAD / 2
                high = max(max(track.xs) + VIA_PAD / 2, low + MIN_LENGTH)
                d.box("metal2", low, track.y - VIA_PAD / 2, high, track.y + VIA_PAD / 2)
    d.write(gds, png)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
