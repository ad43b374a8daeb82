# ==============================================================================
# porci_header.py   Header layout from the kit's PCells
# ==============================================================================

import sys

from draw import VIA1, VIA_PAD, WELL_ENC, Drawing, snap

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# One row of 2.5u/1u PMOS units in a VDD well: dummy, MS (A) and MC (B) in
# common centroid, dummy, then the bypass MB (M). MK sits below the copy units
# in its own well on VCOPY, and the test inverter closes the row.
ROW       = "DABBABAABDMMMM"
PITCH     = 2.4
UNIT_W    = "2.5u"
UNIT_L    = "1u"
ROW_TOP   = 2.5

# VMON and VCOPY straps over the row, Metal2 with Metal3 over it, mirrored
# about the row's middle so that every MS and MC drain reaches its strap
# through three vias in mirrored places
STRAP_GAP   = 0.30
STRAP_REACH = 0.80
DRAIN_VIAS  = 3
VIA1_PITCH  = 0.41
VIA2_PITCH  = 0.48
VIA2_ENC    = 0.10
VIA2_CLEAR  = 0.30
PIN_HALF    = 0.30

# VDD bus on Metal1 below the row, sources dropped to it
VDD_BUS_LOW  = -1.50
VDD_BUS_HIGH = -1.00

# Gate contacts above the row, and the TESTB track above them
GATE_Y      = 3.05
TESTB_Y     = 3.75
TRACK_W     = 0.30

INVERTER_X  = 35.0
MK_X        = 11.0
MK_Y        = -7.6
BOTTOM      = -9.2


def track(drawing, y, x1, x2, layer="metal2"):
    drawing.box(layer, x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)


def drain_vias(drawing, x, low, high):
    """Via1 column on a drain strip inside its strap, the strip widened under it."""
    low, high = max(low, 0.0), min(high, ROW_TOP)
    drawing.box("metal1", x - 0.15, low, x + 0.15, high)
    start = (low + high) / 2 - (DRAIN_VIAS - 1) * VIA1_PITCH / 2
    for i in range(DRAIN_VIAS):
        y = snap(start + i * VIA1_PITCH)
        drawing.box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


def strap(drawing, x1, x2, low, high, pin_x, drains):
    """Metal2 and Metal3 strap joined by a Via2 array on a grid through pin_x.

    The array leaves out the columns over the drain vias.
    """
    drawing.box("metal2", x1, low, x2, high)
    drawing.box("metal3", x1, low, x2, high)
    rows = int((high - low - 2 * VIA2_ENC - VIA1) // VIA2_PITCH) + 1
    bottom = (low + high) / 2 - (rows - 1) * VIA2_PITCH / 2
    first = pin_x - ((pin_x - x1 - VIA2_ENC - VIA1 / 2) // VIA2_PITCH) * VIA2_PITCH
    columns = int((x2 - VIA2_ENC - VIA1 / 2 - first) // VIA2_PITCH) + 1
    for i in range(columns):
        x = snap(first + i * VIA2_PITCH)
        if any(abs(x - drain) < VIA2_CLEAR for drain in drains):
            continue
        for j in range(rows):
            y = snap(bottom + j * VIA2_PITCH)
            drawing.box("via2", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


def centre(xs):
    return sum(xs) / len(xs)


def unit_gate(drawing, fingers, top):
    """GatPoly carried above the unit to a contact; returns the contact x."""
    left, right = fingers[0]
    drawing.box("poly", left, top, right, GATE_Y + 0.15)
    x = (left + right) / 2
    drawing.poly_contact(x, GATE_Y)
    return x


def draw(gds, png):
    d = Drawing("porci_header")
    pad = VIA_PAD / 2

    # --------------------------------------------------------------------------
    # Unit row
    # --------------------------------------------------------------------------
    source, drain, gate = {}, {}, {}
    for k, kind in enumerate(ROW):
        x = k * PITCH
        strips, fingers = d.device("pmos", x, 0.0, model="sg13_lv_pmos", w=UNIT_W, l=UNIT_L, ng=1)
        source[k], drain[k] = strips
        gate[k] = unit_gate(d, fingers, ROW_TOP)

        # sources down to the VDD bus, and dummies' drains and gates with them
        d.box("metal1", source[k] - 0.08, VDD_BUS_HIGH, source[k] + 0.08, 0.0)
        if kind == "D":
            d.box("metal1", drain[k] - 0.08, VDD_BUS_HIGH, drain[k] + 0.08, 0.0)
            d.box("metal1", source[k] - 0.08, ROW_TOP, gate[k] + pad, GATE_Y + pad)

    units_a = [k for k, kind in enumerate(ROW) if kind in "AB"]
    units_m = [k for k, kind in enumerate(ROW) if kind == "M"]
    units_b = [k for k, kind in enumerate(ROW) if kind == "B"]
    units_sense = [k for k, kind in enumerate(ROW) if kind == "A"]

    # gate buses, TESTB on the copy pair and TEST on the bypass
    d.box("metal1", gate[units_a[0]] - pad, GATE_Y - pad, gate[units_a[-1]] + pad, GATE_Y + pad)
    d.box("metal1", gate[units_m[0]] - pad, GATE_Y - pad, INVERTER_X - 0.37 + pad, GATE_Y + pad)

    # well ties at both ends of the row, on the VDD bus
    left_tie = -1.3
    d.well_tie(left_tie, 0.0, left_tie + 0.5, ROW_TOP)
    right_tie = INVERTER_X - 1.3
    d.well_tie(right_tie, 0.0, right_tie + 0.5, ROW_TOP)
    for tie_x in (left_tie, right_tie):
        d.box("metal1", tie_x + 0.17, VDD_BUS_HIGH, tie_x + 0.33, 0.0)
    d.box("metal1", left_tie + 0.17, VDD_BUS_LOW, right_tie + 0.33, VDD_BUS_HIGH)

    # --------------------------------------------------------------------------
    # VMON and VCOPY straps
    # --------------------------------------------------------------------------
    # Each pin sits at the centre of its units' drains, which the common
    # centroid puts at one x for both straps. The load (VMON) or the copy
    # current (VCOPY, down to MK) and the OTA input leave the strap there, in
    # a star, so the top level must join both wires at the pin. The shared
    # resistance is the drop from each unit's drain vias to the pin,
    # averaged over the units at equal currents, divided by the total
    # current. A sheet solve of the drawn Metal2 and Metal3 with their Via2s,
    # at the kit's high-end extraction values (103 mohm a square, 20 ohm a
    # via), gives the figures below. Extraction is capacitance only, so no
    # row sees them.
    #
    #   tap     0.3 um Metal2 track, pin at one end    strap, pin at the centre
    #   VMON    1.67 ohm                               0.24 ohm
    #   VCOPY   0.58 ohm                               0.03 ohm
    #
    # The VMON figure is mostly the Via2 array under its pin, which the whole
    # load crosses up to Metal3. A unit's three drain vias carry its current
    # alone and are the same on MS and MC, so they count in both devices alike.
    middle = ROW_TOP / 2
    copy_low, copy_high = -STRAP_REACH, middle - STRAP_GAP / 2
    sense_low, sense_high = middle + STRAP_GAP / 2, ROW_TOP + STRAP_REACH
    tap_x = centre([drain[k] for k in units_sense])
    copy_x = centre([drain[k] for k in units_b])

    for k, kind in enumerate(ROW):
        if kind == "B":
            drain_vias(d, drain[k], copy_low, copy_high)
        elif kind in "AM":
            drain_vias(d, drain[k], sense_low, sense_high)

    sense_drains = [drain[k] for k, kind in enumerate(ROW) if kind in "AM"]
    copy_drains = [drain[k] for k in units_b]
    strap(d, sense_drains[0] - pad, sense_drains[-1] + pad, sense_low, sense_high, tap_x, sense_drains)
    strap(d, copy_drains[0] - pad, copy_drains[-1] + pad, copy_low, copy_high, copy_x, copy_drains)

    # --------------------------------------------------------------------------
    # Test inverter
    # --------------------------------------------------------------------------
    # MIP in the row's well, MIN below it, one gate poly through both. The
    # gate is contacted on the left in the gap, the drains are joined on the
    # right through the gap.
    mip_bottom = ROW_TOP - 4.0
    (mip_source, mip_drain), mip_fingers = d.device(
        "pmos", INVERTER_X, mip_bottom, model="sg13_lv_pmos", w="4u", l="0.13u", ng=1)
    min_top = mip_bottom - 1.4
    (min_source, min_drain), min_fingers = d.device(
        "nmos", INVERTER_X, min_top - 2.0, model="sg13_lv_nmos", w="2u", l="0.13u", ng=1)
    poly_left, poly_right = mip_fingers[0]
    d.box("poly", poly_left, min_top + 0.1, poly_right, mip_bottom - 0.1)
    test_y = (mip_bottom + min_top) / 2
    test_x = INVERTER_X - 0.37
    d.box("poly", test_x, test_y - 0.15, poly_right, test_y + 0.15)
    d.poly_contact(test_x, test_y)
    d.box("metal1", mip_drain - 0.08, min_top, mip_drain + 0.08, mip_bottom)

    # TEST up to its bus, TESTB up to the copy pair's bus
    d.via1(test_x, test_y)
    d.box("metal2", test_x - 0.15, test_y, test_x + 0.15, GATE_Y)
    d.via1(test_x, GATE_Y)
    testb_x = mip_drain
    d.via1(testb_x, ROW_TOP - 0.2)
    d.box("metal2", testb_x - 0.15, ROW_TOP - 0.2, testb_x + 0.15, TESTB_Y + 0.15)
    join_x = gate[units_a[-1]]
    d.box("metal1", join_x - pad, GATE_Y, join_x + pad, TESTB_Y)
    d.via1(join_x, TESTB_Y)
    track(d, TESTB_Y, join_x - pad, testb_x + 0.15)

    # MIP source to the right-hand well tie
    d.box("metal1", right_tie + 0.17, 0.8, mip_source + 0.08, 1.06)

    # MIN source to a substrate tie on its left
    tie = INVERTER_X - 1.3
    d.substrate_tie(tie, min_top - 2.0, tie + 0.5, min_top)
    d.box("metal1", tie + 0.17, min_top - 1.2, min_source + 0.08, min_top - 0.94)

    # inverter well around MIP, joined to the row's well
    d.box("nwell", right_tie - 0.3, mip_bottom - WELL_ENC, INVERTER_X + 0.81 + WELL_ENC, ROW_TOP + WELL_ENC)
    d.box("nwell", left_tie - 0.3, -WELL_ENC - 0.1, INVERTER_X + 0.81 + WELL_ENC, ROW_TOP + WELL_ENC)

    # --------------------------------------------------------------------------
    # Cascode MK in its own well on VCOPY
    # --------------------------------------------------------------------------
    mk, mk_fingers = d.device("pmos", MK_X, MK_Y, model="sg13_lv_pmos", w="10u", l="0.5u", ng=2)
    mk_left, mk_drain, mk_right = mk
    mk_top = MK_Y + 5.0
    mk_tie = MK_X - 1.3
    d.well_tie(mk_tie, MK_Y, mk_tie + 0.5, mk_top)
    d.box("nwell", mk_tie - 0.3, MK_Y - WELL_ENC, MK_X + 2.06 + WELL_ENC, mk_top + WELL_ENC)

    # sources and tie strapped above the device, then up to the VCOPY strap
    # under its pin, where the copy current leaves it
    bar = mk_top + 0.37
    for strip in (mk_tie + 0.25, mk_left, mk_right):
        d.box("metal1", strip - 0.08, mk_top, strip + 0.08, bar)
    d.box("metal1", min(mk_tie + 0.17, copy_x - pad), bar - 0.13, max(mk_right + 0.08, copy_x + pad), bar + 0.13)
    d.via1(copy_x, bar)
    d.box("metal2", copy_x - 0.15, bar, copy_x + 0.15, copy_low)

    # gate bar below the device, contacted under the drain
    first, second = mk_fingers
    d.box("poly", first[0], MK_Y - 0.58, second[1], MK_Y - 0.1)
    mk_gate_y = MK_Y - 0.38
    d.poly_contact(mk_drain, mk_gate_y)
    d.box("metal1", mk_drain, mk_gate_y - 0.13, MK_X + 2.6, mk_gate_y + 0.13)

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    vdd_y = (VDD_BUS_LOW + VDD_BUS_HIGH) / 2
    d.via1(left_tie + 0.25, vdd_y)
    d.pin("metal2", "VDD", left_tie + 0.25 - pad, vdd_y - 0.15, left_tie + 0.6, vdd_y + 0.15)
    sense_y = (sense_low + sense_high) / 2
    d.pin("metal3", "VMON", tap_x - PIN_HALF, sense_y - PIN_HALF, tap_x + PIN_HALF, sense_y + PIN_HALF)
    copy_y = (copy_low + copy_high) / 2
    d.pin("metal3", "VCOPY", copy_x - PIN_HALF, copy_y - PIN_HALF, copy_x + PIN_HALF, copy_y + PIN_HALF)
    d.pin("metal2", "TESTB", join_x - pad, TESTB_Y - 0.15, join_x + 0.4, TESTB_Y + 0.15)
    d.pin("metal2", "TEST", test_x - 0.15, test_y + 0.3, test_x + 0.15, test_y + 0.8)
    d.via1(mk_drain, MK_Y + 0.4)
    d.pin("metal2", "VRAMP", mk_drain - 0.15, BOTTOM, mk_drain + 0.15, MK_Y + 0.4)
    d.pin("metal1", "VGATE", MK_X + 2.34, BOTTOM, MK_X + 2.6, mk_gate_y + 0.13)
    d.pin("metal1", "VSS", tie + 0.17, min_top - 1.6, tie + 0.33, min_top - 0.4)

    d.write(gds, png)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
