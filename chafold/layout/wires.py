"""Rectangles, vias and labels drawn on one cell in micrometres."""

import klayout.db as db


class Canvas:
    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self._indexes = {}

    def index(self, name):
        if name not in self._indexes:
            self._indexes[name] = self.layout.layer(*self.tech.layers[name])
        return self._indexes[name]

    def snap(self, value):
        return round(value / self.tech.grid) * self.tech.grid

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = (self.snap(v) for v in (left, bottom, right, top))
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box ({left}, {bottom}; {right}, {top})")
        self.cell.shapes(self.index(layer)).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hbar(self, layer, left, right, y, width):
        self.box(layer, left, y - width / 2, right, y + width / 2)

    def vbar(self, layer, x, bottom, top, width):
        self.box(layer, x - width / 2, bottom, x + width / 2, top)

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(self.snap(x), self.snap(y)))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.DText(text, db.DTrans(db.DVector(self.snap(x), self.snap(y)))))

    # vias

    def via1(self, x, y):
        self.square("via1", x, y, self.tech.via)

    def via2(self, x, y):
        self.square("via2", x, y, self.tech.via)

    def via3(self, x, y):
        self.square("via3", x, y, self.tech.via)

    def contact(self, x, y):
        self.square("cont", x, y, self.tech.cont)
