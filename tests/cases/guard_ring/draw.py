# Small sky130 layouts for the guard-ring check: one NMOS in a p+ ring, one PMOS in an n-well with an n+ ring
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "checks"))
from guard_ring import KITS  # noqa: E402

LAYERS = dict(KITS["sky130"]["layers"], met1_label=KITS["sky130"]["texts"]["met1"][0])
RING = 0.29


def box(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1)


class Drawing:
    def __init__(self, top="pair"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def paint(self, layer, shape):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def text(self, name, x, y):
        self.paint("met1_label", db.DText(name, db.DTrans(db.DVector(x, y))))

    def device(self, x, y, implant):
        self.paint("diff", box(x, y, x + 1.0, y + 0.65))
        self.paint("poly", box(x + 0.425, y - 0.2, x + 0.575, y + 0.85))
        self.paint(implant, box(x - 0.125, y - 0.125, x + 1.125, y + 0.775))

    # one piece of ring: tap and li under its implant
    def tap(self, side, implant):
        self.paint("tap", side)
        self.paint("li", side)
        self.paint(implant, side.enlarged(0.125, 0.125))

    # the contact of a ring side at x0, y. label names the net of its metal 1 strap,
    # "" draws the strap without a label, None leaves the ring unwired
    def strap(self, x0, y, label):
        contact = box(x0 + 0.06, y, x0 + 0.23, y + 0.17)
        self.paint("licon", contact)
        if label is not None:
            self.paint("mcon", contact)
            self.paint("met1", box(x0, y - 0.5, x0 + RING, y + 0.67))
        if label:
            self.text(label, x0 + RING / 2, y)

    # a closed ring, with an optional gap on its bottom side
    def ring(self, x0, y0, x1, y1, implant, label=None, gap=False):
        sides = [box(x0, y0, x1, y0 + RING), box(x0, y1 - RING, x1, y1),
                 box(x0, y0, x0 + RING, y1), box(x1 - RING, y0, x1, y1)]
        if gap:
            middle = (x0 + x1) / 2
            sides[0:1] = [box(x0, y0, middle - 0.3, y0 + RING), box(middle + 0.3, y0, x1, y0 + RING)]
        for side in sides:
            self.tap(side, implant)
        self.strap(x0, (y0 + y1) / 2, label)

    # a label on a small metal 1 pad of its own
    def pad(self, name, x, y):
        self.text(name, x, y)
        self.paint("met1", box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))

    def well(self, x0, y0, x1, y1):
        self.paint("nwell", box(x0, y0, x1, y1))

    def write(self, path):
        self.layout.write(path)


# The passing pair, or one of its variants
def pair(path, nmos_ring=True, nmos_gap=False, nmos_label="vss", pmos_ring=True, pmos_label="vdd",
         nmos_outside=False, outside_label=None, pmos_outside_well=False, top="pair", extra=None):
    drawing = Drawing(top)
    if nmos_ring:
        drawing.ring(0, 0, 5, 5, "psdm", nmos_label, nmos_gap)
    if nmos_outside:
        # the NMOS sits right of the row ring in a ring of its own
        drawing.device(8, 2, "nsdm")
        drawing.ring(6, 0, 11, 5, "psdm", outside_label)
    else:
        drawing.device(2, 2, "nsdm")
    drawing.well(0, 6, 5, 11)
    if pmos_ring:
        drawing.ring(0.4, 6.4, 4.6, 10.6, "nsdm", pmos_label)
    else:
        drawing.pad(pmos_label, 1, 10)
    if pmos_outside_well:
        drawing.device(7, 8, "psdm")
    else:
        drawing.device(2, 8, "psdm")
    if not nmos_ring and nmos_label:
        drawing.pad(nmos_label, 1, 0.5)
    if extra is not None:
        extra(drawing)
    drawing.write(path)
    return path


def empty(path):
    Drawing().write(path)


# Cuts a notch through every layer of a ring side, across the band y0 to y1 and x0 to x1 (um)
def notch(source, path, x0, y0, x1, y1):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    top.flatten(-1, True)
    cut = db.Region(db.Box(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu)))
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        region = db.Region(shapes)
        texts = db.Texts(shapes)
        shapes.clear()
        shapes.insert(region - cut)
        shapes.insert(texts)
    layout.write(path)
