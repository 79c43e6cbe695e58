#!/usr/bin/env python3
# The kit's drawing layers and via stacks, shared by the block layout scripts
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvtp": (78, 44), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """One top cell in um, with boxes, labels and the kit's via stacks."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*spec) for layer, spec in LAYERS.items()}
        self.text_index = {layer: self.layout.layer(*spec) for layer, spec in TEXT.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                          snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.text_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.35)
        self.square("met2", x, y, 0.35)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.4)
        self.square("met3", x, y, 0.4)

    def via3(self, x, y, cuts=2):
        for dy in ((-0.2, 0.2) if cuts == 2 else (0.0,)):
            self.square("via3", x, y + dy, 0.2)

    def stack_li_to_met3(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.35)
        self.via1(x, y)
        self.via2(x, y)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
