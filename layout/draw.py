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
}

# Rule values used below, in um
CONT       = 0.16
CONT_SPACE = 0.18
CONT_ENC   = 0.07    # Activ and GatPoly around a contact
METAL1_ENC = 0.05
VIA1       = 0.19
VIA_PAD    = 0.31    # Metal1 and Metal2 pad around a via, also meets minimum area
WELL_ENC   = 0.31    # NWell around p+ Activ
TIE_ENC    = 0.24    # NWell around n+ Activ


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

    def via1(self, x, y):
        """Via1 centred at (x, y) with Metal1 and Metal2 pads."""
        half = VIA1 / 2
        pad = VIA_PAD / 2
        self.box("via1", x - half, y - half, x + half, y + half)
        self.box("metal1", x - pad, y - pad, x + pad, y + pad)
        self.box("metal2", x - pad, y - pad, x + pad, y + pad)

    def via2(self, x, y):
        """Via2 centred at (x, y) with Metal2 and Metal3 pads."""
        half = VIA1 / 2
        pad = VIA_PAD / 2
        self.box("via2", x - half, y - half, x + half, y + half)
        self.box("metal2", x - pad, y - pad, x + pad, y + pad)
        self.box("metal3", x - pad, y - pad, x + pad, y + pad)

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
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

        strips = sorted({round((box.left + box.right) / 2, 4)
                         for box in self._boxes(cell, "metal1")})
        fingers = sorted({(round(box.left, 4), round(box.right, 4))
                          for box in self._boxes(cell, "poly")})
        return [x + s for s in strips], [(x + a, x + b) for a, b in fingers]

    def _boxes(self, cell, layer):
        dbu = self.layout.dbu
        shapes = cell.begin_shapes_rec(self.index[layer])
        boxes = []
        while not shapes.at_end():
            boxes.append(shapes.shape().bbox().transformed(shapes.trans()).to_dtype(dbu))
            shapes.next()
        return boxes

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------
    def write(self, gds, png=None):
        os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
        self.layout.write(gds)
        if png:
            picture(gds, png)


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
