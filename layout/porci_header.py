# ==============================================================================
# porci_header.py   Header layout from the kit's PCells
# ==============================================================================

import sys

from draw import VIA_PAD, WELL_ENC, Drawing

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

# Metal2 tracks along the row, centres
TRACK_VCOPY = 0.55
TRACK_VMON  = 1.25
TRACK_VDD   = 1.95
TRACK_W     = 0.30

# Gate contacts above the row, and the TESTB track above them
GATE_Y      = 3.05
TESTB_Y     = 3.75

INVERTER_X  = 35.0
MK_X        = 11.0
MK_Y        = -7.6
BOTTOM      = -9.2


def track(drawing, y, x1, x2, layer="metal2"):
    drawing.box(layer, x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)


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

        # dummies: gate, source and drain all on VDD
        if kind == "D":
            d.box("metal1", source[k] - 0.08, ROW_TOP, gate[k] + pad, GATE_Y + pad)
            for strip in strips:
                d.via1(strip, TRACK_VDD)
            continue
        d.via1(source[k], TRACK_VDD)
        d.via1(drain[k], TRACK_VCOPY if kind == "B" else TRACK_VMON)

    units_a = [k for k, kind in enumerate(ROW) if kind in "AB"]
    units_m = [k for k, kind in enumerate(ROW) if kind == "M"]
    units_b = [k for k, kind in enumerate(ROW) if kind == "B"]

    # gate buses, TESTB on the copy pair and TEST on the bypass
    d.box("metal1", gate[units_a[0]] - pad, GATE_Y - pad, gate[units_a[-1]] + pad, GATE_Y + pad)
    d.box("metal1", gate[units_m[0]] - pad, GATE_Y - pad, INVERTER_X - 0.37 + pad, GATE_Y + pad)

    # well ties at both ends of the row
    left_tie = -1.3
    d.well_tie(left_tie, 0.0, left_tie + 0.5, ROW_TOP)
    d.via1(left_tie + 0.25, TRACK_VDD)
    right_tie = INVERTER_X - 1.3
    d.well_tie(right_tie, 0.0, right_tie + 0.5, ROW_TOP)
    d.via1(right_tie + 0.25, TRACK_VDD)

    # tracks
    track(d, TRACK_VDD, left_tie + 0.25 - pad, right_tie + 0.25 + pad)
    track(d, TRACK_VMON, drain[units_a[0]] - pad, drain[units_m[-1]] + pad)
    track(d, TRACK_VCOPY, drain[units_b[0]] - pad, drain[units_b[-1]] + pad)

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

    # sources and tie strapped above the device, then up to the VCOPY track
    bar = mk_top + 0.37
    for strip in (mk_tie + 0.25, mk_left, mk_right):
        d.box("metal1", strip - 0.08, mk_top, strip + 0.08, bar)
    d.box("metal1", mk_tie + 0.17, bar - 0.13, mk_right + 0.08, bar + 0.13)
    d.via1(mk_left, bar)
    d.box("metal2", mk_left - 0.15, bar, mk_left + 0.15, TRACK_VCOPY)
    track(d, TRACK_VCOPY, mk_left - pad, drain[units_b[0]])

    # gate bar below the device, contacted under the drain
    first, second = mk_fingers
    d.box("poly", first[0], MK_Y - 0.58, second[1], MK_Y - 0.1)
    mk_gate_y = MK_Y - 0.38
    d.poly_contact(mk_drain, mk_gate_y)
    d.box("metal1", mk_drain, mk_gate_y - 0.13, MK_X + 2.6, mk_gate_y + 0.13)

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    d.pin("metal2", "VDD", left_tie + 0.25 - pad, TRACK_VDD - 0.15, left_tie + 0.6, TRACK_VDD + 0.15)
    d.pin("metal2", "VMON", drain[units_a[0]] - pad, TRACK_VMON - 0.15,
          drain[units_a[0]] + 0.4, TRACK_VMON + 0.15)
    d.pin("metal2", "VCOPY", mk_left - pad, TRACK_VCOPY - 0.15, mk_left + 0.4, TRACK_VCOPY + 0.15)
    d.pin("metal2", "TESTB", join_x - pad, TESTB_Y - 0.15, join_x + 0.4, TESTB_Y + 0.15)
    d.pin("metal2", "TEST", test_x - 0.15, test_y + 0.3, test_x + 0.15, test_y + 0.8)
    d.via1(mk_drain, MK_Y + 0.4)
    d.pin("metal2", "VRAMP", mk_drain - 0.15, BOTTOM, mk_drain + 0.15, MK_Y + 0.4)
    d.pin("metal1", "VGATE", MK_X + 2.34, BOTTOM, MK_X + 2.6, mk_gate_y + 0.13)
    d.pin("metal1", "VSS", tie + 0.17, min_top - 1.6, tie + 0.33, min_top - 0.4)

    d.write(gds, png)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
