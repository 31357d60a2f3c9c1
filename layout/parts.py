# Drawing parts for the core

import os
import sys

_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_KIT, os.path.join(_KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# wide-line spacings (M1.e, Mx.e, Mx.f, TM2.bR), used wherever a line is wide
WIDE_SPACE_METAL1 = 0.22
WIDE_SPACE_METAL = 0.24
WIDE_SPACE_LONG = 0.6
WIDE_SPACE_TOPMETAL2 = 5.0

# rule values used below
CONT = 0.16
CONT_SPACE = 0.18
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05
METAL_PAD = 0.38
POLY_BAR = 0.30


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


class Sheet:
    """One cell being drawn, with its layout"""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def label(self, metal, x, y, text):
        number, _ = LAYERS[metal]
        index = self.layout.layer(number, 25)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def port(self, x, y, net, labels=True):
        """Group port: a 1 um Metal3 pad on Metal1 to Metal3 vias, centred on (x, y)"""
        self.via(x, y, 1, 3, 2, 2)
        self.rect("metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        if labels:
            self.label("metal3", x, y, net)
        return (snap(x), snap(y))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """Via array centred on (x, y) from metal level bottom up to level top (1 to 5)"""
        width = columns * VIA + (columns - 1) * VIA_SPACE
        height = rows * VIA + (rows - 1) * VIA_SPACE
        for level in range(bottom, top + 1):
            pad_x = max(width + 2 * VIA_END, METAL_PAD if level > 1 else 0.31)
            pad_y = max(height + 2 * VIA_END, METAL_PAD if level > 1 else 0.31)
            self.rect(METALS[level - 1], x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)
        for level in range(bottom, top):
            for column in range(columns):
                for row in range(rows):
                    left = x - width / 2 + column * (VIA + VIA_SPACE)
                    low = y - height / 2 + row * (VIA + VIA_SPACE)
                    self.rect(VIAS[level - 1], left, low, left + VIA, low + VIA)

    def wire(self, level, points, width=0.3):
        """Manhattan path on metal level through points, square ends"""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(METALS[level - 1], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def contacts(self, x1, y1, x2, y2):
        """Row or column of contacts filling a box at the minimum pitch"""
        count_x = max(1, int((x2 - x1 - CONT) / (CONT + CONT_SPACE + 0.02)) + 1)
        count_y = max(1, int((y2 - y1 - CONT) / (CONT + CONT_SPACE + 0.02)) + 1)
        pitch_x = (x2 - x1 - CONT) / (count_x - 1) if count_x > 1 else 0
        pitch_y = (y2 - y1 - CONT) / (count_y - 1) if count_y > 1 else 0
        for i in range(count_x):
            for j in range(count_y):
                left = x1 + i * pitch_x if count_x > 1 else (x1 + x2 - CONT) / 2
                low = y1 + j * pitch_y if count_y > 1 else (y1 + y2 - CONT) / 2
                self.rect("cont", left, low, left + CONT, low + CONT)

    def ptap(self, x1, y1, x2, y2):
        """Substrate tie strip, at least 0.36 um wide"""
        self.rect("activ", x1, y1, x2, y2)
        self.rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.rect("metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
        self.contacts(x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    def ntap(self, x1, y1, x2, y2):
        """N-well tie strip, at least 0.36 um wide, with its own well edge"""
        self.rect("activ", x1, y1, x2, y2)
        self.rect("nwell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
        self.rect("metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
        self.contacts(x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    def pcell(self, name, **parameters):
        values = {key: (f"{value}u" if isinstance(value, float) else value) for key, value in parameters.items()}
        return self.layout.create_cell(name, "SG13_dev", values)


class Mos:
    """A kit MOS PCell placed with its gate bar below and strap positions noted

    Strips alternate source, drain, source from the left. Gate fingers are joined by a
    poly bar under the channel with a Metal1 bar over its contacts.
    """

    KINDS = {"nlv": "nmos", "plv": "pmos", "nhv": "nmosHV", "phv": "pmosHV"}

    def __init__(self, sheet, kind, w, l, ng, x, y, gate="bottom"):
        self.sheet = sheet
        self.kind = kind
        self.finger = w / ng
        self.l = l
        self.ng = ng
        cell = sheet.pcell(self.KINDS[kind], w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        sheet.place(cell, x, y)
        self.x = x
        self.y = y
        self.bbox = cell.dbbox().moved(db.DVector(x, y))

        # strips and fingers from the PCell's Metal1 and poly
        m1 = sheet.layout.layer(8, 0)
        poly = sheet.layout.layer(5, 0)
        strips = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.each_shape(m1)})
        fingers = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.each_shape(poly)})
        self.strips = [(x + a, x + b) for a, b in strips]
        self.fingers = [(x + a, x + b) for a, b in fingers]
        self.bottom = y
        self.top = y + self.finger
        self.left = self.strips[0][0]
        self.right = self.strips[-1][1]
        self.gate_side = gate
        self._gate_bar(gate)

    def _gate_bar(self, side):
        s = self.sheet
        if side == "bottom":
            far, near = self.bottom - 0.18 - 0.22 - POLY_BAR, self.bottom - 0.18 - 0.22
        else:
            near, far = self.top + 0.18 + 0.22, self.top + 0.18 + 0.22 + POLY_BAR
        low, high = min(far, near), max(far, near)
        left, right = self.fingers[0][0], self.fingers[-1][1]
        for a, b in self.fingers:
            if side == "bottom":
                s.rect("gatpoly", a, low, b, self.bottom - 0.18)
            else:
                s.rect("gatpoly", a, self.top + 0.18, b, high)
        s.rect("gatpoly", left, low, right, high)
        for a, b in self.fingers:
            s.contacts(a + 0.07, low + 0.07, b - 0.07, high - 0.07)
        s.rect("metal1", left, low, right, high)
        self.gate_y = (low + high) / 2
        self.gate_span = (left, right)

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def centre(self, strip):
        return (strip[0] + strip[1]) / 2

    def strap(self, strips, y, level=2):
        """Join strips at height y with a horizontal bar on metal level (2 or more)"""
        s = self.sheet
        centres = [self.centre(strip) for strip in strips]
        for cx in centres:
            s.via(cx, y, 1, level)
        half = METAL_PAD / 2
        s.rect(METALS[level - 1], centres[0] - half, y - half, centres[-1] + half, y + half)
        return centres

    def extend(self, strips, y):
        """Carry strips in Metal1 from the channel out to height y"""
        for a, b in strips:
            edge = self.top if y > self.top else self.bottom
            self.sheet.rect("metal1", a, edge, b, y)
