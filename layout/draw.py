# ==============================================================================
# draw.py   Drawing primitives over the kit's KLayout PCells
# ==============================================================================

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "cont":    (6, 0),
    "nsd":     (7, 0),
    "metal1":  (8, 0),
    "metal1p": (8, 2),
    "metal2":  (10, 0),
    "metal2p": (10, 2),
    "psd":     (14, 0),
    "via1":    (19, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "metal3p": (30, 2),
    "nwell":   (31, 0),
    "via3":    (49, 0),
    "metal4":  (50, 0),
    "via4":    (66, 0),
    "metal5":  (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "mim":     (36, 0),
    "metal4p": (50, 2),
    "metal5p": (67, 2),
    "topmetal1p": (126, 2),
}

# Rule values used below, in um
CONT       = 0.16
CONT_SPACE = 0.18
CONT_ENC   = 0.07    # Activ and GatPoly around a contact
METAL1_ENC = 0.05
VIA1       = 0.19
VIA_PAD    = 0.31    # Metal1 and Metal2 pad around a via, also meets minimum area
STACK_PAD  = 0.40    # lone pads in a via stack meet the 0.144 um2 minimum area
METAL3_W   = 0.30
TRACK_W    = 0.30
TRACK_PITCH = 0.60
ROW_GAP    = 0.50    # tracks to Activ
GATE_RISE  = 0.55    # Activ top to gate contact centre
TIE_W      = 0.50
TIE_GAP    = 0.80    # tie Activ to the first unit's Activ, clears its pSD
MIN_LENGTH = 0.60    # a lone track or column still meets the minimum area
TIE_REACH  = 18.0    # farthest Activ from a tie, inside the 20 um latch-up rule
WELL_ENC   = 0.31    # NWell around p+ Activ
TIE_ENC    = 0.24    # NWell around n+ Activ

# Multi-finger straps and MIM connections
VIA1_SPACE    = 0.22
VIA_SPACE     = 0.29    # Via2 to Via4, and the array pitch that Via1 uses here too
VIA_ENC       = 0.10
STRAP_GAP     = 0.40    # between a device's two Metal2 bands
STRAP_EDGE    = 0.05    # band inside the Activ's edge
STRAP_M1      = 0.30    # strip widened under its band's vias
STRAP_VIA_ENC = 0.06
GATE_BAR      = 0.50    # height of the gate bar below a strapped device
TOPVIA1       = 0.42
TOPVIA1_SPACE = 0.42
METAL2_SPACE  = 0.21
RISER_OVERLAP = 0.15
GRID          = 0.005


def ranked(nets, order):
    """Nets in the given order, those it leaves out after them as they came."""
    return sorted(nets, key=lambda net: order.index(net) if net in order else len(order))


def snap(value):
    """Value on the 5 nm drawing grid."""
    return round(value / GRID) * GRID


class Drawing:
    """One top cell drawn in um, with PCells of the kit placed in it."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)
        return box

    def pin(self, layer, name, x1, y1, x2, y2):
        """Port on metal: the drawn metal, its pin shape and the label."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + "p", x1, y1, x2, y2)
        centre = pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.index[layer + "p"]).insert(pya.DText(name, centre))

    def via(self, level, x, y, pad=VIA_PAD):
        """Via from Metal(level) to Metal(level + 1) centred at (x, y), with pads."""
        half = VIA1 / 2
        self.box("via%d" % level, x - half, y - half, x + half, y + half)
        for metal in (level, level + 1):
            self.box("metal%d" % metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def via1(self, x, y):
        self.via(1, x, y)

    def via2(self, x, y):
        self.via(2, x, y)

    def via_stack(self, x, y, top):
        """Vias from Metal2 up to Metal(top) at (x, y)."""
        for level in range(2, top):
            self.via(level, x, y, STACK_PAD)

    def poly_contact(self, x, y):
        """Contact on a GatPoly pad centred at (x, y), with its Metal1 pad."""
        half = CONT / 2
        self.box("cont", x - half, y - half, x + half, y + half)
        grow = half + CONT_ENC
        self.box("poly", x - grow, y - grow, x + grow, y + grow)
        pad = VIA_PAD / 2
        self.box("metal1", x - pad, y - pad, x + pad, y + pad)

    def contact_column(self, x1, y1, x2, y2):
        """Contacts down an Activ strip, with its Metal1 strip."""
        x = (x1 + x2) / 2
        count = int((y2 - y1 - 2 * CONT_ENC + CONT_SPACE) // (CONT + CONT_SPACE))
        pitch = CONT + CONT_SPACE
        start = (y1 + y2) / 2 - (count * pitch - CONT_SPACE) / 2
        for i in range(count):
            y = start + i * pitch
            self.box("cont", x - CONT / 2, y, x + CONT / 2, y + CONT)
        self.box("metal1", x - CONT / 2, y1, x + CONT / 2, y2)

    def well_tie(self, x1, y1, x2, y2):
        """n+ tie to the well that surrounds it (the caller draws the well)."""
        self.box("activ", x1, y1, x2, y2)
        self.contact_column(x1, y1, x2, y2)

    def substrate_tie(self, x1, y1, x2, y2):
        """p+ tie to the substrate."""
        self.box("activ", x1, y1, x2, y2)
        self.box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.contact_column(x1, y1, x2, y2)

    # --------------------------------------------------------------------------
    # PCells
    # --------------------------------------------------------------------------
    def device(self, kind, x, y, **params):
        """Kit PCell placed with its Activ's lower left corner at (x, y).

        Returns the x centres of its source and drain strips, left to right,
        and the GatPoly fingers as (x1, x2), in top-cell um.
        """
        values = {key: str(value) for key, value in params.items()}
        cell = self.layout.create_cell(kind, "SG13_dev", values)
        if cell is None:
            raise RuntimeError("the kit has no PCell %r" % kind)
        self.top.insert(self.instance(cell, x, y))
        return self._strips(cell, x)

    def _boxes(self, cell, layer):
        dbu = self.layout.dbu
        shapes = cell.begin_shapes_rec(self.index[layer])
        boxes = []
        while not shapes.at_end():
            boxes.append(shapes.shape().bbox().transformed(shapes.trans()).to_dtype(dbu))
            shapes.next()
        return boxes

    def instance(self, cell, x, y):
        return pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y)))

    def extent(self, cell, layer):
        box = pya.DBox()
        for part in self._boxes(cell, layer):
            box += part
        return box

    # --------------------------------------------------------------------------
    # Device rows
    # --------------------------------------------------------------------------
    def row(self, kind, x, y, units, well=None, gap=0.6):
        """A row of single-finger devices with Metal2 tracks below and above.

        Each unit is (w, l, left, gate, right): sizes as strings and the nets
        of its left strip, gate and right strip. Source and drain tracks run
        below the row, one per net in order of first use, and gate tracks run
        above it. Ties join the substrate (NMOS, to VSS) or the well (PMOS, to
        the net well) to its track, close enough that every unit lies within
        TIE_REACH of one.
        """
        model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        tie_net = well if kind == "pmos" else "VSS"
        strip_nets = [tie_net]
        gate_nets = []
        for w, l, left, gate, right in units:
            strip_nets += [net for net in (left, right) if net not in strip_nets]
            gate_nets += [gate] if gate not in gate_nets else []

        result = Row(self)
        below = {net: result.add(net, y + TRACK_PITCH * (i + 0.5)) for i, net in enumerate(strip_nets)}
        bottom = y + TRACK_PITCH * len(strip_nets) + ROW_GAP

        # units left to right between ties, which stand at most two reaches
        # apart so that no part of a unit lies beyond TIE_REACH of a tie
        cursor = x
        ties = []
        placed = []
        for w, l, left, gate, right in units:
            cell = self.layout.create_cell(kind, "SG13_dev", {"model": model, "w": w, "l": l, "ng": "1"})
            if cell is None:
                raise RuntimeError("the kit has no PCell %r" % kind)
            activ = self.extent(cell, "activ")
            if not ties or cursor + activ.width() - ties[-1] > 2 * TIE_REACH:
                if ties:
                    cursor += TIE_GAP - gap
                ties.append(cursor)
                cursor += TIE_W + TIE_GAP
            origin = cursor - activ.left
            self.top.insert(self.instance(cell, origin, bottom - activ.bottom))
            strips, fingers = self._strips(cell, origin)
            placed.append((activ.height(), strips[0], strips[-1], fingers[0], left, gate, right,
                           cursor, cursor + activ.width()))
            cursor += activ.width() + gap
        if cursor - gap - ties[-1] > TIE_REACH:
            cursor += TIE_GAP - gap
            ties.append(cursor)
            cursor += TIE_W + gap
        right_end = cursor - gap
        height = max(unit[0] for unit in placed)
        top = bottom + height

        gate_y = top + GATE_RISE
        above = {net: result.add(net, gate_y + TRACK_PITCH * (i + 1)) for i, net in enumerate(gate_nets)}

        for h, left_strip, right_strip, finger, left, gate, right, x1, x2 in placed:
            for strip, net in ((left_strip, left), (right_strip, right)):
                self.box("metal1", strip - 0.08, below[net].y, strip + 0.08, bottom)
                self.via1(strip, below[net].y)
                below[net].reach(strip)
            centre = (finger[0] + finger[1]) / 2
            self.box("poly", finger[0], bottom + h, finger[1], gate_y)
            self.poly_contact(centre, gate_y)
            self.box("metal1", centre - 0.08, gate_y, centre + 0.08, above[gate].y)
            self.via1(centre, above[gate].y)
            above[gate].reach(centre)

        spans = [(unit[7], unit[8]) for unit in placed]
        self._wells_and_ties(kind, x, ties, spans, bottom, top, right_end, below[tie_net])

        result.box = pya.DBox(x, y, right_end, gate_y + TRACK_PITCH * (len(gate_nets) + 0.5))
        return result

    def _wells_and_ties(self, kind, x, ties, spans, bottom, top, right_end, tie_track):
        """Well, pSD and ties of a device row, each tie strapped to its track.

        spans holds each unit's Activ (x1, x2). One pSD covers each group of
        PMOS units between ties, so the gaps between units hold no pSD notch.
        """
        if kind == "pmos":
            edges = ties[1:] + [right_end + TIE_GAP]
            for start, end in zip(ties, edges):
                group = [span for span in spans if start < span[0] < end]
                if group:
                    self.box("psd", group[0][0] - 0.18, bottom - 0.3, group[-1][1] + 0.18, top + 0.3)
            self.box("nwell", x - TIE_ENC, bottom - WELL_ENC, right_end + WELL_ENC, top + WELL_ENC)

        for tie in ties:
            if kind == "nmos":
                self.substrate_tie(tie, bottom, tie + TIE_W, top)
            else:
                self.well_tie(tie, bottom, tie + TIE_W, top)
            strip = tie + TIE_W / 2
            self.box("metal1", strip - 0.08, tie_track.y, strip + 0.08, bottom)
            self.via1(strip, tie_track.y)
            tie_track.reach(strip)

    def _strips(self, cell, x):
        strips = sorted({round((box.left + box.right) / 2, 4) for box in self._boxes(cell, "metal1")})
        fingers = sorted({(round(box.left, 4), round(box.right, 4)) for box in self._boxes(cell, "poly")})
        return [x + s for s in strips], [(x + a, x + b) for a, b in fingers]

    def column(self, x, net, rows, extra=()):
        """Metal3 line at x joining every track of a net in the rows.

        extra holds further y values that the line must reach.
        """
        tracks = [track for row in rows for track in row.tracks if track.net == net]
        ys = [track.y for track in tracks] + list(extra)
        if not ys:
            raise RuntimeError("no track of net %s to join" % net)
        low, high = min(ys) - VIA_PAD / 2, max(max(ys) + VIA_PAD / 2, min(ys) + MIN_LENGTH)
        self.box("metal3", x - METAL3_W / 2, low, x + METAL3_W / 2, high)
        for track in tracks:
            track.reach(x)
            self.via2(x, track.y)
        return low, high

    # --------------------------------------------------------------------------
    # Multi-finger devices
    # --------------------------------------------------------------------------
    def finger_row(self, kind, x, y, units, well=None, gap=0.6, pitch=TRACK_PITCH, upward=False,
                   strip_order=(), gate_order=()):
        """A row as row() draws it, of devices with one or more fingers.

        Each unit is (w, l, ng, left, gate, right): the strips alternate
        between the left and right nets from the left, and the fingers'
        gate contacts are joined by a Metal1 bar that rises to the gate track
        from the middle finger. pitch sets the track spacing. Tracks follow
        the nets' first use, or strip_order and gate_order where given, so
        nodes that swing apart need not run side by side. With upward, the
        first tracks are those nearest the row above, so a row below another
        one reaches it with short columns.
        """
        model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        tie_net = well if kind == "pmos" else "VSS"
        strip_nets = [tie_net]
        gate_nets = []
        for w, l, ng, left, gate, right in units:
            strip_nets += [net for net in (left, right) if net not in strip_nets]
            gate_nets += [gate] if gate not in gate_nets else []

        result = Row(self)
        strip_nets = strip_nets[:1] + ranked(strip_nets[1:], strip_order)
        if upward:
            strip_nets = strip_nets[:1] + strip_nets[:0:-1]
        below = {net: result.add(net, y + pitch * (i + 0.5)) for i, net in enumerate(strip_nets)}
        bottom = y + pitch * len(strip_nets) + ROW_GAP

        cursor = x
        ties = []
        placed = []
        for w, l, ng, left, gate, right in units:
            cell = self.layout.create_cell(kind, "SG13_dev", {"model": model, "w": w, "l": l, "ng": str(ng)})
            if cell is None:
                raise RuntimeError("the kit has no PCell %r" % kind)
            activ = self.extent(cell, "activ")
            if not ties or cursor + activ.width() - ties[-1] > 2 * TIE_REACH:
                if ties:
                    cursor += TIE_GAP - gap
                ties.append(cursor)
                cursor += TIE_W + TIE_GAP
            origin = cursor - activ.left
            self.top.insert(self.instance(cell, origin, bottom - activ.bottom))
            strips, fingers = self._strips(cell, origin)
            nets = [left if k % 2 == 0 else right for k in range(len(strips))]
            placed.append((activ.height(), list(zip(strips, nets)), fingers, gate,
                           cursor, cursor + activ.width()))
            cursor += activ.width() + gap
        if cursor - gap - ties[-1] > TIE_REACH:
            cursor += TIE_GAP - gap
            ties.append(cursor)
            cursor += TIE_W + gap
        right_end = cursor - gap
        height = max(unit[0] for unit in placed)
        top = bottom + height

        gate_y = top + GATE_RISE
        gate_nets = ranked(gate_nets, gate_order)
        if upward:
            gate_nets = gate_nets[::-1]
        above = {net: result.add(net, gate_y + pitch * (i + 1)) for i, net in enumerate(gate_nets)}

        # risers reach into the strips, which start above the Activ's edge on
        # devices narrower than a contact pad
        pad = VIA_PAD / 2
        for h, strips, fingers, gate, x1, x2 in placed:
            for strip, net in strips:
                self.box("metal1", strip - 0.08, below[net].y, strip + 0.08, bottom + RISER_OVERLAP)
                self.via1(strip, below[net].y)
                below[net].reach(strip)
            for (a, net), (b, other) in zip(strips, strips[1:]):
                if net == other and b - a < VIA_PAD + METAL2_SPACE:
                    self.box("metal2", a - pad, below[net].y - pad, b + pad, below[net].y + pad)
            centres = [(a + b) / 2 for a, b in fingers]
            for (a, b), centre in zip(fingers, centres):
                self.box("poly", a, bottom + h, b, gate_y)
                self.poly_contact(centre, gate_y)
            if len(centres) > 1:
                self.box("metal1", centres[0] - pad, gate_y - pad, centres[-1] + pad, gate_y + pad)
            centre = centres[len(centres) // 2]
            self.box("metal1", centre - 0.08, gate_y, centre + 0.08, above[gate].y)
            self.via1(centre, above[gate].y)
            above[gate].reach(centre)

        spans = [(unit[4], unit[5]) for unit in placed]
        self._wells_and_ties(kind, x, ties, spans, bottom, top, right_end, below[tie_net])

        result.box = pya.DBox(x, y, right_end, gate_y + pitch * (len(gate_nets) + 0.5))
        return result

    def strapped_device(self, kind, x, y, w, l, ng, even, odd, upper):
        """Multi-finger device whose strips are strapped by two wide Metal2 bands.

        even and odd name the nets of the even and odd strips, counted from
        the left, and upper the net whose band covers the upper half of the
        Activ; the other band covers the lower half. The gates are contacted
        below the Activ and joined by a Metal1 bar. Returns the bands by net,
        the gate bar and the Activ, as boxes in top-cell um.
        """
        model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        cell = self.layout.create_cell(kind, "SG13_dev", {"model": model, "w": w, "l": l, "ng": str(ng)})
        if cell is None:
            raise RuntimeError("the kit has no PCell %r" % kind)
        activ = self.extent(cell, "activ")
        origin_x, origin_y = x - activ.left, y - activ.bottom
        self.top.insert(self.instance(cell, origin_x, origin_y))
        strips, fingers = self._strips(cell, origin_x)
        top = y + activ.height()
        middle = (y + top) / 2

        spans = {upper: (middle + STRAP_GAP / 2, top - STRAP_EDGE)}
        lower = odd if upper == even else even
        spans[lower] = (y + STRAP_EDGE, middle - STRAP_GAP / 2)
        bands = {}
        for net, (low, high) in spans.items():
            bands[net] = self.box("metal2", strips[0] - VIA_PAD / 2, low, strips[-1] + VIA_PAD / 2, high)
            count = int((high - low - 2 * STRAP_VIA_ENC + VIA1_SPACE) // (VIA1 + VIA1_SPACE))
            start = snap((low + high) / 2 - (count * (VIA1 + VIA1_SPACE) - VIA1_SPACE) / 2)
            for k, strip in enumerate(strips):
                if (even if k % 2 == 0 else odd) != net:
                    continue
                self.box("metal1", strip - STRAP_M1 / 2, low, strip + STRAP_M1 / 2, high)
                for i in range(count):
                    v = start + i * (VIA1 + VIA1_SPACE)
                    self.box("via1", strip - VIA1 / 2, v, strip + VIA1 / 2, v + VIA1)

        gate_y = y - GATE_RISE
        pad = VIA_PAD / 2
        for a, b in fingers:
            self.box("poly", a, gate_y, b, y)
            self.poly_contact((a + b) / 2, gate_y)
        first, last = (fingers[0][0] + fingers[0][1]) / 2, (fingers[-1][0] + fingers[-1][1]) / 2
        bar = self.box("metal1", first - pad, gate_y - GATE_BAR + pad, last + pad, gate_y + pad)
        return bands, bar, pya.DBox(x, y, x + activ.width(), top)

    # --------------------------------------------------------------------------
    # MIM capacitors
    # --------------------------------------------------------------------------
    def mim(self, x, y, size):
        """cap_cmim of size by size um with its MIM's lower left corner at (x, y).

        Returns the top plate's TopMetal1 and the bottom plate's Metal5.
        """
        cell = self.layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % size, "l": "%gu" % size})
        if cell is None:
            raise RuntimeError("the kit has no PCell cmim")
        mim = self.extent(cell, "mim")
        self.top.insert(self.instance(cell, x - mim.left, y - mim.bottom))
        shift = pya.DVector(x - mim.left, y - mim.bottom)
        return (self.extent(cell, "topmetal1").moved(shift), self.extent(cell, "metal5").moved(shift))

    def mim_array(self, x, y, size, columns, rows, space):
        """Units in columns and rows, space apart, on one Metal5 bottom plate.

        Returns the units' top plates, row by row from the bottom, and the
        bottom plate.
        """
        pitch = size + space
        plates = []
        sheet = pya.DBox()
        for j in range(rows):
            for i in range(columns):
                plate, metal5 = self.mim(x + i * pitch, y + j * pitch, size)
                plates.append(plate)
                sheet += metal5
        self.box("metal5", sheet.left, sheet.bottom, sheet.right, sheet.top)
        return plates, sheet

    def top_via_array(self, x1, y1, x2, y2):
        """TopVia1 array inside the box, between TopMetal1 and Metal5."""
        pitch = TOPVIA1 + TOPVIA1_SPACE
        nx = max(1, int((x2 - x1 + TOPVIA1_SPACE) // pitch))
        ny = max(1, int((y2 - y1 + TOPVIA1_SPACE) // pitch))
        x0 = snap((x1 + x2) / 2 - (nx * pitch - TOPVIA1_SPACE) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * pitch - TOPVIA1_SPACE) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box("topvia1", x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + TOPVIA1, y0 + j * pitch + TOPVIA1)

    def via_array(self, level, x1, y1, x2, y2):
        """Via(level) array inside the box, with both metals over the box."""
        pitch = VIA1 + VIA_SPACE
        nx = max(1, int((x2 - x1 - 2 * VIA_ENC + VIA_SPACE) // pitch))
        ny = max(1, int((y2 - y1 - 2 * VIA_ENC + VIA_SPACE) // pitch))
        x0 = snap((x1 + x2) / 2 - (nx * pitch - VIA_SPACE) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * pitch - VIA_SPACE) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box("via%d" % level, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + VIA1, y0 + j * pitch + VIA1)
        for metal in (level, level + 1):
            self.box("metal%d" % metal, x1, y1, x2, y2)

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------
    def write(self, gds, png=None):
        os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
        self.layout.write(gds)
        if png:
            picture(gds, png)


class Track:
    """One Metal2 track, drawn between the outermost points that use it."""

    def __init__(self, net, y, side=None):
        self.net = net
        self.y = y
        self.side = side
        self.xs = []

    def reach(self, x):
        self.xs.append(x)


class Row:
    """The tracks of one device row."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = []
        self.box = None

    def add(self, net, y, side=None):
        track = Track(net, y, side)
        self.tracks.append(track)
        return track

    def finish(self):
        for track in self.tracks:
            if track.xs:
                low = min(track.xs) - VIA_PAD / 2
                high = max(max(track.xs) + VIA_PAD / 2, low + MIN_LENGTH)
                self.drawing.box("metal2", low, track.y - TRACK_W / 2, high, track.y + TRACK_W / 2)


def picture(gds, png, width=800):
    """Small PNG of a GDS with the kit's layer colours."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.path.dirname(KLAYOUT_PYTHON), "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
